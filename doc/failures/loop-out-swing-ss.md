# loop: output swing below 500 mVppd at ss, 6.0 GHz (open)

- Seen: benches/loop.py at ss (build/runs/loop_ss, 2026-12-21 07:28 to 08:14, blocks of HEAD
  d252711): the serializer-side swing over the last ten reference cycles of the 6.0 GHz runs
  started in lock is 452 mVppd (hi_lock) and 449 mVppd (hi_jitter), against the 500 of row
  out_swing; 819 mVppd at 4.0 GHz (lo_lock). The duty error is 0.08 % and 0.48 %.
- Cause: the amplitude calibration at ss holds tail code 12 at 6.0 GHz (back-off 2), where tank 2
  swings about 0.43 V peak-to-peak differential (tank 1: 0.37 V at the calibration's end, 0.43 V
  free-running in the whole deck), and outbuf_cml's gain at 6.0 GHz, ss, 125 C does not lift that
  to 500 mVppd into 40 fF plus 100 um a side.
- Fix: none in the loop bench. Either outbuf_cml gains more at ss at the loop's own swing, or the
  VCO's calibrated swing at ss is larger (the same swing starves div2_cml's converter:
  doc/failures/loop-div-dead-ss-hi.md).
