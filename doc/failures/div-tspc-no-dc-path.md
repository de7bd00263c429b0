# div_tspc_812, div_tspc_4: dynamic nodes with no DC path at a standing clock

**Seen.** The whole loop deck's operating point failed at ff, 6.0 GHz, split 58 without rshunt
(doc/failures/loop-ff-probe-hang.md). An op-only copy of the deck, built as the loop bench builds
it (benches/loop_op.py: coarse 16, split 58, tail code 8, no slow-node levels), did not end in
600 s at ff; at tt it needed source stepping (direct Newton and both gmin methods failed) and
ended in 30 s with the prescaler's p at 0.76 V, px1 at 0.55 V, y0 at 0.95 V and a div_tspc_4
stage-2 node at 0.59 V, levels no gate drives (2026-12-22, 15:37 to 15:47 UTC, run folders
build/runs/op0_tt and op0_ff). The dividers alone at a standing clock (benches/div_tspc_op.sp) had
no operating point at ss, -40 C (gmin and source stepping failed, then the transient operating
point: time step too small), and at ff, -40 C 75 of 147 nodes sat more than 0.15 V from any level
a path could hold.

**Cause.** Dynamic logic has nodes that only charge holds while the clock stands. In a TSPC flop,
with ck high, stage 1's output n1 floats when d is low, stage 2's n2 floats when n1 is low, and the
PMOS stack node x floats when d is high; with ck low, the output y (and the stack node s3 with it)
and the stage-2 stack node s2 float. In div_tspc_812's C2MOS flop the master node f1m floats while
ck2 is high, and the slave's PMOS stack node f1c is reached only through a PMOS passing a low. At
an operating point these nodes sit between off devices (8 fA for a 1 um NMOS at ss, -40 C), in
loops of positive feedback through the flops, and Newton's matrix is singular in all but name.

**Fix.** A leaker on each such node, with polarities chosen so that a standing clock has one
state: div_tspc_812 holds p low (so ck2 high) at either clock level, n1 low, n2 high and f1m high,
so y0, y2 and s are low; div_tspc_4 holds n1 low and n2 high (ck high, so y low) and y high (ck
low). Each leaker is a minimum device whose gate is a mirror bias of the block, a diode fed by one
long-channel device: 0.25 to 0.9 uA a leaker in div_tspc_812 and 0.02 to 0.41 uA in div_tspc_4
over the corners and temperature ends (at Vds = vdd, build/lk2), so a held node moves by tens of
millivolts in a half period and the stages override it at once.
Thirteen leakers and four bias devices in div_tspc_812, twelve and four in div_tspc_4.

Two tries failed first. Long-channel devices as the leakers themselves (0.15/20 and 0.15/40 um,
gate on a rail) put their gate capacitance, 25 to 50 fF in the quasi-static model, on the dynamic
nodes: div_tspc_812 divided by 16 instead of 12 at 3.0 GHz, tt (period 5.33 ns, duty 37.7 %, 78 uW
more) and div_tspc_4's clock-to-q1 fall went from 225 to 420 ps. Mirror legs put only a minimum
device's junction on the node. Then a pull-down on div_tspc_4's y (y low at ck low) drooped a
held 1 before the rising edge: the y1 dip went from 158 to 345 mV at tt (829 mV with a 0.5 um
leaker, which conducts more than a 0.13 um one at the same gate voltage). The y leaker is now a
pull-up, with one on s3 so that it follows y.

**Check.** benches/div_tspc_op.sp (both dividers, ck low and high, sel12 low and high) finds the
operating point without rshunt or .ic, by dynamic gmin stepping at most, at tt (25, -40 and
125 C), ss and ff (each at -40 and 125 C), with every flop node within 10 mV of the level its path
holds (state_errors 0). The whole deck: see doc/failures/loop-ff-probe-hang.md.

Timing and power at the fastest inputs, before (the block at 871fa12) and after, benches
div_tspc_812_tran, div_tspc_812_fmax, div_tspc_812_start and div_tspc_4_tran
(`PYTHONPATH=. python3 benches/div.py --corner C BENCH`, 2026-12-22, build/runs/div):

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| div_tspc_812 /12 at 3.0 GHz: period, ns | 4 / 4 | 4 / 4 | 4 / 4 |
| ck -> out rise / fall, ps | 321.4 / 316.5; 321.2 / 316.4 | 438.4 / 432.1; 438.8 / 432.9 | 240.3 / 239.2; 239.5 / 238.1 |
| duty, % | 49.88 / 49.88 | 49.84 / 49.85 | 49.97 / 49.97 |
| power, uW | 206.6 / 211.4 | 180.7 / 183.7 | 234.1 / 241.8 |
| /8 at 2.0 GHz: ck -> out rise / fall, ps | 325.1 / 319.8; 324.5 / 318.8 | 448.1 / 440.5; 448.1 / 440.7 | 241.5 / 240.0; 240.4 / 237.9 |
| /8 duty, % / power, uW | 49.87, 152.0 / 49.86, 156.3 | 49.81, 134.6 / 49.82, 137.3 | 49.96, 171.2 / 49.94, 178.3 |
| toggle range top (grid 2.0, 3.0, 3.6, 4.0, 4.5 ... GHz) | 5.0 / 5.0 | 3.6 / 3.6 | 7.0 / 7.0 |
| start from 010 and 101: periods 2 and 3, ck (12 within 0.08) | 12 / 12 | not run / 12 | not run / 12 |
| div_tspc_4 at 250 MHz: ck -> q1 rise / fall, ps | 202.3 / 225.1; 202.9 / 224.5 | 285.8 / 314.7; 287.3 / 316.0 | 149.0 / 165.9; 147.9 / 165.9 |
| q1 duty, %; q0 to q1, degrees | 50.14, 270.2 / 50.14, 270.2 | 50.18, 270.3 / 50.18, 270.3 | 50.11, 270.1 / 50.11, 270.1 |
| y1 / y0 dip holding a 1 across an edge, mV | 158 / 100; 187 / 107 | 152 / 99; 166 / 106 | 176 / 109; 214 / 115 |
| power, uW | 10.79 / 11.95 | 9.75 / 10.36 | 11.97 / 15.20 |

At the other temperature end of each corner (`--corner ss --temp -40`, `--corner ff --temp 125`):

| figure | ss -40 C before / after | ff 125 C before / after |
|---|---|---|
| div_tspc_812 /12 at 3.0 GHz: ck -> out rise / fall, ps | 426.4 / 419.5; 428.1 / 420.5 | 256.9 / 255.1; 256.2 / 254.7 |
| /12 duty, %; power, uW | 49.83, 180.3 / 49.81, 183.9 | 49.96, 239.8 / 49.96, 245.2 |
| /8 at 2.0 GHz: rise / fall, ps; power, uW | 435.7 / 427.8, 134.1; 436.5 / 428.0, 137.5 | 259.1 / 256.3, 176.0; 258.2 / 255.3, 180.8 |
| div_tspc_4: ck -> q1 rise / fall, ps | 274.5 / 307.0; 275.7 / 305.1 | 161.0 / 177.4; 161.2 / 178.9 |
| q1 duty, %; y1 dip, mV; power, uW | 50.20, 121, 9.62 / 50.18, 159, 10.44 | 50.10, 205, 12.44 / 50.11, 210, 14.05 |

The chain from the tank (div_chain_tran at tt: div2_cml, 8 fF, div_tspc_812, div_tspc_4), before
/ after: ratio 24.00 / 24.00 and 16.00 / 16.00, div_clk duty 49.90 / 49.89 and 49.88 / 49.87 %,
ck -> div_clk 335.1 / 335.2 and 339.0 / 338.3 ps, div_tspc_812's power 208.5 / 213.9 and
154.4 / 158.9 uW.

The leakers cost div_tspc_812 2 to 4 % of its power (3 to 8 uW) and move its delays by at most
2.1 ps; div_tspc_4 gains 0.6 to 3.2 uW (within its 0.15 mW budget) and its delays move by at most
1.9 ps. The deeper y dip at tt is the y leaker holding y at vdd where coupling had lifted it
above; the lowest level of a held 1 stays above 1.0 V at tt, far from the 0.55 V trip of the
next inverter.
