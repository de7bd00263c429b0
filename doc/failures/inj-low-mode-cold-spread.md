# inj: the low mode at ss -40 C spreads twice as much as at ss 125 C

Seen: with the low mode's switched MIM at 6 fF (block of d5f1e3f) the low mode spread 0.0925 rad
at ss 125 C (16 points) but 0.199 rad at ss -40 C over 8 points, which can read up to 8 % low,
against the 0.20 rad ceiling; the high mode spread 0.105 and 0.148 rad there.

Cause: not traced. The pulse is 16 % wider at -40 C (101 ps on the VCO against 87 ps) and the
swing is larger (0.40 V against 0.33 V at tail codes 11 and 12), which together would leave the
spread about where it was; the edges still drift after the next reference edge at -40 C (g moves
0.033 rad from 4 to 6 ns against 0.004 at 125 C), so the core's response to the kick differs when
cold. Whatever the cause, the low mode's spread at ss -40 C is 2.2 to 2.4 times that at ss 125 C,
so 0.10 rad at 125 C cannot keep 0.20 rad at -40 C.

Fix: the switched MIM 6 to 3.4 fF (3281f4d). ss -40 C, low mode: 0.174 rad over 16 points (pulse
84.9 ps on the VCO); ss 125 C, low mode: 0.074 rad (72.5 ps). The high mode shorts that MIM and is
unchanged. The low mode's 0.10 rad at ss 125 C is given up for the ceiling at ss -40 C.

Runs (2026-12-22 UTC, one ngspice a run):
- `benches/inj.py --corner ss --temp -40 --modes hi,lo --points 8 --workers 1` (d5f1e3f),
  build/runs/inj_ss_-40C, 02:34 to 03:07;
- `benches/inj.py --corner ss --temp 125 --modes hi,lo --points 16 --workers 1` (d5f1e3f),
  build/runs/inj_ss_125C, 02:34 to 03:11;
- `benches/inj.py --corner ss --temp -40 --vdd 1.14 --modes lo --points 16 --no-toggle --tail 12,11
  --workers 2 --block build/inj_dev/ref_buf_inj.sp` (the netlist committed in 3281f4d),
  build/runs/inj_ss_-40C_1.14V, 03:09 to 03:19;
- `benches/inj.py --corner ss --temp 125 --vdd 1.14 --modes lo --points 16 --no-toggle --workers 1`
  (3281f4d), build/runs/inj_ss_125C_1.14V, 03:09 to 03:22.
