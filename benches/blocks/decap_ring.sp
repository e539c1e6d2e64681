* sar_decap droop and ringing under load steps

* board supplies through the package, ripple off
Vbrd vbrd 0 {vdd}
Rpkgd vbrd vpd {rpkg}
Lpkgd vpd vdd {lpkg}
Vbref vbref 0 {vref}
Rpkgr vbref vpr {rpkg}
Lpkgr vpr vref {lpkg}
xdut vdd vref 0 sar_decap

* unit test currents for the impedance seen from the die
Iacd vdd 0 dc 0 ac 1
Iacr vref 0 dc 0 ac 1

* supply load step of about 2 mA at 5 ns
Vgd gsrc 0 pulse(0 {vdd} 5n 300p 300p 100n 200n)
Rgd gsrc gd {rsrc}
XSD sd gd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRD vdd sd 0 sky130_fd_pr__res_high_po w=2 l=3.5 m=2

* reference charge packet at 30 ns, a 0.9 pF bit half switched from ground
Vgr grsrc 0 pulse(0 {vdd} 30n 300p 300p 100n 200n)
Rgr grsrc gr {rsrc}
Vgc gcsrc 0 pulse({vdd} 0 30n 300p 300p 100n 200n)
Rgc gcsrc gc {rsrc}
XSR vref gr cb 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSC cb gc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB cb 0 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 m=1

.control
save vdd vref
tran 5p 60n

* levels before each step
meas tran vdd0 avg v(vdd) from=3n to=5n
meas tran vdd_end avg v(vdd) from=26n to=28n
meas tran vref0 avg v(vref) from=28n to=30n
meas tran vref_end avg v(vref) from=55n to=60n

* droop, swing and what is left 5 ns after each step
meas tran vdd_min min v(vdd) from=5n to=28n
meas tran vdd_max max v(vdd) from=5n to=28n
let vdd_dev = abs(v(vdd) - vdd_end)
meas tran vdd_late max vdd_dev from=10n to=17.5n
meas tran vref_min min v(vref) from=30n to=55n
meas tran vref_max max v(vref) from=30n to=55n
let vref_dev = abs(v(vref) - vref_end)
meas tran vref_late max vref_dev from=35n to=42.5n

let vdd_droop = (vdd0 - vdd_min)*1e3
let vdd_pp = (vdd_max - vdd_min)*1e3
let vdd_ring = vdd_late*1e3
let vref_droop = (vref0 - vref_min)*1e3
let vref_pp = (vref_max - vref_min)*1e3
let vref_ring = vref_late*1e3
echo "decap_vdd_droop_mv = $&vdd_droop"
echo "decap_vdd_pp_mv = $&vdd_pp"
echo "decap_vdd_ring_5ns_mv = $&vdd_ring"
echo "decap_vref_droop_mv = $&vref_droop"
echo "decap_vref_pp_mv = $&vref_pp"
echo "decap_vref_ring_5ns_mv = $&vref_ring"

* package resonance, between the two points 1 percent below the peak
ac dec 100 10meg 10g
let zd = mag(v(vdd))
let zr = mag(v(vref))
meas ac zd_peak max zd
meas ac zr_peak max zr
let zd_near = 0.99*zd_peak
let zr_near = 0.99*zr_peak
meas ac fd_low when zd=zd_near rise=1
meas ac fd_high when zd=zd_near fall=1
meas ac fr_low when zr=zr_near rise=1
meas ac fr_high when zr=zr_near fall=1
let fd = sqrt(fd_low*fd_high)/1e6
let fr = sqrt(fr_low*fr_high)/1e6
echo "decap_vdd_resonance_mhz = $&fd"
echo "decap_vdd_zpeak_ohm = $&zd_peak"
echo "decap_vref_resonance_mhz = $&fr"
echo "decap_vref_zpeak_ohm = $&zr_peak"
.endc
.end
