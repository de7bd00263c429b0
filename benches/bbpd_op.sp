* bench: bbpd operating point -- eight static input states, both modes, without rshunt
* Every pair of ref_clk and div_clk levels in each mode (instance xs<ref><div><mode>), codes coarse
* 16, fine 32. The operating point is found by ngspice without rshunt or .ic (op_ok), and the
* nodes that a standing clock leaves behind off gates are read there:
*   cx_hi_max_mv   the mode-gated capacitor nodes (cxl, cxm, cxe) in the high mode, highest (bar: near 0)
*   cx_lo_dev_mv   the same nodes in the low mode, largest distance from their branch node (gate on)
*   out_dev_mv     bb_late, win_early, win_late, largest distance from the nearest rail
.include header.spice
.include cells.spice
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
* codes: coarse 16 (dtc_c4 high), fine 32 (dtc_f5 high)
XS000 lo lo hi lo lo lo lo hi lo lo lo lo lo lo bbl000 wne000 wnl000 vdd 0 bbpd
XS001 lo lo hi lo lo lo lo hi lo lo lo lo lo hi bbl001 wne001 wnl001 vdd 0 bbpd
XS010 lo hi hi lo lo lo lo hi lo lo lo lo lo lo bbl010 wne010 wnl010 vdd 0 bbpd
XS011 lo hi hi lo lo lo lo hi lo lo lo lo lo hi bbl011 wne011 wnl011 vdd 0 bbpd
XS100 hi lo hi lo lo lo lo hi lo lo lo lo lo lo bbl100 wne100 wnl100 vdd 0 bbpd
XS101 hi lo hi lo lo lo lo hi lo lo lo lo lo hi bbl101 wne101 wnl101 vdd 0 bbpd
XS110 hi hi hi lo lo lo lo hi lo lo lo lo lo lo bbl110 wne110 wnl110 vdd 0 bbpd
XS111 hi hi hi lo lo lo lo hi lo lo lo lo lo hi bbl111 wne111 wnl111 vdd 0 bbpd
.control
op
let cxhi = 0
let cxlo = 0
let outd = 0
let a = abs(v(xs000.cxl) - v(xs000.cl))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs000.cxm) - v(xs000.cm))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs000.cxe) - v(xs000.ce))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = vddc/2 - abs(v(bbl000) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne000) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl000) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs000.cxl)
let k2 = v(xs000.cxm)
let k3 = v(xs000.cxe)
let o1 = v(bbl000)
let o2 = v(wne000)
let o3 = v(wnl000)
echo "# xs000: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let a = v(xs001.cxl)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs001.cxm)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs001.cxe)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = vddc/2 - abs(v(bbl001) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne001) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl001) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs001.cxl)
let k2 = v(xs001.cxm)
let k3 = v(xs001.cxe)
let o1 = v(bbl001)
let o2 = v(wne001)
let o3 = v(wnl001)
echo "# xs001: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let a = abs(v(xs010.cxl) - v(xs010.cl))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs010.cxm) - v(xs010.cm))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs010.cxe) - v(xs010.ce))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = vddc/2 - abs(v(bbl010) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne010) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl010) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs010.cxl)
let k2 = v(xs010.cxm)
let k3 = v(xs010.cxe)
let o1 = v(bbl010)
let o2 = v(wne010)
let o3 = v(wnl010)
echo "# xs010: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let a = v(xs011.cxl)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs011.cxm)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs011.cxe)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = vddc/2 - abs(v(bbl011) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne011) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl011) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs011.cxl)
let k2 = v(xs011.cxm)
let k3 = v(xs011.cxe)
let o1 = v(bbl011)
let o2 = v(wne011)
let o3 = v(wnl011)
echo "# xs011: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let a = abs(v(xs100.cxl) - v(xs100.cl))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs100.cxm) - v(xs100.cm))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs100.cxe) - v(xs100.ce))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = vddc/2 - abs(v(bbl100) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne100) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl100) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs100.cxl)
let k2 = v(xs100.cxm)
let k3 = v(xs100.cxe)
let o1 = v(bbl100)
let o2 = v(wne100)
let o3 = v(wnl100)
echo "# xs100: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let a = v(xs101.cxl)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs101.cxm)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs101.cxe)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = vddc/2 - abs(v(bbl101) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne101) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl101) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs101.cxl)
let k2 = v(xs101.cxm)
let k3 = v(xs101.cxe)
let o1 = v(bbl101)
let o2 = v(wne101)
let o3 = v(wnl101)
echo "# xs101: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let a = abs(v(xs110.cxl) - v(xs110.cl))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs110.cxm) - v(xs110.cm))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = abs(v(xs110.cxe) - v(xs110.ce))
let cxlo = (cxlo + a + abs(cxlo - a))/2
let a = vddc/2 - abs(v(bbl110) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne110) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl110) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs110.cxl)
let k2 = v(xs110.cxm)
let k3 = v(xs110.cxe)
let o1 = v(bbl110)
let o2 = v(wne110)
let o3 = v(wnl110)
echo "# xs110: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let a = v(xs111.cxl)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs111.cxm)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = v(xs111.cxe)
let cxhi = (cxhi + a + abs(cxhi - a))/2
let a = vddc/2 - abs(v(bbl111) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wne111) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let a = vddc/2 - abs(v(wnl111) - vddc/2)
let outd = (outd + a + abs(outd - a))/2
let k1 = v(xs111.cxl)
let k2 = v(xs111.cxm)
let k3 = v(xs111.cxe)
let o1 = v(bbl111)
let o2 = v(wne111)
let o3 = v(wnl111)
echo "# xs111: cxl cxm cxe $&k1 $&k2 $&k3 V; bb_late win_early win_late $&o1 $&o2 $&o3 V"
let cx_hi_max_mv = cxhi*1e3
let cx_lo_dev_mv = cxlo*1e3
let out_dev_mv = outd*1e3
* 1 only when the operating point exists (else v(vdd) is not there and the line fails)
let op_ok = v(vdd)/vddc
echo "op_ok = $&op_ok"
echo "cx_hi_max_mv = $&cx_hi_max_mv"
echo "cx_lo_dev_mv = $&cx_lo_dev_mv"
echo "out_dev_mv = $&out_dev_mv"
quit
.endc
.end
