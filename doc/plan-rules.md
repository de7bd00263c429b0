# Rules for parts not built yet

The second review of the plan (four cases, read against the plan; each case is a row C1 to C4 of
doc/design_review.rst) found faults in parts that later issues build: the calibration sequencer, the
loss-of-lock logic and the edge-by-edge model. Their rules stand here, so that the part is built
with them; each case is on signoff/pending until its test runs.

## Calibration sequencer (ditmo_ctrl)

- **DTC preset (C4).** On every entry to step 2 (PLL acquire), load dtc_c = 16 and dtc_f = 32, and
  hold them until step 4 searches them. From code 0, a step-3 phase move of up to Tvco/4 earlier
  (62 ps at 4.0 GHz) would need less delay than the DTC has, the search would end at 0 with the
  error left, and tracking would drive df towards 14 MHz. Test: step-3 phase moves of +Tvco/4 and
  -Tvco/4, each ending with the detector's zero on the injection's zero.
- **Coarse code for mid-range fine (C2).** The coarse search runs at fine mid-code (split code 63,
  not 16), and of the two coarse codes around the target the sequencer keeps the one that puts the
  acquired F* nearest mid-code. Test: a cold start then a hot run, and a hot start then a cold run;
  the fine code stays off its rails.
- **DTC retrim while locked (C1).** The DTC trimmed once at start-up leaves its zero where it was
  while the divider, buffer and pulse delays drift; tracking nulls the detector, not the injection,
  so a 5 ps drift forces df = fL sin(2 pi f0 tau) of 3.8 to 5.6 MHz (DJ 2.5 to 3.7 ps, spur -36 to
  -33 dBc) with no flag. While locked, the logic skips single injection pulses at intervals,
  compares the averaged main decisions with and without the skip, and trims the DTC fine code until
  they agree. Test (model): a temperature ramp after lock keeps DJ and the spur inside their rows.

## Loss of lock (bbpd windows and the logic)

- **Window by mode (C3).** A half-cycle slip (the tank relocks on the other zero crossing) moves the
  divided edge by Tvco/2: 83 ps at 6.0 GHz, inside a 100 ps window. W is set by mode between Tvco/4
  and Tvco/2 at every corner: 60 ps at 6.0 GHz and 90 ps at 4.0 GHz, each within +-30 %. Built in
  the bbpd (mode_hi input); its window bench shows +-83 ps flagged and +-42 ps not at 6.0 GHz.
  Test still to come (model with logic): a half-cycle slip raises the loss-of-lock flag.

## Model

- A temperature ramp after lock (C1, C2), and a half-cycle slip (C3).
