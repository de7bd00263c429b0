# rtl: the acquire kept a coarse code the fine bank could not reach

- Seen: tb/test_ctrl.py test_acquire_moves_coarse with the model bench's tt fit (2026-12-21):
  the tank made 30 MHz faster at the start of step 2; the acquire at the searched coarse 15 ended
  with F* = 110 and a count of 1025 against 1024, so coarse did not move; the injection-on count
  check then missed and the sequence searched again, locking at coarse 17 instead of 16.
- Cause: beyond the fine range the bang-bang loop slips cycles, its decisions alternate and the
  integrator wanders below the rail, so F* (the mean code) stays well inside the rail test
  (within 4 of 126); one slip in the averaging window is within the count tolerance of one, which
  the count's window-edge ambiguity needs.
- Fix: the sequencer also watches the detector's windows (win_early or win_late) through the
  acquire's averaging; a window out there is a slip, and coarse moves by one on F*'s side of
  mid-code (rtl/ditmo_seq.sv). The case passes; the cold-start lock times with the CI run's ss fit
  are unchanged (35.728 / 35.744 us; make -C tb sim TB=ctrl, 28 of 28 passed, 2026-12-21).
