* sample_track: tracking error at 19.375 MHz with the cdac load, trk input capacitance, switch turn-off delay and its margin to conv

.param tper=25n
.param ttrk=12.5n
.param tedge=300p
.param fin=19.375e6
.param amp={0.8*10**(-1/20)/2}

* board supplies through the package
vvdd vddb 0 {vdd}
rvdd vddb vddr {rpkg}
lvdd vddr vdd {lpkg}
vvref vrefb 0 {vref}
rvref vrefb vrefr {rpkg}
lvref vrefr vref {lpkg}
xdecr vref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4
xdecd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4

* -1 dBFS differential sine, 31 cycles in 64 samples
vinp inpb 0 sin({vcm} {amp} {fin} 0 0 20)
vinn innb 0 sin({vcm} {-amp} {fin} 0 0 20)
rinp inpb vinp {rsrc}
rinn innb vinn {rsrc}

* clock through the clock generator, trk falls at 25 ns and every period after
vclk clkb 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {ttrk-tedge} {tper})
rclk clkb clk {rsrc}
xclk clk trk conv ckreg vdd 0 sar_clkgen
cconv conv 0 40f
cckreg ckreg 0 15f
vitrk trk trks 0

* cdac with every bit held in reset, and the test-mode short off
vlow low 0 0
vcal calb 0 0
rcal calb cal {rsrc}
xsample vinp vinn vtp vtn trks vdd 0 sar_sample
xcdac vtp vtn low low low low low low low low low low cal vref vdd 0 sar_cdac
xshort vtp vtn cal vdd 0 sar_short

* six comparator inputs a side
xcp1 0 vtp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 0 vtp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp3 0 vtp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp4 0 vtp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp5 0 vtp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp6 0 vtp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn1 0 vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2 0 vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn3 0 vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn4 0 vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn5 0 vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn6 0 vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* corner values for the measures
vpvdd pvdd 0 {vdd}
vpfin pfin 0 {fin}

.control
save vtp vtn inpb innb trk conv vitrk#branch xsample.gp xsample.gn vinp vinn pvdd pfin
tran 0.1n 1662n
let vddv = v(pvdd)[0]
let half = vddv/2
let w = 2*pi*v(pfin)[0]
let vd = v(vtp)-v(vtn)
let vc = (v(vtp)+v(vtn))/2
let emf = v(inpb)-v(innb)

* The switch counts as off once its gate falls to one threshold above its input. The
* thresholds are estimates for nfet_01v8 at zero body bias, picked by the corner's supply.
let vthsw = 0.45
if vddv < 1.7
  let vthsw = 0.62
end
if vddv > 1.9
  let vthsw = 0.36
end
let ovp = v(xsample.gp)-v(vinp)-vthsw

* 64 samples after two warm-up conversions
let nsamp = 64
let held = vector(64)
let source = vector(64)
let tsamp = vector(64)
let cmhold = vector(64)
let cmtrack = vector(64)
let toff = vector(64)
let tconv = vector(64)
let missing = 0
let k = 0
while k < nsamp
  let kk = k + 3
  let texp = 25n*kk
  let tlo = texp - 1n
  let thi = texp + 1.5n
  meas tran tf when v(trk)=$&half fall=1 from=$&tlo to=$&thi
  if abs(tf - texp) > 1n
    let missing = missing + 1
  end
  let tend = tf + 1.5n
  meas tran tof when ovp=0 fall=1 from=$&tf to=$&tend
  if (tof < tf) or (tof > tend)
    let missing = missing + 1
  end
  let th = tf + 6n
  let tb = tf - 0.3n
  meas tran hd find vd at=$&th
  meas tran ed find emf at=$&tf
  meas tran ch find vc at=$&th
  meas tran ct find vc at=$&tb
  let held[k] = hd
  let source[k] = ed
  let tsamp[k] = tf
  let cmhold[k] = ch
  let cmtrack[k] = ct
  let toff[k] = tof - tf
  meas tran tcv when v(conv)=$&half rise=1 from=$&tf to=$&tend
  if (tcv < tf) or (tcv > tend)
    let missing = missing + 1
  end
  let tconv[k] = tcv - tof
  let k = k + 1
end

* error against the source at the trk edge
let err = held - source
let amp = sqrt(2*mean(source*source) - 2*mean(source)*mean(source))
let err_dbc = 10*log10(mean(err*err)/(amp*amp/2))

* gain, lag and what a fitted sine leaves
let cs = cos(w*tsamp)
let sn = sin(w*tsamp)
let ah = 2*mean(held*cs)
let bh = 2*mean(held*sn)
let ae = 2*mean(source*cs)
let be = 2*mean(source*sn)
let fit = mean(held) + ah*cs + bh*sn
let resid = held - fit
let rh = sqrt(ah*ah + bh*bh)
let re = sqrt(ae*ae + be*be)
let gain = rh/re
let lag_ps = 1e12*atan((ae*bh - be*ah)/(ae*ah + be*bh))/w
let dist_dbc = 10*log10(mean(resid*resid)/(rh*rh/2))

* charge injection on the common mode
let cm_held = mean(cmhold)
let cm_step_mv = 1e3*mean(cmhold - cmtrack)

* switch stress over the whole run
let vgd_max = max(vecmax(abs(v(xsample.gp)-v(vtp))), vecmax(abs(v(xsample.gn)-v(vtn))))
let vgs_max = max(vecmax(abs(v(xsample.gp)-v(vinp))), vecmax(abs(v(xsample.gn)-v(vinn))))

* trk input charge over the falling edge of the first measured sample
let tq0 = tsamp[0] - 1n
let tq1 = tsamp[0] + 2n
meas tran qtrk integ i(vitrk) from=$&tq0 to=$&tq1
let ctrk_ff = 1e15*abs(qtrk)/vddv

let toff_ps = 1e12*mean(toff)
let toff_max_ps = 1e12*vecmax(toff)
let toff_min_ps = 1e12*vecmin(toff)
let conv_margin_ps = 1e12*vecmin(tconv)

echo "missing_edges = $&missing"
echo "tracking_error_dbc = $&err_dbc"
echo "tracking_distortion_dbc = $&dist_dbc"
echo "tracking_gain = $&gain"
echo "tracking_lag_ps = $&lag_ps"
echo "held_cm_v = $&cm_held"
echo "cm_step_mv = $&cm_step_mv"
echo "trk_cin_ff = $&ctrk_ff"
echo "switch_off_ps = $&toff_ps"
echo "switch_off_max_ps = $&toff_max_ps"
echo "switch_off_min_ps = $&toff_min_ps"
echo "conv_after_off_min_ps = $&conv_margin_ps"
echo "switch_vgd_max_v = $&vgd_max"
echo "switch_vgs_max_v = $&vgs_max"
.endc
.end
