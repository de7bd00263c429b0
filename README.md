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
SystemVerilog; an edge-by-edge Python model (not built yet) will carry the figures that need long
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
   logic (clk_lg): ditmo_ampcal (tail code on sat_ok, back-off 2) ─► tail[3:0] vco_en
                   ditmo_track (split fine code, dead zone) ─► fine_a fine_b
bias_beta (|Vthp|/R unit, start-up) ─► vbn vbp (VCO tail unit), icml (replica bias: div2, outbuf tails)
```

## Results

Status: every block in its second-cut transistors on the revised plan (1.2 nH tank, digital tail
code, differential charge-pulse injector, replica-biased CML). **The whole transistor loop locks at
6.0 GHz at the typical corner**: -0.96 ppm over the last 20 of 45 reference cycles, pulled in from
the free-running phase, with every block in transistors and the tracking filter in d_cosim. Not
signed off: `signoff run` in CI ends SIGNOFF OPEN, every miss on `signoff/pending`; the
corners, the model, the sequencer, the layout and the logic's flow are still to come.

Each figure names its run and its level. "CI" is `make test` on a clean clone of commit 059d9c7 on
2026-12-21 (61 minutes, SIGNOFF OPEN with lock_typ met); "CI 12-21 first" is the clean-clone run
of d24b536 earlier that day (44 minutes), which placed the same codes. All figures are schematic
level (no layout yet).

| figure | value | limit | run |
|---|---|---|---|
| 6.0 GHz lock error, whole transistor loop, tt | -0.96 ppm (locked, pulled in from the free-running phase) | <= 10 | loop bench in CI: last 20 of 45 reference cycles |
| 4.0 GHz lock error, whole transistor loop, tt | 28.9 ppm (pulling in: 1 ps of phase over the last 15 cycles) | <= 10 | loop bench in CI |
| 6.0 GHz deterministic jitter, last 10 cycles, tt | 3.35 ps in the settled lock run (50 steps a cycle); 8.99 ps in the 200-step jitter run, which started off the lock phase and had not settled (153 ppm over its last ten cycles) | <= 1.2 (binding at ss) | loop bench in CI |
| output swing / duty error at the serializer, 6.0 GHz, tt | 853 mVppd / 0.14 % | >= 500 / <= 2 | loop bench in CI |
| output swing / duty error, 4.0 GHz, tt | 1078 mVppd / 0.59 % | >= 500 / <= 2 | loop bench in CI |
| power of the transistor blocks, 6.0 GHz, tt | 11.9 mW | <= 24 | loop bench in CI |
| placed codes, 6.0 GHz, tt | tail 5 (amplitude calibration in the tank deck); coarse 15; split fine 77 at 50 steps (df +6.01 MHz at mid-code, -0.05 after), 94 at 200 steps (+13.40, -0.03) | | loop bench in CI |
| placed codes, 4.0 GHz, tt | tail 5; coarse 15; split fine 65 (df +0.66 MHz, +0.10 after) | | loop bench in CI |
| detector's zero against the divided edge, 6.0 GHz, tt | -37.6 ps (DTC at mid-code; the DTC search is the sequencer's) | | loop bench in CI |
| milliseconds a step, tank deck / whole deck, tt | 8.1 / 19.0 ms | | loop bench in CI |
| behavioural loop, 6.0 / 4.0 GHz lock error | -0.06 / -0.29 ppm | <= 10 | benches/loop_bhv.py in CI |
| VCO coarse coverage beyond 6.0 / 4.0 GHz, every corner, -40 and 125 C | 3.37 to 5.34 % / 2.72 to 4.90 % | >= 1.5 | vco bench in CI |
| VCO start-up loop gain, every corner, -40 and 125 C | 2.36 (ss -40 C) to 3.04 | >= 2 | vco bench in CI |
| VCO saturation margin, every corner, -40 and 125 C | -1.4 mV at tt -40 C (unmet); 12.7 to 64.1 mV elsewhere | >= 0 | vco bench in CI |
| VCO fine range over the largest coarse step | 1.58 (ss -40 C) to 2.81 | >= 1.2 | vco bench in CI |
| VCO mode purity | 63.9 to 67.0 dB | >= 20 | vco bench in CI |
| VCO at tt 25 C: tail code, swing, running current, static AM-to-FM | hi 11, 0.38 V peak, 1.76 mA, -9.3 MHz per unit swing; lo 5, 0.34 V, 1.06 mA, +15.3 MHz | | benches/vco.py --corner tt (build/runs/vco_tt_25) |
| injector phase response at 6.0 GHz: spread, one-sided lock range | 0.50 rad, 9.9 MHz (tt); 0.40 rad (ss 125 C), 0.43 rad (ff -40 C) | 0.4 to 0.6 rad (plan) | benches/inj.py at tt, ss, ff |
| injector edge template at the lock phase, 6.0 GHz, tt | 2.88 ps pp, 5.96 ps per radian | <= 0.7 ps/rad (plan) | benches/inj.py --corner tt |
| injector pulse width hi / lo, tt; power | 68 / 102 ps (+22 / -25 % over the corners); 0.61 mW | | benches/inj.py |
| bias, /2 and output buffer power, 6.0 GHz, tt | 0.33 / 2.36 / 5.40 mW | 0.5 / 2.5 / 5.5 (plan) | benches/div.py --corner tt |
| output buffer swing into the serializer load, 0.4 V peak in | 925 mVppd (tt), 618 (ss 125 C) | >= 500 | benches/div.py |
| DTC range, tt / ss / ff | 425 / 588 / 326 ps | >= 300 at ff | benches/dtc.py (2026-12-20, detector unchanged since) |
| detector window W at 6.0 / 4.0 GHz, tt | 56.6 / 83.1 ps | 42-78 / 63-117 ps | bbpd_window bench in CI |
| measurement tests / logic tests | 94 passed / 33 passed (96 measurement tests since commit e5d0525) | all | CI |

The plots: `doc/plots/tuning_tt.png` (tuning curves at tt, 25 C, from the vco bench's run
build/runs/vco_tt_25) and `doc/plots/lock_tt.png` (the 6.0 GHz loop's output phase against the
reference and the tracking code, from a 45-cycle lock run of the whole deck at the codes of CI 12-21
first, build/runs/lead_l45; the loop bench in CI repeated it to the same figures), both drawn by
`doc/plots/make_plots.py`.

## Sign-off

`signoff` is a tool the project needs (it is on the machine's PATH; `signoff help` is its
manual). `signoff run signoff/ditmo.toml` judges the design against the specification's locked
limits (`signoff/ditmo.limits.toml`); its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means every failing item is on `signoff/pending`, which lists what is
not met yet with its reason. The project's own review of the plan's faults is `doc/design_review.rst`.

## Two commands

- `make run`: the whole transistor loop at the typical corner (benches/loop.py: the tail code by
  the amplitude calibration in the tank deck, coarse and fine codes placed at each run's own time
  step, lock at 6.0 and 4.0 GHz, DJ, output swing and duty, power) and its table. About an hour
  on two cores.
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
benches/tables/        gm/ID and delay tables, the injector's phase response (generated, with their generators)
rtl/  tb/              synthesisable logic and its cocotb tests; benches/cosim/ runs it in ngspice
model/  tests/         measurements (product code) and their tests
signoff/               sign-off configuration, the locked limits, the pending list
doc/                   review table (design_review.rst), block ports, rules for parts not built yet, failures/, plots
```
