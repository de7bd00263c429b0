* bench: the whole loop on behavioural blocks (analog/behavioural), one mode. With ron = 1e9 the
* injection is off and the deck runs free; with injection on, the VCO starts at its placed codes
* and must pull in. Run by benches/loop_bhv.py, which sets the .param line below.
.include analog/behavioural/vco_bhv.sp
.include analog/behavioural/inj_bhv.sp
.include analog/behavioural/div_bhv.sp
.include analog/behavioural/bbpd_bhv.sp
.include analog/behavioural/track_bhv.sp
.param vdd=1.2
.param PARAMS
Vref ref_in 0 pulse(0 {vdd} 1n 50p 50p {2n-50p} 4n)
Vc coarse 0 {coarse}
Xinj ref_in a1 b1 a2 b2 ref_clk inj_bhv wpulse={wpulse} ron={ron}
Xvco a1 b1 a2 b2 coarse fine_a fine_b vco_bhv mode_hi={mode_hi}
Xdiv a1 b1 div_clk div_bhv ndiv={ndiv}
Xpd ref_clk div_clk bb_late bbpd_bhv tdtc={tdtc}
Xtr bb_late fine_a fine_b track_bhv s0={s0}
.ic v(a1)=0.3 v(b1)=-0.3 v(a2)={mode_hi > 0.5 ? -0.3 : 0.3} v(b2)={mode_hi > 0.5 ? 0.3 : -0.3}
.tran {tstep} {tstop} 0 {tstep} uic
.control
save v(a1) v(b1) v(a2) v(b2) v(ref_clk) v(div_clk) v(bb_late) v(xtr.s)
run
let vout = v(a2) - v(b2)
wrdata vout.txt vout
wrdata ref.txt v(ref_clk)
wrdata code.txt v(xtr.s)
quit
.endc
.end
