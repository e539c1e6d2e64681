ripple: whole converter, 4 + 64 conversions of a 4.375 MHz sine at -1 dBFS, supply ripple on
.include cells/sar_core.sp
.include benches/board.inc
.include benches/dut.inc

* phase 211.9 deg is the quiet phase of an ideal 6-bit quantizer (10 deg), less four settling
* conversions (157.5 deg) and the 0.4 ns from the source's time origin to the sampling instant (0.6 deg)
.param period=25n fin=4.375meg amp={0.8*0.891251} phase=211.9 ripple_on=1

* differential sine around vcm through the source resistance
vsp vsp 0 dc {vcm} sin({vcm} {amp/2} {fin} {period/2} 0 {phase})
vsn vsn 0 dc {vcm} sin({vcm} {-amp/2} {fin} {period/2} 0 {phase})
rsp vsp inp {rsrc}
rsn vsn inn {rsrc}

.control
save v(clk) v(xc.trk) v(vsp) v(vsn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
tran 20p 1751n 0 50p
let trk = v(xc.trk)
let clk = v(clk)
let vsp = v(vsp)
let vsn = v(vsn)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat clk trk vsp vsn dout0 dout1 dout2 dout3 dout4 dout5
.endc
.end
