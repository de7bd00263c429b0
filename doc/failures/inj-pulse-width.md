# inj: a high-mode pulse of 0.25 Tvco cuts the edge template by a tenth, and loses the spread at ss

Attempt: the edge template of the failure note "inj: the edges swing 2.9 ps within a reference
period at the lock phase" against the pulse width, which Ditmo architecture, Injector leaves
between 0.2 and 0.4 Tvco (only ~0.4 had been run). Variant C1 of ref_buf_inj
(build/runs/inj_pw/sweep/C1.spice), sized so that the charge of a pulse at tt stays near the
present one:

- end-path MIM XCd 10 to 5 fF (w = l = 1.84 um): high-mode pulse 68.3 to 43.7 ps (sink gate) at
  tt, alone, 0.26 Tvco at 6.0 GHz;
- XCl 9 to 5 fF (w = l = 1.84 um): low-mode pulse 101.6 to 63.7 ps, 0.25 Tvco at 4.0 GHz (the
  switches serve both modes, so both pulses narrow);
- sinks and their load-match devices 2.8 to 6.5 um, sources and theirs 9.4 um ng=2 to 18 um
  ng=4: charge of a pulse alone, high mode source / sink 49.5 / 47.2 to 42.7 / 46.6 fC, low mode
  80.4 / 82.9 to 80.1 / 98.0 fC;
- sink driver (inj_snk) pull-up pair 7 to 11 um, pull-down 3.5 to 5.5 um, so that the wider gate
  still rises: peak 1.01 V at tt against 1.21 V before.

Runs of 2026-12-21 (UTC), vco_core 3ac503640b4f, one ngspice a run, two at once, each in its
own folder under build/runs/inj_pw/. The bench was run from /work/main with SIGNOFF_DIR set to the
run folder and SIGNOFF_NETLIST to the netlist named (base/cells_snapshot.spice: the committed
cells; sweep/C1.spice: the variant), `--points 8 --workers 1 --no-csv` at tt, `--points 16` at ss:

| run | command | start to end |
|---|---|---|
| base | `benches/inj.py --corner tt --modes hi,lo` | 18:38:52 to 19:01:49 |
| c1_hi, c1_lo | `benches/inj.py --corner tt --modes hi` (`lo`) | 18:57:11 to 19:08:33, 19:02:21 to 19:10:39 |
| base_ss, c1_ss | `benches/inj.py --corner ss --temp 125 --modes hi` | 19:09:57 to 19:24:33, 19:11:03 to 19:26:01 |
| *_tt40, *_ss40 | `build/runs/inj_pw/tmpl40.py CORNER TEMP hi TAIL F0 40`: the bench's own template run (Bench.template) alone over 40 reference periods in place of 20, at the tail code and f0 of the run above | 19:27:31 to 19:39:48 |
| sweep | `build/runs/inj_pw/sweep.py`: benches/inj_pulse.sp alone on the committed block and variants (XCd 5 fF, XCd 1.3 fF, A1, B1, C1), tt | 18:42 to 18:57 |

The 40-period runs were needed: at tt, high mode, the bench's 20-period template run had not
settled (edges 499 ppm off N fref, periods differing by 6.96 ps; 3.27 ps pp, 8.92 ps/rad), and at
ss, 125 C, both 20-period runs were 100 to 150 ppm off. Settled (within 28 ppm):

| corner, mode | pulse alone / on VCO (ps) | tail | spread (rad) | template pp t1 / t2 (ps) | ps/rad | swing step (%) | sat margin (mV) |
|---|---|---|---|---|---|---|---|
| tt 25 C hi, before | 68.3 / 67.9 | 9 | 0.366 | 1.88 / 1.84 (40 periods) | 5.13 | 14.8 | 32 |
| tt 25 C hi, C1 | 43.7 / 48.9 | 9 | 0.373 | 1.72 / 1.71 (40 periods) | 4.60 | 15.2 | 33 |
| ss 125 C hi, before | 83.5 / 84.3 | 12 | 0.407 | 1.95 / 2.04 (40 periods) | 5.01 | 14.4 | 156 |
| ss 125 C hi, C1 | 48.2 / 59.6 | 12 | 0.340 | 1.40 / 1.52 (40 periods) | 4.47 | 12.1 | 163 |
| tt 25 C lo, before | 101.6 / 100.0 | 5 | 0.537 | 3.17 / 3.17 (20 periods, -54 ppm) | 5.90 | 21.0 | 38 |
| tt 25 C lo, C1 | 63.7 / 64.9 | 5 | 0.627 | 3.16 / 3.16 (20 periods, 75 ppm) | 5.05 | 26.2 | 27 |

Result: per radian of spread the narrow pulse gives about 10 % less (tt 5.13 to 4.60, ss 125 C
5.01 to 4.47 ps/rad), where 0.7 ps/rad needs about 7 times less. The template's shape does not
change (a step of ~1.7 ps at the pulse, the same decay over the period), and neither does the
swing step per radian of spread (tt 40 and 41 %/rad, ss 125 C 35 and 35 %/rad). At ss, 125 C
the narrow pulse's sink gate reaches only 0.86 V (1.11 V before), its charge alone falls to
source / sink 26.9 / 24.4 fC (42.0 / 33.1 before) and the spread to 0.340 rad, under the 0.4 rad floor; in the low mode at tt
the sink's charge exceeds the source's by 22 %, the spread grows 17 % and the saturation margin
falls to 27 mV (under 30).

Cause: the edge excursion is the swing kick of a charge that the lock needs, and a pulse's swing
kick and its phase kick shrink alike as it widens within the cycle, so their ratio moves little
with the width. A narrower pulse is a runt at the slow corner: its charge then depends on the
gate's peak, and falls more from tt to ss (sink 48 % against 30 %, source 37 % against 15 %), so the switches must be larger
still for the ss floor, with a larger spread at ff.

Fix: not in the pulse width. analog/ref_buf_inj.sp is unchanged (C1 is not kept). The remedy
stays in the VCO core (faster swing recovery, or less AM-to-FM at the calibrated code).

Runs: build/runs/inj_pw/ (base, c1_hi, c1_lo, base_ss, c1_ss, base_tt40, c1_tt40, base_ss40,
c1_ss40; the pulse sweep of the block alone in sweep/, variants A1, B1, C1 at tt).
