# Ditmo review table

Each finding of the design review of the architecture (R1 to R10) and each case of the second
review of the plan (C1 to C4), the test or run that answers it, its status, and the run that shows
it. Status words: **answered** (the test or run exists and shows the fix working), **partly**
(some of the test exists; the rest is named), **open** (built, not yet shown), **not built yet**
(the part is a later issue's; the rule for it is written down and the item is on signoff/pending).

Runs are named by bench and corner; "CI" means `make test` on a clean clone.

| finding | test or run | status | run that shows it |
|---|---|---|---|
| R1 a fine-code change moves the locked phase | split fine code per tank (vco_core fine_a / fine_b; rtl/ditmo_track.sv steps S by one half LSB); dead zone: tb/test_track.py (balanced decisions leave the code still, one-sided move one half-LSB step a window); loop bench DJ window (loop.dj_pp_ps); model count of code changes in steady state | partly: logic tests and loop DJ answered; the model's count is the model issue's | `make -C tb` (9 passed); loop bench at tt |
| R2 the frequency counter aliased | logic tests at -7 %, +7 %, twice the frequency and 0 Hz (Gray counter on div/4) | not built yet (counter and search are the logic issue's) | - |
| R3 a model stepped once per reference edge cannot see the spur | the model emits every VCO edge; tests of the measurements: a sawtooth of known df gives DJ = (N-1)/N df Tref / f0 and the sawtooth spur 20 log10(df Tref) within 0.1 dB; doubling the modulation raises the spur 6.02 dB | partly: the measurements are answered (tests/test_measure.py); the edge-by-edge model is the model issue's | `pytest tests` |
| R4 transistor-loop codes taken from another bench were off | benches/loop.py measures the deck's own free-running frequency at its own step, places the split fine code and prints it with df before and after; it measures the detector's zero against the divided edge in the deck | partly: the fine code is placed in the deck (tt: df +3.59 MHz at mid-code, -0.075 MHz after, 0.46 MHz a half LSB); the DTC search moves into the logic (pending loop_dtc_search) | loop bench at tt |
| R5 the VCO swing had no current limit | vco bench rows startup_gain and sat_swing at every corner and both temperatures | open: an amplitude loop on the tail limits the swing, but sat_swing is negative at five of six corner-temperatures and startup_gain below 2 at three (on signoff/pending) | vco bench in CI (signoff run, 2026-12-20) |
| R6 a wrong mode or a dead start was retried forever | vco bench mode_purity (start kicked toward the wrong mode); mode switches with full gate drive; logic tests of the retry and fault bit | partly: mode_purity at tt; the retry logic is the logic issue's | vco bench at tt |
| R7 self-test with injection off unlocked the loop | model with logic: self-test from lock returns to lock; monitor row | not built yet (sequencer, monitor, model) | - |
| R8 coarse, fine and DTC budgets did not add up | vco bench fine_overlap; DTC sweep at tt, ss and ff printing range, LSB and monotonicity (benches/dtc.py) | partly: the DTC is answered (range 425 / 588 / 326 ps, fine LSB 0.42 / 0.52 / 0.36 ps, fine over coarse 1.74 / 1.62 / 1.86, monotonic, tt / ss / ff); top coarse step 0.59 %; fine_overlap 1.53 to 2.0 but 1.09 and 1.18 at ss (pending) | benches/dtc.py at tt, ss, ff; vco bench in CI |
| R9 the DTC was calibrated with df up to half an LSB | the model prints df after calibration against 0.15 MHz; sigma-delta dither of the split code in step 4 | not built yet (calibration logic and model) | - |
| R10 the whole transistor loop did not fit CI | loop bench runs <= 100 reference cycles at 6 GHz; 4 GHz at 50 steps a cycle; prints ms a step; .ci/run prints its wall time | answered: see CI | CI wall time; loop bench ms_per_step |
| C1 the DTC is trimmed only at start-up; drift makes tracking pull the VCO off frequency | a periodic retrim while locked (skip single injection pulses, compare averaged decisions with and without, trim the DTC until they agree) and a temperature ramp after lock in the model | not built yet: the rule stands in doc/plan-rules.md; on signoff/pending | - |
| C2 the fine bank can start almost at its rail | fine range sized for one coarse step plus drift; coarse code chosen for F* nearest mid-code; cold start then hot run and the reverse | partly: beyond one coarse step the fine bank leaves 0.33 % (6.0 GHz) and 0.31 % (4.0 GHz), about 49 K and 37 K of the tank's drift (+67 and +84 ppm/K, small-signal at 15 and 35 C, tt); the coarse choice and the ramp tests are the logic and model issues' (doc/plan-rules.md) | vco bench development runs at tt |
| C3 a half-cycle slip at 6.0 GHz stays inside the loss-of-lock window | window W by mode, 60 ps at 6.0 GHz and 90 ps at 4.0 GHz (bbpd mode_hi); the project's rows half_slip, window_hi, window_lo (bench bbpd_window): edges at +-83 / +-125 ps flag, +-40 / +-60 ps do not | fixed in the detector, answered at tt (W 56.6 / 83.1 ps, 0 wrong flags); other corners and the logic's flag are still to come | signoff run, bench bbpd_window at tt |
| C4 the DTC code during PLL acquire is not given | on every entry to step 2 load dtc_c = 16, dtc_f = 32 and hold to step 4; test step-3 phase moves of Tvco/4 both ways | not built yet: the rule stands in doc/plan-rules.md; on signoff/pending | - |
