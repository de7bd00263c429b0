# vco: the edge excursion after a swing kick is the class-C bias, not the swing detectors

Attempt 3 on the deterministic jitter (row dj, 2.71 ps at ss against 1.2 ps), after "inj: the
edges swing 2.9 ps within a reference period at the lock phase" and "inj: a high-mode pulse of
0.25 Tvco cuts the edge template by a tenth, and loses the spread at ss". Question: what in
vco_core sets the high mode's AM-to-FM and swing recovery at the calibrated tail code. Ditmo
architecture, VCO core, puts the static AM-to-FM (K = -22 MHz per unit fractional swing) mostly
on the swing detectors' capacitance.

Varied, in netlists outside the product (analog/vco_core.sp unchanged): the detector devices
XMZ1/XMW1/XMZ2/XMW2 removed (`nodet`, a test of their load only: sat_ok then reads nothing); the
gate resistors XRBP/XRBN 7.5 to 1.5 squares (`rg`); the tail capacitor XCT 3 pF to 6, 1.5 and
0.75 and 0.15 pF (`ct6`, `ct15`, `ct075`, `ct015`); the NMOS gate capacitors XCBN 4.2 to 2.1 pF
(`cbn`, Av down); the NMOS cores 250 um L 0.2 to 162.5 um L 0.13 (`mn13`); a
10 uA offset in each PMOS gate resistor (`cmup`, `cmdn`: the tanks' DC moved 19 mV with both
devices' gate-source bias unchanged).

## Runs (2026-12-21 UTC, vco_core digest 3ac503640b4f, one ngspice a run, two at once)

| run | command (from /work/main, SIGNOFF_DIR=build/runs/amfm/TAG, SIGNOFF_NETLIST=the variant) | corner | time |
|---|---|---|---|
| base | `build/runs/amfm/vco_bench.py --corner tt` (the committed benches/vco.py, its root fixed to /work/main) | tt 25 C | 19:44 to 19:56 (11.7 min, 3.5 ms a step) |
| ct075 | the same, `cells_ct075.spice` | tt 25 C | 20:01 to 20:12 (11.1 min) |
| s_TAG | `build/runs/amfm/diag.py hi 9`: the bench's own transient, tail code 9 (the injector bench's at tt) from code 15, bits driven through 20 ohm, no calibration: 30 ns settled, the bench's crest kick (60 fC), code -1 / +1 at fine 32 and fine 0, 12 ns each | tt 25 C | 19:49 to 20:23, 1.5 min each |
| ss_base, ss_ct075 | the same at tail code 12 (the injector bench's at ss, 125 C) | ss 125 C | 20:12 to 20:15 |
| ac_ss_m40_base, _ct075 | `build/runs/amfm/acgain.py ss -40`: the vco bench's AC deck alone (start-up gain at code 15, both modes) | ss -40 C | 20:15 to 20:20 |
| tmpl_ct075 | `build/runs/amfm/tmpl.py tt hi 9 40`: the injector bench's free run and template run (Bench.template) over 40 reference periods | tt 25 C | 20:02 to 20:10 |
| prc_ct075 | `benches/inj.py --corner tt --modes hi --tail 9,5 --points 8 --workers 1 --no-template --no-csv` | tt 25 C | 20:10 to 20:16 |

The committed core's template (1.88 / 1.84 ps, 5.13 ps/rad, spread 0.366 rad, sat margin 32 mV)
is the 40-period run of the pulse-width note (base_tt40, same digest, tail 9), not rerun here.

## Figures

vco bench, tt 25 C, committed core and ct075 (the same calibration: high mode code 11, low 5):

| figure | committed | ct075 |
|---|---|---|
| k_amfm_hi_mhz / k_amfm_lo_mhz (read while the code moves, below) | +9.91 / +0.39 | -9.39 / +0.39 |
| swing_recover_hi_ns / lo | 4.41 / 6.25 | 1.83 / 2.61 |
| cm_settle_hi_ns / lo | 4.96 / 7.32 | 2.52 / 3.29 |
| swing_step_hi | 0.145 | 0.127 |
| swing_hi_v / swing_lo_v | 0.388 / 0.339 | 0.392 / 0.349 |
| startup_gain (hi / lo) | 2.98 / 3.16 | 2.41 / 2.47 |
| startup gain at ss, -40 C (hi / lo; AC deck alone) | 2.36 / 2.89 | 2.09 / 2.44 |
| sat_margin_mv (high mode at coarse 0) | -47.5 | -54.9 |
| sat margin, coarse 31 high mode / coarse 0 low mode | 39.5 / 59.7 mV | 29.4 / 47.3 mV |
| cover_hi_pct / cover_lo_pct | 4.93 / 4.55 | 4.64 / 4.15 |
| fine_over_step, mode_purity_db | 2.18, 67.2 | 2.21, 67.1 |

Both sat_margin_mv reads are taken 24 ns after code 15 at coarse 0, on a swing still falling
(0.55 V at 26 ns, 0.48 V at 30 ns); the settled read of the coarse 0/31 runs is another change.

Kick at tail code 9, tt 25 C (s_TAG): K from the code steps, the swing's recovery, and the time
error of the v1 crossings from 0.3 to 4 ns after the kick, against the period before it (the
proxy for the template; swing step: peak over two cycles after the kick against two before; 3.1 to
4.1 ms a step):

| run | K f32 / f0 (MHz) | recovery (ns) | swing step | edge excursion (ps) | per % of step |
|---|---|---|---|---|---|
| base | +15.8 / +13.0 | 4.75 | 16.4 % | 3.37 | 0.205 |
| nodet | +15.5 / +12.9 | 4.72 | 16.3 % | 3.38 | 0.207 |
| rg | +16.0 / +13.8 | 4.75 | 16.6 % | 3.40 | 0.205 |
| ct6 | +26.6 / +27.6 | 11.41 (swing rings) | 18.6 % | 4.86 | 0.261 |
| ct15 | +15.3 / +12.2 | 3.66 | 14.7 % | 2.56 | 0.174 |
| ct075 | +15.6 / +12.6 | 1.83 | 13.2 % | 2.10 | 0.159 |
| ct015 | +16.2 / +12.8 | 1.90 | 12.4 % | 1.85 | 0.149 |
| cbn | +20.6 / +18.1 | 4.73 | 16.2 % | 3.40 | 0.210 |
| mn13 (6.22 GHz, untuned) | +23.8 / +22.1 | 5.14 | 19.6 % | 3.76 | 0.192 |
| ss_base (ss 125 C, code 12) | +6.5 / +6.6 | 3.55 | 24.7 % | 4.52 | 0.183 |
| ss_ct075 | -9.0 / -8.4 | 4.13 | 24.2 % | 3.85 | 0.159 |

Static frequency against the tanks' DC alone (cmup / cmdn): -0.30 MHz per mV.

Injector template, tt 25 C, high mode, tail 9, 40 periods:

| core | template pp t1 / t2 (ps) | spread (rad) | ps/rad | swing step | sat margin | cm kick |
|---|---|---|---|---|---|---|
| committed (base_tt40) | 1.88 / 1.84 | 0.366 | 5.13 | 14.8 % | 32 mV | not in that note |
| ct075 | 1.36 / 1.42 (13 and 17 ppm) | 0.332 | 4.09 | 12.9 % | 24.0 mV | 6.4 mV |

## Cause

After a kick the frequency does not follow the swing; it follows the NMOS cores' gate-source
bias. A least-squares fit of the cycle frequency over 0.4 to 10 ns after the kick (s_base) gives
-4.7 MHz/mV of the tanks' common mode, +3.9 MHz/mV of the tail node sn and -121 MHz per unit
fractional swing (rms 0.5 of 4.6 MHz); the same within 20 % in every tail-capacitor variant and
at ss, 125 C (-4.2, +3.6). With the tanks' DC alone worth -0.3 MHz/mV, that is about -4 MHz per mV
of the NMOS's bias cm - sn. The class-C core restores its swing through that bias: the kick's
extra NMOS charge lifts sn on the tail capacitor (+18 mV against +10 mV of common mode), the
NMOS's gate-source bias falls by ~8 mV, it spends less of the cycle in inversion, and its gate
capacitance, seen across the tank through the 4.2 pF gate network, falls: +12 MHz at 1 ns, the
edges run early by 3.4 ps over the next 3 ns while sn returns. The template's slope is this
return.

- The swing detectors are not the cause: removed, K, recovery and excursion are unchanged (they
  do lower the frequency 34 MHz, ~10 fF). Nor are the gate resistors (5 times smaller: no change).
- The static K is not the template's measure: a code step moves the swing and the bias together
  (K +10 to +16 MHz at tt, 25 C), a kick moves them in another ratio (~+100 MHz per unit swing).
- The tail capacitor sets how long the bias stays displaced: 6 pF doubles the recovery and makes
  the swing ring (4.86 ps), 0.75 pF halves it (2.10 ps), and 0.15 pF, almost none, gains little
  more (1.85 ps). The sensitivities do not change. At ss, 125 C 0.75 pF cuts the excursion only
  15 % (4.52 to 3.85 ps); there the swing was still falling at the kick (swing_left -0.05).
- The sensitivity alone is not the lever: half the NMOS gate capacitor (cbn) halves the
  frequency's pull per mV of bias (fit -2.8 / +2.7 MHz/mV) but the core then moves its bias
  further to restore the same swing, and the excursion stays 3.40 ps. A shorter NMOS (mn13)
  halves it too and leaves 0.192 ps per % of step. What counts is the NMOS's capacitance change
  per change of its conductance as its bias moves.
- Fault in the vco bench (benches/vco.py, not edited): the tail bits enter through 20 kohm and
  10 fF into ~0.6 pF of tail-switch gates (XMF, 200 um a bit a core), a ~12 ns time constant, not ~0.2 ns: in the committed
  bench's transient t0 fell only to 0.44 V in the 12 ns segment after its switch, t2 and t1 were
  at 0.17 and 0.13 V 20 ns after theirs, and t3 was pushed to 1.47 V by the tail node. K and the
  recovery are read while the code still moves; CI's tt, 125 C figures (K -104.8 MHz, 11.4 ns)
  may be this. With the bits through 20 ohm (s_base) the swing recovers in 4.75 ns.

## Result

Not fixed. 0.75 pF of tail capacitance cuts the kick's excursion 38 % and the template at lock
~25 % (1.88 to 1.36 ps at tt; 5.13 to 4.09 ps/rad, the spread falling 9 % to 0.332 rad), only
~15 % at ss, 125 C where the row binds, far from the factor ~7 that 0.7 ps/rad needs, and costs rows: the
start-up gain falls 11 to 19 % (2.98 to 2.41 at tt, 2.36 to 2.09 at ss, -40 C against the row's 2.0), the lock's saturation
margin to 24 mV (bound 30), coverage 0.3 and 0.4 points, and the spread at ss (0.407 rad, floor
0.4) would likely fall under its floor (not run). The variant is not kept. Within this core no capacitor or gate
network moves the excursion by the factor needed: a self-limiting class-C core restores its swing
by moving its bias, and the NMOS turns the move into frequency. Left: cancel the pull (a
capacitance across the tank that rises with sn as the NMOS's falls; not tried), or a core whose
swing is restored without moving a large device's bias within the reference period.

Runs: build/runs/amfm/ (netlists cells_*.spice; base and ct075: the vco bench; s_*, ss_*: the
fixed-code diagnostic; tmpl_ct075, prc_ct075: the injector bench; scripts diag.py, ksum.py, fit.py).
