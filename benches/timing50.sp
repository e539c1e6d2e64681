timing50: whole converter at 50 MS/s, dc inputs at the code centres 0, 15, 16, 31, 32, 47, 48, 63
.include cells/sar_core.sp
.include benches/board.inc
.include benches/dut.inc
.include benches/timing_inputs.inc

.param period=20n ripple_on=0

.control
save v(clk) v(xc.trk) v(vsp) v(vsn) v(xc.swp6) v(xc.swn6) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
tran 20p 210n 0 50p
let clk = v(clk)
let trk = v(xc.trk)
let vsp = v(vsp)
let vsn = v(vsn)
let swp6 = v(xc.swp6)
let swn6 = v(xc.swn6)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
set wr_singlescale
set wr_vecnames
wrdata timing.dat clk trk vsp vsn swp6 swn6 dout0 dout1 dout2 dout3 dout4 dout5
.endc
.end
