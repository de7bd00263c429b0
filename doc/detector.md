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
mode takes 12 transients, 20 reference cycles in all. Every transient starts from an operating
point with ref_clk and div_clk high, so the samplers' first precharge lasts one reference low phase
as in the running detector, and its test cycles follow at 250 MHz with the real sources (50 ohm and
20 fF on the reference, 100 ohm and 20 fF on the divided clock) and 30 fF on each output. Every flag
is read at the retimed outputs, every threshold is the run's own vdd/2.

- A guess cycle, its edge well before the sampler clock, measures the clock, the delay of its last
  stage and the three sampler inputs. The main flip lies 0.82 to 1.34 of that stage delay after
  the clock, and each window flip within 4.2 ps of the branch step (tt, ss, ff, ss -40 C, ff 125 C).
- Main flip: a bracket 0.65 to 1.6 stage delays after the guess, 7 halvings.
- Window: 10 ps brackets about the branch steps, 4 halvings, the early and late flips two by two
  in one transient. The first of these transients also holds the four half-slip cycles (edges at
  -Tvco/2, -Tvco/4, +Tvco/2 and +Tvco/4 from the main flip, each read just after its retime edge
  and just before the next).
- A bracket end that no halving moved is run last and must read its own side.

Each W is within 0.61 ps. A bracket end on the wrong side and a wrong flag each count as an error.
Each half-slip cycle follows one that leaves the opposite answer on the flag under test. Runs of
2026-12-23 on this deck (5334523, standalone, with other work on the machine), W early / late in ps,
errors 0 at each corner:

| corner | 6.0 GHz | 4.0 GHz | CPU-minutes | wall minutes | ms a time point |
|---|---|---|---|---|---|
| tt | 56.37 / 56.93 | 83.84 / 88.02 | 1.9 | 0.99 | 3.06 |
| ss | 68.56 / 66.36 | 101.8 / 104.0 | 2.1 | 1.25 | 3.42 |
| ff | 45.49 / 47.73 | 67.10 / 74.17 | 2.2 | 1.19 | 3.43 |

The deck it replaces ran 33 transients a mode, each with its own preset cycle: 267 ns of simulated
time a mode against 89 ns now, 111.9 k time points at tt against 37.6 k, and 6.2 CPU-minutes and
3.25 wall minutes at tt on the same machine under the same load (a9ad178, 2026-12-23 01:32 UTC).
Its W figures (that run, CI c8e9727 and the runs of doc/failures/bbpd-ss-cold-operating-point.md)
lie within 0.7 ps of these.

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
