# vco: calibration steps shorter than the swing's settling; the first trial fails (OPEN, loop bench)

- Seen: the loop's tank deck (sat_ok taken 12 ns after each code change, 40 ns at code 15 first)
  calibrates tail code 5 at 6.0 GHz, tt, where the vco bench (15 ns steps, 8 ns at code 15) found
  11; the vco bench's own low mode at tt, -40 C calibrated 5 with 93 mV of margin. In both the
  first trial, code 8, read sat_ok low: sat_ok came back up 14.2 ns (tank timing, tt, 25 C, high
  mode) and 19.4 ns (vco bench, tt, -40 C, low mode) after the change from code 15, so the search
  kept none of the upper bits and ended at 7, less the back-off 2. The vco bench's high mode passed
  at -40 C with sat_ok up 13.5 to 13.8 ns into 15 ns steps.
- Cause: after the drop from code 15 the swing falls to its new level through the tail capacitor
  and the gate networks (tau ~5 ns with a slower tail), and sat_ok stays low until the swing is
  nearly there, longest for the code nearest the trip. The loads are not the cause: the vco bench's
  deck (stand-in loads) run with the tank deck's timing also calibrates 5, and holds 0.29 V peak
  at code 5 against the loop's 0.28 V. The sequencer's own step (112 ns) is long enough; the
  benches' shortened steps are not.
- Fix: the vco bench's steps are 30 ns, and it prints the latest sat_ok edge of any step after its
  code change (sar_last_edge_MODE_ns: 13 to 25 ns over tt, ss and ff, -40 and 125 C). With it the
  low mode holds 5 at tt, -40 C (code 8 fails) and 12 at ss, -40 C. The tank deck's steps
  (STEP_WAIT = 3 at 250 MHz) need the same: at least 30 ns from the code change to the sample
  (STEP_WAIT 8 at 250 MHz, as benches/loop.py in the working tree now has), and the same edge
  check; the tank deck is not run here.
- Runs: build/runs/vcod/exp/tailtiming.py tt 25 40 20 12 (the tank timing in the vco deck,
  2026-12-21 06:12); benches/vco.py --corner tt --temp -40 before the change
  (build/runs/vcod/base_tt_m40, 06:00-06:10).
