# vco: 0.46 mA drawn with en low

- Seen: en = 0 stopped the oscillation but the VCO supply still carried 461 uA.
- Cause: with en low the PMOS gates were pulled to vdd and the NMOS gates to vss, which made a path
  vdd - pull-up - RB - coil - RB - pull-down - vss in each core; the high-mode extra feed also ran
  into the pulled-down tail gate.
- Fix: no NMOS gate pull-downs (with the tail off the NMOS has no DC path anyway); the extra feed
  hangs from the enabled feed node. en low now leaves 6 uA.
- Run: dev transient deck through benches/vco.py's deck with en = 0, tt, 25 C (build/runs/vco_dev/enoff).
