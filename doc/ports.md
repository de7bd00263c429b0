# Ditmo block ports and bench conventions

This page gives the exact subcircuit line of every block, so that every level above can wire
them. Buses are written bit by bit, most significant bit first. Logic levels are 0 and vdd.

| block file | subcircuit line |
|---|---|
| analog/coil_pair.sp | `.subckt coil_pair a1 b1 a2 b2 vss` |
| analog/vco_core.sp | `.subckt vco_core a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0 fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 tail3 tail2 tail1 tail0 en sat_ok vdd vss` |
| analog/ref_buf_inj.sp | `.subckt ref_buf_inj ref_in a1 b1 a2 b2 inj_en skip mode_hi ref_clk vdd vss` |
| analog/div2_cml.sp | `.subckt div2_cml inp inn icml out vdd vss` |
| analog/div_tspc_812.sp | `.subckt div_tspc_812 ck sel12 out vdd vss` |
| analog/div_tspc_4.sp | `.subckt div_tspc_4 ck q0 q1 vdd vss` |
| analog/bbpd.sp | `.subckt bbpd ref_clk div_clk dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0 mode_hi bb_late win_early win_late vdd vss` |
| analog/bias_beta.sp | `.subckt bias_beta en vbn vbp icml vdd vss` |
| analog/outbuf_cml.sp | `.subckt outbuf_cml inp inn icml outp outn vdd vss` |

Notes on the nets:
- Tank k is the coil from `ak` to `bk`; the class-C PMOS drives `ak`, the NMOS drives `bk`
  (single-ended complementary core, Class-C MS-SEC VCO paper, section II-A). Tank 1 feeds
  div2_cml (and a dummy buffer input), tank 2 feeds outbuf_cml (and a dummy /2 input), so the two
  tanks' loads match within 2 fF.
- `icml` is the gate voltage of the CML tail unit of div2_cml and outbuf_cml: an NMOS 8u/0.5u
  (two 4u fingers) carrying one unit, 0.75 vdd / 18 kohm (50 uA at tt); bias_beta's replica holds
  the unit's drain at 0.25 vdd, so a stage of n units on a load R swings n x 0.75 vdd x R / 18 kohm
  at every corner and temperature. A tail of n units is `w=n*8u l=0.5u ng=2n`.
- `vbn` and `vbp` are the gate voltages of bias_beta's NMOS (32u/0.5u, two 16u fingers) and PMOS
  (16u/0.5u) diodes, each carrying one unit that follows |Vthp| / R: the VCO's tail unit.
- `div2_cml_in` and `outbuf_cml_in` (`inp inn icml op on vdd vss`, in the blocks' own files) are the
  blocks' real input stages: the dummies on the other tank (benches/levels/tank.sp).
- `bbpd` has a `mode_hi` port: the window W is set by mode, between Tvco/4 and Tvco/2 (60 ps at
  6.0 GHz and 90 ps at 4.0 GHz).
- `en`, `tail3..tail0` of vco_core and `inj_en` of ref_buf_inj are logic inputs; `mode_hi` = vdd
  selects 6.0 GHz. `sat_ok` is vco_core's logic output: high while both cores keep their margin
  from triode; the amplitude calibration (rtl/ditmo_ampcal.sv) sets the tail code on it.
- Wire loads: 1 fF on every internal switching node goes inside each block; the inter-block net
  capacitors go in the levels above (benches/levels/).

Bench conventions:
- A bench is a plain ngspice deck under benches/ that starts with a title line and includes
  `header.spice` (models, `.temp`, `.param vdd`) and `cells.spice` (the leaf blocks), both from
  its run folder. `model/ngspice.py` writes these for a corner and runs the deck in a run folder
  of its own (`build/runs/NAME` standalone, `$SIGNOFF_DIR/NAME` under signoff), one thread a run.
- Figures print as `name = number` from the `.control` block (`meas` there, then `echo "x = $&x"`);
  `{expressions}` are not evaluated inside `.control`: use `let`. End the block with `quit`.
- `save` only the vectors a bench reads: the PSP models add three internal nodes a device.
- Trap integration: 50 steps a cycle for frequency, 200 for jitter (Kit and tool notes, ngspice).
- The run folder's .spiceinit puts the project's root on ngspice's sourcepath: a deck includes the
  levels above the cells by their path in the project (`.include benches/levels/vco.sp`).

## ditmo_ctrl (rtl/ditmo_ctrl.sv)

All of Ditmo's logic, on clk_lg. Every output comes from a flop; every asynchronous input passes
a two-flop synchroniser inside (dq_i through the counter's own).

| port | dir | width | meaning |
|---|---|---|---|
| clk_i | in | 1 | clk_lg, 62.5 MHz (the reference / 4) |
| rst_ni | in | 1 | asynchronous reset, active low |
| bb_late_i | in | 1 | bbpd's main decision, 1 = divided edge late |
| win_early_i, win_late_i | in | 1 each | bbpd's window samplers: the divided edge beyond -W / +W |
| dq_i | in | 2 | {q1, q0} of the divided clock's /4 (Johnson) |
| sat_ok_i | in | 1 | vco_core's saturation detector |
| reg_we_i, reg_addr_i, reg_wdata_i | in | 1, 4, 16 | register port (map in rtl/ditmo_pkg.sv) |
| reg_rdata_o | out | 16 | the addressed register, a cycle after the address |
| coarse_o | out | 5 | vco_core coarse4..0 |
| fine_a_o, fine_b_o | out | 6 each | the split fine code S: fine_a = ceil(S/2), fine_b = floor(S/2) |
| tail_o | out | 4 | vco_core tail3..0 |
| mode_hi_o | out | 1 | 1: 6.0 GHz; moves only with vco_en low |
| inj_en_o | out | 1 | ref_buf_inj's inj_en: high from step 3 on, through tracking |
| skip_o | out | 1 | ref_buf_inj's skip: high one clk_lg cycle in SKIP_N during tracking; each rise drops one reference pulse |
| dtc_c_o, dtc_f_o | out | 5, 6 | bbpd's DTC codes |
| vco_en_o, bias_en_o | out | 1 each | vco_core en, bias_beta en |
| locked_o, fault_o, flags_o | out | 1, 1, 5 | lock, fault after three tries, sticky flags |

Timing parameters (clk_lg cycles unless named otherwise; defaults in rtl/ditmo_pkg.sv). A
transistor bench builds ditmo_ctrl with short values by `-P` on the iverilog line (d_cosim passes
no parameters); the short column is the tracking run's set (a skip every second cycle, a window
of two skip pairs), built by `make -C benches/cosim ctrl-short` and not yet run in a deck.

| parameter | default | short | what |
|---|---|---|---|
| INJ_PULL | 128 (512 reference cycles) | | injection on to step 3's first count |
| INJ_SETTLE | 16 | | a step-3 code step to its next count |
| INJ_WIN | 64 (256 reference cycles) | | step 3's count window; the count must equal 4 x INJ_WIN |
| SKIP_N | 8 | 2 | one skip request in SKIP_N cycles |
| SKIP_LAT | 3 | 3 | skip request to its decision through the synchroniser |
| TRK_WIN | 16 | 2 | after/other pairs a window of the fine code |
| TRK_TH_D | 4 | 0 | dead zone of the pairs' difference |
| TRK_TH_O | 0 | 0 | dead zone of a period's dtc_f votes (a majority) |
| TRK_CARRY | 32 | 32 | dtc_f codes a dtc_c carry at dtc_f's rails |
| TRK_REV | 8 | 8 | DTC codes the edge must move before a fine step is undone |
| TRK_REV_WAIT | 2 | 2 | windows after a fine step to its DTC mark |
| LOCK_CYCLES | 64 (256 reference cycles) | | both windows in, to lock |
| LOCK_TRIES | 16 | | failed pull-ins (steps 2 to 5 again) before a try fails |
| LOL_CYCLES | 2 | | a window out, to loss of lock (armed in lock) |
