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

## Window bench

benches/half_slip.py runs benches/bbpd_window.sp once a mode, the two modes side by side. Each
mode takes 11 transients, 25 reference cycles in all. Every transient starts from an operating point
with ref_clk and div_clk high, so the samplers' first precharge lasts one reference low phase as in
the running detector, and its test cycles follow at 250 MHz with the real sources (50 ohm and 20
fF on the reference, 100 ohm and 20 fF on the divided clock) and 30 fF on each output. Every flag
is read at the retimed outputs, every threshold is the run's own vdd/2.

- A guess cycle, its edge well before the sampler clock, measures the clock, the delay of its last
  stage and the three sampler inputs. The main flip lies 1.0 to 1.11 of that stage delay after
  the clock at tt, ss and ff, and each window flip 0.2 to 2.3 ps inside the branch step.
- Main flip: the two ends of a bracket 0.75 to 1.35 stage delays after the guess, then 6 halvings.
- Window: the ends of the early and late brackets (8 ps each), the four half-slip cycles (edges at
  -Tvco/4, +Tvco/2, +Tvco/4 and -Tvco/2 from the main flip, read just after their retime edge and
  just before the next) and the first halvings share one transient; then 3 more halvings, the early
  and late flips two by two in one transient. Each W is within 0.65 ps.

A bracket end on the wrong side and a wrong flag each count as an error. Each half-slip cycle
follows one that leaves the opposite answer on the flag under test. Runs of 2026-12-23 on this deck
(fb36ab7, standalone), W early / late in ps, errors 0 at each corner:

| corner | 6.0 GHz | 4.0 GHz | CPU-minutes | wall minutes | ms a time point |
|---|---|---|---|---|---|
| tt | 56.55 / 56.99 | 83.53 / 87.83 | 2.5 | 1.47 | 3.33 |
| ss | 68.75 / 66.42 | 101.1 / 104.3 | 2.7 | 1.68 | 3.56 |
| ff | 45.06 / 47.77 | 67.33 / 74.35 | 2.8 | 1.59 | 3.64 |

The deck it replaces ran 33 transients a mode, 67 reference cycles, each transient with its own
preset cycle: 6.5 CPU-minutes at tt on the same machine the same day (a9ad178), and W within 0.55
ps of the figures above (that run, CI c8e9727 and the runs of
doc/failures/bbpd-ss-cold-operating-point.md).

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
