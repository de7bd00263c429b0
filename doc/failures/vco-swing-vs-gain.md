# vco: a fixed tail current cannot give both the start-up gain and the saturation margin

- Seen: with a tail source holding 2.0 mA a core at rest, the start-up gain was 1.7 (high mode)
  and the settled swing already broke the saturation bounds: margin -90 mV (PMOS), -120 mV (NMOS);
  the tail current also rose 35 % as the oscillating tail node climbed (Vds of the tail).
- Cause: start-up gain needs G = Av gm R_T / 2 >= 2.5 from the rest current, while the swing is
  eta I R_T with the same current; the bound V_T/2 <= (dV + Vth)/(1 + Av) (paper eqs. 5, 6) then
  asks for eta G (1 + Av) / (Av gm/I) <= dV + Vth, which needs gm/ID > 20 at 1.2 V.
- Fix: an amplitude loop on the tail (architecture, VCO core): per core a PMOS and an NMOS
  triode-edge detector (MZ: source on ak, gate on the PMOS gate; MW: source on bk, gate on the
  NMOS gate) conduct as their core device nears triode and steal current from the tail diode;
  the tail starts at ~3.7 mA a core for start-up gain and settles at ~1.9 mA (high mode) / ~1.2 mA
  (low mode) with the saturation margin held at +40..60 mV (vco bench, tt).
- Run: dev transient decks, high mode, coarse 15, fine 32, tt, 25 C (build/runs/vco_dev, not kept).
