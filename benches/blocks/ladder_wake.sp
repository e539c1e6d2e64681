* ladder and its reference loop waking from VDD at 0 V

* supplies through the package, VDD ramped in 10 us
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
rpkgd vddb vddp {rpkg}
lpkgd vddp vdd {lpkg}
vrefb vrefb 0 {vref}
rpkgr vrefb vrefp {rpkg}
lpkgr vrefp vref {lpkg}
xcdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdr vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xlad lada14 lada13 lada12 lada11 lada10 lada9 lada8 lada7 lada6 lada5 lada4 lada3 lada2 lada1 lada0
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top sense 0 sar_ladder
xref vref sense top vdd 0 sar_ladref

* six slices in reset as the load, tap-switch wells on the string top
* trim pins high ride on the ramping VDD, as pins driven from the core's own supply would
vlo lo 0 0
rhi vdd hi {rsrc}
vcma cmas 0 {vcm}
vcmb cmbs 0 {vcm+vref/4}
rcma cmas cma {rsrc}
rcmb cmbs cmb {rsrc}
* trim code sign 0, coarse 3, fine 5
xs1 cma cma lo lo rdy1 swp1 swn1 bit1 lo lo hi hi hi lo hi
+ lada14 lada13 lada12 lada11 lada10 lada9 lada8 lada7 lada6 lada5 lada4 lada3 lada2 lada1 lada0 top vdd 0 sar_slice
xs2 cmb cmb lo lo rdy2 swp2 swn2 bit2 lo lo hi hi hi lo hi
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top vdd 0 sar_slice
xs3 cmb cmb lo lo rdy3 swp3 swn3 bit3 lo lo hi hi hi lo hi
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top vdd 0 sar_slice
xs4 cmb cmb lo lo rdy4 swp4 swn4 bit4 lo lo hi hi hi lo hi
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top vdd 0 sar_slice
xs5 cmb cmb lo lo rdy5 swp5 swn5 bit5 lo lo hi hi hi lo hi
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top vdd 0 sar_slice
xs6 cmb cmb lo lo rdy6 swp6 swn6 bit6 lo lo hi hi hi lo hi
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top vdd 0 sar_slice

.control
set wr_singlescale
set wr_vecnames

* working point at full VDD, which the ramp must reach
op
wrdata ladder_wake_op.dat lada0 lada1 lada2 lada3 lada4 lada5 lada6 lada7 lada8 lada9 lada10 lada11 lada12 lada13 lada14 ladb0 ladb1 ladb2 ladb3 ladb4 ladb5 ladb6 ladb7 ladb8 ladb9 ladb10 ladb11 ladb12 ladb13 ladb14 top sense

* the transient starts from the ramp's 0 V
save vdd top sense lada0 lada1 lada2 lada3 lada4 lada5 lada6 lada7 lada8 lada9 lada10 lada11 lada12 lada13 lada14 ladb0 ladb1 ladb2 ladb3 ladb4 ladb5 ladb6 ladb7 ladb8 ladb9 ladb10 ladb11 ladb12 ladb13 ladb14
tran 20n 80u 0 100n
wrdata ladder_wake.dat vdd top sense lada0 lada1 lada2 lada3 lada4 lada5 lada6 lada7 lada8 lada9 lada10 lada11 lada12 lada13 lada14 ladb0 ladb1 ladb2 ladb3 ladb4 ladb5 ladb6 ladb7 ladb8 ladb9 ladb10 ladb11 ladb12 ladb13 ladb14
.endc
.end
