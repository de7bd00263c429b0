* bench: the whole loop on behavioural blocks (analog/behavioural), one mode
* With iinj = 0 the injection is off and the deck runs free; with rate = 0 the fine code holds. Run
* by benches/loop_bhv.py, which sets the .param line below.
.include analog/behavioural/vco_bhv.sp
.include analog/behavioural/inj_bhv.sp
.include analog/behavioural/div_bhv.sp
.include analog/behavioural/bbpd_bhv.sp
.include analog/behavioural/track_bhv.sp
.param PARAMS
* reference: 0 to vdd square wave, 50 ps edges, 50 % duty, through 50 ohm
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p {2n-50p} 4n)
Rref ref_src ref_in 50
Cref ref_in 0 20f
Vc coarse 0 0
Xinj ref_in a1 b1 a2 b2 ref_clk inj_bhv wpulse={wpulse} iinj={iinj} tdel={tdel} mode_hi={mode_hi}
+ vdd={vdd}
Xvco a1 b1 a2 b2 coarse fine_a fine_b vco_bhv mode_hi={mode_hi} cfix={cfix} rp={rp}
Xdiv a1 b1 div_clk div_bhv ndiv={ndiv} vdd={vdd}
Xpd ref_clk div_clk bb_late bbpd_bhv tdtc={tdtc} vdd={vdd}
Xtr bb_late fine_a fine_b track_bhv s0={s0} rate={rate} vdd={vdd}
.ic v(a1)=0.3 v(b1)=-0.3 v(a2)={mode_hi > 0.5 ? -0.3 : 0.3} v(b2)={mode_hi > 0.5 ? 0.3 : -0.3}
.tran {tstep} {tstop} 0 {tstep} uic
.options method=trap
.control
save v(a1) v(b1) v(a2) v(b2) v(ref_clk) v(div_clk) v(bb_late) v(xtr.s)
run
let vtank1 = v(a1) - v(b1)
let vout = v(a2) - v(b2)
wrdata tank1.txt vtank1
wrdata vout.txt vout
wrdata ref.txt v(ref_clk)
wrdata code.txt v(xtr.s)
quit
.endc
.end
