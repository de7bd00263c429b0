# meas: the sawtooth DJ reads (N - 1) / N of df Tref / f0

**Seen.** The planned check of dj_pp() on a sawtooth was "DJ = df Tref / f0 within 2 %": the edges
of a clock at f0 + df, re-aligned at every 250 MHz reference edge. With df = 1 MHz,
`dj_pp(sawtooth_train(f0, df), f0)` read 0.639 ps at 6.0 GHz against 0.667 ps (-4.2 %), and
0.937 ps at 4.0 GHz against 1.000 ps (-6.3 %).

**Cause.** Not a fault of dj_pp(). The architecture's formula (section "Detector, lock range, trim
and tracking") is the phase drift over a whole reference period: 24 (or 16) steps of df / f0^2.
Each period holds N = f0 / f_ref edges, and their TIEs are e0, e0 - d, ..., e0 - (N - 1) d; the
N-th step is taken back by the injection before another edge lands. So the peak-to-peak of the
edges is (N - 1) d = (N - 1) / N x df Tref / f0: 23/24 at 6.0 GHz, 15/16 at 4.0 GHz. The
sawtooth's fundamental, and so the spur, is not affected the same way: the spur read -47.94 dBc
at 6.0 GHz and -47.91 dBc at 4.0 GHz against 20 log10(df Tref) = -47.96 dBc.

**Fix.** test_sawtooth_dj expects (N - 1) / N x df Tref / f0 (within 2 %, and within 0.1 %);
test_sawtooth_spur_and_doubling keeps 20 log10(|df| Tref) within 0.1 dB. The formula in the
architecture is an upper bound on DJ that is 4.2 % high at 6.0 GHz; using it for the budget is on
the safe side. The model's check of design-review finding R3 ("the model at a set df returns
DJ = df Tref / f0", tests/test_edge.py test_sawtooth_dj_and_spur_double_with_df) takes the same
factor (N - 1) / N, within 1 %.

**Run.** `python3 -m pytest -q tests/test_measure.py` in /work/main (synthetic trains, no ngspice),
with df = 1 MHz, 100 reference periods, and the two figures above printed by a one-off
`dj_pp(sawtooth_train(...))` call on the test's own train.
