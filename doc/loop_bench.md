# The loop bench

`benches/loop.py` runs Ditmo's analog blocks together in transistors at one corner (tt, ss or ff):
it places the codes, shows the loop in lock in both modes, and at the slow corner measures the
deterministic jitter on the output path. Under signoff it is the bench `loop`; standalone it is
`python3 benches/loop.py --corner CORNER`, and `make run` runs it at tt with a table of its
figures.

## Decks

| deck | file | holds | serves |
|---|---|---|---|
| tank | `benches/loop_tank.sp` | every device on the two tanks (`benches/levels/tank.sp`: bias, VCO with its coils, injector, dummies) and the input stages of div2_cml and outbuf_cml | the amplitude calibration, the coarse and fine placement at 50 steps a cycle, the injector's phase response |
| whole | `benches/loop.sp` | the whole analog loop (`benches/levels/ditmo_loop.sp`), the tracking filter in d_cosim, the serializer load | the runs the lock rows read, the phase step |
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
another bench. In the tank deck, per mode: the tail code by the amplitude calibration
(rtl/ditmo_ampcal.sv in d_cosim with short waits, injection off), whose slow-node levels at the end
start every later run of the mode; the coarse code from free-running runs at codes 8 and 24 and the
two codes around the interpolated one; the split fine code from free-running runs at mid-code and
32 half LSBs away, the interpolated code, and a secant step more when that is off by a step. The
target is N fref; the bench prints the residual df before and after.

## The lock phase

At the injection's quarter strength a phase error falls by only a few per cent a reference cycle
(the bench prints this restoring share for each deck), so a pull-in from the free-running phase
takes hundreds of cycles, far more than a CI run can afford. The specification allows two runs in its place, each figure naming its run: a settling
run on the behavioural loop fitted at the corner, and a transistor run started in lock. The bench
therefore starts every transistor run at the deck's own lock phase.

The lock phase comes from the injector's phase response at the corner. A tank-deck run with
injection on at a split code that drifts about a VCO period in 14 reference cycles slips through
the whole response; its phase map (the tank's move per reference cycle against its phase before
the pulse) is fitted with a constant and two harmonics. In lock the map is zero, and a deck whose
free-running frequency is f instead of the slipping run's f_beat has its drift moved by
(f_beat - f) Tref Tvco a cycle, so its lock phase is the stable zero of the fitted map shifted by
that amount. Each deck's f is read over the same window (9 to 12.9 ns, before the first pulse), so
the swing's settling after the start kick is the same in each. A probe run, the deck itself up to
its first injected edge, gives the whole deck's f and the tank's phase there; the reference's
injected edges are then shifted so that the first meets the lock phase.

In lock every pulse meets the tank at the same phase and lifts its swing, which the slipping run
averages out, so the prediction misses (doc/failures/loop-lock-phase-offset.md), and the phase
does not approach lock in one motion. A run started at the prediction follows L + A r1^k + B r2^k
to 0.01 to 0.04 ps rms (every lock trajectory of CI on 50cf86b): the pulses build their kick into
the swing over a few cycles (B r2^k, r2 0.72 to 0.92), and the injection restores the rest slowly
(A r1^k, 1 to 6 % a cycle at a quarter strength) to the deck's lock phase L, 4 to 21 ps from the
prediction (doc/failures/loop-lock-approach-two-exponentials.md). The lock rows therefore come
from two or three whole-deck runs:

1. the approach run, 40 cycles from the prediction, whose trajectory is fitted so (r1 and r2 on a
   grid, L, A and B by least squares);
2. the lock run, started with the slow part moved by the d that leaves the fitted phase flattest
   over the cycles the rows read (d = -A where the kick has died out by then); it settles for 20
   cycles and the rows read the next 20. A fit worse than 0.1 ps rms, or a move of more than a
   quarter VCO period, is not used (the lock run then starts at the prediction);
3. the two runs fitted together: one L, r1, r2 and kick B, the lock run's slow part A2 the
   approach run's A1 plus the known start move (or A2 free where that fit is worse than 0.1 ps
   rms: the phase map is not linear over 15 to 30 ps). The lock run has settled when its own
   phase, a straight line fitted over its 20 measured cycles, moves by at most 0.6 of the 0.8 ps
   that 10 ppm allows at 6.0 GHz over 20 cycles (6 ppm); then the rows read it. Else a third run
   of 20 + 20 cycles starts where the joint fit puts the lock run's slow part at zero (the same
   flattest-start rule on A2), which is close to where the lock run was heading and so a small
   move on the map, and the rows read that run. Where neither joint fit holds, the lock run's own
   fit places the third run; where that fails too, no third run is made and the rows read the lock
   run, and the bench says so.

The third run costs a run only where the lock run has not settled; a run that settles is not
lengthened. Every run prints its trajectory against the prediction and its minutes, and the fits;
the figures `lock2_ppm` (the lock run) and `lock3_ppm` (the third run) each name their run, and
the rows' figures (`inlock_ppm`, swing, duty, power) name the run they were read from
(`lock_rows_run` is 2 or 3).

The jitter run at ss starts from the prediction moved by a tank-deck check run (40 cycles from the
prediction, fitted over its second half at the phase response's restoring share), as in the CI run
that met row dj.

The injection's reach is not always centred on the free-running rate: the phase map's mean move
can be as large as its swing (doc/failures/loop-lo-reach.md). Where a deck's placed code puts its
drift beyond 0.7 of the reach about its middle, the bench moves the split code toward the middle,
to half the reach, as the logic moves fine after a window flag, and runs that deck's free-running
probe again at the moved code; the figure `split_reach`, `split_whole` or `dj_split` names the code
each deck ran.

The behavioural loop (`benches/loop_bhv.py`) is fitted at the corner: its free-running frequency
to the placement, its injector's delay and charge to the tank deck's lock phase and strength. Its
settling run from the free-running phase gives the behavioural lock figures. A pull-in from the
free-running phase on transistors is still available as `--pullin`.

## The deterministic-jitter run

Deterministic jitter is a property of the output path, and a state settled at 50 steps a cycle is
about 7 MHz off at 200 steps (Kit and tool notes, ngspice), beyond a lock range of 2 to 4 MHz
(Ditmo architecture, Injector). So the jitter run has its own
deck and its own codes. At 6.0 GHz, from the start of the bench and beside the other runs, the
output-path deck places coarse and the split fine code at 200 steps a cycle from free-running
runs (the coarse code is the tank deck's, or its neighbour when that is off by more than half a
coarse step; the tail code is the tank deck's amplitude calibration's). The free-running run at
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
wall time. A mode's lock runs are sequential (approach, lock, and the third run where the lock run
has not settled), so a third run adds one 40-cycle whole-deck run to that chain's wall time and
CPU minutes; a mode whose lock run settles costs what it did with two runs.

## Options while designing

`--only hi|lo` runs one mode, `--no-jitter` leaves out the jitter run, `--jitter` adds it at tt or
ff, `--step` adds the phase step run (whole deck, 20 cycles from the lock phase, the reference
20 ps later from its eighth edge), which `benches/model_bench.py --loop` compares with the model and
which judges no row in CI, `--pullin` pulls in from the free-running phase over 70 cycles instead
of the runs started at the lock phase, `--reuse` takes the placement of the last run in the same
folder (`--base`), `--resume` (with the placement as `--reuse`) takes every run whose folder
holds the same deck, cells and header text and a clean log instead of running it again, so a
chain that was stopped or whose later steps changed goes on from its last run (the bench
prints each run it took so), and `--table` prints the figures as a table, each with the run
that made it.
