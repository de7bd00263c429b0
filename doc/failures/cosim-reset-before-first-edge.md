# cosim: a reset released before the first clock edge never reached the logic

- Seen: in a copy of benches/cosim/ampcal_smoke.sp with rst_n released at 1 ns and start_i rising
  at 2 ns (the first rising clock edge), the amplitude calibration never ran: the state left X
  through the case default at 2 ns, but start_i's register was still unknown there, so the start
  was lost.
- Cause: d_cosim hands the inputs' first values to Icarus without an event, so a reset that is
  low from time 0 gives no falling edge; the flops take it only at a rising clock edge, and a
  reset released before the first edge never acts.
- Fix: the decks hold rst_n low over at least one rising clock edge (the smoke decks to 8 ns and
  48 ns); benches/cosim/README.md says so.
- Run that shows it: the same copy with rst_n held to 8 ns and the start at 2 ns calibrates
  (code 7, done at 158.075 ns); `make -C benches/cosim smoke-ampcal` (ngspice 45, Icarus 13).
