* board, package and bench sources shared by the whole-converter decks
* needs .param period fin amp phase ripple_on

* slices need the tighter tolerance, because at the default one regenerated against 70 mV
* of input at ff_hot. KLU takes 45% off the run time, and trtol=30 another 45%. With trtol=30
* the codes of convert at tt equal those of a 10 ps reference step, and the decision margin
* at ss_cold moved by 28 ps.
.option reltol=1e-4 klu trtol=30

* supplies through the package
vddb vddb 0 dc {vdd} sin({vdd} {ripple_on*ripple_vpp/2} {ripple_hz})
rpkgd vddb vddp {rpkg}
lpkgd vddp vdd {lpkg}
vrefb vrefb 0 dc {vref}
rpkgr vrefb vrefp {rpkg}
lpkgr vrefp vref {lpkg}

* clock, high while tracking
vclk clks 0 pulse(0 {vdd} 0 300p 300p {period/2-300p} {period})
rclk clks clk {rsrc}

* static pins
vlo los 0 0
rlo los lo {rsrc}
vhi his 0 {vdd}
rhi his hi {rsrc}

* output loads, one kit buffer a bit on a bench supply
vbuf vbuf 0 {vdd}
xb0 dout0 0 0 vbuf vbuf ob0 sky130_fd_sc_hd__buf_1
xb1 dout1 0 0 vbuf vbuf ob1 sky130_fd_sc_hd__buf_1
xb2 dout2 0 0 vbuf vbuf ob2 sky130_fd_sc_hd__buf_1
xb3 dout3 0 0 vbuf vbuf ob3 sky130_fd_sc_hd__buf_1
xb4 dout4 0 0 vbuf vbuf ob4 sky130_fd_sc_hd__buf_1
xb5 dout5 0 0 vbuf vbuf ob5 sky130_fd_sc_hd__buf_1
