# The bang-bang detector

bbpd (analog/bbpd.sp) compares the divided clock's rising edge with the reference edge, delayed by
a segmented DTC, and tells the logic whether the divided edge came late. Two more samplers, placed
W before and after the main one, see the divided edge leave the lock window. Every output is
retimed onto the reference's falling edge, so the logic reads a level that holds a whole reference
period.

## Clock path

ref_clk's rising edge passes an input buffer, then the coarse DTC, then the fine DTC, then one
clock inverter that clocks the three samplers (its output `clk` is the main sampler's clock). The
coarse DTC is two identical inverter pairs whose middle nodes carry NMOS varactors of 1, 2, 4, 8
and 16 units, switched by dtc_c0 to dtc_c4. Every code loads both nodes alike, so the delay grows
with the code by construction. The fine DTC is one inverter node with 1 to 32 unit varactors
switched by dtc_f0 to dtc_f5.

## Window

The window sits on the div_clk side. The samplers see div_clk through three rppd and MIM branches
whose delays step by W, which places the early and late sampling instants W before and after the
main one, referred to the div_clk pin. In the low mode (mode_hi low) each branch adds C/2 through
transmission gates, so W is about 60 ps at 6.0 GHz and about 90 ps at 4.0 GHz. The bbpd_window
bench (benches/half_slip.py) measures W at every corner.

## Samplers and retiming

Each sampler is a StrongARM sense amplifier (with the always-on bridge of the sense-amp flop) that
compares d against d_b, each branch of div_clk being made differential. Isolation inverters and a
NOR set-reset latch hold its decision. The sampler integrates over its evaluation, so its instant
lies about 60 ps after its clock's 50 % point at tt (benches/bbpd_decide.sp, sa_offset_ps); the
DTC calibration absorbs it.

The outputs follow one convention:

| output | high when |
|---|---|
| bb_late | div_clk is still low at the main sampling instant (the divided edge is later than the delayed reference edge) |
| win_early | div_clk is already high at the early instant (the edge is earlier than main - W) |
| win_late | div_clk is still low at the late instant (the edge is later than main + W) |

Each output is retimed by a static master-slave flop on the falling edge of ref_clk. It changes
about 350 ps after that edge at the pin (tt, into 30 fF; benches/bbpd_decide.sp, tq_ps) and holds
until the same time after the next falling edge.

## Sizing sources and wire loads

The delays and slopes come from benches/tables/delay_inv.csv and gmid_*.csv (tt). Every internal
switching node carries 1 fF of wire allowance, inside bbpd_inv and bbpd_nor2 and as explicit Cw
elsewhere.
