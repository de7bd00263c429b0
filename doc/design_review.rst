==================
Ditmo review table
==================

This table links each finding of the Ditmo design review (R1 to R56) and each case of the second
review of the plan (C1 to C4), and one fault that a crossing run of the specification found (S1),
to the test or run of the project that answers it, with its status and the run that shows it.
It replaces the project's earlier review table in Markdown. The rows for R1 to R10 and C1 to C4
started from that table's statuses and runs as of the CI of 2026-12-20, ``make test`` on a clean clone; "CI" below without a date means that run. The block benches of
2026-12-21 are named by their run folders under ``build/runs/`` or by their command. A run shown as "-" has not been
made.

The Ditmo design review holds the texts of R1 to R10 and R24 to R28; R24's text stands unlabelled
before R25. Its texts of R11 to R23 are missing, so the rows for them take their content from the
places where the Ditmo architecture cites them (the section is named in the row). R15 and R20 are
cited nowhere in the plan, so their rows carry no test and no status.

The VCO and the injector were redesigned on the revised plan on 2026-12-21: a 1.2 nH tank, a
digital tail code set once by an amplitude calibration, and a differential charge-pulse injector
(Ditmo architecture, Frequency plan, VCO core and Injector). The rows below carry the new blocks'
figures from their block benches of that day, each with its run; first-cut figures that are kept
are labelled as such. The loop bench was rewritten to place every code in the tank deck at the step
of the run it serves (Ditmo architecture, Transistor loop bench and CI time).

This update adds the runs of 2026-12-21 that followed:

- The logic: the sequencer with its Gray counter and Johnson vernier, the monitor, self-test, the
  slip flags, the DTC preset and the tracking on skipped pulses, tested in a closed loop around the
  edge-by-edge model (``python3 tb/run.py``: 66 cases; the acquire case that moves coarse failed
  with the fit generated at tt until the sequencer learned to see a slip, on 0f4effa: 0
  failures). The logic's flow is not built yet.
- The edge-by-edge model and its bench: ``benches/model_bench.py --corner tt --write-fit --plots``
  (07:28 UTC, 28.7 min) generated the tt fit and printed spur -33.9 / -36.4 dBc (6.0 / 4.0 GHz),
  rj 0.061 ps (an estimate), lock time from a cold start 35.73 / 35.74 us, monitor error 0.019 %
  and loss of lock in 32 / 28 reference cycles. The model bench ran at tt only; its run at ss, the
  corner signoff uses, is pending.
- The corner runs: the injector (``benches/inj.py`` at tt, ss and ff, -40 and 125 C; Injector at
  the corners), the CML blocks on bias_beta's outputs at -40 and 125 C (CML blocks at the corners,
  on bias_beta, at the VCO's running swing), the VCO bench with 30 ns calibration steps and its
  cross-temperature case, the detector's window at tt, ss and ff, and the whole transistor loop at
  ss (``benches/loop.py --corner ss``, ~61 min), its runs started in lock at the lock phase of
  the behavioural loop fitted at the corner. The loop has not been run at ff, nor at tt with this
  bench; the rows R1, R4, R10 and R14 carry its ss run beside CI's tt run. vco_mm has run only as
  two standalone samples at ss (seeds 1 and 2); its 20 samples belong to CI.

Status words:

- **answered**: the test or run exists and shows the fix working.
- **partly**: part of the test exists and shows the fix; the rest is named.
- **open**: the test is built or being built and has not yet shown the fix.
- **not built yet**: the part belongs to a later stage (the sequencer, the edge-by-edge model, the
  logic's flow).

The clean-clone CI of commit 81cf19a (2026-12-21, ``make test``, SIGNOFF FAIL) ran the loop bench
at tt, ss and ff with the bench as the rows below describe it: 6.0 GHz lock error 19.3 ppm at tt
(pull-in run), 12.7 ppm at ss and 71.5 ppm at ff (runs meant to start in lock, which did not start at
the lock phase); 4.0 GHz -2.24, -0.68 and -1583 ppm; output swing 916, 452.8 and 1103 mVppd; duty
error 0.71, 0.47 and 0.69 %; power 12.4 mW at tt. Its vco_mm bench gave 1.41 to 1.64 deg over the
20 seeded samples at ss. Its model bench stopped at ss on the divider chain's fit (div2_cml does not
divide at ss, 6.0 GHz), so no model row has a value at ss from CI; the rows' model figures are the
standalone tt run's. Where a row below gives a standalone ss figure of the loop, that run predates
this CI.

Since then (CI on d76bf17 and 5008bc6, 2026-12-21): div2_cml divides at ss, 6.0 GHz at 0.2 V peak
differential (2.8 kohm latch loads) and outbuf_cml was redesigned in five stages, so the model
bench runs at ss and meets every model row there (spur -42.5 / -41.8 dBc, rj 0.089 ps as an
estimate, lock from cold start 35.73 / 35.74 us, monitor 0.0036 %, loss of lock in 32 / 32
cycles), and the loop at ss has a divided clock and 707 mVppd out. At tt each mode pulls in over 70
cycles (6.36 / 2.87 ppm); at ss the runs after a lock-phase run read -8.98 / 8.66 ppm (-0.48 / 8.17
in CI on d76bf17); at ff, with
the phase map mended (doc/failures/loop-phase-map-ff.md), -44.9 / 52.6 ppm (unmet). The logic
bench exits non-zero on a failing case that is not a listed miss, so the logic fault is caught by
its command; the circuit fault window_mode_gate (bbpd_window, row window_hi) replaces
cc_on_sx_nodes, whose vco reruns took 44 minutes of CI.

Then (CI on 13d9ff2, 2026-12-21): at ff each mode pulls in from the free-running phase over 70
cycles, as at tt, and reads 2.30 / 1.07 ppm, so the loop's lock rows are met at tt, ss and ff
(doc/failures/loop-start-in-lock.md, attempt 4). The vco bench reads the coarse 0 and 31 runs on a
settled swing, and sat_swing is met at every corner and temperature, 2.0 mV at tt -40 C the least
(doc/failures/vco-calibration-coarse-swing.md, attempts 2 and 3). The sequencer moves coarse when
the detector's window opens during the acquire's averaging (a slip), and the logic bench's 66
cases pass (doc/failures/rtl-acquire-slip-in-tolerance.md). A fourth fault, bbpd_polarity (the
detector's main decision inverted; row lock_time_hi), is entered for the release run only: in its
own run on a patched copy the model bench at ss printed lock_hi_us = lock_lo_us = 64, the cold
start's bound (no lock), and spur_hi -38.3 dBc; the release run on 3d32e44 did not count it
caught, since the bench exited 1 for want of the figures taken in lock (it now exits 0 there; not
yet rerun). The model bench ran at ff standalone (spur -35.6 /
-35.6 dBc there). Two more attempts on the deterministic jitter, a 0.25 Tvco pulse and a smaller
tail capacitor, cut the edge template by 10 and 20 % and were not kept
(doc/failures/inj-pulse-width.md, doc/failures/vco-amfm-high-mode.md).

Then (2026-12-22, the third round's findings R29 to R42, first part): the injector runs at about a
quarter of its strength, with inj_en and skip latched while the reference is low and one
reference pulse dropped a skip request; ditmo_ctrl has a skip output and tracks on skip pairs with
dtc_f following the other decisions; the model skips one pulse a request, reads settled templates
and adds the tracking's steps to its RJ estimate; the loop bench runs the DJ run at ss on an
output-path deck in its default run. The runs of that day are standalone unless CI is named:
``benches/inj.py`` at the corners (doc/injector_corners.md), ``benches/loop.py --corner ss``
(build/runs/loop_ss), ``benches/model_bench.py --corner tt --write-fit`` (clean clone of 0799789)
and ``--corner ss`` (clean clone of 29707dd), ``python3 tb/run.py`` on 29707dd. R32, R35 to R37
and R41 are answered in later work, as their rows say.

Then (2026-12-22, later): the lock rows' attempt 3 (a third whole-deck run from the joint fit of
the approach and lock runs, where the lock run still moves) met the two that CI a205d8a missed
(+2.50 ppm at tt, 6.0 GHz; -0.07 ppm at ss, 4.0 GHz; standalone loop bench runs on branch wt-lock);
bbpd and the TSPC dividers got DC paths and the loop deck dropped rshunt (R35); vco_mm checks the
calibration's result on each sample in place of the search. On that day's machine every bench ran
about 2.3 times slower than in CI a205d8a, so CI now runs CI's set (the loop and model benches exit
3 under ``make test`` and run in ``make full``; doc/failures/ci-time-slow-machine.md); the rows of
those benches below name their last recorded runs.

Then (2026-12-23, the fourth round's findings R43 to R56): the whole sign-off is back in CI.
``make test`` runs ``signoff run signoff/ditmo.toml`` whole; the loop bench proves its lock rows by
the specification's two runs at tt, ss and ff (the edge model's settle on the bench's own fit, and
per mode a four-cycle trim run and two ten-cycle whole-deck runs at +-4 ps, rows lock_count and
lock_sign), reads DJ against the settled clock and step_model from stepped and unstepped twins;
every deck of the loop bench starts with the tanks' common mode at its running level
(doc/failures/loop-tank-cm-start.md), which took most of the "mean push" and the two-exponential
approach of the earlier runs out; the vco benches drive the tail bits as the logic does; the fault
bbpd_polarity runs in every sign-off. "CI 667a6ff" below is ``.ci/run`` on a clean clone of
667a6ff with an empty HOME (2026-12-23, from 04:48 UTC); the standalone runs of that day are
``benches/loop.py --corner C --workers 2`` on b8f2068 (build/runs/loop_C_f2) and
``benches/model_bench.py --corner ss`` on ab9a7e5 (build/runs/model_ss). R49 and R50 are answered
in later issues, as their rows say.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 28 34 24 14

   * - finding
     - test or run
     - status
     - run that shows it
   * - R1. A fine-code change moves the locked phase.
     - The split fine code steps by half an LSB (``rtl/ditmo_track.sv``); balanced decisions leave
       it still and a one-sided window moves it one step (``tb/test_track.py``). ``benches/loop.py``
       measures DJ over ten reference cycles at 200 steps a cycle, started in lock at the lock
       phase of the behavioural loop fitted at the corner; the model counts code changes in
       steady state.
     - partly: the tracking tests pass; at ss the jitter run, started in lock, reads 2.88 ps of DJ
       at 200 steps (3.49 ps at 50 steps), which the injector's edge template sets (R27; the DJ
       row is unmet). tt and ff have not been run with this bench, and the model's count of code
       changes has not been reported.
     - ``benches/loop.py --corner ss``, 2026-12-21 (~61 min); ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures)
   * - R2. The frequency counter aliased.
     - Logic tests at -7 %, +7 %, twice the frequency and 0 Hz, each with the search result and the
       fault bit (Gray counter clocked by q1 with a falling-edge copy, and a Johnson vernier).
     - answered: the tests at -7 %, +7 %, twice the rate and 0 Hz pass, every count within +-1 of
       the model; the search ends at 0 / 31 / 31 with the fault bit, and at 0 Hz the dead flag
       then the fault bit are set.
     - ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures)
   * - R3. A model stepped once per reference edge cannot see the spur.
     - ``tests/test_measure.py``: a sawtooth of known df gives DJ = (N - 1) / N df Tref / f0 and a
       spur of 20 log10(df Tref) within 0.1 dB, 6.02 dB higher when df doubles. The edge-by-edge
       model at a set df (``tests/test_edge.py``).
     - answered: the edge-by-edge model at a set df gives DJ = df Tref / f0 and the sawtooth spur,
       both doubling with df, in both modes.
     - ``pytest tests`` in CI (94 passed); ``tests/test_edge.py``, 2026-12-21
   * - R4. Transistor-loop codes taken from another bench or from the model were off by ten LSBs.
     - ``benches/loop.py`` places coarse and the split fine code from the tank deck's own
       free-running frequency at the step of the run each serves (50 and 200 steps a cycle) and
       prints the codes with df before and after; its runs start in lock at the lock phase of the
       behavioural loop fitted at the corner. It measures the detector's offset against the
       divided edge in the whole deck's 6.0 GHz lock run.
     - partly: at tt (CI) df at mid-code +6.01 MHz, after placement -0.05 MHz (50 steps) and
       -0.03 MHz (200 steps); 4.0 GHz +0.66 to +0.10 MHz. At ss the 6.0 GHz run holds lock at
       1.39 ppm, but the 4.0 GHz run started ~15 ps off the lock phase (the lock-phase run had not
       settled) and reads -207 ppm. The DTC code is not searched in the deck.
     - loop bench in CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min); ``benches/loop.py --corner ss``, 2026-12-21 (~61 min)
   * - R5. The VCO swing had no current limit.
     - ``benches/vco.py``: rows startup_gain and sat_swing at every corner and both temperatures.
     - partly: startup_gain is 2.36 (ss, -40 C) to 3.04, so the row's 2 holds everywhere, but the
       plan's 2.5 is missed at ss -40 C and at ss 125 C (2.44). The saturation margin at the
       calibrated tail code, read on a settled swing, is met at every corner and temperature:
       2.0 mV at tt -40 C (the least; coarse 0, sat_ok low there), 24.0 at tt 125 C, 12.5 / 40.7
       at ff -40 / 125 C, 60.6 / 50.5 at ss -40 / 125 C.
     - vco bench in CI on 13d9ff2, 2026-12-21 (make test on a clean clone, empty HOME)
   * - R6. A wrong mode or a dead start was retried forever.
     - ``benches/vco.py``: row mode_purity, start kicked toward the wrong mode, and a transient of a
       mode switch with the core running. Logic tests of the retry and the fault bit.
     - partly: mode_purity after a start kicked into the unwanted mode's pattern is 63.9 to
       67.0 dB at every corner (row 20 dB, plan 26 dB), and the logic's tests of a wrong-mode start
       (retry, then the fault bit) and of a dead start (retry) pass. The transient of a mode switch
       with the core running has not been run.
     - vco bench, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C
       (2026-12-21); ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures)
   * - R7. Self-test with injection off unlocked the loop for good.
     - The model with the logic: self-test from lock returns to lock; the monitor row's error.
     - partly: the logic's test of self-test from lock returns to lock, reading 4096 counts,
       +0.0008 % against the model; the model bench reads a monitor error of 0.019 % at tt and
       0.0036 % at ss (row monitor, met). The self-test is not run in the transistor deck.
     - ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures); ``benches/model_bench.py --corner tt --write-fit --plots``, 2026-12-21 07:28 UTC (28.7 min); model bench in CI on 5008bc6 (ss)
   * - R8. Coarse, fine and DTC budgets did not add up.
     - ``benches/dtc.py``: DTC range, LSB and monotonicity at tt, ss and ff. ``benches/vco.py``: row
       fine_overlap and the top coarse step.
     - answered: the DTC has range 425 / 588 / 326 ps, fine LSB 0.42 / 0.52 / 0.36 ps and fine over
       coarse 1.74 / 1.62 / 1.86, monotonic (tt / ss / ff). The redesigned VCO's fine range is 1.58
       to 2.81 times its largest coarse step (row fine_overlap, 1.2), the largest step is 0.38 %
       at tt, and the coarse range covers each rate by 3.37 to 5.34 % (hi) and 2.72 to 4.90 % (lo)
       against 1.5 %.
     - ``benches/dtc.py`` at tt, ss, ff; vco bench, ``vco_<corner>_<temp>`` at tt 25, -40 and
       125 C, ss and ff -40 and 125 C (2026-12-21)
   * - R9. The DTC was calibrated with df up to half an LSB.
     - The model prints df after calibration against 0.15 MHz. The split code is dithered between
       floor and ceil of F\* (Ditmo architecture, Calibration sequence, step 3).
     - answered at tt: after the DTC search with the dithered split code df is at most 0.15 MHz
       with the fit generated at tt (6 seeds, both modes, 3 fractions). No fit of another corner
       has been tried.
     - ``tests/test_edge.py``, 2026-12-21, on the fit of ``benches/model_bench.py --corner tt --write-fit --plots``, 2026-12-21 07:28 UTC (28.7 min)
   * - R10. The whole transistor loop did not fit CI.
     - ``benches/loop.py`` runs each lock run and the jitter run started in lock, and prints the
       minutes of each run and the milliseconds a step of the tank deck and of the whole deck;
       ``.ci/run`` prints CI's wall time.
     - partly: the loop bench runs at tt, ss and ff in CI; at tt and ff each mode pulls in over
       70 cycles, at ss each mode starts at the lock phase after a lock-phase run. In CI on
       13d9ff2 the tank deck cost 7.0 to 7.3 ms a step and the whole deck 12.3 to 12.7 ms; the
       loop took 29.4 minutes at tt, 24.9 at ss and 28.6 at ff (the last to end), the model bench
       25.9 at ss; the whole CI took 53.7 minutes (spec check 46.0, faults 5.7). The same machine
       had run CI on 5008bc6 in 81.1 minutes (whole deck 20 to 25 ms a step). The jitter run at
       ss (30 minutes on the slower machine) and the model bench's comparison with the loop's
       phase step (about 80 minutes in series at ss) run outside CI.
     - CI on 13d9ff2, 2026-12-21 (make test on a clean clone, empty HOME, SIGNOFF OPEN); CI on 5008bc6
   * - R11 (Ditmo architecture, Injector). An AC-coupled switch puts half its coupling capacitance
       across the tank while it conducts, so every pulse retards: on the first cut g ran from -0.36
       to -0.05 rad, with no zero.
     - ``benches/inj.py``: the phase-response curve of the differential charge pulse crosses zero
       once a cycle with the stable slope, at 6.0 and 4.0 GHz.
     - partly: g crosses zero once a cycle with the stable slope at tt, ss and ff, -40 and 125 C,
       in both modes. The edges have not stopped drifting at the next reference edge: g moves
       0.025 to 0.115 rad from 4 to 6 ns after the pulse at -40 C (every corner) and 0.033 rad at
       ff 125 C in the low mode, against the bench's 0.02 (unmet).
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners)
   * - R12 (Ditmo architecture, Frequency plan). The first cut measured a 6.3 MHz lock range on the
       15 ohm tank; the plan doubles the tank's impedance with a 1.2 nH coil.
     - ``benches/inj.py``: spread at least 0.4 rad at ss and at most 0.6 rad at ff (fL 8 to 12 MHz).
       Each tank's capacitance inventory against C / (1 + range)^2.
     - partly: the spread at ss is 0.651 / 0.648 rad (hi / lo) at -40 C and 0.407 / 0.414 at
       125 C (0.4 met); at ff the high mode's is 0.474 / 0.457 rad at -40 / 125 C (0.6 met), but
       the low mode's is 0.730 rad at both temperatures (unmet, above 0.6). The inventory at
       coarse 0, fine 0 is 818 fF against 826 fF (met).
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners); ``benches/vco_cap.sp`` (2026-12-21)
   * - R13 (Ditmo architecture, VCO core). A continuous analog amplitude loop on the tail was slow,
       rang, and turned each pulse's dent in the swing into a frequency pull.
     - ``rtl/ditmo_ampcal.sv`` with ``tb/test_ampcal.py``: the swing is calibrated once on sat_ok
       and held. The same logic runs in d_cosim in the loop bench's tank deck
       (``benches/loop_tank.sp``), and ``benches/vco.py`` reads K at the calibrated code.
     - partly: the tank deck ran the calibration in d_cosim and held code 5 at both rates; the 6.0 GHz loop locks with the code held (-0.96 ppm at tt). ``make -C tb``: 33 passed (ampcal 12 at default and 12 at short timing). The loop's code differed from the vco bench's 11 because the tank deck sampled sat_ok 12 ns after a code change; it now waits 32 ns. The tank deck's code after that change has not been reported.
     - ``make -C tb`` and loop bench in CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min); the same run's 45-cycle lock runs
   * - R14 (Ditmo architecture, Transistor loop bench and CI time). Codes that place the transistor
       loop were taken from another bench's table; trap integration slows the tank 0.13 % at 50
       steps a cycle.
     - ``benches/loop.py`` takes the tail code from the amplitude calibration in the tank deck,
       and coarse and the split fine code from the tank deck's free-running frequency at the step
       of the run each serves (50 and 200 steps a cycle); the whole deck then runs, started in
       lock at the lock phase of the behavioural loop fitted at the corner.
     - partly: at tt (CI) 6.0 GHz tail 5, coarse 15, split 77 at 50 steps and 94 at 200 steps;
       4.0 GHz tail 5, coarse 15, split 65; with them the 6.0 GHz loop locks. At ss the runs start
       in lock and the 6.0 GHz run holds 1.39 ppm; the 4.0 GHz run started ~15 ps off the lock
       phase (-207 ppm), and the divided clock is dead at ss, 6.0 GHz (div2_cml at 0.43 V pp, R23).
       Since then every code of the loop is placed in its own tank deck at tt, ss and ff, and the
       loop locks at all three: 6.36 / 2.87 ppm at tt and 2.30 / 1.07 ppm at ff (pulled in over
       70 cycles), -8.98 / 8.66 ppm at ss (started in lock after a lock-phase run).
     - loop bench in CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min); ``benches/loop.py --corner ss``, 2026-12-21 (~61 min); loop bench in CI on 13d9ff2, 2026-12-21
   * - R15. Text not in the design review; not cited by the plan.
     - \-
     - \-
     - \-
   * - R16 (Ditmo architecture, VCO core). A gate offset from a fixed level takes the same voltage
       out of the start-up headroom and ties the saturation bound to the supply; both gate networks
       now return to the tank.
     - ``benches/vco.py``: startup_gain and sat_swing at every corner and both temperatures. The plan
       names no test of its own for R16.
     - partly: startup_gain is 2.36 to 3.04 (row 2 met everywhere) and the saturation margin is
       met at every corner and temperature, 2.0 mV at tt -40 C the least (R5's figures, CI on
       13d9ff2). The bench also prints K at every corner
       (R24), within its bound of 60 MHz per unit fractional swing.
     - vco bench with 30 ns calibration steps, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C (2026-12-21)
   * - R17 (Ditmo architecture, VCO core). A swing calibrated at one temperature must track the
       saturation bound at the other; the tail's unit current follows the PMOS threshold over R.
     - ``benches/vco.py``: calibrate at -40 C and read margin and frequency at 125 C with that code,
       and the reverse. ``benches/bias_beta_op.sp``: k_track = I R / \|Vthp\| of the tail unit. A
       logic test of sat_ok falling in lock.
     - open: the unit follows \|Vthp\| / R (k_track 0.866 to 1.057 over the corners). The
       cross-temperature case fails: calibrated at 125 C and read at -40 C the 6.0 GHz cores go
       into triode (tt -9.6 mV, ff -58.5 mV, sat_ok low); calibrated at -40 C and read at 125 C the
       6.0 GHz mode nearly stops at ss and ff (0.057 / 0.018 V). The logic's part passes: sat_ok
       falling in lock sets the flag, and a register bit reruns the calibration.
     - ``div/bias_beta_op_<corner>[_<temp>]`` (2026-12-21); vco bench with 30 ns calibration steps, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C (2026-12-21); ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures)
   * - R18 (Ditmo architecture, Injector). A transmission gate across the tank has about 0.2 V of
       overdrive at tt and none at ss, -40 C.
     - ``benches/inj.py``: the charge pulse's spread at least 0.4 rad at ss, -40 and 125 C.
     - answered: the transmission gate is gone; the injector's NMOS sink and PMOS source take the
       full supply as gate drive, and the mode switches are NMOS behind 2 pF MIM with their
       terminals held low. The spread at ss is 0.651 / 0.648 rad (hi / lo) at -40 C and
       0.407 / 0.414 rad at 125 C, and K at ss -40 C is +58 / +60 MHz per unit fractional swing,
       within the bound of 60.
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners); vco bench with 30 ns calibration steps, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C (2026-12-21)
   * - R19 (Ditmo architecture, Injector and Model). The model must apply the injector's edge
       template between pulses: the swing's step and its AM-to-FM.
     - ``benches/inj.py`` prints the time error of every VCO edge over the reference period at the
       lock phase. A model test holds the model's edges within a reference period against the
       bench's.
     - answered at tt: the bench prints the template at every corner (2.96 to 6.83 ps per radian
       of spread; its size is R27's), and the model's edges follow the template of the fit
       generated at tt within a reference period. The model has not been run on a fit of another
       corner.
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners); ``tests/test_edge.py``, 2026-12-21, on the fit of ``benches/model_bench.py --corner tt --write-fit --plots``, 2026-12-21 07:28 UTC (28.7 min)
   * - R20. Text not in the design review; not cited by the plan.
     - \-
     - \-
     - \-
   * - R21 (Ditmo architecture, Blocks and ports). The beta multiplier's current falls about 40 %
       from 125 C to -40 C; the first cut's CML-to-CMOS converter stopped and div_clk died at tt
       and ss, -40 C.
     - ``benches/div.py``: every CML bench on bias_beta's own outputs (replica bias) at -40 and
       125 C and at the VCO's swing.
     - answered: the replica holds icml within 0.9 to 2.9 mV at every corner and both
       temperatures, so a CML stage's swing is n x 0.75 vdd x R / 18 kohm everywhere. Power at tt,
       6.0 GHz: bias_beta 0.33 mW, div2_cml 2.36 mW, outbuf_cml 5.40 mW. The dividers' margin at
       the running swing is R23's.
     - ``benches/div.py`` at -40 and 125 C on bias_beta's outputs, 2026-12-21 (CML blocks at the corners, on bias_beta, at the VCO's running swing)
   * - R22 (Ditmo architecture, Blocks and ports). The injector's pulse width, set by inverter
       delay, spread from 0.31 to 0.59 Tvco over the corners.
     - ``benches/inj.py``: pulse width in each mode at every corner, within about +-20 %.
     - open: with the width set by rppd and MIM the high-mode pulse is 40.2 ps (ff 125 C) to
       99.8 ps (ss -40 C), -41 / +46 % about tt's 68.3 ps (unmet, about +-20 %); the low mode's is
       65.6 to 147.1 ps.
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners)
   * - R23 (Ditmo architecture, Blocks and ports). div2_cml and outbuf_cml were benched at 0.9 V,
       not at the VCO's running swing of about 0.4 V peak differential.
     - ``benches/div.py``: both CML blocks switch fully at the VCO's swing at the calibrated code.
     - partly: div2_cml, with 2.8 kohm latch loads, divides with a rail-to-rail out at every
       corner and temperature end down to 0.2 V peak differential at 6.0 and 4.0 GHz (duty 45.9 to
       59.0 %; the chain divides by 24 and 16 everywhere), with no margin above 6.0 GHz at ss,
       125 C. outbuf_cml, redesigned in five stages, gives 647 mVppd at 0.2 V in at ss, 125 C and
       >= 820 elsewhere (678 with ss transistors and bcs passives). With the first cuts, the loop
       at ss, 6.0 GHz had no divided clock and 452.8 mVppd out (CI on 81cf19a).
     - ``benches/div.py`` at -40 and 125 C on bias_beta's outputs, 2026-12-21 (CML blocks at the corners, on bias_beta, at the VCO's running swing; the div2 and outbuf runs of 12:51 to 13:15 UTC); the whole loop on them: loop bench in CI on d76bf17 and 5008bc6 (ss: a divided clock, 707 mVppd out)
   * - R24. At the lock point a charge pulse kicks the swing, and the core answers with an edge
       excursion (first cut, tt: 2.3 ps from a single-ended sink, 0.77 ps from a differential
       pulse).
     - ``benches/inj.py`` prints the edge template and the common-mode kick at the lock phase at
       every corner; ``benches/vco.py`` prints K and the common mode's step response; DJ on
       transistors at ss (``benches/loop.py``).
     - open: the template is 2.96 to 6.83 ps per radian of spread over the corners (unmet, 0.7),
       and the edges still drift 0.025 to 0.115 rad at the next reference edge at -40 C. K (MHz per
       unit fractional swing, hi / lo) is +22.7 / +6.9 at tt -40 C, -12.8 / -21.2 at tt 125 C,
       +58 / +60 at ss -40 C, +10 / +1.5 at ff -40 C and -39.7 / -16.2 at ff 125 C, within the
       bound of 60; the swing recovers 2.7 to 15 ns after a kick, and the common mode settles in
       3.7 to 13.4 ns against a quarter reference period, 1 ns (unmet). DJ on transistors at ss is
       2.71 ps. The excursion follows the NMOS cores' gate-source bias, which the kick moves on
       the tail capacitor (about -4 MHz/mV); the swing detectors and the gate networks do not set
       it (doc/failures/vco-amfm-high-mode.md). The vco bench's K and recovery are read while the
       tail bits still move (20 kohm into ~0.6 pF; pending vco_bench_tail_bits).
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners); vco bench with 30 ns calibration steps, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C (2026-12-21); ``benches/loop.py --corner ss``, 2026-12-21 (~61 min)
   * - R25. The pulse's kick at lock took the cores into triode, and sat_ok fell in lock.
     - ``benches/inj.py`` prints the saturation margin after the pulse at the calibrated tail code
       at every corner (at least 30 mV). The back-off of two codes in ``rtl/ditmo_ampcal.sv``, with
       ``tb/test_ampcal.py`` and a test of the back-off register.
     - partly: the margin after the pulse is 36 to 155 mV, but 24 mV at ff -40 C in the high mode
       (tail code 1; unmet, 30 mV). The calibration with its back-off passes its tests, and the
       back-off register test passes.
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners); ``make -C tb``, 33 passed, 0 failed (2026-12-21); ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures)
   * - R26. A drift of the detector's offset after the trim became df.
     - A model run trimmed at one supply and temperature, then given the block benches' delays at
       vdd - 30 mV and +20 K: DJ after tracking holds. Logic tests of the skip pattern and both
       accumulators.
     - partly: the tracker now follows the difference over 16 pairs with a dead zone of 4 and
       dtc_f follows every other decision with a carry into dtc_c, one pulse a skip; its cases pass
       (tb/test_track_skip.py, 7 cases). The model's drift case keeps the residual df at 0.17 MHz with no
       toggle but reads DJ 0.61 ps against 0.40 + 0.17 before the drift, a listed miss
       (review_R26_skip).
     - ``python3 tb/run.py`` on 29707dd, 2026-12-22; ``pytest tests/test_track.py``, 2026-12-22
   * - R27. The DJ budget did not hold over the spread window.
     - ``benches/inj.py`` prints the edge excursion per radian of spread at every corner (at most
       0.7 ps/rad); DJ on transistors (``benches/loop.py``).
     - open: the template is 2.96 to 6.83 ps/rad at tt, ss and ff, -40 and 125 C, both modes,
       against 0.7 ps/rad (unmet; 5.13 at tt and 5.01 at ss 125 C settled over 40 periods); DJ on
       transistors at ss is 2.71 ps (200 steps a cycle, started in lock). Attempts: a 0.25 Tvco
       pulse (4.60 / 4.47 ps/rad, spread under 0.4 rad at ss) and a 0.75 pF tail capacitor
       (4.09 ps/rad at tt, start-up gain 2.09 at ss -40 C), neither kept
       (doc/failures/inj-pulse-width.md, doc/failures/vco-amfm-high-mode.md). The model bench at tt reads a spur of -33.9 / -36.4 dBc after tracking, set by the
       template.
     - ``benches/inj.py`` at tt, ss and ff, -40 and 125 C, 2026-12-21 (Injector at the corners); ``benches/loop.py --corner ss``, 2026-12-21 (~61 min); ``benches/model_bench.py --corner tt --write-fit --plots``, 2026-12-21 07:28 UTC (28.7 min)
   * - R28. The mode-dependent injection pattern loaded tank 2 more than tank 1.
     - Each tank node's load from the injector (``benches/inj.py``) in the capacitance inventory,
       against the 2 fF load-match rule; vco_mm, the cores locked under seeded mismatch.
     - partly: the injector loads each tank node with 7.5 to 7.7 fF, mismatched by 0.18 fF, and the
       real input stages of div2_cml and outbuf_cml load 29.8 and 30.1 fF a node, within 0.33 fF
       at every corner (2 fF rule met). vco_mm has run only as two standalone samples at ss:
       cores_locked 0.379 / 0.399 deg for seeds 1 and 2; its 20 samples are in CI and have not
       been reported here.
     - ``inj_tt``, ``inj_ss``, ``inj_ff``, 2026-12-21; ``div/div_tank_loads_<corner>``
       (``benches/div_tank_loads.sp``), tt, ss, ff (2026-12-21); vco_mm at ss, seeds 1 and 2
       (standalone, 2026-12-21)
   * - R29. The edge template made the deterministic jitter 2.3 times its row.
     - ``benches/inj.py`` at every corner and temperature end and at the crossings (spread, template
       over 40 periods with its lock error, margin after the pulse); DJ on transistors at ss in the
       loop bench's default run.
     - partly: the output devices at 0.91 / 2.9 um give 0.105 rad and a template of 0.51 ps at ss
       125 C (4.83 ps/rad), 0.071 to 0.174 rad elsewhere, but 0.223 rad in the low mode at the hot
       crossing (unmet, 0.20). DJ at ss 1.00 ps on transistors (row 1.2), the window still creeping
       0.49 ps; 2.71 ps before. At tt the spread is 0.078 rad (fL 1.54 MHz), under the plan's 2 MHz.
     - doc/injector_corners.md (``benches/inj.py``, 2026-12-22); ``benches/loop.py --corner ss``,
       build/runs/loop_ss, 2026-12-22 03:02 to 03:35 UTC
   * - R30. inj_en was not retimed, so every skip ended with a misplaced pulse.
     - ``benches/inj_toggle.sp`` (through ``benches/inj.py``) toggles inj_en and skip 0.2 to 0.3 ns
       after reference edges; the logic drives skip from a flop; the loop decks enable injection with
       the reference low and drive the skip as the logic does.
     - answered: 152 of 152 pulses, exactly one dropped a request, no runt and no late pulse at tt
       25 C, ss -40 and 125 C and ff -40 C; ditmo_ctrl's skip output is high one clk_lg cycle in 8
       with inj_en high (tb/test_ctrl.py); enabling injection mid-high moved tank 1 by 1.96 ps
       before the fix (doc/failures/loop-inj-enable-reference-high.md).
     - ``benches/inj.py --no-vco`` at each corner, 2026-12-22; ``python3 tb/run.py`` on 29707dd
   * - R31. The tracker did not follow a 1 MHz step, and limit-cycled in steady state.
     - cocotb cases around the model: steps of +-1 MHz and a 2 MHz ramp over 100 us, steady state
       with its code changes counted; the model's drift scan (tests/test_track.py); the model bench
       counts split-code changes in steady state.
     - partly: the steps and the ramp end at df +0.064, +0.163 and -0.195 MHz; the model counts no
       split change in steady state at tt and ss and its drift scan shows no toggle; cocotb's steady
       state made one move in 256 us (a listed miss), and the residual reaches 0.48 MHz against
       half a split step, since one fine DTC code is 0.56 MHz of df after one skipped pulse
       (doc/failures/rtl-track-dtc-lsb-dead-zone.md).
     - ``python3 tb/run.py`` on 29707dd (76 cases, 2 listed); ``benches/model_bench.py`` at tt and
       ss, 2026-12-22
   * - R32. No tracking acted in any transistor run.
     - ditmo_ctrl's tracking in d_cosim with short timing in the loop deck at tt; the correction's
       sign at every corner.
     - open: the short-timing build exists (benches/cosim/ctrl_short.mk) and steps a code two split
       steps off back in the model after 96 clk_lg cycles, too slow for a 60-cycle transistor run
       unless the deck places the DTC at the off code's lock phase; not in a deck yet. The
       correction's sign at ss is +0.013, the right one (run hi_lock).
     - ``tb/test_ctrl_short.py``, 2026-12-22; build/runs/loop_ss, 2026-12-22
   * - R33. The DJ run was not settled and held no skipped pulse.
     - The DJ run on the output-path deck: codes placed at 200 steps, 30 + 10 cycles from the lock
       phase, a skipped pulse in the window; lock error, residual df, creep and spur printed; the
       model's spur in the same case (``compare_spur``) within 3 dB.
     - partly: at ss the window holds the skipped pulse (the 5th), lock error 12.5 ppm, df
       +0.13 MHz, creep -0.49 ps (not yet settled), spur -48.3 dBc; the model at ss in the same case
       and df reads -49.0 dBc (0.7 dB apart).
     - build/runs/loop_ss (2026-12-22); ``benches/model_bench.py --corner ss --fit ... --dj-df-mhz
       0.13`` on the ss fit of a clean clone of 29707dd, 2026-12-22
   * - R34. The spur row was shown met on a template read during a pull-in.
     - The model bench's template runs last 80 periods from g's stable zero and fail beyond 20 ppm;
       the spur rows come from that template.
     - answered at ss: templates 0.494 / 0.289 ps at -3.4 / -1.0 ppm, spur -49.6 / -65.8 dBc. On the
       full-strength block the settled ss templates gave -37.2 / -40.8 dBc, so the row had not been
       met there (doc/failures/model-template-pull-in.md).
     - ``benches/model_bench.py --corner ss`` on a clean clone of 29707dd, 2026-12-22 03:55 to
       04:28 UTC
   * - R35. Nodes without a DC path, hidden by rshunt.
     - An operating point of every block bench at every corner and temperature end without rshunt.
     - partly: no deck sets rshunt (the whole loop deck dropped it). ref_buf_inj's low-mode MIM
       node has a path in the high mode (a transmission gate); bbpd holds its mode-gated capacitor
       nodes at vss in the high mode (three minimum NMOS); the TSPC dividers put a mirror-biased
       minimum leaker on every node a standing clock leaves between off devices. Operating points
       of bbpd and the dividers at tt 25 C and at tt, ss and ff, -40 and 125 C, and of the whole
       deck at tt, ss and ff, both modes, converge without rshunt; the window and the dividers'
       timing move by at most 0.54 and 2.1 ps. Still to run: an operating-point bench of vco_core,
       div2_cml, outbuf_cml, bias_beta and ref_buf_inj at every corner and temperature end
       (review_R35_op_every_block).
     - ``benches/bbpd_op.sp``, ``benches/div_tspc_op.sp``, ``benches/loop_op.py``,
       ``benches/half_slip.py`` at three corners, 2026-12-22 (doc/failures/bbpd-ss-cold-operating-point.md,
       doc/failures/div-tspc-no-dc-path.md); the loop bench in the CI named in the README
   * - R36. A swing calibrated at one temperature end failed at the other.
     - The vco bench's cross-temperature case as a row of the project's own.
     - open: a trial on branch wt-bias (2026-12-22; the branch was not kept, so its commits are
       not in the repository and the trial is to be built again): a tail unit of 0.75 |Vthp|/R plus a PTAT part kept
       at least 30 mV both ways at ss and calibrated hot at tt; calibrated cold and read hot at tt,
       +11.8 / -1.5 mV (6.0 / 4.0 GHz); ff not run (review_R17_cross_temp).
     - ``benches/vco.py`` on branch wt-bias (not kept), 2026-12-22
   * - R37. The divide-by-2 had no margin above 6.0 GHz at ss, 125 C.
     - The div bench as a row: duty 45 to 55 % up to 10 % above the VCO's highest frequency.
     - open: unchanged (div2_margin_ss); later work.
     - ``benches/div.py``, 2026-12-21
   * - R38. Step 3's count could not see a pull-in that failed.
     - cocotb cases with F* 3 MHz above and below under injection.
     - answered: 3 and 5 failed pull-ins are seen by the windows, fine steps toward the drift, and
       lock comes at 80.5 and 107.0 us and holds.
     - ``python3 tb/run.py`` on 29707dd, 2026-12-22
   * - R39. The DJ budget did not hold at ss with the measured template.
     - DJ on transistors at ss, one pulse a skip.
     - partly: 1.00 ps at ss (template 0.56, sawtooth 0.27 ps of it), the window not yet settled.
     - build/runs/loop_ss, 2026-12-22
   * - R40. Tracking wander at the ramp's rate broke the RJ budget.
     - The RJ estimate counts the tracking's steps at 1 K per ms and the VCO's measured drift per
       kelvin, and prints their rate and share.
     - answered (an estimate): at ss 448 steps a second of 5.79 ps (drift -0.178 MHz/K), 0.273 ps of
       an RJ of 0.321 ps; at tt 0.266 of 0.281 ps.
     - ``benches/model_bench.py`` at tt and ss, 2026-12-22
   * - R41. The cross-temperature bounds let the injector leave its window.
     - The vco and injector benches' cross-temperature case as a row of the project's own.
     - open: the swing ratios in the trial on branch wt-bias (not kept) were 0.75 to 1.31, outside +-15 %; the saturation
       bound moves about 1.3 times from 125 to -40 C at a fixed current, so the bar needs the
       calibration or the detector's trip point, not the tail alone (review_R17_cross_temp).
     - ``benches/vco.py`` on branch wt-bias (not kept), 2026-12-22
   * - R42. The CI time left out the runs the revision adds.
     - The DJ run on the output-path deck; each bench prints its CPU minutes and ``.ci/run`` their
       sum.
     - partly: the DJ chain costs 33.6 CPU-minutes and the loop bench at ss about 110; CI's sum is
       in its own output. With every bench, CI a205d8a took 90.7 minutes and 495.6 CPU-minutes; on
       the slower machine of the same day's evening a CI with them would pass 120 minutes, so the
       loop and model benches run in ``make full`` and CI's set leaves them out, each of their rows
       on signoff/pending with its last recorded result (doc/failures/ci-time-slow-machine.md).
       Superseded on 2026-12-23: CI runs every bench again (R43), and CI's time is R51's row.
     - build/runs/loop_ss, 2026-12-22; CI a205d8a; the CI named in the README
   * - R43. CI left the loop and the model out.
     - ``make test`` runs ``signoff run signoff/ditmo.toml`` whole: the exit-3 switch
       (``left_out_of_ci``) and ``make full`` are gone, and no bench declines a binding row's
       corner. The model bench declines tt and ff alike in and out of CI (only stretch rows read
       it there; ``make model-corners``).
     - answered: CI 667a6ff ran the loop at tt, ss and ff, the model at ss (declining tt and ff, where only stretch rows read it) and every other bench, and printed a value for every binding row at each of its corners; see the README's table
     - CI 667a6ff (2026-12-23)
   * - R44. Sign-off started the longest chains last.
     - The locked limits list the loop and model rows first (copied again from the lock), so the
       loop at tt, ss and ff and the model at ss start in sign-off's first wave.
     - answered for the order: the loop and model jobs started in sign-off's first wave in CI 667a6ff; the wall time is R51's
     - CI 667a6ff (2026-12-23)
   * - R45. Two runs at a corner need their transistor evidence as rows.
     - Rows lock_count and lock_sign at tt, ss and ff from the whole deck: per mode a four-cycle
       run from the prediction that trims the DTC under injection, then two ten-cycle runs at +e
       and -e (e = 4 ps) (``benches/loop.py``, doc/loop_bench.md "The lock rows: two runs").
     - answered: lock_count 0 and lock_sign 0 at tt, ss and ff, both modes, in CI 667a6ff
     - CI 667a6ff (2026-12-23)
   * - R46. DJ was read while the phase still moved.
     - Restated by R54; the DJ run prints the window's lock error beside DJ.
     - answered by R54's run, which prints both.
     - CI 667a6ff (2026-12-23)
   * - R47. The model-row fault ran only at release.
     - bbpd_polarity has no release key: sign-off plants it in every run, after the main run, and
       the model bench reruns at ss; the model bench runs four ngspice processes at once for its
       wall time there.
     - answered: in CI 667a6ff sign-off planted it after the main run and counted it caught (model bench at ss: lock_hi_us = lock_lo_us = 64, the cold start's bound, against 40); the rerun took most of the faults check's 32.8 minutes and 96.4 CPU-minutes
     - CI 667a6ff (2026-12-23)
   * - R48. The vco benches read their own tail settling.
     - ``benches/vco.py`` and ``benches/vco_mm.py`` drive the tail bits through 100 ohm and 20 fF,
       as ditmo_ctrl's flop outputs drive them, hold 40 to 48 ns as measured per mode and
       temperature end, and check every read for a swing still settling (LATE lines).
     - answered: vco_mm 0.0099 to 0.0112 deg over three samples at ss (2.3 to 2.4 CPU-minutes a
       sample) against 1.30 to 1.78 deg with the 20 kohm bits; in CI 667a6ff 0.0086 to 0.0114 deg over the 20 samples, 4.7 to 5.5 CPU-minutes a sample with every bench running
     - ``signoff sim -j 1 --samples 3 --corner ss signoff/ditmo.toml vco_mm`` on 7941b04,
       2026-12-23 (doc/vco_mm_calibration.md); CI 667a6ff (2026-12-23)
   * - R49. R41's +-15 % fought the saturation bound's own move.
     - The cross-temperature case as a row of the project's own (R41 to its purpose).
     - not built yet: answered in the issue on the closed loop and temperature; the vco bench's
       cross-temperature case was cut from CI's set as a case that judged no row
       (review_R17_cross_temp).
     - \-
   * - R50. The tracker's dead zone sits on the DTC's grid.
     - The listed misses run again with a finer DTC step or a rule set by the split step.
     - not built yet: answered in the issue on what the jitter issue left (review_R26_skip).
     - \-
   * - R51. The budget booked the benches below what they print.
     - Each bench prints its CPU-minutes (``# cpu_minutes``) and milliseconds a step of each deck;
       ``.ci/run`` prints their sum, every process's CPU-minutes and the wall time.
     - open: CI 667a6ff took 126.7 minutes (main run 89, faults 32.8) and its benches printed 720.7 CPU-minutes (605.4 in the main run); the decks ran about twice the milliseconds a step of the standalone runs with 15 to 17 ngspice processes on eight cores; scaled by the vco job at ff (13.9 against 10.5) about 96 minutes and 545 CPU-minutes against 45 and 300 (signoff/pending ci_budget)
     - CI 667a6ff (2026-12-23)
   * - R52. lock_count could not fail on what it was added for.
     - In each cycle of each whole-deck run: one div_clk edge a reference edge, 24 or 16 tank 1
       edges between divided edges, both window samplers in; the figure is the failing cycles.
     - answered: no cycle failed in any run of CI 667a6ff (three runs a mode, tt, ss and ff); no planted fault of the divider or the injector tests it yet
     - CI 667a6ff (2026-12-23)
   * - R53. One ten-cycle run cannot show the correction's sign.
     - Two runs a mode at +e and -e from the same probe: their difference must shrink, and most of
       the detector's ten decisions must be late at +e and early at -e (one decision sits on the
       divided edge's four-cycle pattern, 7 to 12 ps peak to peak).
     - answered: in CI 667a6ff every mode's difference shrank (ratio 0.958 to 0.976 a cycle) and its decisions pointed against e (8 to 10 of 10 late at +e, 0 to 4 of 10 at -e), after trim runs that moved the DTC by -7.2 to +0.5 ps
     - CI 667a6ff (2026-12-23)
   * - R54. DJ's 2 ppm window could not be met with a skip inside it (R46 restated).
     - The DJ run's settle is fitted on its 21 skip-free phases before the window as L + A r1^k + B
       r2^k and removed; DJ printed raw and corrected, with the drift beside it
       (``benches/loop_dj.py``).
     - answered at ss: DJ 0.670 ps against the settled clock and 1.097 ps raw, the settle's drift over the window -11.41 ppm (fitted on 21 skip-free phases and removed), the skipped pulse's step kept; the run's 250 MHz spur -49.2 dBc (the model bench's DJ case, at its own df of 0.17 MHz, -48.4 dBc)
     - CI 667a6ff (2026-12-23)
   * - R55. step_model compared a response that had barely started.
     - Stepped and unstepped tank-deck twins from the same state, run 2.5 half-lives of the phase
       response's restoring share; a response under half the step gives no figure
       (``benches/loop_step.py``).
     - answered: at ss the transistor recovered 76.8 % of the 20 ps step in 29 cycles, the model (at the phase response's fit) differed from it by 7.1 % of the step at most
     - CI 667a6ff (2026-12-23)
   * - R56. The behavioural settle failed where the two runs would rest on it.
     - The settling run is the edge model on the bench's own fit (``Chain.edge_fit``: phase
       response, placement, the whole deck's delays and detector zero), with the logic's DTC search
       and tracking on skipped pulses; a failed fit or settle leaves its row without a figure.
     - answered: the edge model's settle gave lock_hi at ss +2.15 and ff +5.93 ppm and lock_lo at tt, ss and ff +0.78, +1.05 and +0.09 ppm in CI 667a6ff; its DTC search ended at the rail at tt 4.0 GHz and ff 6.0 GHz (pending loop_edge_dtc_rail)
     - CI 667a6ff (2026-12-23)
   * - S1 (specification, crossing runs). The 4.0 GHz bank covered 1.40 % below the rate at the passives crossing.
     - Bench vco_cross: rows cover_hi_cross and cover_lo_cross.
     - answered: Cc 8.4 um; least side 1.89 % (doc/failures/vco-lo-coverage-passives-crossing.md)
     - CI 7698bd6 (2026-12-23)
   * - C1. The DTC is trimmed only at start-up; drift makes tracking pull the VCO off frequency.
     - A retrim while locked by skipping single pulses, and a temperature ramp after lock in the
       model. The revised plan answers the same drift by tracking on skipped pulses (R26).
     - answered: with the tracker of 29707dd the model's temperature ramp after lock (2 MHz + 5 ps)
       ends within 0.16 MHz with no code change in steady state
       (tests/test_track.py::test_temperature_ramp_after_lock, no longer a listed miss).
     - ``pytest tests/test_track.py``, 2026-12-22
   * - C2. The fine bank can start almost at its rail.
     - Fine range for one coarse step plus drift (``benches/vco.py``); the coarse code chosen for
       F\* nearest mid-code; a cold start then a hot run, and the reverse.
     - partly: the fine range is 1.58 to 2.81 times the largest coarse step over the corners. The
       sequencer keeps the coarse code whose count is nearer the target, and step 2's slip check
       moves coarse when F\* is within 4 of a rail; the tests pass. The drift the fine range
       leaves room for in kelvin has not been read, and the model's cold-then-hot and hot-then-cold
       runs are not built.
     - vco bench, ``vco_<corner>_<temp>`` (2026-12-21); ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures)
   * - C3. A half-cycle slip at 6.0 GHz stays inside the loss-of-lock window.
     - ``benches/half_slip.py`` (bench bbpd_window; rows half_slip, window_hi, window_lo): edges at
       +-83 / +-125 ps flag, +-40 / +-60 ps do not. The model with the logic's flag.
     - answered: the detector's window W is 57.0 / 68.5 / 45.5 ps (hi) and 83.2 / 100.7 / 66.8 ps
       (lo) at tt / ss / ff on its own supply, with no wrong flag. The logic's half-cycle slip flag
       test passes (52 reference cycles), and in the model the windows fire for a half cycle and
       not a quarter, in both modes. After a step to twice the lock-range edge the loss of lock
       reads 28 / 32 reference cycles at 6.0 GHz and 24 / 28 at 4.0 GHz in the logic's tests (with
       real timing), and 32 / 28 (6.0 / 4.0 GHz) in the model bench at tt.
     - ``signoff sim`` bench bbpd_window at tt, ss and ff (2026-12-21); ``python3 tb/run.py`` on 0f4effa, 2026-12-21 (66 cases, 0 failures); ``benches/model_bench.py --corner tt --write-fit --plots``, 2026-12-21 07:28 UTC (28.7 min)
   * - C4. The DTC code during PLL acquire is not given.
     - On every entry to step 2, load dtc_c = 16 and dtc_f = 32 and hold them to step 4; a test of
       step-3 phase moves of Tvco/4 both ways.
     - partly: the preset on entry to step 2 and the +-Tvco/4 step-3 tests pass. On the
       quarter-strength fit the 4.0 GHz cold start's DTC search ends at dtc 24 / 28, inside its
       range; the divided edge's move under injection at 4.0 GHz has not been measured again on
       transistors.
     - ``python3 tb/run.py`` on 29707dd, 2026-12-22 (76 cases, 2 listed)

