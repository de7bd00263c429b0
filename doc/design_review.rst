==================
Ditmo review table
==================

This table links each finding of the Ditmo design review (R1 to R28) and each case of the second
review of the plan (C1 to C4) to the test or run of the project that answers it, with its status
and the run that shows it. It replaces the project's earlier review table in Markdown. The rows for
R1 to R10 and C1 to C4 started from that table's statuses and runs as of the CI of 2026-12-20,
``make test`` on a clean clone; "CI" below without a date means that run. The block benches of
2026-12-21 are named by their run folders under ``build/runs/``. A run shown as "-" has not been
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
of the run it serves (Ditmo architecture, Transistor loop bench and CI time), and the rows R1, R4,
R10, R13 and R14 carry its run at tt.

Status words:

- **answered**: the test or run exists and shows the fix working.
- **partly**: part of the test exists and shows the fix; the rest is named.
- **open**: the test is built or being built and has not yet shown the fix.
- **not built yet**: the part belongs to a later stage (the sequencer, the edge-by-edge model, the
  logic's flow).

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
       it still and a one-sided window moves it one step (``tb/test_track.py``). The rewritten
       ``benches/loop.py`` measures DJ over the last ten of 20 reference cycles at 200 steps a
       cycle, started at the lock phase of its lock run; the model counts code changes in steady
       state.
     - partly: ``make -C tb`` passes the tracking tests (9); the loop locks at tt and reads 3.35 ps of DJ over ten cycles at 50 steps; the 200-step run started off the lock phase and had not settled (8.99 ps); the model's count is not built yet.
     - CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min); the same run's 45-cycle lock runs
   * - R2. The frequency counter aliased.
     - Logic tests at -7 %, +7 %, twice the frequency and 0 Hz, each with the search result and the
       fault bit (Gray counter on the divided clock / 4).
     - not built yet: the counter and the coarse search belong to the sequencer.
     - \-
   * - R3. A model stepped once per reference edge cannot see the spur.
     - ``tests/test_measure.py``: a sawtooth of known df gives DJ = (N - 1) / N df Tref / f0 and a
       spur of 20 log10(df Tref) within 0.1 dB, 6.02 dB higher when df doubles. The edge-by-edge
       model at a set df.
     - partly: the measurements are answered; the edge-by-edge model is not built yet.
     - ``pytest tests`` in CI (94 passed)
   * - R4. Transistor-loop codes taken from another bench or from the model were off by ten LSBs.
     - The rewritten ``benches/loop.py`` places coarse and the split fine code from the tank
       deck's own free-running frequency at the step of the run each serves (50 and 200 steps a
       cycle) and prints the codes with df before and after. It measures the detector's offset
       against the divided edge in the whole deck's 6.0 GHz lock run.
     - answered at tt: df at mid-code +6.01 MHz, after placement -0.05 MHz (50 steps) and -0.03 MHz (200 steps); 4.0 GHz +0.66 to +0.10 MHz. The detector's offset is measured, the DTC code not searched (pending ``loop_dtc_search``).
     - loop bench in CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min)
   * - R5. The VCO swing had no current limit.
     - ``benches/vco.py``: rows startup_gain and sat_swing at every corner and both temperatures.
     - open: startup_gain is 2.36 (ss, -40 C) to 3.04, so the row's 2 holds everywhere, but the
       plan's 2.5 is missed at ss -40 C and at ss 125 C (2.44). The saturation margin at the
       calibrated tail code (hi / lo: 11 / 5 at tt 25 C, 12 / 12 at ss, 3 / 1 at ff -40 C) is
       -1.4 mV at tt -40 C (unmet), 5.3 mV at tt 25 C and 12.7 to 64.1 mV elsewhere.
     - vco bench, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C
       (2026-12-21)
   * - R6. A wrong mode or a dead start was retried forever.
     - ``benches/vco.py``: row mode_purity, start kicked toward the wrong mode, and a transient of a
       mode switch with the core running. Logic tests of the retry and the fault bit.
     - partly: the mode switches are NMOS behind 2 pF MIM with their terminals held low, and
       mode_purity after a start kicked into the unwanted mode's pattern is 63.9 to 67.0 dB at
       every corner (row 20 dB, plan 26 dB). The transient of a mode switch with the core running
       has not been run, and the retry logic is not built yet.
     - vco bench, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C
       (2026-12-21)
   * - R7. Self-test with injection off unlocked the loop for good.
     - The model with the logic: self-test from lock returns to lock; the monitor row's error.
     - not built yet: sequencer, monitor and model.
     - \-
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
     - not built yet: calibration logic and model.
     - \-
   * - R10. The whole transistor loop did not fit CI.
     - The rewritten ``benches/loop.py`` runs 45 reference cycles for each lock run (6.0 and
       4.0 GHz at 50 steps a cycle) and 20 for the jitter run, and prints the milliseconds a step
       of the tank deck and of the whole deck; ``.ci/run`` prints CI's wall time.
     - partly: at tt the tank deck costs 7.8 ms a step and the whole deck 17.7 to 18.8 ms; CI ran in 61 min with 45-cycle lock runs (pull-in takes ~20) and a 20-cycle jitter run, the loop at tt only; ss and ff are not run.
     - CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min); the same run's 45-cycle lock runs
   * - R11 (Ditmo architecture, Injector). An AC-coupled switch puts half its coupling capacitance
       across the tank while it conducts, so every pulse retards: on the first cut g ran from -0.36
       to -0.05 rad, with no zero.
     - ``benches/inj.py``: the phase-response curve of the differential charge pulse crosses zero
       once a cycle with the stable slope, at 6.0 and 4.0 GHz.
     - partly: read at the next reference edge (4 ns), g crosses zero once with the stable slope
       at 6.0 GHz at tt, ss 125 C and ff -40 C and at 4.0 GHz at tt; ss -40 C and 4.0 GHz at ss
       and ff have not been run. The edges have not stopped drifting at 4 ns: g moves 0.081 rad
       from 4 to 6 ns after the pulse at tt against the bench's 0.02 (unmet), 0.013 at ss and
       0.022 at ff.
     - ``inj_tt``, ``inj_ss`` (125 C), ``inj_ff`` (-40 C), 2026-12-21
   * - R12 (Ditmo architecture, Frequency plan). The first cut measured a 6.3 MHz lock range on the
       15 ohm tank; the plan doubles the tank's impedance with a 1.2 nH coil.
     - ``benches/inj.py``: spread at least 0.4 rad at ss and at most 0.6 rad at ff (fL 8 to 12 MHz).
       Each tank's capacitance inventory against C / (1 + range)^2.
     - open: the spread at 6.0 GHz is 0.498 rad at tt (16 points, fL 9.9 MHz), 0.403 rad at ss
       125 C and 0.432 rad at ff -40 C (8 points each, which can read up to about 8 % low), and a
       lock run at tt with df at the centre plus 0.8 fL locks, 0.5 ppm off 24 fref. The low
       mode's spread at tt is 0.923 rad, above the 0.6 rad ceiling (unmet), and ss -40 C has not
       been run. The inventory at coarse 0, fine 0 is 818 fF against 826 fF (met).
     - ``inj_tt``, ``inj_ss`` (125 C), ``inj_ff`` (-40 C), ``inj_tt_lock``, 2026-12-21;
       ``benches/vco_cap.sp`` (2026-12-21)
   * - R13 (Ditmo architecture, VCO core). A continuous analog amplitude loop on the tail was slow,
       rang, and turned each pulse's dent in the swing into a frequency pull.
     - ``rtl/ditmo_ampcal.sv`` with ``tb/test_ampcal.py``: the swing is calibrated once on sat_ok
       and held. The same logic runs in d_cosim in the loop bench's tank deck
       (``benches/loop_tank.sp``), and ``benches/vco.py`` reads K at the calibrated code.
     - partly: the tank deck ran the calibration in d_cosim and held code 5 at both rates; the 6.0 GHz loop locks with the code held (-0.96 ppm at tt). ``make -C tb``: 33 passed (ampcal 12 at default and 12 at short timing). The loop's code differs from the vco bench's 11 (pending ``loop_tail_code``).
     - ``make -C tb`` and loop bench in CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min); the same run's 45-cycle lock runs
   * - R14 (Ditmo architecture, Transistor loop bench and CI time). Codes that place the transistor
       loop were taken from another bench's table; trap integration slows the tank 0.13 % at 50
       steps a cycle.
     - The rewritten ``benches/loop.py`` takes the tail code from the amplitude calibration in the
       tank deck, and coarse and the split fine code from the tank deck's free-running frequency at
       the step of the run each serves (50 and 200 steps a cycle); the whole deck then runs.
     - answered at tt: 6.0 GHz tail 5, coarse 15, split 77 at 50 steps and 94 at 200 steps; 4.0 GHz tail 5, coarse 15, split 65; with them the 6.0 GHz loop locks.
     - loop bench in CI, 2026-12-21 (make test on a clean clone of 059d9c7, 61 min); the same run's 45-cycle lock runs
   * - R15. Text not in the design review; not cited by the plan.
     - \-
     - \-
     - \-
   * - R16 (Ditmo architecture, VCO core). A gate offset from a fixed level takes the same voltage
       out of the start-up headroom and ties the saturation bound to the supply; both gate networks
       now return to the tank.
     - ``benches/vco.py``: startup_gain and sat_swing at every corner and both temperatures. The plan
       names no test of its own for R16.
     - open: startup_gain is 2.36 to 3.04 (row 2 met everywhere), but the saturation margin is
       -1.4 mV at tt -40 C (unmet); the figures are R5's.
     - vco bench, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C
       (2026-12-21)
   * - R17 (Ditmo architecture, VCO core). A swing calibrated at one temperature must track the
       saturation bound at the other; the tail's unit current follows the PMOS threshold over R.
     - ``benches/vco.py``: calibrate at -40 C and read margin and frequency at 125 C with that code,
       and the reverse. ``benches/bias_beta_op.sp``: k_track = I R / \|Vthp\| of the tail unit.
     - partly: the unit follows \|Vthp\| / R, with k_track 0.959 / 0.971 / 0.966 at -40 / 25 /
       125 C (tt), 0.866 / 0.870 at -40 / 125 C (ss) and 1.046 / 1.057 (ff). The cross-temperature
       case has not been run.
     - ``div/bias_beta_op_<corner>[_<temp>]`` at tt -40, 25 and 125 C, ss and ff -40 and 125 C
       (2026-12-21)
   * - R18 (Ditmo architecture, Injector). A transmission gate across the tank has about 0.2 V of
       overdrive at tt and none at ss, -40 C.
     - ``benches/inj.py``: the charge pulse's spread at least 0.4 rad at ss, -40 and 125 C.
     - partly: the transmission gate is gone; the injector's NMOS sink and PMOS source take the full
       supply as gate drive, and the mode switches are NMOS behind 2 pF MIM with their terminals
       held low (mode purity in R6). The spread at ss 125 C is 0.403 rad (8 points, which can read
       up to about 8 % low); ss -40 C has not been run.
     - ``inj_ss`` (125 C), 2026-12-21
   * - R19 (Ditmo architecture, Injector and Model). The model must apply the injector's edge
       template between pulses: the swing's step and its AM-to-FM.
     - ``benches/inj.py`` prints the time error of every VCO edge over the reference period at the
       lock phase. A model test holds the model's edges within a reference period against the
       bench's.
     - partly: the bench prints the template; at the lock phase at tt it is 2.88 ps peak-to-peak
       at 6.0 GHz and 5.06 ps at 4.0 GHz. The model's test is not built yet.
     - ``inj_tt``, 2026-12-21
   * - R20. Text not in the design review; not cited by the plan.
     - \-
     - \-
     - \-
   * - R21 (Ditmo architecture, Blocks and ports). The beta multiplier's current falls about 40 %
       from 125 C to -40 C; the first cut's CML-to-CMOS converter stopped and div_clk died at tt
       and ss, -40 C.
     - ``benches/div.py``: every CML bench on bias_beta's own outputs (replica bias) at -40 and
       125 C and at the VCO's swing.
     - answered: icml holds one unit's drain at 0.25 vdd through 18 kohm, so a CML stage's swing is
       n x 0.75 vdd x R / 18 kohm at every corner, and div2_cml divides by 2.00 at 6.0 and 4.0 GHz
       at tt, ss and ff at -40 and 125 C. At ss 125 C it divides only up to 6.0 GHz, so its margin
       above the rate is unmet. Power at tt, 6.0 GHz: bias_beta 0.33 mW, div2_cml 2.36 mW,
       outbuf_cml 5.40 mW.
     - ``div/<bench>_<corner>[_<temp>]`` (``benches/div.py``), tt 25, -40 and 125 C, ss and ff
       -40 and 125 C (2026-12-21)
   * - R22 (Ditmo architecture, Blocks and ports). The injector's pulse width, set by inverter
       delay, spread from 0.31 to 0.59 Tvco over the corners.
     - ``benches/inj.py``: pulse width in each mode at every corner, within about +-20 %.
     - open: with the width set by rppd and MIM it is 68.3 / 101.6 ps (hi / lo) at tt, 83.5 /
       129.2 ps at ss 125 C and 51.4 / 75.7 ps at ff -40 C, +22 / -25 % about tt, a little outside
       +-20 %. In the high mode that is 0.31 to 0.50 Tvco (first cut: 0.31 to 0.59), and the
       injector draws 0.61 mW at tt.
     - ``inj_tt``, ``inj_ss`` (125 C), ``inj_ff`` (-40 C), 2026-12-21
   * - R23 (Ditmo architecture, Blocks and ports). div2_cml and outbuf_cml were benched at 0.9 V,
       not at the VCO's running swing of about 0.4 V peak differential.
     - ``benches/div.py``: both CML blocks switch fully at the VCO's swing at the calibrated code.
     - answered: div2_cml divides at 0.4 and 0.3 V peak differential input at every corner and
       both temperatures. outbuf_cml gives 925 mVppd into 60 fF a side at tt, 618 at ss 125 C with
       0.4 V input and 532 with 0.3 V input, above the 500 mVppd row but below the plan's 600.
     - ``div/<bench>_<corner>[_<temp>]`` (``benches/div.py``), tt 25, -40 and 125 C, ss and ff
       -40 and 125 C (2026-12-21)
   * - R24. At the lock point a charge pulse kicks the swing, and the core answers with an edge
       excursion (first cut, tt: 2.3 ps from a single-ended sink, 0.77 ps from a differential
       pulse).
     - ``benches/inj.py`` prints the edge template and the common-mode kick at the lock phase at
       every corner; ``benches/vco.py`` prints K and the common mode's step response; DJ on
       transistors at ss (``benches/loop.py``).
     - open: at the lock phase at tt (6.0 / 4.0 GHz) the template is 2.88 / 5.06 ps peak-to-peak,
       the common-mode kick 4.5 / 3.9 mV and the swing step +23 / +32 %. K is -9.3 / +15.3 MHz
       per unit fractional swing (hi / lo) at tt 25 C and -19 to +155 over the corners, and the
       common mode settles in 3.2 / 3.3 ns at tt (0.1 to 5.5 ns over the corners) without
       ringing, against the plan's quarter reference period, 1 ns (unmet). Other corners'
       templates and DJ at ss have not been run.
     - ``inj_tt``, 2026-12-21; vco bench, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and
       ff -40 and 125 C (2026-12-21)
   * - R25. The pulse's kick at lock took the cores into triode, and sat_ok fell in lock.
     - ``benches/inj.py`` prints the saturation margin after the pulse at the calibrated tail code
       at every corner (at least 30 mV). The back-off of two codes in ``rtl/ditmo_ampcal.sv``, with
       ``tb/test_ampcal.py``.
     - partly: at tt the margin after the pulse is 151 / 143 mV at 6.0 / 4.0 GHz (30 mV met);
       other corners have not been run. The calibration with its back-off passes its tests (12 at
       default timing, 12 at the deck's short timing).
     - ``inj_tt``, 2026-12-21; ``make -C tb``, 33 passed, 0 failed (2026-12-21)
   * - R26. A drift of the detector's offset after the trim became df.
     - A model run trimmed at one supply and temperature, then given the block benches' delays at
       vdd - 30 mV and +20 K: DJ after tracking holds. Logic tests of the skip pattern and both
       accumulators.
     - not built yet: the model and the tracking on skipped pulses.
     - \-
   * - R27. The DJ budget did not hold over the spread window.
     - ``benches/inj.py`` prints the edge excursion per radian of spread at every corner (at most
       0.7 ps/rad); DJ on transistors (``benches/loop.py``).
     - open: at tt, 6.0 GHz the template is 5.96 ps/rad against 0.7 ps/rad (unmet); other corners
       and DJ on transistors at ss have not been run.
     - ``inj_tt``, 2026-12-21
   * - R28. The mode-dependent injection pattern loaded tank 2 more than tank 1.
     - Each tank node's load from the injector (``benches/inj.py``) in the capacitance inventory,
       against the 2 fF load-match rule; vco_mm, the cores locked under seeded mismatch.
     - partly: the injector loads each tank node with 7.5 to 7.7 fF, mismatched by 0.18 fF, and the
       real input stages of div2_cml and outbuf_cml load 29.8 and 30.1 fF a node, within 0.33 fF
       at every corner (2 fF rule met). The vco_mm bench is not built yet.
     - ``inj_tt``, ``inj_ss``, ``inj_ff``, 2026-12-21; ``div/div_tank_loads_<corner>``
       (``benches/div_tank_loads.sp``), tt, ss, ff (2026-12-21)
   * - C1. The DTC is trimmed only at start-up; drift makes tracking pull the VCO off frequency.
     - A retrim while locked by skipping single pulses, and a temperature ramp after lock in the
       model. The revised plan answers the same drift by tracking on skipped pulses (R26).
     - not built yet: the rule stands in Rules for parts not built yet; on ``signoff/pending``.
     - \-
   * - C2. The fine bank can start almost at its rail.
     - Fine range for one coarse step plus drift (``benches/vco.py``); the coarse code chosen for
       F\* nearest mid-code; a cold start then a hot run, and the reverse.
     - partly: the redesigned VCO's fine range is 1.58 to 2.81 times its largest coarse step over
       the corners; the drift it leaves room for in kelvin has not been read. The coarse choice and
       the ramp tests are not built yet.
     - vco bench, ``vco_<corner>_<temp>`` at tt 25, -40 and 125 C, ss and ff -40 and 125 C
       (2026-12-21)
   * - C3. A half-cycle slip at 6.0 GHz stays inside the loss-of-lock window.
     - ``benches/half_slip.py`` (bench bbpd_window; rows half_slip, window_hi, window_lo): edges at
       +-83 / +-125 ps flag, +-40 / +-60 ps do not. The model with the logic's flag.
     - partly: answered in the detector at tt (W 56.6 / 83.1 ps, no wrong flag); other corners and
       the logic's flag are still to come.
     - signoff run in CI, bench bbpd_window at tt
   * - C4. The DTC code during PLL acquire is not given.
     - On every entry to step 2, load dtc_c = 16 and dtc_f = 32 and hold them to step 4; a test of
       step-3 phase moves of Tvco/4 both ways.
     - not built yet: the rule stands in Rules for parts not built yet; on ``signoff/pending``.
     - \-

Notes
=====

Files of the repository that still name ``doc/review.md``:

- ``README.md``, Sign-off: "The project's own review of the plan's faults is ``doc/review.md``."
- ``doc/plan-rules.md``, opening paragraph: each case is "a row C1 to C4 of doc/review.md".
- ``signoff/pending``, the heading over the review rows: "faults of the plan not answered yet
  (doc/review.md)".

The README's list of folders says only "review table" for ``doc/`` and needs no change. The Ditmo
design review, which is read-only, still names the old path ``docs/review.md``.
