# loop: enabling injection with the reference high fired a pulse

- Seen: the tank and whole decks raised inj_en at 10 ns, while the reference (edges at 9 ns and
  from 13 ns on) was high. The present ref_buf_inj gates the reference with inj_en statically, so
  the enable itself made a pulse. Two tank-deck runs at ss (high mode, tail 10, coarse 16, split
  63; build/runs/dj_enable, 2026-12-22 02:00 UTC, blocks of 4af981e), identical but for the enable
  time, read a supply current event of 5.7 mA at 10.77 ns with the enable at 10 ns (0.45 mA at
  most with it at 12 ns), and tank 1's edges from 11.2 to 12.8 ns 1.96 ps earlier than with the
  enable at 12 ns (0.005 ps apart before 10.5 ns).
- Cause: the decks' enable time, not the block: a logic enable reaches the injector with the
  reference high unless the block latches it while the reference is low.
- Fix: every loop deck (tank, whole, output path) raises inj_en at 12 ns, with the reference low
  (TINJ_NS in benches/loop.py). The injector's own latch for inj_en and skip is the injector's
  change.
