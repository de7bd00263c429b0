# The loop bench

`benches/loop.py` runs Ditmo's analog blocks together in transistors at one corner (tt, ss or ff):
it places the codes, shows the loop in lock in both modes, and at the slow corner measures the
deterministic jitter on the output path. Under signoff it is the bench `loop`; standalone it is
`python3 benches/loop.py --corner CORNER`, and `make run` runs it at tt with a table of its
figures.

## Decks

| deck | file | holds | serves |
|---|---|---|---|
| tank | `benches/loop_tank.sp` | every device on the two tanks (`benches/levels/tank.sp`: bias, VCO with its coils, injector, dummies) and the input stages of div2_cml and outbuf_cml | the amplitude search, the coarse and fine placement at 50 steps a cycle, the injector's phase response |
| whole | `benches/loop.sp` | the whole analog loop (`benches/levels/ditmo_loop.sp`), the tracking filter in d_cosim (its code held), the serializer load | the probe, the two ten-cycle runs a mode, the settle at tt, the phase step |
| output path | `benches/loop_out.sp` | the tank level with div2_cml, div_tspc_812 and outbuf_cml whole (`benches/levels/output_path.sp`), the serializer load (40 fF a side and 100 um of wire), the skip request as the logic drives it | the jitter run and its placement at 200 steps a cycle |

Every deck takes its reference through 50 ohm with 50 ps edges and its biases from bias_beta. No
deck sets rshunt: the nodes that had no DC path, the TSPC dividers' dynamic nodes at a standing
clock and bbpd's mode-gated capacitors in the high mode, have one in the blocks
(doc/failures/div-tspc-no-dc-path.md, doc/failures/bbpd-ss-cold-operating-point.md).
`benches/loop_op.py` runs the whole deck, built as the bench builds it, to its operating point
only. The injection enable rises at 12 ns, while the reference is low (its edges are
at 9 ns, not injected, and from 13 ns on): an enable that rises with the reference high fires a
pulse at once in a block that gates the reference statically.

## Placement

Every code is found in the bench's own decks at the step of the run it serves; none comes from
another bench. In the tank deck, per mode: the tail code by a short amplitude search, the coarse
code from free-running runs at codes 8 and 24 and the two codes around the interpolated one, the
split fine code from free-running runs at mid-code and 32 half LSBs away, the interpolated code,
and a secant step more when that is off by a step. The target is N fref; the bench prints the
residual df before and after.

The amplitude search is rtl/ditmo_ampcal.sv's rule run from the tank deck's control block, the
tail bits stepped as DC sources with injection off: tail code 15 from the start kick for 8 ns, then
four trials of 30 ns, most significant bit first, each kept when sat_ok is high at its end, then
the largest passing code less the back-off of 2 codes, floored at 0, held for 30 ns; when no trial
passed, that last segment is the trial of code 0, and a low sat_ok there fails the bench. sat_ok
comes back 11 to 25 ns after a code change (doc/failures/vco-calibration-step-short.md,
doc/failures/vco-calibration-step-20ns.md), so a trial is 30 ns, as in the vco bench; the run
prints the latest sat_ok edge of any trial and flags one later than 0.8 of the trial. The run is
158 ns against the 280 ns of the calibration in d_cosim it replaces. The slow core nodes' levels
over its last 4 ns start every later run of the mode (`calibrate_tail`, which
`benches/model_bench.py` calls too).

Checked once at tt against the calibration in d_cosim it replaces (calibrate_tail of a9ad178,
280 ns, build/runs/loop_tt_dcosim, 2026-12-23 00:32 to 00:42 UTC): both held tail code 12 at
6.0 GHz and 7 at 4.0 GHz, the same codes (the search: build/runs/loop_tt, 00:45 to 00:51 UTC, on
the working tree of 07a6d9d). The search's slow-node levels are within 3 mV of the calibration's
(sn1 0.412 against 0.409 V at 6.0 GHz), its latest sat_ok edges 19.7 and 20.9 ns after a code
change; it took 5.9 and 3.5 minutes (47400 and 31600 steps) against 9.5 and 6.5.

## The lock phase

At the injection's quarter strength a phase error falls by only a few per cent a reference cycle,
so a pull-in from the free-running phase takes hundreds of cycles, far more than a CI run can
afford. The specification allows two runs in its place, each figure naming its run: a settling
run on a behavioural loop fitted at the corner, and a transistor run started in lock (Ditmo
architecture, Sign-off in CI).

The lock phase comes from the injector's phase response at the corner. A tank-deck run with
injection on at a split code that drifts about a VCO period in 14 reference cycles slips through
the whole response; its phase map (the tank's move per reference cycle against its phase before
the pulse) is fitted with a constant and two harmonics. In lock the map is zero, and a deck whose
free-running frequency is f instead of the slipping run's f_beat has its drift moved by
(f_beat - f) Tref Tvco a cycle, so its lock phase is the stable zero of the fitted map shifted by
that amount. Each deck's f is read over the same window (9 to 12.9 ns, before the first pulse), so
the swing's settling after the start kick is the same in each. A probe run, the whole deck up to
its first injected edge, gives the whole deck's f and the tank's phase there; the reference's
injected edges are then shifted so that the first meets the lock phase.

Every run starts from the amplitude search's end: the slow core nodes and both tanks' common mode
at their levels over its last 4 ns. Until 2026-12-23 the common mode was left at the operating
point, and it settled with a time constant of about 20 ns after the start, moving the tank by about
2 MHz over the first 60 ns (doc/failures/loop-tank-cm-start.md): the placement read a frequency the
tank then left, the phase response took the move for a mean push of the pulses, and a run started
at the predicted lock phase followed two exponentials (L + A r1^k + B r2^k, A and B of 10 to 150
ps) that were mostly this settling (doc/failures/loop-lock-phase-offset.md,
doc/failures/loop-lock-approach-two-exponentials.md). With the common mode carried, the first run
at tt (build/runs/loop_tt_cm, d82a79c with ab9a7e5's common-mode start, 2026-12-23) put the mean of the +e and -e runs
within 0.6 ps of the prediction, A -0.12 ps and B -0.48 ps at 6.0 GHz.

## The lock rows: two runs

**The transistor runs.** Per mode, two whole-deck runs of ten reference cycles from the same probe,
started at +e and -e (e = 4 ps) about the predicted lock phase, with the divided edge brought to
the detector's zero. The divider starts in any of its states, so its edge can sit anywhere in the
reference period (1.45 and 1.65 ns from the zero in the first probes at tt); in the product the
acquire brings it to the detector (Ditmo architecture, calibration step 2). The bench reads the
probe's divided edge against the sampler's clock at the reference edge before the first injected
one, moves it by the phase from there to the lock phase, and shifts the injected edges later by
the whole VCO periods that bring it within half a period of the zero: the tank's phase at the
pulses stays the lock phase, less the free-running drift over the added delay, which the shift
takes out. The DTC takes the rest, on the DTC's curve of the model's fit at tt (model/fit_tt.json)
scaled to the delay the probe measures at codes 16 and 32. The main sampler decides after its
clock (doc/detector.md), so the zero is its inputs' crossing at the flip against its clock edge,
`sa_offset_ps` of benches/bbpd_decide.sp, run once a corner on bbpd alone beside the placement
(doc/failures/loop-detector-zero-misplaced.md). They give:

- `count_err_cycles` (row lock_count): in each of the ten cycles of each run, exactly one div_clk
  rising edge within half a reference period of the detector's zero (the sampler's clock edge),
  24 (16) tank 1 rising edges from it to the next cycle's, and neither window flag at the cycle's
  decision (read 2.5 ns after the sampler's clock). The figure is the number of failing cycles of
  the worse mode, over all its runs; a mode whose runs failed leaves it out. The output's edge
  count alone cannot see a dead divider or injector (R52 of the design review).
- `sign_err` (row lock_sign): the two runs' difference, about 2 e r1^k, in which the pulses' kick
  and the prediction's miss cancel, must shrink (its fitted ratio a cycle below 1), and the
  detector's decisions must point against e: most of the ten late at +e, most early at -e. The
  figure is the number of modes that fail either. One decision alone does not serve: the divided
  edge carries a four-cycle pattern of 7 to 9 ps peak to peak (the /4 stages on ref_clk and
  div_clk; tt, build/runs/loop_tt_cm), larger than e.
- the output's swing and duty error (the worse run, worse mode) and the power at 6.0 GHz (their
  mean), over each run's ten cycles of the last pair;
- the delays the edge model takes: ref_clk after the source edge, the injector's pulse centre
  after it (the pulse on from x rising to er rising in ref_buf_inj), the DTC's delay, and the
  divided edge at the sampler after the tank edge before it;
- the fit of their mean, L + A r1^k + B r2^k with r1 from the difference: the runs' lock phase and
  restoring share, printed beside the phase response's.

The probe reads one free-running divided edge, so its trim misses the zero under injection by
the pattern's value there and by the divided edge's move under injection (review C4): at tt the
first pair's mean sat 4.0 ps (6.0 GHz) and 6.7 ps (4.0 GHz) early of the zero, so that at 4.0 GHz
both runs read early in every cycle. Where a pair does not straddle the zero (the mean of each run's
divided edge over its first eight cycles, two whole patterns, late at +e and early at -e), the
bench trims the DTC by the pair's measured miss, as the logic's DTC search trims it under
injection, and runs the pair again (MODE_plus2, MODE_minus2). `count_err_cycles` counts the cycles
of every run; the sign, the outputs and the edge model's delays come from the last pair;
`align_miss_ps` prints the first pair's miss.

**The settling run.** The edge model (model/edge.py, class Ilcm) at a fit built from this bench's
own runs at the corner (`Chain.edge_fit()`): g(theta) from the phase response (the pulse's move in
s a reference cycle with the drift taken out, in rad, the tank's phase at the pulse from its phase
before the source edge and the injector's delay), the tuning from the placement runs over the
same early window, the delays and the detector's zero from the two runs, the DTC's curve scaled as
for the trim; the detector's noise, window samplers and polarity are the tt fit's, and the edge
template is left out (zeros): neither moves the lock error. It starts from the probe's free-running
phase with its divider where the probe's divided edge sits, waits 512 reference cycles for the
pull-in (sequencer step 3), runs the logic's DTC search (model/track.py, step 4) and then 16384
cycles of the logic's tracking on skipped pulses (SkipTracker, as the model bench runs it); its lock
error over the last 20 cycles is `lock_hi_ppm` / `lock_lo_ppm` at ss and ff, and `lock_lo_ppm` at
tt. It prints its lock phase and restoring share beside the phase response's and the two runs'.
A fit or settle that fails leaves its figure out, so its row fails, and the bench says why on
stderr. Beside it the bench prints the same state with the codes held after the DTC search and no
skips (`edge_held_lock_ppm`, its lock phase beside): with the injector's phase map as measured
(its mean move larger than its swing) the logic's tracking steps fine toward df = 0 and to the
edge of the injection's reach, or out of it (doc/failures/loop-edge-tracking-reach-edge.md, OPEN).

**6.0 GHz at tt (row lock_typ)** stays a whole-transistor settle: one whole-deck run started where
the fit of the two runs' mean puts the slow part at zero (the start that leaves the fitted phase
flattest over the cycles read), 8 cycles to settle and the last 20 read. A fit worse than 0.1 ps
rms, or a move of more than a quarter VCO period, starts it at the prediction, said so.

The jitter run at ss starts at the prediction; its own settle's drift is fitted and removed (below).

The injection's reach is not always centred on the free-running rate: the phase map's mean move
can be as large as its swing (doc/failures/loop-lo-reach.md). Where a deck's placed code puts its
drift beyond 0.7 of the reach about its middle, the bench moves the split code toward the middle,
to half the reach, as the logic moves fine after a window flag, and runs that deck's free-running
probe again at the moved code; the figure `split_reach`, `split_whole` or `dj_split` names the code
each deck ran.

## The deterministic-jitter run

Deterministic jitter is a property of the output path, and a state settled at 50 steps a cycle is
about 7 MHz off at 200 steps (Kit and tool notes, ngspice), beyond a lock range of 2 to 4 MHz
(Ditmo architecture, Injector). So the jitter run has its own
deck and its own codes. At 6.0 GHz, from the start of the bench and beside the other runs, the
output-path deck places coarse and the split fine code at 200 steps a cycle from free-running
runs (the coarse code is the tank deck's, or its neighbour when that is off by more than half a
coarse step; the tail code is the tank deck's amplitude search's). The free-running run at
the placed code also serves as the probe. The run then starts at its lock phase as the phase
response predicts it, settles for 20 reference cycles and measures 10.

DJ is read against the settled clock (Ditmo architecture, Sign-off in CI). A run started at the
predicted lock phase is still approaching lock in its window: the prediction misses by a few ps
(doc/failures/loop-lock-phase-offset.md), and the phase moves in two motions, the pulses building
their kick into the swing (a ratio of 0.72 to 0.92 a cycle) and the slow approach the injection
restores (doc/failures/loop-lock-approach-two-exponentials.md). Settling that away would take
over a hundred cycles at 200 steps. Instead the tank's phase before each of the 21 injected edges
up to the window's first is fitted as L + A r1^k + B r2^k (benches/loop_dj.py), these cycles hold
no skipped pulse, and the fitted motion, carried on over the window, is taken off every output
edge there. What is left is the clock as it would run settled, with the skipped pulse's step in
it. The bench prints DJ raw (`loop.dj_raw_pp_ps`) and against the settled clock
(`loop.dj_pp_ps`, the row's figure), the fitted drift over the window in ppm (`loop.dj_drift_ppm`),
the fit's rms (`loop.dj_fit_rms_ps`) and how well the fit to all but the last five of its phases
predicts those five (`loop.dj_fit_holdout_ps`). A fit worse than 0.1 ps rms gives no DJ: the run
fails. No tank-deck check run moves the start any more: at a quarter strength its offset did not
carry to the output path (doc/failures/loop-lock-phase-offset.md), and the drift it was meant to
reduce is now removed.

The skip request is driven as ditmo_ctrl drives it: it rises 0.25 ns after a reference rising
edge, stays high for one clk_lg cycle (four reference cycles) and comes once in 8 clk_lg cycles;
the injector drops the pulse of the reference edge after the request rises. The request is placed
so that the dropped pulse is the fifth of the measured window; in a run of 30 cycles the one 32
cycles before it would fall before the first pulse, so the settle holds none.

Beside DJ the bench prints, each after a comment line naming its run: the window's lock error
(`loop.dj_lock_ppm`, raw: it holds the skipped pulse's step, 2.4 to 3.0 ppm with no drift at all;
Design review of the architecture, Round 4), the residual df of the placed code (`loop.dj_df_mhz`: its free-running
frequency in that deck at 200 steps against N fref), the 250 MHz spur of the window's output
edges (`loop.dj_spur_dbc`, model/measure.py's spur_dbc), which the model's spur at ss must match
within 3 dB, and the tank's phase move over the window (`loop.dj_creep_ps`). `--no-lock` runs the
placement, the phase response and the jitter and step runs alone (while designing).

Measured at ss, 6.0 GHz (benches/loop.py --corner ss --only hi --no-lock --base loop_ss_clean on
e316b18, from scratch, 2026-12-23 01:23 to 02:00 UTC, `# cpu_minutes loop ss: 49.9` for the
placement, the phase response, the jitter run and the step twins): from the prediction the phase
rose 3.05 ps over the 20 settling cycles, the last of them by 0.03 ps a cycle. The fit (rms
0.008 ps; its last five phases predicted within 0.052 ps) puts the lock phase 3.13 ps above the
prediction and the drift over the window at -4.13 ppm. DJ 0.771 ps raw, 0.758 ps against the
settled clock; the window's lock error -5.05 ppm raw, spur -47.8 dBc, creep 0.16 ps, df of the
placed code +0.132 MHz. Run hi_jitter took 21.2 minutes at 7.95 ms a step, the output path's
placement three runs of 2.0 to 2.5 minutes. Fitted on the first 9 to 15 phases of the same run
instead, the fit missed the next ten cycles' motion by 0.10 to 0.15 ps (on the printed phases),
so the settle stays at 20 cycles.

## The phase step

Row step_model compares the edge model with the transistors on a 20 ps reference phase step
(Ditmo architecture, Sign-off in CI). Two tank-deck runs, twins from the same state at the placed
code, start side by side at the tank deck's lock phase; in one the reference is 20 ps later from
its eighth edge on. The injection lock acts alone there, and the twins' difference, the tank's
phase before each reference edge, stepped minus unstepped, is the response: the approach both
twins share (the prediction's miss and the kick into the swing) falls out of it. It reads -20 ps
at the stepped edge and returns toward 0 as the pulses pull the tank.

The twins run until the transistor has recovered half the step, with margin: 2.5 half-lives at
the restoring share a cycle that the phase response gives at the lock phase (benches/loop_step.py
cycles_after, 16 to 60 cycles; 28 at a share of 0.061). The twins measured below recover at 0.8 of
that share; one that recovered at half of it would still pass half the step in that time. A
response that has not recovered half the step gives no figure and says so on stderr: a model
with no injection at all would pass a 20 % row on a response that has barely started (Design
review of the architecture, Round 4).

The model's response is model/edge.py's Ilcm at a fit from this bench's own phase response
(benches/loop_step.py minimal_fit): g(theta) is the map's injection part (the move a cycle less
the slipping run's drift) as a phase move in rad, the VCO's phase at the pulse theta = -2 pi p /
Tvco for a tank phase p, g > 0 moving edges earlier; the free-running frequency is the placement's;
the edge template and the delays are zero. A stepped and an unstepped copy started in lock give
the model's difference in the twins' terms. `loop.step_err_pct` is the largest |model -
transistor| over the cycles after the stepped edge, in % of the step; the bench prints both
responses cycle by cycle and the share each has recovered (`loop.step_recovered_pct`,
`loop.step_model_recovered_pct`).

Measured at ss, 6.0 GHz (the same run as above): restoring share 0.061 a cycle, so 28 cycles
after the step; each twin 45927 steps, 4.5 and 4.6 minutes at 5.9 to 6.0 ms a step. The
transistor recovered 75.2 % of the step and the model 81.8 %; step_err_pct 7.4 %, largest about 20
cycles after the step, the model ahead. A first pair of 41 cycles (ba7d415, build/runs/loop_ss,
2026-12-23 00:54 UTC) recovered 87.2 % with the same 7.4 %: the twins recover at 0.8 of the phase
response's share, not the third the lock approach showed, hence 2.5 half-lives. The unstepped
twin moved from 37.89 to 43.92 ps, toward the tank deck's own lock phase about 6 ps above the
prediction, which the difference takes out.

## Time and CPU

At most three ngspice processes run at once (`--workers`), the jitter chain first when a slot
frees. The bench prints every run's minutes and milliseconds a step, and at exit its CPU minutes
(its own and its children's) on the comment line `# cpu_minutes loop CORNER: N`. Under signoff
every bench at every corner starts at once on eight cores, so the sum of CPU minutes sets CI's
wall time. Per mode the whole deck runs the probe and the two ten-cycle runs side by side, and at
tt the 6.0 GHz settle of 28 cycles after them.

Measured (8 cores; the milliseconds a step follow the load, about twice as many with eight
processes running as with one):

| corner | run | CPU-min | wall minutes of its runs, by part | target (Ditmo architecture, Sign-off in CI) |
|---|---|---|---|---|
| tt | CI 667a6ff (every bench at once; the whole deck 44 ms a step, the tank deck 23) | 93.1 | tails 28.0, placement 18.5, phase responses 22.7, probes 7.2, trim runs and pairs 58.4, settle 20.8 | 45 |
| ss | CI 667a6ff | 143.4 | tails 27.5, placement 17.8, phase responses 20.5, probes 6.2, trim runs and pairs 47.8, DJ placement 27.7, DJ run 46.29, step twins 25.6 | 65 |
| ff | CI 667a6ff | 75.6 | tails 27.1, placement 18.1, phase responses 21.3, probes 6.8, trim runs and pairs 61.0 | 25 |

The runs' wall minutes add to about 1.7 times the bench's CPU minutes there: with every bench
started at once, 15 to 17 ngspice processes shared the eight cores. Standalone at ff with two
workers beside the tt and ss benches (build/runs/loop_ff_f2 on b8f2068) the bench printed 83.4
CPU-minutes. Every corner is over its target. The trim runs and the pairs cost the most (three
whole-deck runs a mode), then the two amplitude searches (158 ns of tank deck each), and at ss the
DJ run at 200 steps a cycle in one process.

## Options while designing

`--only hi|lo` runs one mode, `--no-jitter` leaves out the jitter run, `--jitter` adds it at tt or
ff, `--no-settle` leaves out the 6.0 GHz whole-deck settle at tt, `--step` adds the phase step
twins at tt or ff, `--no-lock` runs the placement, the phase response and the jitter and step runs
alone, `--reuse` takes the placement of the last run in the same folder (`--base`), and `--table`
prints the figures as a table, each with the run that made it.
