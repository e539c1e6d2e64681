* sar_clkgen edge order at one corner

* board supplies through the package
Vbrd vbrd 0 {vdd}
Rpkgd vbrd vpd {rpkg}
Lpkgd vpd vdd {lpkg}
Vbref vbref 0 {vref}
Rpkgr vbref vpr {rpkg}
Lpkgr vpr vref {lpkg}
xdecap vdd vref 0 sar_decap

* bench clock, high while tracking
Vclk clksrc 0 pulse(0 {vdd} 0.5n 300p 300p 12.2n 25n)
Rclk clksrc clk {rsrc}

xdut clk trk conv ckreg vdd 0 sar_clkgen

* sampler control and slice inputs, about 40 fF of gate each
XLTN trkb trk 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTP trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLCN convb conv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLCP convb conv vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* the output register on ckreg, each dout into a kit buffer
xreg 0 vdd 0 vdd 0 vdd ckreg d5 d4 d3 d2 d1 d0 vdd 0 sar_outreg
xb5 d5 0 0 vdd vdd q5 sky130_fd_sc_hd__buf_1
xb4 d4 0 0 vdd vdd q4 sky130_fd_sc_hd__buf_1
xb3 d3 0 0 vdd vdd q3 sky130_fd_sc_hd__buf_1
xb2 d2 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_1
xb1 d1 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_1
xb0 d0 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_1

.control
save clk trk conv ckreg vbrd i(Vbrd)
tran 5p 56n
let vh = 0.5*v(vbrd)[0]
let v10 = 0.1*v(vbrd)[0]
let v90 = 0.9*v(vbrd)[0]

* second conversion, after the first has settled
meas tran t_clk_fall when v(clk)=$&vh fall=1 td=35n
meas tran t_trk_fall when v(trk)=$&vh fall=1 td=35n
meas tran t_conv_rise when v(conv)=$&vh rise=1 td=35n
meas tran t_clk_rise when v(clk)=$&vh rise=1 td=48n
meas tran t_ckreg_rise when v(ckreg)=$&vh rise=1 td=48n
meas tran t_conv_fall when v(conv)=$&vh fall=1 td=48n
meas tran t_trk_rise when v(trk)=$&vh rise=1 td=48n

* edges, 10 to 90 percent
meas tran t_conv_r trig v(conv) val=$&v10 rise=1 td=35n targ v(conv) val=$&v90 rise=1 td=35n
meas tran t_conv_f trig v(conv) val=$&v90 fall=1 td=48n targ v(conv) val=$&v10 fall=1 td=48n
meas tran t_ckreg_r trig v(ckreg) val=$&v10 rise=1 td=48n targ v(ckreg) val=$&v90 rise=1 td=48n
meas tran t_trk_f trig v(trk) val=$&v90 fall=1 td=35n targ v(trk) val=$&v10 fall=1 td=35n

* mean power over one clock period, register and buffers included
meas tran i_board avg i(Vbrd) from=30.5n to=55.5n

* a missing edge leaves its measure undefined, which stops the run here
let trk_fall = (t_trk_fall - t_clk_fall)*1e12
let conv_after_trk = (t_conv_rise - t_trk_fall)*1e12
let conv_rise = (t_conv_rise - t_clk_fall)*1e12
let ckreg_rise = (t_ckreg_rise - t_clk_rise)*1e12
let conv_after_ckreg = (t_conv_fall - t_ckreg_rise)*1e12
let trk_after_conv = (t_trk_rise - t_conv_fall)*1e12
let conv_fall = (t_conv_fall - t_clk_rise)*1e12
let conv_edge = max(t_conv_r, t_conv_f)*1e12
let ckreg_edge = t_ckreg_r*1e12
let trk_edge = t_trk_f*1e12
let power = -i_board*v(vbrd)[0]*1e6
echo "clkgen_trk_fall_ps = $&trk_fall"
echo "clkgen_conv_after_trk_ps = $&conv_after_trk"
echo "clkgen_conv_rise_ps = $&conv_rise"
echo "clkgen_ckreg_rise_ps = $&ckreg_rise"
echo "clkgen_conv_after_ckreg_ps = $&conv_after_ckreg"
echo "clkgen_trk_after_conv_ps = $&trk_after_conv"
echo "clkgen_conv_fall_ps = $&conv_fall"
echo "clkgen_conv_edge_ps = $&conv_edge"
echo "clkgen_ckreg_edge_ps = $&ckreg_edge"
echo "clkgen_trk_edge_ps = $&trk_edge"
echo "clkgen_bench_power_uw = $&power"
if conv_after_trk < 250 or conv_after_ckreg < 150 or trk_after_conv < 0
  echo "clkgen_order_ok = 0"
else
  echo "clkgen_order_ok = 1"
end
.endc
.end
