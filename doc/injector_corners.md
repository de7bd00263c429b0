# Injector at the corners

ref_buf_inj on the VCO (vco_core, coil_pair and bias_beta; benches/inj_vco.sp) and alone
(benches/inj_pulse.sp, inj_cap.sp), by `benches/inj.py` at each corner and both temperature ends,
both modes. These runs are outside CI; the injector bench is not a sign-off bench. Each row names its
run below the table. The reference enters every deck as a 0 to vdd square wave with 50 ps edges and
50 % duty through 50 ohm.

What the columns are (the bench's docstring has the definitions):

- tail: the tail code from the amplitude calibration (largest passing code less two), injection off.
- f0, swing: free-running at coarse 14, fine 32/32, that tail code; swing is peak differential.
- zeros / stable at: zero crossings of g(theta) over a cycle, and the stable zero's tank phase.
- spread: max g - min g, read at the next reference edge (3.6 to 4.4 ns after the pulse centre);
  fL the one-sided lock range it gives. 16 points over a cycle, 8 at tt (which can read up to
  about 8 % low).
- g drift: the largest change of g from 4 ns to 6 ns after the pulse (the bench wants <= 0.02 rad:
  the edges have stopped drifting at the next reference edge).
- template: peak-to-peak time error of the VCO edges over the reference period, locked at df = 0,
  tank 1 / tank 2; ps/rad is the larger over the mode's spread.
- sat margin: least vds - (vgs - vth) of the class-C devices while they conduct, locked, after the
  pulse, at the calibrated tail code.
- template run's error: the frequency error of tank 1's edges over the template window against
  N fref (ppm); where it is some 100 ppm the 20-period run had not quite settled, and the template
  holds part of the pull-in (a ramp of 0.4 ps across the period at 100 ppm).
- pulse: gate pulse width of the b1 sink / a1 source alone (inj_pulse.sp) and of the sink on the
  VCO (mean over the PRC pulses); power of the block alone.

Runs of 2026-12-21, one at a time, two ngspice runs at once; each line gives the command (from
/work/main), its start and end (UTC) and the digest of the vco_core netlist it ran on (the VCO
core changed between the ss -40 C run and the others). The phase-response curves are in
benches/tables/inj_prc_<corner>_<temp>C.csv.

| corner | T (C) | mode | tail | f0 (GHz) | swing (V pk) | zeros / stable at (rad) | spread (rad) | fL (MHz) | g drift 4 to 6 ns (rad) | template pp t1 / t2 (ps) | ps/rad | sat margin (mV) | template run's error (ppm) | pulse n / p alone, on VCO (ps) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | hi | 5 | 6.072 | 0.335 | 2 / 1.82 | 0.487 (8 pts) | 9.7 | 0.045 | 3.33 / 3.21 | 6.83 | 82 | -144 | 72.4 / 65.1, 71.2 | 0.61 |
| tt | -40 | lo | 5 | 4.040 | 0.379 | 2 / 1.82 | 0.622 (8 pts) | 12.4 | 0.064 | 3.66 / 3.66 | 5.88 | 38 | 2 | 105.8 / 98.0, 104.0 | 0.63 |
| tt | 125 | hi | 12 | 6.058 | 0.288 | 2 / 1.44 | 0.324 (8 pts) | 6.4 | 0.005 | 1.31 / 1.38 | 4.28 | 43 | 2 | 58.9 / 63.3, 60.8 | 0.62 |
| tt | 125 | lo | 5 | 4.038 | 0.238 | 2 / 1.46 | 0.651 (8 pts) | 12.9 | 0.019 | 2.56 / 2.56 | 3.94 | 69 | 1 | 92.2 / 95.3, 91.4 | 0.65 |
| ss | -40 | hi | 12 | 6.000 | 0.328 | 2 / 2.18 | 0.651 (16 pts) | 12.9 | 0.068 | 2.67 / 2.64 | 4.10 | 130 | -21 | 99.8 / 84.0, 97.5 | 0.53 |
| ss | -40 | lo | 11 | 3.979 | 0.402 | 2 / 2.36 | 0.648 (16 pts) | 12.9 | 0.115 | 3.50 / 3.51 | 5.41 | 64 | -122 | 147.1 / 130.5, 144.1 | 0.56 |
| ss | 125 | hi | 12 | 5.985 | 0.213 | 2 / 1.40 | 0.407 (16 pts) | 8.1 | 0.013 | 2.06 / 2.14 | 5.27 | 155 | 150 | 83.5 / 82.6, 84.3 | 0.53 |
| ss | 125 | lo | 12 | 3.973 | 0.328 | 2 / 1.40 | 0.414 (16 pts) | 8.2 | 0.016 | 1.71 / 1.71 | 4.12 | 48 | -11 | 129.2 / 126.6, 127.2 | 0.56 |
| ff | -40 | hi | 1 | 6.146 | 0.349 | 2 / 1.72 | 0.474 (16 pts) | 9.4 | 0.025 | 2.80 / 2.72 | 5.91 | 24 | 35 | 51.4 / 48.4, 51.0 | 0.70 |
| ff | -40 | lo | 0 | 4.104 | 0.327 | 2 / 2.38 | 0.730 (16 pts) | 14.5 | 0.066 | 4.36 / 4.36 | 5.97 | 36 | -4 | 75.7 / 72.4, 74.5 | 0.73 |
| ff | 125 | hi | 5 | 6.136 | 0.206 | 2 / 1.39 | 0.457 (16 pts) | 9.1 | 0.012 | 1.56 / 1.69 | 3.70 | 64 | 74 | 40.2 / 45.9, 43.3 | 0.73 |
| ff | 125 | lo | 3 | 4.104 | 0.218 | 2 / 1.30 | 0.730 (16 pts) | 14.5 | 0.033 | 2.16 / 2.16 | 2.96 | 37 | -89 | 65.6 / 70.2, 65.5 | 0.76 |

- `python3 benches/inj.py --corner tt --temp -40 --modes hi,lo --points 8`: 2026-12-21 07:19:54 UTC to 07:31:49 UTC (vco_core 8f8eee820b42); the bench exited 1 on: drift_hi, drift_lo, template_hi, template_lo
- `python3 benches/inj.py --corner tt --temp 125 --modes hi,lo --points 8`: 2026-12-21 07:31:49 UTC to 07:44:56 UTC (vco_core 8f8eee820b42); the bench exited 1 on: template_hi, template_lo
- `python3 benches/inj.py --corner ss --temp -40 --modes hi,lo --points 16`: 2026-12-21 06:18:10 UTC to 06:35:52 UTC (vco_core 3ac503640b4f); the bench exited 1 on: drift_hi, drift_lo, template_hi, template_lo
- `python3 benches/inj.py --corner ss --temp 125 --modes hi,lo --points 16`: 2026-12-21 06:35:52 UTC to 06:50:08 UTC (vco_core 8f8eee820b42); the bench exited 1 on: template_hi, template_lo
- `python3 benches/inj.py --corner ff --temp -40 --modes hi,lo --points 16`: 2026-12-21 06:50:08 UTC to 07:05:15 UTC (vco_core 8f8eee820b42); the bench exited 1 on: drift_hi, drift_lo, template_hi, sat_margin_hi, template_lo
- `python3 benches/inj.py --corner ff --temp 125 --modes hi,lo --points 16`: 2026-12-21 07:05:15 UTC to 07:19:54 UTC (vco_core 8f8eee820b42); the bench exited 1 on: drift_lo, template_hi, template_lo

Budgets of the plan (Ditmo architecture, Injector; Blocks and ports) against these runs:

| budget | runs that meet it | runs that do not |
|---|---|---|
| one zero crossing a cycle with the stable slope | every run, both modes (two zeros, one stable) | - |
| spread >= 0.4 rad at ss, -40 and 125 C | ss -40 C: 0.651 / 0.648 rad (hi / lo); ss 125 C: 0.407 / 0.414, 0.007 rad above the floor | - |
| spread <= 0.6 rad at ff | high mode: 0.474 rad at -40 C, 0.457 at 125 C | low mode: 0.730 rad at -40 and at 125 C |
| edges stopped drifting at the next reference edge (g from 4 to 6 ns within 0.02 rad) | tt 125 C, ss 125 C, ff 125 C high mode | tt -40 C (0.045 / 0.064), ss -40 C (0.068 / 0.115), ff -40 C (0.025 / 0.066), ff 125 C low mode (0.033) |
| edge template <= 0.7 ps per radian of spread | - | every run: 2.96 to 6.83 ps/rad |
| saturation margin after the pulse >= 30 mV | every run but one: 36 to 155 mV | ff -40 C, high mode: 24 mV (tail code 1) |
| pulse width within about +-20 % over the corners | - | high mode 40.2 ps (ff 125 C) to 99.8 ps (ss -40 C), -41 / +46 % about tt 25 C's 68.3 ps; low mode 65.6 to 147.1 ps about 101.6 |
| power <= 2 mW | every run: 0.53 to 0.76 mW | - |

At ss -40 C the high-mode pulse is 0.6 Tvco. The width moves with the transistors as well as with
the rppd and MIM that were meant to set it: the crossed runs (doc/crossing_runs.md) give 61.4 ps
with ss transistors and bcs passives against 83.5 ps at ss, and 67.1 ps with ff transistors and wcs
passives against 51.4 ps at ff (-40 C). Which stage carries the transistors' share is not yet
traced.

Not run: the lock runs (--lock) at these corners; tt 25 C (its figures are the design review
table's, run inj_tt). The unmet budgets stand on signoff/pending (injector_*).
