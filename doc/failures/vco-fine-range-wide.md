# vco: fine bank four times the largest coarse step

- Seen: fine_over_step = 4.13 at tt (fine range 1.93 %, 1.8 MHz a fine LSB at 6.0 GHz) with the
  0.3u/0.175u unit on both tank ends carried over from the 0.6 nH tank; 2.84 with a 0.15u unit.
- Cause: the tank's capacitance halved with the 1.2 nH coil, so the same unit is twice the share.
- Fix: one 0.15u/0.175u NMOS capacitor a unit, on the a end of the tank only (a quarter of the
  first bank's differential capacitance, twelve devices fewer).
- Seen next: the range fell to 0.22 % and was far from binary: the 0.5 um inverter driving each
  bit's ctl node (~1.2 kohm) is no AC ground for a 51 fF bit once the capacitor has no twin on
  the other tank end. Fix: bit inverters of ~0.4 um a unit (12.8 um for bit 5): fine range
  0.84 %, fine_over_step 2.19 at tt and 1.58 at ss, -40 C.
- Runs: benches/vco.py --corner tt, build/runs/vco (2026-12-21 00:44 and 00:54), build/runs/vco_tt_25
  (01:10 and 01:34), build/runs/vco_ss_-40 (02:20).
