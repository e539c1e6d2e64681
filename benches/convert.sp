convert: whole converter, 2 + 64 conversions of a 2.53125 MHz sine at -1 dBFS
.include cells/sar_core.sp
.include benches/board.inc
.include benches/dut.inc

* 2.53125 MHz is 81/1280 of the clock, so the 64 conversions sample 64 different phases and
* every code edge near the peaks is met at some distance
.param period=25n fin=2.53125meg amp={0.8*0.891251} phase=0 ripple_on=0

* differential sine around vcm through the source resistance
vsp vsp 0 dc {vcm} sin({vcm} {amp/2} {fin} {period/2} 0 {phase})
vsn vsn 0 dc {vcm} sin({vcm} {-amp/2} {fin} {period/2} 0 {phase})
rsp vsp inp {rsrc}
rsn vsn inn {rsrc}

.control
save v(clk) v(xc.trk) v(vsp) v(vsn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
tran 20p 1676n 0 50p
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
wrdata convert.dat clk trk vsp vsn dout0 dout1 dout2 dout3 dout4 dout5
.endc
.end
