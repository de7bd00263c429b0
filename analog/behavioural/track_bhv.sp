* track_bhv -- behavioural tracking filter
* The split fine code (0..126 half LSBs) integrates the decisions, -rate when late (the VCO must
* speed up: a lower code is less capacitance) and +rate when early. A continuous stand-in for the
* RTL accumulator (rtl/ditmo_track.sv), without its dead zone; rate is in half-LSB steps a second.
* Outputs fine_a, fine_b as code voltages.
.subckt track_bhv bb_late fine_a fine_b params: s0=63 rate=1e5 vdd=1.2
Ci s 0 1 IC={s0}
Bi 0 s I = {rate} * (v(bb_late) > {vdd/2} ? -1 : 1)
Ea fine_a 0 s 0 0.5
Eb fine_b 0 s 0 0.5
.ends track_bhv
