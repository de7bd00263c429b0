* bbpd_bhv -- behavioural bang-bang detector
* div_clk sampled by the reference edge delayed by the DTC (tdtc); bb_late = 1 when div_clk is
* still low at that instant (the divided edge is late). Retimed on the falling edge of ref_clk.
.subckt bbpd_bhv ref_clk div_clk bb_late params: tdtc=100p vdd=1.2
Aadc [ref_clk div_clk] [dref ddiv] adcb
.model adcb adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
Adtc dref drefd dtcd
.model dtcd d_buffer(rise_delay={tdtc} fall_delay={tdtc})
Ainv dref drefn inv1
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
Asmp ddiv drefd NULL NULL dq dqb dffm
Aret dqb drefn NULL NULL late lateb dffm
.model dffm d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)
Adac [late] [bb_late] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends bbpd_bhv
