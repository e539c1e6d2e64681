* sar_outreg setup and clock to q behind sar_clkgen

.param shift=0
.param tedge=25.65n

Vbrd vbrd 0 {vdd}
Rpkgd vbrd vpd {rpkg}
Lpkgd vpd vdd {lpkg}
Vbref vbref 0 {vref}
Rpkgr vbref vpr {rpkg}
Lpkgr vpr vref {lpkg}
xdecap vdd vref 0 sar_decap

Vclk clksrc 0 pulse(0 {vdd} 0.5n 300p 300p 12.2n 25n)
Rclk clksrc clk {rsrc}
xclk clk trk conv ckreg vdd 0 sar_clkgen
Cltrk trk 0 40f
Clconv conv 0 40f

* bits rise 100 ps apart around the register edge, the whole set moved by shift
Vb1 b1s 0 pulse(0 {vdd} {tedge-400p+shift} 100p 100p 10n 100n)
Vb2 b2s 0 pulse(0 {vdd} {tedge-300p+shift} 100p 100p 10n 100n)
Vb3 b3s 0 pulse(0 {vdd} {tedge-200p+shift} 100p 100p 10n 100n)
Vb4 b4s 0 pulse(0 {vdd} {tedge-100p+shift} 100p 100p 10n 100n)
Vb5 b5s 0 pulse(0 {vdd} {tedge+shift} 100p 100p 10n 100n)
Vb6 b6s 0 pulse(0 {vdd} {tedge+100p+shift} 100p 100p 10n 100n)
Rb1 b1s b1 {rsrc}
Rb2 b2s b2 {rsrc}
Rb3 b3s b3 {rsrc}
Rb4 b4s b4 {rsrc}
Rb5 b5s b5 {rsrc}
Rb6 b6s b6 {rsrc}

* o1 is dout5, the msb, captured from b1
xreg b6 b5 b4 b3 b2 b1 ckreg o1 o2 o3 o4 o5 o6 vdd 0 sar_outreg
xq5 o1 0 0 vdd vdd q5 sky130_fd_sc_hd__buf_1
xq4 o2 0 0 vdd vdd q4 sky130_fd_sc_hd__buf_1
xq3 o3 0 0 vdd vdd q3 sky130_fd_sc_hd__buf_1
xq2 o4 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_1
xq1 o5 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_1
xq0 o6 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_1

.control
save clk ckreg b1 b2 b3 b4 b5 b6 o1 o2 o3 o4 o5 o6 vbrd
let setup_ps = 1e6
let fail_ps = -1e6
let clk_to_q_ps = 0
let ckreg_ps = 0
foreach step 0 20e-12 40e-12 60e-12 80e-12
  alterparam shift = $step
  reset
  tran 5p 28n
  let vh = 0.5*v(vbrd)[0]
  meas tran t_clk when v(clk)=$&vh rise=1 td=20n
  meas tran t_ck when v(ckreg)=$&vh rise=1 td=20n
  let ckreg_ps = (t_ck - t_clk)*1e12

  foreach k 1 2 3 4 5 6
    meas tran t_bit when v(b$k)=$&vh rise=1 td=20n
    meas tran v_out find v(o$k) at=27.5n
    let margin = (t_ck - t_bit)*1e12
    if v_out > vh
      if margin < setup_ps
        let setup_ps = margin
      end
      meas tran t_q when v(o$k)=$&vh rise=1 td=20n
      let clk_to_q_ps = max(clk_to_q_ps, (t_q - t_ck)*1e12)
    else
      if margin > fail_ps
        let fail_ps = margin
      end
    end
  end
end

* the setup lies between the last failing and the first passing margin
echo "register_setup_pass_ps = $&setup_ps"
echo "register_setup_fail_ps = $&fail_ps"
echo "register_clk_to_q_ps = $&clk_to_q_ps"
echo "register_ckreg_after_clk_ps = $&ckreg_ps"
.endc
.end
