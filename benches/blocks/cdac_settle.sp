* cdac_settle: bit 1 and bit 2 settling, top-plate capacitance in hold and cdac power at 40 MS/s

.param tcnv=12.5n
.param tper=25n
.param tedge=300p
.param cu={sw_cap_mim_ca*(5.2+sw_cap_mim_dw*1e6)**2}

* board supplies through the package
vvdd vddb 0 {vdd}
rvdd vddb vddr {rpkg}
lvdd vddr vdd {lpkg}
vvref vrefb 0 {vref}
rvref vrefb vrefr {rpkg}
lvref vrefr vref {lpkg}
xdecr vref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4
xdecd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4

* current sense on the cdac pins
vidd vdd vddc 0
viref vref vrefc 0

* input, 0.3 V differential around vcm
vinp inpb 0 {vcm+0.15}
vinn innb 0 {vcm-0.15}
rinp inpb vinp {rsrc}
rinn innb vinn {rsrc}

* track clock through a clock-generator inverter
vtrk trkb 0 pulse(0 {vdd} {tcnv} {tedge} {tedge} {tcnv-tedge} {tper})
rtrk trkb trki {rsrc}
xtrkn trk trki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrkp trk trki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decisions: swp1 at 0.8 ns into the conversion, then swn2, swp3, swn4, swp5, all reset with the next track
.param t1={tcnv+0.8n}
.param t2={tcnv+2.5n}
.param t3={tcnv+3.7n}
.param t4={tcnv+4.7n}
.param t5={tcnv+5.7n}
vd1 d1 0 pulse({vdd} 0 {t1} {tedge} {tedge} {tper-t1-tedge} {tper})
vd2 d2 0 pulse({vdd} 0 {t2} {tedge} {tedge} {tper-t2-tedge} {tper})
vd3 d3 0 pulse({vdd} 0 {t3} {tedge} {tedge} {tper-t3-tedge} {tper})
vd4 d4 0 pulse({vdd} 0 {t4} {tedge} {tedge} {tper-t4-tedge} {tper})
vd5 d5 0 pulse({vdd} 0 {t5} {tedge} {tedge} {tper-t5-tedge} {tper})
rd1 d1 d1i {rsrc}
rd2 d2 d2i {rsrc}
rd3 d3 d3i {rsrc}
rd4 d4 d4i {rsrc}
rd5 d5 d5i {rsrc}

* slice output inverters
xo1n swp1 d1i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1p swp1 d1i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n swn2 d2i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p swn2 d2i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3n swp3 d3i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3p swp3 d3i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo4n swn4 d4i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4p swn4 d4i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo5n swp5 d5i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo5p swp5 d5i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the other slice outputs stay low
vlow low 0 0

* cal low through the pin source
vcal calb 0 0
rcal calb cal {rsrc}

xsample vinp vinn vtp vtn trk vdd 0 sar_sample
xcdac vtp vtn swp5 low swp3 low swp1 low swn4 low swn2 low cal vrefc vddc 0 sar_cdac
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
vpcu pcu 0 {cu}
vpvdd pvdd 0 {vdd}

.control
save vtp vtn swp1 swn2 xcdac.bn1a vidd#branch viref#branch pcu pvdd vref
tran 5p 50n
let cu = v(pcu)[0]
let vddv = v(pvdd)[0]
let half = vddv/2
let vd = v(vtp)-v(vtn)

* decision edges of the second conversion
meas tran tsw1 when v(swp1)=$&half rise=2
meas tran tsw2 when v(swn2)=$&half rise=2

* bit 1 settling against the level just before bit 2
meas tran vd1 find vd at=39.9n
let e1 = abs(vd - vd1)
meas tran ts1 when e1=6m fall=last from=37.5n to=39.9n
let settle1_ns = (ts1 - tsw1)*1e9

* bit 2 settling against the level just before bit 3
meas tran vd2 find vd at=41.1n
let e2 = abs(vd - vd2)
meas tran ts2 when e2=6m fall=last from=40.0n to=41.1n
let settle2_ns = (ts2 - tsw2)*1e9

* top-plate capacitance from the bit 1 step
meas tran vb0 find v(xcdac.bn1a) at=38.2n
meas tran vb1 find v(xcdac.bn1a) at=39.9n
meas tran vt0 find v(vtn) at=38.2n
meas tran vt1 find v(vtn) at=39.9n
let gain = 2*(vt1-vt0)/(vb1-vb0)
let cp_cu = 64/gain - 62
let cp_ff = cu*cp_cu*1e15

* top-plate range over the conversion
meas tran vtpmax max v(vtp) from=37.5n to=50n
meas tran vtpmin min v(vtp) from=37.5n to=50n
meas tran vtnmax max v(vtn) from=37.5n to=50n
meas tran vtnmin min v(vtn) from=37.5n to=50n

* power over one period
meas tran iref avg i(viref) from=25n to=50n
meas tran idd avg i(vidd) from=25n to=50n
let pref_uw = iref*v(vref)[0]*1e6
let pdrv_uw = idd*vddv*1e6
let cu_ff = cu*1e15

echo "cu_ff = $&cu_ff"
echo "cp_ff = $&cp_ff"
echo "cp_cu = $&cp_cu"
echo "gain = $&gain"
echo "settle1_ns = $&settle1_ns"
echo "settle2_ns = $&settle2_ns"
echo "vtp_max = $&vtpmax"
echo "vtp_min = $&vtpmin"
echo "vtn_max = $&vtnmax"
echo "vtn_min = $&vtnmin"
echo "vref_uw = $&pref_uw"
echo "vdd_uw = $&pdrv_uw"
.endc
.end
