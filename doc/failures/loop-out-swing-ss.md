# loop: output swing below 500 mVppd at ss, 6.0 GHz (block fixed; loop not rerun)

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
- Fix, in outbuf_cml (doc/failures/outbuf-running-swing.md): five stages with small pairs and high
  loads ahead of the output pair. Block bench outbuf_cml_tran, 6.0 GHz, 2026-12-21: 647 mVppd at
  0.2 V peak differential in and 739 at 0.28 V at ss, 125 C (400 and 509 before), 678 with bcs
  resistors and capacitors at 1.14 V; duty error <= 0.92 %; power <= 5.23 mW. The loop's tank 2
  swing (0.43 Vppd, 0.215 V peak) lies between those two inputs. Tank 2 carries 0.7 fF more a node
  and tank 1 0.5 fF more (the dummy input stage follows), so the codes move slightly. The whole
  loop was not rerun after this change: the 452 mVppd above is the old block's figure.
