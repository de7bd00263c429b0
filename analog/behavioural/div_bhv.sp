* div_bhv -- behavioural divider chain
* Tank 1 differential voltage to a logic clock, divided by ndiv (24 at 6.0 GHz, 16 at 4.0 GHz:
* CML /2 then TSPC /12 or /8).
* Output div_clk as a 0/vdd voltage; delays set (XSPICE defaults are 1 ns, kit notes).
.subckt div_bhv a1 b1 div_clk params: ndiv=24 tdiv=60p vdd=1.2
Bd dsense 0 V = v(a1,b1)
Aadc [dsense] [dvco] adcb
.model adcb adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
Adiv dvco ddiv fdiv
.model fdiv d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay={tdiv} fall_delay={tdiv})
Adac [ddiv] [div_clk] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends div_bhv
