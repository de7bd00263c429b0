# rtl: the amplitude calibration lost a start that rose with a clock edge

- Seen: in d_cosim (benches/cosim/ampcal_smoke.sp with start at 14 ns, on a rising clock edge) the
  start was lost: the tail code stayed at 15 and vco_en never rose (`SMOKE FAIL`, 10 failures).
- Cause: the sequencer read start_i directly; Icarus updated the register that follows it before
  the logic that looks for its rising edge.
- Fix: start_i is registered first, and the edge is taken between that register and the next
  (one clock cycle more). The smoke deck now starts on a clock edge.
- Run that shows it: `make -C benches/cosim smoke-ampcal` (ngspice 45, Icarus 13): `SMOKE PASS`,
  codes 15, then 8, 12, 10, 9, held at 7.
