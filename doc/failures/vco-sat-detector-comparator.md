# vco: sat_ok stuck low, then slow to rise

- Seen: with the swing 90 mV inside the saturation bounds and the detectors carrying 0.02 uA,
  sat_ok stayed low (comparator node x at 0.46 V, tt). Later, with the mirror fixed, x recovered
  from a saturated code at ~40 mV/ns, so a calibration step of 10 to 15 ns read a passing code as
  failing (ff, 125 C: codes with 56 and 111 mV of margin read low after a failing trial).
- Cause: the comparator mirrored sub-uA currents in L = 0.5 um devices: the diode sat at 0.3 V and
  the output at 0.5 V, and drain-induced barrier lowering in weak inversion raised the copy by a
  third, as large as the detector's signal. Then the output node (~20 fF) was charged by the
  difference of ~1 uA currents.
- Fix: mirror devices of L = 1 to 2 um; a 3.5 uA standing current through the detector diode
  (release in ~0.5 ns); a single-finger reference into x (x ~ 9 fF); detectors 10 um so that the
  trip current (~0.5 uA, about 30 mV from triode at tt) stands above the mirror errors.
- Runs: build/runs/vco_dev/st3_tt to st8_tt (code staircases, tt), build/runs/vco_ff_125 (ff 125 C).
