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

Runs of 2026-12-21 (command from /work/main, start and end UTC); run folders
build/runs/div/<bench>_<corner>_<temp>.

| corner | T (C) | GHz | in (V pk diff) | div2: out / in period | duty (%) | out high / low (% vdd) | ck (mVppd) | power (uW) | outbuf: swing (mVppd) | duty error (%) | power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 6.0 | 0.40 | 2.006 | 54.2 | 106 / -4 | 914 | 2350 | 992 | 0.20 | 5412 |
| tt | -40 | 6.0 | 0.30 | 2.006 | 54.1 | 106 / -4 | 792 | 2339 | 931 | 0.24 | 5363 |
| tt | -40 | 6.0 | 0.28 | 2.006 | 54.1 | 106 / -4 | 760 | 2337 | 911 | 0.25 | 5352 |
| tt | -40 | 6.0 | 0.20 | 2.006 | 54.0 | 106 / -4 | 598 | 2328 | 790 | 0.28 | 5303 |
| tt | -40 | 4.0 | 0.40 | 2.005 | 53.3 | 106 / -4 | 1066 | 2267 | 1132 | 0.14 | 5459 |
| tt | -40 | 4.0 | 0.30 | 2.004 | 53.2 | 106 / -4 | 963 | 2257 | 1109 | 0.15 | 5415 |
| tt | -40 | 4.0 | 0.28 | 2.004 | 53.2 | 106 / -4 | 931 | 2254 | 1101 | 0.16 | 5404 |
| tt | -40 | 4.0 | 0.20 | 2.004 | 53.2 | 106 / -4 | 754 | 2245 | 1034 | 0.17 | 5347 |
| tt | 125 | 6.0 | 0.40 | 1.996 | 57.3 | 104 / -3 | 746 | 2356 | 717 | 0.24 | 5307 |
| tt | 125 | 6.0 | 0.30 | 1.996 | 57.6 | 104 / -3 | 617 | 2349 | 619 | 0.27 | 5279 |
| tt | 125 | 6.0 | 0.28 | 2.004 | 57.9 | 104 / -3 | 586 | 2348 | 594 | 0.27 | 5273 |
| tt | 125 | 6.0 | 0.20 | 1.996 | 58.7 | 103 / -3 | 444 | 2345 | 468 | 0.29 | 5253 |
| tt | 125 | 4.0 | 0.40 | 2.005 | 54.9 | 104 / -3 | 897 | 2266 | 942 | 0.16 | 5340 |
| tt | 125 | 4.0 | 0.30 | 2.005 | 54.9 | 104 / -3 | 761 | 2259 | 855 | 0.17 | 5305 |
| tt | 125 | 4.0 | 0.28 | 2.005 | 54.9 | 104 / -3 | 726 | 2258 | 829 | 0.18 | 5298 |
| tt | 125 | 4.0 | 0.20 | 2.004 | 54.9 | 104 / -3 | 559 | 2254 | 688 | 0.19 | 5268 |
| ss | -40 | 6.0 | 0.40 | 2.006 | 45.3 | 106 / -5 | 837 | 1865 | 868 | 0.22 | 4285 |
| ss | -40 | 6.0 | 0.30 | 2.006 | 44.6 | 106 / -5 | 732 | 1854 | 814 | 0.25 | 4246 |
| ss | -40 | 6.0 | 0.28 | 2.006 | 44.4 | 106 / -5 | 703 | 1851 | 796 | 0.26 | 4236 |
| ss | -40 | 6.0 | 0.20 | 1.998 | 42.1 | 105 / -5 | 558 | 1840 | 689 | 0.30 | 4195 |
| ss | -40 | 4.0 | 0.40 | 2.006 | 50.4 | 107 / -6 | 997 | 1814 | 1033 | 0.14 | 4331 |
| ss | -40 | 4.0 | 0.30 | 2.006 | 50.4 | 107 / -6 | 908 | 1804 | 1011 | 0.16 | 4296 |
| ss | -40 | 4.0 | 0.28 | 2.005 | 50.4 | 107 / -6 | 880 | 1802 | 1004 | 0.16 | 4287 |
| ss | -40 | 4.0 | 0.20 | 2.005 | 50.3 | 107 / -6 | 721 | 1792 | 940 | 0.18 | 4239 |
| ss | 125 | 6.0 | 0.40 | 2.004 | 44.2 | 101 / -3 | 691 | 1849 | 618 | 0.26 | 4221 |
| ss | 125 | 6.0 | 0.30 | 2.000 | 32.1 | 82 / -3 | 573 | 1822 | 532 | 0.28 | 4197 |
| ss | 125 | 6.0 | 0.28 | 2.008 | 26.3 | 74 / -3 | 545 | 1808 | 509 | 0.29 | 4192 |
| ss | 125 | 6.0 | 0.20 | - | - | 7 / -2 | 414 | 1723 | 400 | 0.31 | 4173 |
| ss | 125 | 4.0 | 0.40 | 1.995 | 51.8 | 105 / -4 | 856 | 1808 | 854 | 0.17 | 4257 |
| ss | 125 | 4.0 | 0.30 | 1.995 | 51.7 | 105 / -4 | 729 | 1800 | 771 | 0.19 | 4224 |
| ss | 125 | 4.0 | 0.28 | 1.995 | 51.7 | 105 / -4 | 696 | 1798 | 747 | 0.19 | 4217 |
| ss | 125 | 4.0 | 0.20 | 2.005 | 51.6 | 104 / -4 | 538 | 1791 | 617 | 0.21 | 4189 |
| ff | -40 | 6.0 | 0.40 | 1.996 | 56.1 | 105 / -4 | 993 | 2939 | 1116 | 0.19 | 6831 |
| ff | -40 | 6.0 | 0.30 | 1.996 | 56.0 | 105 / -4 | 862 | 2928 | 1057 | 0.22 | 6775 |
| ff | -40 | 6.0 | 0.28 | 1.996 | 56.0 | 105 / -4 | 827 | 2925 | 1037 | 0.23 | 6762 |
| ff | -40 | 6.0 | 0.20 | 2.005 | 55.9 | 105 / -4 | 649 | 2916 | 910 | 0.26 | 6703 |
| ff | -40 | 4.0 | 0.40 | 1.997 | 54.7 | 105 / -4 | 1131 | 2835 | 1219 | 0.13 | 6872 |
| ff | -40 | 4.0 | 0.30 | 1.997 | 54.7 | 105 / -4 | 1022 | 2824 | 1201 | 0.14 | 6823 |
| ff | -40 | 4.0 | 0.28 | 1.997 | 54.7 | 105 / -4 | 988 | 2822 | 1194 | 0.15 | 6811 |
| ff | -40 | 4.0 | 0.20 | 1.997 | 54.6 | 105 / -4 | 798 | 2812 | 1133 | 0.16 | 6747 |
| ff | 125 | 6.0 | 0.40 | 2.005 | 59.3 | 103 / -3 | 793 | 2953 | 805 | 0.22 | 6633 |
| ff | 125 | 6.0 | 0.30 | 1.995 | 59.4 | 103 / -3 | 657 | 2949 | 699 | 0.25 | 6604 |
| ff | 125 | 6.0 | 0.28 | 1.995 | 59.4 | 103 / -3 | 624 | 2949 | 670 | 0.25 | 6598 |
| ff | 125 | 6.0 | 0.20 | 2.005 | 60.1 | 103 / -2 | 473 | 2950 | 530 | 0.27 | 6575 |
| ff | 125 | 4.0 | 0.40 | 2.004 | 56.6 | 103 / -3 | 926 | 2832 | 1007 | 0.15 | 6662 |
| ff | 125 | 4.0 | 0.30 | 2.004 | 56.5 | 103 / -3 | 787 | 2827 | 920 | 0.16 | 6628 |
| ff | 125 | 4.0 | 0.28 | 2.004 | 56.5 | 103 / -3 | 752 | 2827 | 894 | 0.16 | 6620 |
| ff | 125 | 4.0 | 0.20 | 1.996 | 56.6 | 103 / -3 | 579 | 2827 | 747 | 0.18 | 6590 |

| corner | T (C) | icml (V) | replica error (mV) | icml unit (uA) | k_track | power (uW) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.435 | 1.0 | 51.0 | 0.959 | 357 |
| tt | 125 | 0.368 | 2.1 | 49.2 | 0.966 | 271 |
| ss | -40 | 0.475 | 0.9 | 44.1 | 0.866 | 314 |
| ss | 125 | 0.406 | 1.6 | 42.6 | 0.870 | 251 |
| ff | -40 | 0.397 | 1.1 | 59.4 | 1.046 | 399 |
| ff | 125 | 0.335 | 2.9 | 57.3 | 1.057 | 289 |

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
- div2_cml divides by 2 with a rail-to-rail CMOS out at every corner and temperature end down to
  0.2 V peak differential, except at ss, 125 C and 6.0 GHz: out reaches 82 % of vdd at 0.3 V, 74 %
  at 0.28 V (duty 26 %) and 7 % at 0.2 V (no clock), while the latches still divide
  (doc/failures/div-ss-running-swing.md). At 4.0 GHz it holds down to 0.2 V everywhere. Its
  power at 6.0 GHz is 1.81 to 2.95 mW (2.35 mW at tt -40 C, 2.36 at 125 C).
- outbuf_cml gives >= 600 mVppd at 0.28 V at every corner and temperature end except tt 125 C
  (594) and ss 125 C (509); at 0.2 V it gives 400 (ss 125 C) and 468 mVppd (tt 125 C), under the
  500 mVppd row bar (doc/failures/outbuf-running-swing.md). Duty error <= 0.31 % everywhere. Its
  power is 4.2 to 6.9 mW (ff -40 C: 6.83 mW at 6.0 GHz, over the plan's 5.5 mW, which is a tt
  budget).
