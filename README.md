# Ditmo

Ditmo is an injection-locked clock multiplier for the transmit side of a serial-link PHY on IHP
SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 125 C). From a 250 MHz reference it makes the 6.0 GHz
half-rate clock of a 12 Gb/s lane (x24) or 4.0 GHz for 8 Gb/s (x16). The oscillator is a class-C
mode-switching LC VCO: two single-ended complementary cores on transformer-coupled 1.2 nH tanks,
their swing set by a digital tail code that an amplitude calibration finds on the cores' own
saturation detector and then holds. On every reference edge a differential charge pulse (an NMOS
sink and a PMOS source on each tank) pulls the VCO into lock; a bang-bang detector with a segmented
DTC and a SystemVerilog tracking filter keep its free-running frequency on the rate. Everything
analog is hand-written SPICE at transistor level on the kit; the logic is synthesisable
SystemVerilog (ditmo_ctrl: amplitude calibration, coarse search, acquire, DTC search, tracking on
skipped pulses, loss of lock, self-test, registers); an edge-by-edge Python model, fitted at the
corner to the block benches, drives the logic through cocotb and carries the figures that need long
runs.

```
ref_in 250M ─► ref_buf_inj ─ pulse (rppd-MIM width, ~0.4 Tvco) ─► NMOS sink + PMOS source on each tank node
                 │ ref_clk                    ┌──────────────────────────────────┐
                 │                            │ vco_core: 2 class-C SEC cores,    │─ tank1 ─► div2_cml ─► div_tspc_812 ─► div_clk 250M
                 ├─► div_tspc_4 ─► clk_lg     │ gate RC to the tank, tail[3:0],   │
                 │     62.5M                  │ sat detector ─► sat_ok, NMOS mode │─ tank2 ─► outbuf_cml ─► ser_in 6.0/4.0 GHz
                 ▼                            │ switches behind MIM, Cc, banks    │
   bbpd: DTC 5+6 bit ─► early/main/late       │ + coil_pair (1.2 nH, k 0.35, Q 11)│
   samplers of div_clk ─► retime on the       └──────────────────────────────────┘
   falling edge of ref_clk                       div_clk ─► div_tspc_4 ─► dq1 dq0
                 │ bb_late win_early win_late
   ditmo_ctrl (clk_lg): sequencer, ampcal (tail on sat_ok), Gray counter, coarse search, acquire,
     dither, DTC search, skip tracking, loss of lock, self-test, registers
     ─► coarse fine_a fine_b tail mode_hi inj_en dtc_c dtc_f vco_en bias_en
bias_beta (|Vthp|/R unit, start-up) ─► vbn vbp (VCO tail unit), icml (replica bias: div2, outbuf tails)
```

## Results

Status: `make test` on a clean clone of commit 81cf19a (2026-12-21, "CI 81cf19a") ended
**SIGNOFF FAIL**: lock_typ read 19.3 ppm at tt (met before at -0.96 ppm) and the model bench stopped
at ss on its divider fit (div2_cml does not divide at ss, 6.0 GHz), neither on the pending list then;
both are on it now, with the rest of that run's misses. Every block in transistors on the revised plan; the logic complete in SystemVerilog with
its closed-loop cocotb bench; the edge-by-edge model and its bench; the loop, vco, model and
detector benches at the corners. Not signed off: `signoff run` ends SIGNOFF OPEN at best, every
miss on `signoff/pending`, which lists each with its best figure and reason. The VCO core's layout
and the logic's flow are still to come.

Each figure names its level and its run. All are schematic level (no layout yet) or model level.
"CI 059d9c7" is `make test` on a clean clone of commit 059d9c7 (2026-12-21, SIGNOFF OPEN); the
other runs are standalone runs of the named bench on 2026-12-21 (their folders under build/runs/).

| figure | value | limit | level | run |
|---|---|---|---|---|
| 6.0 GHz lock error, tt | 19.3 ppm (45 cycles pulled in from the free-running phase, still pulling in; -0.96 in CI 059d9c7 before the bench's start changed) | <= 10 | schematic | loop bench in CI 81cf19a |
| 6.0 GHz lock error, ss / ff | 12.7 / 71.5 ppm (10 cycles, not started at the lock phase) | <= 10 | schematic | loop bench in CI 81cf19a |
| 4.0 GHz lock error, tt / ss / ff | -2.24 / -0.68 / -1583 ppm | <= 10 | schematic | loop bench in CI 81cf19a |
| 6.0 GHz deterministic jitter, ss | 2.88 ps (200 steps a cycle, 5 + 10 cycles started in lock) | <= 1.2 | schematic | `benches/loop.py --corner ss` |
| output swing (worse mode), tt / ss / ff | 916 / 452.8 / 1103 mVppd | >= 500 | schematic | loop bench in CI 81cf19a |
| output duty error (worse mode), tt / ss / ff | 0.71 / 0.47 / 0.69 % | <= 2 | schematic | loop bench in CI 81cf19a |
| power, 6.0 GHz, tt / ss / ff | 12.4 / 9.3 / 14.8 mW | <= 24 (tt) | schematic | loop bench in CI 81cf19a |
| phase step, ss: 20 ps at cycle 8 | -1.9 ps left after 12 cycles (tank phase) | model within 20 % | schematic | `benches/loop.py --corner ss` (step_hi.csv); the model's comparison is not run |
| reference spur after tracking, tt, 6.0 / 4.0 GHz | -33.9 / -36.4 dBc | <= -40 | model | `benches/model_bench.py --corner tt --write-fit --plots` |
| random jitter, 10 kHz to 100 MHz, tt (an estimate) | 0.061 ps (core devices 0.041, reference 0.033, coils 0.029) | <= 1.5 | model | same run; doc/plots/rj_tt.png |
| lock from cold start, tt, 6.0 / 4.0 GHz | 35.73 / 35.74 us | <= 40 | model with logic | same run (tb/test_ctrl.py around the model) |
| monitor reading of the free-running frequency, tt | 0.019 % | <= 0.25 | model with logic | same run |
| loss-of-lock flag after a step to twice the lock-range edge, tt | 32 / 28 reference cycles | <= 256 | model with logic | same run |
| logic bench | 66 cases, 1 listed miss (test_acquire_moves_coarse with the generated tt fit) | 0 | logic | `python3 tb/run.py` |
| VCO coverage beyond 6.0 / 4.0 GHz, every corner, -40 and 125 C | 3.37 to 5.34 % / 2.72 to 4.90 % | >= 1.5 | schematic | vco bench in CI 059d9c7 |
| VCO start-up loop gain / fine over coarse step / mode purity | 2.36 to 3.04 / 1.58 to 2.81 / 63.9 to 67.0 dB | >= 2 / >= 1.2 / >= 20 | schematic | vco bench in CI 059d9c7 |
| VCO saturation margin, the bench reading coarse 0 and 31 in runs of their own | -46.2 (tt 125 C), -32.3 (tt -40 C), -29.4 (ff 125 C), -12.6 mV (ff -40 C), unmet; +42.2 and +59.2 at ss | >= 0 | schematic | vco bench in an aborted CI run on 82835c4 (its vco runs had ended) |
| cores' phase drift under mismatch, ss, 20 seeded samples | 1.41 to 1.64 deg | <= 5 | schematic | vco_mm bench in CI 81cf19a |
| injector spread, 6.0 GHz | 0.407 (ss 125 C) to 0.651 rad (ss -40 C) | 0.4 to 0.6 (budget) | schematic | `benches/inj.py` at every corner and temperature end (doc/injector_corners.md) |
| injector edge template | 2.96 to 6.83 ps per radian of spread | <= 0.7 (budget) | schematic | same runs |
| detector window W at 6.0 / 4.0 GHz, tt / ss / ff | 57.0 / 83.2; 68.5 / 100.7; 45.5 / 66.8 ps | 42-78 / 63-117 | schematic | `signoff sim signoff/ditmo.toml bbpd_window --corner C` |
| CML on bias_beta at -40 and 125 C | div2_cml no clock at ss 125 C, 6.0 GHz, 0.2 V in; outbuf 400 to 594 mVppd hot at 0.2 to 0.28 V in | | schematic | `benches/div.py` (doc/cml_corners.md) |

The plots: `doc/plots/tuning_tt.png` (tuning curves at tt, from the vco bench's run
build/runs/vco_tt_25), `doc/plots/lock_tt.png` (the 6.0 GHz loop's output phase and tracking code
in a 45-cycle lock run of the whole deck, build/runs/lead_l45), both drawn by
`doc/plots/make_plots.py`; `doc/plots/rj_tt.png` (phase noise by source, an estimate, drawn by
`benches/model_bench.py --corner tt --plots`). The crossing runs (slow and cold, fast and hot at low
supply, passives against transistors) are listed in doc/crossing_runs.md.

## Sign-off

`signoff` is a tool the project needs (it is on the machine's PATH; `signoff help` is its
manual). `signoff run signoff/ditmo.toml` judges the design against the specification's locked
limits (`signoff/ditmo.limits.toml`); its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means every failing item is on `signoff/pending`, which lists what is
not met yet with its reason. The project's own review of the plan's faults is `doc/design_review.rst`.

## Two commands

- `make run`: the whole transistor loop at the typical corner (benches/loop.py: the tail code by
  the amplitude calibration in the tank deck, coarse and fine codes placed at each run's own time
  step, the lock phase from the behavioural loop fitted at the corner, lock at 6.0 and 4.0 GHz
  started in lock and pulled in from the free-running phase, output swing and duty, power) and
  its table. Under an hour on three cores.
- `make test`: everything CI runs: the measurements' and the model's tests, the logic's cocotb
  tests, the behavioural loop at 6.0 and 4.0 GHz, and `signoff run signoff/ditmo.toml` over the
  three corners (the vco, vco_mm, loop, model, bbpd_window and logic benches, and the faults).
  `.ci/run` installs what the project imports (requirements.txt), then calls it.

Both need ngspice (with its Icarus d_cosim model), Icarus Verilog, `signoff` and the kit under
$PDK_ROOT/ihp-sg13g2, as the machine has them.

## Where things are

```
analog/*.sp            one block a file, hand-written SPICE, a reason beside every size
analog/behavioural/    the loop on behavioural blocks, fitted at the corner (benches/loop_bhv.py)
benches/               plain ngspice decks and their scripts; benches/levels/ the levels above
benches/tables/        gm/ID and delay tables, the injector's phase response (generated, with their generators)
rtl/  tb/              synthesisable logic and its cocotb tests; benches/cosim/ runs it in ngspice
model/  tests/         edge-by-edge model, RJ estimate, measurements (product code) and their tests
signoff/               sign-off configuration, the locked limits, the pending list
doc/                   review table (design_review.rst), block ports, rules for parts not built yet,
                       injector, CML and crossing runs at the corners, failures/, plots
```
