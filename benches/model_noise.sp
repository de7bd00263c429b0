* bench: noise currents into the tanks at bias points of the VCO's cycle (.noise)
* The circuit of benches/model_isf.sp with the four tank nodes held by voltage sources and the
* six slow core nodes (gates, tail nodes) held at DC through 1 kH, free at the noise frequencies.
* At each bias point (node levels of one free-running cycle, written by benches/model_bench.py)
* .noise gives the density of i(a1) - i(b1) + i(b2) - i(a2), the current that the rest of the
* circuit drives into the tank nodes in the high mode's pattern: at the VCO's frequency (white) and
* from 10 kHz to 100 MHz (flicker), each device's share written to an ASCII raw file.
.include header.spice
.include cells.spice
.include benches/levels/vco.sp
.param PARAMS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vmode mode_hi 0 {mode*vdd}
Ven inj_en 0 0
Vsrc ref_in 0 0
VCODES
Xbias hi vbn vbp icml vdd vss bias_beta
Xvco a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 hi sat_ok vdd vss vco
Xinj ref_in a1 b1 a2 b2 inj_en vss mode_hi ref_clk vdd vss ref_buf_inj
Cref ref_clk vss 30f
Cla1 a1 vss 22f
Clb1 b1 vss 22f
Cla2 a2 vss 22f
Clb2 b2 vss 22f
* tank nodes held; the currents into the holding sources, as voltages (noiseless), summed by
* the pattern: v(ipat) = i(a1) + i(b2), v(ianti) = i(b1) + i(a2)
Vha1 a1 0 0
Vhb1 b1 0 0
Vha2 a2 0 0
Vhb2 b2 0 0
Hia1 ipat ipat2 Vha1 1
Hib2 ipat2 0 Vhb2 1
Hib1 ianti ianti2 Vhb1 1
Hia2 ianti2 0 Vha2 1
* slow nodes: held at DC, free at the noise frequencies
Vhgp1 hgp1 0 0
Lhgp1 hgp1 xvco.xcore.gp1 1k
Vhgn1 hgn1 0 0
Lhgn1 hgn1 xvco.xcore.gn1 1k
Vhsn1 hsn1 0 0
Lhsn1 hsn1 xvco.xcore.sn1 1k
Vhgp2 hgp2 0 0
Lhgp2 hgp2 xvco.xcore.gp2 1k
Vhgn2 hgn2 0 0
Lhgn2 hgn2 xvco.xcore.gn2 1k
Vhsn2 hsn2 0 0
Lhsn2 hsn2 xvco.xcore.sn2 1k
* the analysis' input source (its input-referred figures are not used)
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
.control
set filetype=ascii
POINTS
quit
.endc
.end
