* vco_bhv -- behavioural two-core mode-switching LC VCO
* The tanks, coils, Cc and mode switches as ideal elements, each core's -gm as a tanh current, each
* bank as a control-voltage capacitor. Controls are analog voltages: coarse = code (0..31 V),
* fine_a / fine_b = codes (0..63 V). mode_hi = 1 selects 6.0 GHz: f = 1/(2 pi sqrt(C (L-M)));
* 0 selects 4.0 GHz: f = 1/(2 pi sqrt((C+Cc)(L+M))). cfix sets f0: the loop bench fits it to the
* transistor tank's free-running frequency at the placed code.
.subckt vco_bhv a1 b1 a2 b2 coarse fine_a fine_b params: mode_hi=1 lc=1.2n kc=0.35 cfix=0.85p
+ ccs=16f cfs=0.38f cc=0.075p rp=320 gm0=12m vs=0.1
* coils: L = 1.2 nH, k = 0.35; coarse step 16 fF, fine LSB 0.38 fF; Cc 75 fF; Rp 320 ohm (Q 11);
* start-up gain gm0 rp = 3.8; vs sets the swing
L1 a1 b1 {lc}
L2 a2 b2 {lc}
K12 L1 L2 {kc}
Rp1 a1 b1 {rp}
Rp2 a2 b2 {rp}
Cf1 a1 b1 {cfix}
Cf2 a2 b2 {cfix}
* banks: charge-based so a code step keeps the charge law
Bk1 a1 b1 I = ddt(({ccs}*v(coarse) + {cfs}*v(fine_a)) * v(a1,b1))
Bk2 a2 b2 I = ddt(({ccs}*v(coarse) + {cfs}*v(fine_b)) * v(a2,b2))
Cc1 a1 b2 {cc}
Cc2 a2 b1 {cc}
* mode switches as resistors: Sy across a1-b2, a2-b1 (high mode); Sx across a1-a2, b1-b2 (low)
Rsy1 a1 b2 {mode_hi > 0.5 ? 20 : 1e9}
Rsy2 a2 b1 {mode_hi > 0.5 ? 20 : 1e9}
Rsx1 a1 a2 {mode_hi > 0.5 ? 1e9 : 20}
Rsx2 b1 b2 {mode_hi > 0.5 ? 1e9 : 20}
* class-C cores as limited negative conductances, one a tank
Bg1 a1 b1 I = -{gm0*vs}*tanh(v(a1,b1)/{vs})
Bg2 a2 b2 I = -{gm0*vs}*tanh(v(a2,b2)/{vs})
* common mode of the floating tanks
Rcm1 b1 0 1meg
Rcm2 b2 0 1meg
.ends vco_bhv
