* cdac_cal: top-plate movement in test mode, CAL high, inputs at vcm, decisions fired as in a conversion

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

* both inputs at vcm
vinp inpb 0 {vcm}
vinn innb 0 {vcm}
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

* cal high through the pin source
vcal calb 0 {vdd}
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
save vtp vtn
tran 5p 50n
let vd = v(vtp)-v(vtn)
let cm = (v(vtp)+v(vtn))/2

* just before each decision of the second conversion and at its end
meas tran vd0 find vd at=38.2n
meas tran vd1 find vd at=39.9n
meas tran vd2 find vd at=41.1n
meas tran vd3 find vd at=42.1n
meas tran vd4 find vd at=43.1n
meas tran vd5 find vd at=49.9n
meas tran cm0 find cm at=38.2n
meas tran cm1 find cm at=39.9n
meas tran cm5 find cm at=49.9n
let vd0_mv = vd0*1e3
let vd1_mv = vd1*1e3
let vd2_mv = vd2*1e3
let vd3_mv = vd3*1e3
let vd4_mv = vd4*1e3
let vd5_mv = vd5*1e3

echo "vd_sampled_mv = $&vd0_mv"
echo "vd_bit1_mv = $&vd1_mv"
echo "vd_bit2_mv = $&vd2_mv"
echo "vd_bit3_mv = $&vd3_mv"
echo "vd_bit4_mv = $&vd4_mv"
echo "vd_bit5_mv = $&vd5_mv"
echo "cm_sampled_v = $&cm0"
echo "cm_bit1_v = $&cm1"
echo "cm_end_v = $&cm5"
.endc
.end
