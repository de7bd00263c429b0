# CML blocks at the corners, on bias_beta, at the VCO's running swing

div2_cml (benches/div_cml_tran.sp) and outbuf_cml (benches/outbuf_cml_tran.sp), each with its
tail bias icml from bias_beta on its own supply (never an ideal current), with bias_beta's own
operating point (benches/bias_beta_op.sp), by `benches/div.py` at tt, ss and ff, each at -40 and
125 C. These runs are outside CI. The tank stand-in is a differential sine about 0.65 V through
50 ohm a side at 6.0 and 4.0 GHz, at 0.4, 0.3, 0.28 and 0.2 V peak differential. The running
swing: the loop bench's tank at tt measured 0.28 V peak at 6.0 GHz and 0.33 V at 4.0 GHz; the
injector bench's free-running swing at the calibrated tail code is 0.21 to 0.40 V peak over the
corners (doc/injector_corners.md), so 0.2 V is in the running range too.

Columns: div2's output period over the input period (2.000 divides), its duty and its high and low
levels in % of vdd (CMOS out into a div_tspc_812), the clock stage's swing, its power; outbuf's
differential swing into 60 fF a side (row bar 500 mVppd, plan 600), its duty error, its power.
A "-" is a figure the run did not print: the deck stops at the first case whose measure fails (a
div2 output that never crosses vdd / 2), and the cases after it in the same run are not read.

Runs of 2026-12-21 (command from /work/main, start and end UTC). The div2 columns are from the
runs of div2_cml with 2.8 kohm latch loads (doc/failures/div-ss-running-swing.md), run folders
build/runs/div_helper/benches/div/<bench>_<corner>_<temp>; the outbuf columns and bias_beta are
from the first runs, run folders build/runs/div/<bench>_<corner>_<temp>.

| corner | T (C) | GHz | in (V pk diff) | div2: out / in period | duty (%) | out high / low (% vdd) | ck (mVppd) | power (uW) | outbuf: swing (mVppd) | duty error (%) | power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 6.0 | 0.40 | 2.006 | 54.3 | 106 / -4 | 913 | 2344 | 992 | 0.20 | 5412 |
| tt | -40 | 6.0 | 0.30 | 2.006 | 54.2 | 106 / -4 | 793 | 2334 | 931 | 0.24 | 5363 |
| tt | -40 | 6.0 | 0.28 | 2.006 | 54.2 | 106 / -4 | 761 | 2332 | 911 | 0.25 | 5352 |
| tt | -40 | 6.0 | 0.20 | 2.006 | 54.1 | 106 / -4 | 602 | 2324 | 790 | 0.28 | 5303 |
| tt | -40 | 4.0 | 0.40 | 2.005 | 53.4 | 106 / -4 | 1070 | 2264 | 1132 | 0.14 | 5459 |
| tt | -40 | 4.0 | 0.30 | 2.004 | 53.4 | 106 / -4 | 967 | 2254 | 1109 | 0.15 | 5415 |
| tt | -40 | 4.0 | 0.28 | 2.004 | 53.3 | 106 / -4 | 936 | 2251 | 1101 | 0.16 | 5404 |
| tt | -40 | 4.0 | 0.20 | 2.004 | 53.3 | 106 / -4 | 760 | 2242 | 1034 | 0.17 | 5347 |
| tt | 125 | 6.0 | 0.40 | 2.005 | 57.0 | 104 / -3 | 750 | 2349 | 717 | 0.24 | 5307 |
| tt | 125 | 6.0 | 0.30 | 2.005 | 57.1 | 104 / -3 | 621 | 2342 | 619 | 0.27 | 5279 |
| tt | 125 | 6.0 | 0.28 | 2.005 | 57.1 | 104 / -3 | 590 | 2341 | 594 | 0.27 | 5273 |
| tt | 125 | 6.0 | 0.20 | 1.996 | 57.2 | 104 / -3 | 450 | 2337 | 468 | 0.29 | 5253 |
| tt | 125 | 4.0 | 0.40 | 1.996 | 54.9 | 104 / -3 | 901 | 2261 | 942 | 0.16 | 5340 |
| tt | 125 | 4.0 | 0.30 | 2.005 | 54.8 | 104 / -3 | 765 | 2254 | 855 | 0.17 | 5305 |
| tt | 125 | 4.0 | 0.28 | 2.005 | 54.8 | 104 / -3 | 731 | 2253 | 829 | 0.18 | 5298 |
| tt | 125 | 4.0 | 0.20 | 2.004 | 54.7 | 104 / -3 | 563 | 2247 | 688 | 0.19 | 5268 |
| ss | -40 | 6.0 | 0.40 | 2.005 | 47.1 | 107 / -5 | 835 | 1862 | 868 | 0.22 | 4285 |
| ss | -40 | 6.0 | 0.30 | 2.005 | 46.8 | 107 / -5 | 730 | 1852 | 814 | 0.25 | 4246 |
| ss | -40 | 6.0 | 0.28 | 2.005 | 46.6 | 107 / -5 | 702 | 1850 | 796 | 0.26 | 4236 |
| ss | -40 | 6.0 | 0.20 | 2.005 | 45.9 | 106 / -5 | 560 | 1840 | 689 | 0.30 | 4195 |
| ss | -40 | 4.0 | 0.40 | 2.006 | 50.5 | 107 / -6 | 1000 | 1811 | 1033 | 0.14 | 4331 |
| ss | -40 | 4.0 | 0.30 | 2.006 | 50.5 | 107 / -6 | 912 | 1802 | 1011 | 0.16 | 4296 |
| ss | -40 | 4.0 | 0.28 | 2.006 | 50.5 | 107 / -6 | 884 | 1799 | 1004 | 0.16 | 4287 |
| ss | -40 | 4.0 | 0.20 | 2.005 | 50.4 | 107 / -6 | 726 | 1790 | 940 | 0.18 | 4239 |
| ss | 125 | 6.0 | 0.40 | 2.002 | 51.5 | 104 / -3 | 693 | 1854 | 618 | 0.26 | 4221 |
| ss | 125 | 6.0 | 0.30 | 2.002 | 50.8 | 104 / -3 | 575 | 1845 | 532 | 0.28 | 4197 |
| ss | 125 | 6.0 | 0.28 | 2.001 | 50.6 | 104 / -3 | 547 | 1843 | 509 | 0.29 | 4192 |
| ss | 125 | 6.0 | 0.20 | 2.000 | 48.8 | 103 / -3 | 417 | 1834 | 400 | 0.31 | 4173 |
| ss | 125 | 4.0 | 0.40 | 2.005 | 52.1 | 105 / -4 | 861 | 1805 | 854 | 0.17 | 4257 |
| ss | 125 | 4.0 | 0.30 | 2.006 | 52.0 | 105 / -4 | 734 | 1797 | 771 | 0.19 | 4224 |
| ss | 125 | 4.0 | 0.28 | 2.006 | 52.0 | 105 / -4 | 701 | 1796 | 747 | 0.19 | 4217 |
| ss | 125 | 4.0 | 0.20 | 1.995 | 51.8 | 105 / -4 | 543 | 1789 | 617 | 0.21 | 4189 |
| ff | -40 | 6.0 | 0.40 | 1.996 | 56.2 | 105 / -4 | 995 | 2933 | 1116 | 0.19 | 6831 |
| ff | -40 | 6.0 | 0.30 | 1.996 | 56.1 | 105 / -4 | 865 | 2922 | 1057 | 0.22 | 6775 |
| ff | -40 | 6.0 | 0.28 | 1.996 | 56.1 | 105 / -4 | 830 | 2920 | 1037 | 0.23 | 6762 |
| ff | -40 | 6.0 | 0.20 | 1.996 | 56.0 | 105 / -4 | 655 | 2911 | 910 | 0.26 | 6703 |
| ff | -40 | 4.0 | 0.40 | 1.997 | 54.8 | 105 / -4 | 1134 | 2831 | 1219 | 0.13 | 6872 |
| ff | -40 | 4.0 | 0.30 | 1.997 | 54.8 | 105 / -4 | 1026 | 2820 | 1201 | 0.14 | 6823 |
| ff | -40 | 4.0 | 0.28 | 1.997 | 54.7 | 105 / -4 | 992 | 2818 | 1194 | 0.15 | 6811 |
| ff | -40 | 4.0 | 0.20 | 1.997 | 54.7 | 105 / -4 | 803 | 2809 | 1133 | 0.16 | 6747 |
| ff | 125 | 6.0 | 0.40 | 2.005 | 58.9 | 103 / -3 | 797 | 2942 | 805 | 0.22 | 6633 |
| ff | 125 | 6.0 | 0.30 | 2.005 | 58.9 | 103 / -3 | 663 | 2936 | 699 | 0.25 | 6604 |
| ff | 125 | 6.0 | 0.28 | 2.005 | 58.9 | 103 / -3 | 630 | 2936 | 670 | 0.25 | 6598 |
| ff | 125 | 6.0 | 0.20 | 2.005 | 59.0 | 103 / -3 | 480 | 2933 | 530 | 0.27 | 6575 |
| ff | 125 | 4.0 | 0.40 | 1.996 | 56.5 | 103 / -3 | 929 | 2824 | 1007 | 0.15 | 6662 |
| ff | 125 | 4.0 | 0.30 | 2.004 | 56.4 | 103 / -3 | 790 | 2818 | 920 | 0.16 | 6628 |
| ff | 125 | 4.0 | 0.28 | 2.004 | 56.4 | 103 / -3 | 754 | 2817 | 894 | 0.16 | 6620 |
| ff | 125 | 4.0 | 0.20 | 1.996 | 56.2 | 103 / -3 | 581 | 2814 | 747 | 0.18 | 6590 |

| corner | T (C) | icml (V) | replica error (mV) | icml unit (uA) | k_track | power (uW) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.435 | 1.0 | 51.0 | 0.959 | 357 |
| tt | 125 | 0.368 | 2.1 | 49.2 | 0.966 | 271 |
| ss | -40 | 0.475 | 0.9 | 44.1 | 0.866 | 314 |
| ss | 125 | 0.406 | 1.6 | 42.6 | 0.870 | 251 |
| ff | -40 | 0.397 | 1.1 | 59.4 | 1.046 | 399 |
| ff | 125 | 0.335 | 2.9 | 57.3 | 1.057 | 289 |

div2_cml with 2.8 kohm latch loads, ss transistors with bcs resistors and capacitors, 125 C,
1.14 V (div_cml_tran):

| corner | T (C) | GHz | in (V pk diff) | div2: out / in period | duty (%) | out high / low (% vdd) | ck (mVppd) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| ss, bcs, 1.14 V | 125 | 6.0 | 0.40 | 2.000 | 48.3 | 104 / -3 | 701 | 2170 |
| ss, bcs, 1.14 V | 125 | 6.0 | 0.30 | 2.002 | 47.8 | 104 / -3 | 575 | 2159 |
| ss, bcs, 1.14 V | 125 | 6.0 | 0.28 | 2.002 | 47.4 | 104 / -3 | 545 | 2157 |
| ss, bcs, 1.14 V | 125 | 6.0 | 0.20 | 1.997 | 42.9 | 102 / -3 | 412 | 2145 |
| ss, bcs, 1.14 V | 125 | 4.0 | 0.40 | 2.006 | 51.0 | 105 / -4 | 834 | 2116 |
| ss, bcs, 1.14 V | 125 | 4.0 | 0.30 | 1.995 | 50.8 | 105 / -4 | 698 | 2107 |
| ss, bcs, 1.14 V | 125 | 4.0 | 0.28 | 1.995 | 50.7 | 105 / -4 | 664 | 2105 |
| ss, bcs, 1.14 V | 125 | 4.0 | 0.20 | 2.005 | 50.7 | 105 / -4 | 507 | 2097 |

Below the two rates, at 0.2 V in the crossed case (a copy of the block in a short deck, build/runs/
div_helper/r_div2_cml_ss_125.0_1.14_bcssweep*, 2026-12-21 13:20 UTC): 3.0, 3.5, 5.0 and 5.5 GHz
divide with rail-to-rail out, 2.0 and 2.5 GHz do not divide (the latches sit near balance; with
the 2.25 kohm loads 2.0, 2.5 and 3.5 GHz did not divide either, and at 0.4 V 2.0 GHz divides with
both). At 0.2 V, ss at 125 C divides at 2.0 and 2.5 GHz, ss at -40 C and ff at 125 C at 2.0,
3.0, 5.0 and 5.5 GHz.

The chain (div_chain_tran: div2_cml, 8 fF, div_tspc_812): div_clk's period over the input period
at 6.0 GHz (sel12 high) / 4.0 GHz (sel12 low), at 0.2, 0.3 and 0.4 V peak differential, and
div2_cml's power at 0.2 V. The 0.4 V column is the deck as it stands; the 0.2 and 0.3 V columns
are copies of it with the source amplitudes changed (build/runs/div_helper/div_chain_tran_a01.sp,
_a015.sp; run folders build/runs/div_helper/copy_div_chain_tran_*).

| corner | T (C) | 0.2 V: /24 / /16 | 0.3 V | 0.4 V | div2 power at 0.2 V, 6.0 / 4.0 GHz (uW) |
|---|---|---|---|---|---|
| tt | -40 | 23.999 / 16.002 | 23.999 / 16.002 | 23.999 / 16.003 | 2319 / 2242 |
| tt | 125 | 23.999 / 15.999 | 23.999 / 15.999 | 24.000 / 16.000 | 2335 / 2246 |
| ss | -40 | 24.002 / 16.003 | 24.003 / 16.004 | 24.004 / 16.005 | 1835 / 1789 |
| ss | 125 | 24.006 / 16.000 | 24.004 / 16.000 | 24.005 / 16.001 | 1832 / 1788 |
| ff | -40 | 23.999 / 16.000 | 23.999 / 16.000 | 24.000 / 16.000 | 2907 / 2807 |
| ff | 125 | 23.998 / 15.999 | 23.999 / 15.999 | 23.999 / 15.999 | 2932 / 2813 |
| ss, bcs, 1.14 V | 125 | 23.996 / 15.999 | 24.003 / 16.000 | 24.002 / 16.000 | 2143 / 2096 |

div_cml_fmax with 2.8 kohm latch loads (contiguous passing range around 6.0 GHz, 0.5 GHz grid):
tt 25 C 2.0 to 8.0 GHz at 0.4 and 0.3 V (8.5 / 8.0 before); ss 125 C 2.0 to 6.5 GHz at 0.4 V and
to 6.0 GHz at 0.3 V (6.0 / 6.0 before); ss -40 C to 6.5 GHz at both; ff -40 C to 9.5 GHz at both.
At 0.2 V, ss, 125 C (a copy of the block in a short deck,
build/runs/div_helper/r_div2_cml_ss_125.0fmaxcheck) 6.25 GHz gives out 60 % of vdd with 18 % duty and 6.5 GHz no clock: no margin above 6.0 GHz there.

Runs with 2.8 kohm latch loads (SIGNOFF_DIR=build/runs/div_helper/benches):
- `PYTHONPATH=. python3 benches/div.py --corner ss --temp 125 --jobs 2 div_cml_tran div_chain_tran`: 12:51:32 to 12:52:39 UTC, exit 0
- the same at ss -40: 12:52:44 to 12:53:51; tt -40: 12:54:20 to 12:55:28; tt 125: 12:55:56 to 12:57:02; ff -40: 12:57:30 to 12:58:40; ff 125: 12:59:05 to 13:00:13; ss 125 with `--vdd 1.14 --passives bcs`: 13:00:40 to 13:01:42; tt (25 C): 13:13:42 to 13:15:38; all exit 0
- `PYTHONPATH=. python3 build/runs/div_helper/runcopy.py build/runs/div_helper/div_chain_tran_a01.sp --corner C --temp T` (and _a015.sp) beside each: 0.8 min a run
- `PYTHONPATH=. python3 benches/div.py --corner tt div_cml_fmax div_tank_loads`: 13:02:19 to 13:06:19, exit 0 (tank 1 minus tank 2: -0.30 fF at 6.0 GHz, -0.25 fF at 4.0 GHz); `--corner ss --temp 125 div_cml_fmax`, `--corner ss --temp -40`, `--corner ff --temp -40`: 13:06:26 to 13:10:15, 13:10:49, 13:14:05, exit 0

First runs:

- `PYTHONPATH=. python3 benches/div.py --corner tt --temp -40 bias_beta_op div_cml_tran outbuf_cml_tran`: 2026-12-21 07:45:03 UTC to 07:46:40 UTC, exit 0; no failure
- `PYTHONPATH=. python3 benches/div.py --corner tt --temp 125 bias_beta_op div_cml_tran outbuf_cml_tran`: 2026-12-21 07:46:40 UTC to 07:48:15 UTC, exit 0; no failure
- `PYTHONPATH=. python3 benches/div.py --corner ss --temp -40 bias_beta_op div_cml_tran outbuf_cml_tran`: 2026-12-21 07:48:15 UTC to 07:50:17 UTC, exit 0; no failure
- `PYTHONPATH=. python3 benches/div.py --corner ss --temp 125 bias_beta_op div_cml_tran outbuf_cml_tran`: 2026-12-21 07:50:17 UTC to 07:52:14 UTC, exit 1; failed: div_cml_tran (its 6.0 GHz, 0.2 V case: out never crosses vdd / 2; the figures above are read from build/runs/div/div_cml_tran_ss_125/deck.log)
- `PYTHONPATH=. python3 benches/div.py --corner ff --temp -40 bias_beta_op div_cml_tran outbuf_cml_tran`: 2026-12-21 07:52:14 UTC to 07:53:48 UTC, exit 0; no failure
- `PYTHONPATH=. python3 benches/div.py --corner ff --temp 125 bias_beta_op div_cml_tran outbuf_cml_tran`: 2026-12-21 07:53:48 UTC to 07:55:44 UTC, exit 0; no failure

What they show:

- bias_beta: the replica holds icml to within 0.9 to 2.9 mV of its set point at every corner and
  temperature end, so the CML swing holds while the unit current moves from 42.6 uA (ss 125 C) to
  59.4 uA (ff -40 C).
- div2_cml (2.8 kohm latch loads) divides by 2 with a rail-to-rail CMOS out (-6 to 107 % of vdd)
  at every corner and temperature end and in the crossed case, down to 0.2 V peak differential,
  at 6.0 and 4.0 GHz; duty 45.9 to 59.0 % (42.9 % in the crossed case at 6.0 GHz, 0.2 V). With
  the 2.25 kohm loads it gave no clock at ss, 125 C, 6.0 GHz, 0.2 V
  (doc/failures/div-ss-running-swing.md). The chain divides by 24 and 16 everywhere at 0.2 to
  0.4 V. Its power at 6.0 GHz is 1.83 to 2.94 mW (2.34 mW at tt -40 C, 2.35 at 125 C and 25 C);
  at ff it is over the plan's 2.5 mW, which is a tt budget. At ss, 125 C, 0.2 V it has no
  margin above 6.0 GHz.
- outbuf_cml, first cut (the outbuf columns of the table above): >= 600 mVppd at 0.28 V at every corner and
  temperature end except tt 125 C (594) and ss 125 C (509); at 0.2 V 400 (ss 125 C) and 468 mVppd (tt 125 C),
  under the 500 mVppd row bar; power 4.2 to 6.9 mW. It was redesigned (five stages, small pairs with high
  loads ahead; doc/failures/outbuf-running-swing.md): see the next section.

## outbuf_cml, five stages

The redesigned outbuf_cml (analog/outbuf_cml.sp) by `PYTHONPATH=. python3 benches/div.py --corner C [--temp T]
outbuf_cml_tran` at tt -40 / 25 / 125 C, ss and ff at -40 and 125 C, and the crossed case `--corner ss --temp 125
--passives bcs --vdd 1.14`, 2026-12-21 13:08 to 13:10 UTC, all exit 0, run folders
build/runs/outbuf_helper/final/<corner><temp>. Swing into the serializer load (40 fF a side and 100 um of
wire), duty error, output common mode, power, the driver stage's swing and the input capacitance of one
input node (the same stage is the dummy on tank 1). Rows at 0.2 and 0.28 V peak differential in; 0.3 and
0.4 V give more swing at every corner.

| corner | T (C) | GHz | in (V pk diff) | swing (mVppd) | duty error (%) | out CM (V) | power (uW) | drv (mVppd) | cin p (fF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 6.0 | 0.28 | 1118 | 0.41 | 0.800 | 4138 | 1172 | 15.88 |
| tt | -40 | 6.0 | 0.20 | 1092 | 0.52 | 0.802 | 4093 | 1098 | 15.94 |
| tt | -40 | 4.0 | 0.28 | 1446 | 0.19 | 0.797 | 4168 | 1430 | 16.41 |
| tt | -40 | 4.0 | 0.20 | 1439 | 0.22 | 0.796 | 4152 | 1396 | 16.50 |
| tt | 25 | 6.0 | 0.28 | 1082 | 0.44 | 0.798 | 4127 | 1130 | 15.58 |
| tt | 25 | 6.0 | 0.20 | 1042 | 0.57 | 0.801 | 4079 | 1034 | 15.64 |
| tt | 25 | 4.0 | 0.28 | 1421 | 0.20 | 0.794 | 4173 | 1403 | 16.08 |
| tt | 25 | 4.0 | 0.20 | 1406 | 0.23 | 0.794 | 4150 | 1359 | 16.16 |
| tt | 125 | 6.0 | 0.28 | 919 | 0.58 | 0.803 | 4017 | 941 | 15.06 |
| tt | 125 | 6.0 | 0.20 | 820 | 0.74 | 0.806 | 3975 | 789 | 15.10 |
| tt | 125 | 4.0 | 0.28 | 1322 | 0.23 | 0.797 | 4084 | 1291 | 15.50 |
| tt | 125 | 4.0 | 0.20 | 1276 | 0.28 | 0.799 | 4044 | 1189 | 15.56 |
| ss | -40 | 6.0 | 0.28 | 942 | 0.50 | 0.775 | 3265 | 1029 | 15.83 |
| ss | -40 | 6.0 | 0.20 | 915 | 0.64 | 0.778 | 3212 | 953 | 15.90 |
| ss | -40 | 4.0 | 0.28 | 1310 | 0.22 | 0.767 | 3339 | 1333 | 16.42 |
| ss | -40 | 4.0 | 0.20 | 1303 | 0.25 | 0.766 | 3318 | 1292 | 16.53 |
| ss | 125 | 6.0 | 0.28 | 739 | 0.74 | 0.781 | 3140 | 798 | 15.00 |
| ss | 125 | 6.0 | 0.20 | 647 | 0.92 | 0.784 | 3103 | 662 | 15.05 |
| ss | 125 | 4.0 | 0.28 | 1175 | 0.28 | 0.771 | 3228 | 1171 | 15.50 |
| ss | 125 | 4.0 | 0.20 | 1118 | 0.34 | 0.775 | 3180 | 1056 | 15.56 |
| ff | -40 | 6.0 | 0.28 | 1286 | 0.32 | 0.826 | 5203 | 1290 | 15.88 |
| ff | -40 | 6.0 | 0.20 | 1264 | 0.41 | 0.828 | 5164 | 1226 | 15.94 |
| ff | -40 | 4.0 | 0.28 | 1570 | 0.17 | 0.826 | 5215 | 1529 | 16.34 |
| ff | -40 | 4.0 | 0.20 | 1561 | 0.19 | 0.826 | 5193 | 1496 | 16.42 |
| ff | 125 | 6.0 | 0.28 | 1076 | 0.46 | 0.831 | 5055 | 1050 | 15.03 |
| ff | 125 | 6.0 | 0.20 | 978 | 0.59 | 0.833 | 5015 | 892 | 15.08 |
| ff | 125 | 4.0 | 0.28 | 1435 | 0.20 | 0.828 | 5094 | 1379 | 15.40 |
| ff | 125 | 4.0 | 0.20 | 1393 | 0.23 | 0.830 | 5061 | 1280 | 15.46 |
| ss, bcs RC, 1.14 V | 125 | 6.0 | 0.28 | 794 | 0.59 | 0.790 | 3699 | 806 | 14.41 |
| ss, bcs RC, 1.14 V | 125 | 6.0 | 0.20 | 678 | 0.71 | 0.794 | 3654 | 652 | 14.45 |
| ss, bcs RC, 1.14 V | 125 | 4.0 | 0.28 | 1224 | 0.23 | 0.781 | 3795 | 1167 | 14.78 |
| ss, bcs RC, 1.14 V | 125 | 4.0 | 0.20 | 1140 | 0.28 | 0.785 | 3731 | 1015 | 14.82 |

At 0.2 V peak differential in the worst swing is 647 mVppd (ss 125 C, 6.0 GHz; 678 in the crossed case),
duty error <= 0.92 % (the input stage's coupling bias still settling where the deck starts to measure; 0.17 %
from cycle 64 at ss 125 C), output common mode 0.77 to 0.83 V, power <= 5.23 mW (ff -40 C). The whole loop
has not been rerun on it here.
