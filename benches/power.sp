power: whole converter, 2 + 16 conversions at 19.4 MHz and -1 dBFS
.include cells/sar_core.sp
.include benches/board.inc
.include benches/dut.inc

.param period=25n fin=19.375meg amp={0.8*0.891251} phase=0 ripple_on=0

* differential sine around vcm through the source resistance
vsp vsp 0 dc {vcm} sin({vcm} {amp/2} {fin} {period/2} 0 {phase})
vsn vsn 0 dc {vcm} sin({vcm} {-amp/2} {fin} {period/2} 0 {phase})
rsp vsp inp {rsrc}
rsn vsn inn {rsrc}

.control
save v(clk) v(vddb) v(vrefb) i(vddb) i(vrefb)
tran 20p 451n 0 50p
let clk = v(clk)
let vddb = v(vddb)
let vrefb = v(vrefb)
let iddb = i(vddb)
let irefb = i(vrefb)
set wr_singlescale
set wr_vecnames
wrdata power.dat clk vddb vrefb iddb irefb
.endc
.end
