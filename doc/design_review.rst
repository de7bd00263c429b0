==================
Ditmo review table
==================

This table links each finding of the Ditmo design review (R1 to R28) and each case of the second
review of the plan (C1 to C4) to the test or run of the project that answers it, with its status
and the run that shows it. It replaces the project's earlier review table in Markdown. The rows for
R1 to R10 and C1 to C4 carry that table's statuses and runs as of the last CI, ``make test`` on a
clean clone on 2026-12-20; "CI" below means that run. A run shown as "-" has not been made.

The Ditmo design review holds the texts of R1 to R10 and R24 to R28; R24's text stands unlabelled
before R25. Its texts of R11 to R23 are missing, so the rows for them take their content from the
places where the Ditmo architecture cites them (the section is named in the row). R15 and R20 are
cited nowhere in the plan, so their rows carry no test and no status.

The VCO and the injector are being redesigned on the revised plan: a 1.2 nH tank, a digital tail
code and a differential charge-pulse injector (Ditmo architecture, Frequency plan, VCO core and
Injector). Every status that rests on the first cut's VCO or injector is therefore open until the
new benches run, and figures of the first cut are labelled as such.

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
       it still and a one-sided window moves it one step (``tb/test_track.py``). The DJ window of
       ``benches/loop.py`` and the model's count of code changes in steady state.
     - partly: the logic tests pass; the loop bench's DJ window exists, but the first-cut loop did
       not lock (303.6 ps at tt); the model's count is not built yet.
     - ``make -C tb`` in CI (9 passed); loop bench at tt in CI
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
     - ``benches/loop.py`` measures the deck's own free-running frequency at its own step, places
       the split fine code and prints df before and after; it measures the detector's zero against
       the divided edge in the deck.
     - partly: placement in the deck works on the first cut (tt: split code 49, df +1.93 MHz at
       mid-code, +8.03 MHz after, against +8.12 MHz, the first injector's lock-range centre); the
       DTC search through the logic is not built yet.
     - loop bench at tt in CI
   * - R5. The VCO swing had no current limit.
     - ``benches/vco.py``: rows startup_gain and sat_swing at every corner and both temperatures.
     - open: the VCO is being redesigned with a digital tail code. The first cut's amplitude-looped
       core had sat_swing negative at five of six corner-temperatures and startup_gain below 2 at
       three.
     - first cut only: vco bench in CI
   * - R6. A wrong mode or a dead start was retried forever.
     - ``benches/vco.py``: row mode_purity, start kicked toward the wrong mode, and a transient of a
       mode switch with the core running. Logic tests of the retry and the fault bit.
     - open: the VCO is being redesigned (first cut: mode purity 10.4 dB at ss -40 C, 46 to 54 dB
       elsewhere); the retry logic is not built yet.
     - first cut only: vco bench in CI
   * - R7. Self-test with injection off unlocked the loop for good.
     - The model with the logic: self-test from lock returns to lock; the monitor row's error.
     - not built yet: sequencer, monitor and model.
     - \-
   * - R8. Coarse, fine and DTC budgets did not add up.
     - ``benches/dtc.py``: DTC range, LSB and monotonicity at tt, ss and ff. ``benches/vco.py``: row
       fine_overlap and the top coarse step.
     - partly: the DTC is answered (range 425 / 588 / 326 ps, fine LSB 0.42 / 0.52 / 0.36 ps, fine
       over coarse 1.74 / 1.62 / 1.86, monotonic; tt / ss / ff). fine_overlap and the coarse step
       are open until the redesigned VCO's bench runs (first cut: 1.09 and 1.18 at ss, top step
       0.59 %).
     - ``benches/dtc.py`` at tt, ss, ff; first cut only: vco bench in CI
   * - R9. The DTC was calibrated with df up to half an LSB.
     - The model prints df after calibration against 0.15 MHz. The split code is dithered between
       floor and ceil of F\* (Ditmo architecture, Calibration sequence, step 3).
     - not built yet: calibration logic and model.
     - \-
   * - R10. The whole transistor loop did not fit CI.
     - ``benches/loop.py`` runs at most 100 reference cycles at 6.0 GHz, 4.0 GHz at 50 steps a
       cycle, and prints its milliseconds a step; ``.ci/run`` prints CI's wall time.
     - partly: CI took 51 minutes, under 90, with the loop at tt only. At the measured 21.6 ms a
       step (plan: 1 to 3) a corner costs about an hour, so ss and ff are not in CI yet.
     - CI (51 minutes); loop bench at tt in CI (21.6 ms a step)
   * - R11 (Ditmo architecture, Injector). An AC-coupled switch puts half its coupling capacitance
       across the tank while it conducts, so every pulse retards: on the first cut g ran from -0.36
       to -0.05 rad, with no zero.
     - ``benches/inj.py``: the phase-response curve of the differential charge pulse crosses zero
       once a cycle with the stable slope, at 6.0 and 4.0 GHz.
     - open
     - \-
   * - R12 (Ditmo architecture, Frequency plan). The first cut measured a 6.3 MHz lock range on the
       15 ohm tank; the plan doubles the tank's impedance with a 1.2 nH coil.
     - ``benches/inj.py``: spread at least 0.4 rad at ss and at most 0.6 rad at ff (fL 8 to 12 MHz).
       Each tank's capacitance inventory against C / (1 + range)^2, which no bench holds yet.
     - open
     - \-
   * - R13 (Ditmo architecture, VCO core). A continuous analog amplitude loop on the tail was slow,
       rang, and turned each pulse's dent in the swing into a frequency pull.
     - ``rtl/ditmo_ampcal.sv`` with ``tb/test_ampcal.py``: the swing is calibrated once on sat_ok
       and held. ``benches/vco.py`` at the calibrated code.
     - open
     - \-
   * - R14 (Ditmo architecture, Transistor loop bench and CI time). Codes that place the transistor
       loop were taken from another bench's table; trap integration slows the tank 0.13 % at 50
       steps a cycle.
     - ``benches/loop.py``: the tail, coarse and split fine codes are placed in the tank deck at the
       step of the run they serve.
     - open
     - \-
   * - R15. Text not in the design review; not cited by the plan.
     - \-
     - \-
     - \-
   * - R16 (Ditmo architecture, VCO core). A gate offset from a fixed level takes the same voltage
       out of the start-up headroom and ties the saturation bound to the supply; both gate networks
       now return to the tank.
     - ``benches/vco.py``: startup_gain and sat_swing at every corner and both temperatures. The plan
       names no test of its own for R16.
     - open
     - \-
   * - R17 (Ditmo architecture, VCO core). A swing calibrated at one temperature must track the
       saturation bound at the other; the tail's unit current follows the PMOS threshold over R.
     - ``benches/vco.py``: calibrate at -40 C and read margin and frequency at 125 C with that code,
       and the reverse.
     - open
     - \-
   * - R18 (Ditmo architecture, Injector). A transmission gate across the tank has about 0.2 V of
       overdrive at tt and none at ss, -40 C.
     - ``benches/inj.py``: the charge pulse's spread at least 0.4 rad at ss, -40 and 125 C.
     - open
     - \-
   * - R19 (Ditmo architecture, Injector and Model). The model must apply the injector's edge
       template between pulses: the swing's step and its AM-to-FM.
     - ``benches/inj.py`` prints the time error of every VCO edge over the reference period at the
       lock phase. A model test holds the model's edges within a reference period against the
       bench's.
     - open: the bench; not built yet: the model's test.
     - \-
   * - R20. Text not in the design review; not cited by the plan.
     - \-
     - \-
     - \-
   * - R21 (Ditmo architecture, Blocks and ports). The beta multiplier's current falls about 40 %
       from 125 C to -40 C; the first cut's CML-to-CMOS converter stopped and div_clk died at tt
       and ss, -40 C.
     - ``benches/div.py``: every CML bench on bias_beta's own outputs (replica bias) at -40 and
       125 C and at the VCO's swing.
     - open
     - \-
   * - R22 (Ditmo architecture, Blocks and ports). The injector's pulse width, set by inverter
       delay, spread from 0.31 to 0.59 Tvco over the corners.
     - ``benches/inj.py``: pulse width in each mode at every corner, within about +-20 %.
     - open
     - \-
   * - R23 (Ditmo architecture, Blocks and ports). div2_cml and outbuf_cml were benched at 0.9 V,
       not at the VCO's running swing of about 0.4 V peak differential.
     - ``benches/div.py``: both CML blocks switch fully at the VCO's swing at the calibrated code.
     - open
     - \-
   * - R24. At the lock point a charge pulse kicks the swing, and the core answers with an edge
       excursion (first cut, tt: 2.3 ps from a single-ended sink, 0.77 ps from a differential
       pulse).
     - ``benches/inj.py`` prints the edge template and the common-mode kick at the lock phase at
       every corner; ``benches/vco.py`` prints K and the common mode's step response; DJ on
       transistors at ss (``benches/loop.py``).
     - open
     - \-
   * - R25. The pulse's kick at lock took the cores into triode, and sat_ok fell in lock.
     - ``benches/inj.py`` prints the saturation margin after the pulse at the calibrated tail code
       at every corner (at least 30 mV). The back-off of two codes in ``rtl/ditmo_ampcal.sv``, with
       ``tb/test_ampcal.py``.
     - open
     - \-
   * - R26. A drift of the detector's offset after the trim became df.
     - A model run trimmed at one supply and temperature, then given the block benches' delays at
       vdd - 30 mV and +20 K: DJ after tracking holds. Logic tests of the skip pattern and both
       accumulators.
     - not built yet: the model and the tracking on skipped pulses.
     - \-
   * - R27. The DJ budget did not hold over the spread window.
     - ``benches/inj.py`` prints the edge excursion per radian of spread at every corner (at most
       0.7 ps/rad); DJ on transistors (``benches/loop.py``).
     - open
     - \-
   * - R28. The mode-dependent injection pattern loaded tank 2 more than tank 1.
     - Each tank node's load from the injector (``benches/inj.py``) in the capacitance inventory,
       against the 2 fF load-match rule; vco_mm, the cores locked under seeded mismatch.
     - open: the injector; not built yet: the vco_mm bench.
     - \-
   * - C1. The DTC is trimmed only at start-up; drift makes tracking pull the VCO off frequency.
     - A retrim while locked by skipping single pulses, and a temperature ramp after lock in the
       model. The revised plan answers the same drift by tracking on skipped pulses (R26).
     - not built yet: the rule stands in Rules for parts not built yet; on ``signoff/pending``.
     - \-
   * - C2. The fine bank can start almost at its rail.
     - Fine range for one coarse step plus drift (``benches/vco.py``); the coarse code chosen for
       F\* nearest mid-code; a cold start then a hot run, and the reverse.
     - open: the VCO is being redesigned (first cut, tt: 0.33 % beyond one coarse step at 6.0 GHz,
       0.31 % at 4.0 GHz, about 49 K and 37 K of drift); the coarse choice and the ramp tests are
       not built yet.
     - first cut only: vco bench development runs at tt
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
