# inj: at a quarter of the switch width the gate pulse widens to 0.48 Tvco

Seen: ref_buf_inj with its eight output devices at a quarter width (sinks 0.64 um, sources
2.15 um) and the pulse-width MIMs unchanged (10 fF, +9 fF in the low mode): the sink's gate pulse
alone (benches/inj_pulse.sp) is 79.8 ps in the high mode at tt (0.48 Tvco at 6.0 GHz; 68.3 ps
before) and 105.0 ps in the low mode (0.42 Tvco at 4.0 GHz); with 0.7 / 2.35 um devices, 98.0 ps
at ss 125 C (0.59 Tvco).

Cause: the gate drivers (inj_src, inj_snk) were sized for four times the gate load. On a quarter
of it their edges are faster, so the pulse is wider where it crosses vdd / 2 and reaches the rail
sooner; the rppd and MIM delay that set the width are unchanged.

Fix: the end path's MIM 10 to 5 fF and the low mode's switched MIM 9 to 6 fF; the output devices
then 0.91 / 2.9 um to keep the charge (spread 0.105 rad at ss 125 C, high mode). The high-mode gate
pulse alone is 56.8 ps at tt (0.34 Tvco) and 68.4 ps on the VCO at ss 125 C (0.41 Tvco); the low
mode 70.9 ps alone at tt (0.28 Tvco). A step between, 6 fF with 1.0 / 3.4 um devices, spread
0.135 rad at ss 125 C: at the narrower pulse a given charge moves the phase more than the width
sweep alone suggested.

Runs (2026-12-22 UTC, one ngspice a run):
- `benches/inj.py --corner tt --no-vco --block build/inj_dev/ref_buf_inj.sp` (0.64 / 2.15 um,
  build/runs/inj_tt), 01:54 to 02:00;
- `build/inj_dev/sweep.py` (benches/inj_pulse.sp on variants of the block, build/runs/inj_dev/sweep/),
  ss 125 C and tt, 02:04 to 02:12;
- `benches/inj.py --corner ss --temp 125 --modes hi,lo --no-toggle --no-csv --block
  build/inj_dev/ref_buf_inj.sp` (6 fF, 1.0 / 3.4 um: prc runs of build/runs/inj_ss_125C,
  02:12 to 02:22; then 5 fF, 0.91 / 2.9 um, 02:23 to 02:34);
- `benches/inj.py --corner tt --no-vco --workers 1 --block build/inj_dev/ref_buf_inj.sp`
  (build/runs/inj_tt, 02:23 to 02:33).
