# vco: coarse bank steps uneven, top step 0.55 % at the MSB

- Seen: at tt the coarse steps ran 0.24 to 0.55 %, the largest at 15 -> 16 (high mode; 0.51 % low
  mode); the bits' measured weights were 1 : 2.23 : 4.74 : 9.77 : 19.84 (AC tuning curve).
- Cause: the small bits carry relatively more fixed capacitance (switch junctions of few fingers,
  1 fF wire allowance at each switch node), so their on-off difference is a smaller share of
  their MIM than the MSB's.
- Fix: MIM areas of bits 0 to 3 raised by 28, 13, 5.5 and 2 % (switch widths with them).
- Run: benches/vco.py --corner tt, build/runs/vco (2026-12-21 00:54), tuning.csv.
