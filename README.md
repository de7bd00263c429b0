# Ditmo

Ditmo is an injection-locked clock multiplier for the transmit side of a serial-link PHY on IHP
SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 125 C). From a 250 MHz reference it makes the 6.0 GHz
half-rate clock of a 12 Gb/s lane (x24) or 4.0 GHz for 8 Gb/s (x16). The oscillator is a class-C
mode-switching LC VCO of two single-ended complementary cores on transformer-coupled tanks; a
pulse injector pulls it into lock on every reference edge; a bang-bang detector with a segmented
DTC and a SystemVerilog tracking filter keep its free-running frequency on the rate. Everything
analog is hand-written SPICE at transistor level on the kit; the logic is synthesisable
SystemVerilog; an edge-by-edge Python model (a later issue) carries the figures that need long runs.

```
ref_in 250M ─► ref_buf_inj ─ inj pulse (w ~ 0.4 Tvco) ─► NMOS shorting switch across each tank
                 │ ref_clk                    ┌────────────────────────────────┐
                 │                            │ vco_core: 2 class-C SEC cores,  │─ tank1 ─► div2_cml ─► div_tspc_812 ─► div_clk 250M
                 ├─► div_tspc_4 ─► clk_lg     │ gate RC, current-limited swing, │
                 │     62.5M                  │ Sx Sy, Cc, banks on both tanks  │─ tank2 ─► outbuf_cml ─► ser_in 6.0/4.0 GHz
                 ▼                            │ + coil_pair (pi, Q = 11)        │
   bbpd: DTC 5+6 bit ─► early/main/late       └────────────────────────────────┘
   samplers of div_clk ─► retime on the falling edge of ref_clk       div_clk ─► div_tspc_4 ─► q1, q0
                 │ bb_late win_early win_late
   ditmo_track (SystemVerilog, clk_lg): split fine code, dead-zone accumulator ─► fine_a fine_b
bias_beta (beta multiplier + start-up) ─► vbn vbp (class-C gate levels), icml (div2, outbuf tails)
```

## Results

Status: first-cut transistors of every block (Ditmo issue "The whole loop in first-cut
transistors"). **The transistor loop does not lock yet at the typical corner**: each injection
pulse dents the VCO's swing and the amplitude-looped VCO's frequency follows its swing, so with
injection on it runs about 40 MHz fast, far beyond the injector's lock range, which is itself a
quarter of the plan's and one-sided (doc/failures/loop-no-lock-tt.md). Not signed off:
`signoff run` ends SIGNOFF OPEN, every miss on `signoff/pending`. Each figure names the run that
made it; "CI" is `make test` on a clean clone, run on 2026-12-20 (51 minutes).

| figure | value | limit | run |
|---|---|---|---|
| 6.0 GHz lock error, whole transistor loop, tt | 7112 ppm (not locked) | <= 10 | loop bench in CI (signoff run, 2026-12-20) |
| 4.0 GHz lock error, whole transistor loop, tt | 12446 ppm (not locked) | <= 10 | loop bench in CI |
| 6.0 GHz deterministic jitter, last 10 cycles, tt | 303.6 ps (not locked: the phase slips) | <= 1.2 (binding at ss) | loop bench in CI |
| output swing / duty error at the serializer, 6.0 GHz, tt | 830 mVppd / 0.16 % | >= 500 / <= 2 | loop bench in CI |
| output swing / duty error, 4.0 GHz, tt | 923 mVppd / 0.20 % | >= 500 / <= 2 | loop bench in CI |
| power of the transistor blocks, 6.0 GHz, tt | 9.49 mW | <= 24 | loop bench in CI |
| split fine code placed in the deck, 6.0 GHz, tt | S 49: df +1.93 MHz at mid-code, +8.03 MHz after (target +8.12, the lock range's centre) | | loop bench in CI |
| milliseconds a step of the whole deck, tt | 21.6 ms | (plan: 1 to 3) | loop bench in CI |
| behavioural loop, 6.0 / 4.0 GHz lock error | -0.06 / -0.29 ppm | <= 10 | benches/loop_bhv.py (make test) |
| VCO coarse coverage beyond 6.0 / 4.0 GHz, tt 25 C | 7.92 / 7.28 % | >= 1.5 | benches/vco.py --corner tt, 25 C |
| VCO start-up loop gain, tt 25 C | 2.05 | >= 2 | benches/vco.py --corner tt, 25 C |
| VCO saturation margin, tt 25 C | +15.3 mV | >= 0 | benches/vco.py --corner tt, 25 C |
| VCO fine range over the largest coarse step, tt 25 C | 1.55 | >= 1.2 | benches/vco.py --corner tt, 25 C |
| VCO mode purity, tt 25 C | 46.4 dB | >= 20 | benches/vco.py --corner tt, 25 C |
| VCO core power, 6.0 / 4.0 GHz, tt | 4.56 / 3.45 mW | (9 mW budget) | benches/vco.py --corner tt, 25 C |
| VCO rows over tt / ss / ff at -40 and 125 C | coverage 5.3 to 7.9 % met everywhere; start-up gain 1.38 to 2.36; saturation margin -279 to +36 mV; fine over step 1.09 to 2.0; mode purity 10.4 to 53.6 dB | as above | vco bench in CI (signoff run) |
| injector one-sided lock range, 6.0 / 4.0 GHz, tt | 6.3 / 6.5 MHz | 20 to 30 MHz (plan) | benches/inj.py --corner tt |
| DTC range, tt / ss / ff | 425 / 588 / 326 ps | >= 300 at ff | benches/dtc.py |
| DTC fine LSB, tt / ss / ff | 0.42 / 0.52 / 0.36 ps | <= 0.6 at ss | benches/dtc.py |
| DTC fine range over the largest coarse step, tt / ss / ff | 1.74 / 1.62 / 1.86 | >= 1.5 | benches/dtc.py |
| detector window W at 6.0 / 4.0 GHz, tt | 56.6 / 83.1 ps | 42-78 / 63-117 ps | benches/bbpd_window.sp (tt) |
| CML /2 toggle range, tt / ss | 2-8 / 2-7 GHz | 6.0 GHz | benches/div.py |
| output buffer swing at 6.0 GHz, tt | 1035 mVppd | >= 500 | benches/div.py (outbuf_cml_tran) |
| measurement tests / logic tests | 94 passed / 9 passed | all | make test |

The plots: `doc/plots/tuning_tt.png` (tuning curves at tt, from the vco bench's run) and
`doc/plots/lock_tt.png` (the loop's output phase against the reference at tt, from the locked
run of the loop bench in CI: it drifts a VCO period every 24 ns and slips, no lock), both drawn by
`doc/plots/make_plots.py`.

## Sign-off

`signoff` is a tool the project needs (it is on the machine's PATH; `signoff help` is its
manual). `signoff run signoff/ditmo.toml` judges the design against the specification's locked
limits (`signoff/ditmo.limits.toml`); its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means every failing item is on `signoff/pending`, which lists what is
not met yet with its reason. The project's own review of the plan's faults is `doc/design_review.rst`.

## Two commands

- `make run`: the whole transistor loop at the typical corner (benches/loop.py: placement of the
  codes in the deck, lock at 6.0 and 4.0 GHz, DJ, output swing and duty, power) and its table.
- `make test`: everything CI runs: the measurements' tests, the logic's cocotb tests, the
  behavioural loop at 6.0 and 4.0 GHz, and `signoff run signoff/ditmo.toml` over the three corners.
  `.ci/run` installs what the project imports (requirements.txt), then calls it.

Both need ngspice (with its Icarus d_cosim model), Icarus Verilog, `signoff` and the kit under
$PDK_ROOT/ihp-sg13g2, as the machine has them.

## Where things are

```
analog/*.sp            one block a file, hand-written SPICE, a reason beside every size
analog/behavioural/    the first loop on behavioural blocks (fast bench: benches/loop_bhv.py)
benches/               plain ngspice decks and their scripts; benches/levels/ the levels above
benches/tables/        gm/ID and delay tables (generated, with their generator)
rtl/  tb/              synthesisable logic and its cocotb tests
model/  tests/         measurements (product code) and their tests
signoff/               sign-off configuration, the locked limits, the pending list
doc/                  review table, rules for parts not built yet, failures/, plots
```
