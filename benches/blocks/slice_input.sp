* slice input capacitance in reset and after a decision, at both decision common modes
.param cma={vcm} cmb={vcm+vref/4} vin=0.02 dv=0.01

* supplies through the package
vddb vddb 0 {vdd}
rpkgd vddb vddp {rpkg}
lpkgd vddp vdd {lpkg}
vrefb vrefb 0 {vref}
rpkgr vrefb vrefp {rpkg}
lpkgr vrefp vref {lpkg}
xcdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdr vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* one decision at 6 ns
vconv convs 0 pulse(0 {vdd} 6n 300p 300p 20n 40n)
rconv convs conv {rsrc}

* vtp takes a 10 mV step in reset and again once the slice has decided
vpa pas 0 pwl(0 {cma+vin/2} 2n {cma+vin/2} 2.3n {cma+vin/2+dv} 9n {cma+vin/2+dv} 9.3n {cma+vin/2+2*dv})
vpb pbs 0 pwl(0 {cmb+vin/2} 2n {cmb+vin/2} 2.3n {cmb+vin/2+dv} 9n {cmb+vin/2+dv} 9.3n {cmb+vin/2+2*dv})
vna nas 0 {cma-vin/2}
vnb nbs 0 {cmb-vin/2}
rpa pas vtpa {rsrc}
rna nas vtna {rsrc}
rpb pbs vtpb {rsrc}
rnb nbs vtnb {rsrc}

* trim code 0
vlo lo 0 0

* the ladder and its reference loop, each slice's tap-switch well on the string top
xlad lada14 lada13 lada12 lada11 lada10 lada9 lada8 lada7 lada6 lada5 lada4 lada3 lada2 lada1 lada0
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top sense 0 sar_ladder
xref vref sense top vdd 0 sar_ladref
xsa vtpa vtna conv conv readya swpa swna bita lo lo lo lo lo lo lo
+ lada14 lada13 lada12 lada11 lada10 lada9 lada8 lada7 lada6 lada5 lada4 lada3 lada2 lada1 lada0 top vdd 0 sar_slice
xsb vtpb vtnb conv conv readyb swpb swnb bitb lo lo lo lo lo lo lo
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top vdd 0 sar_slice

* cdac predriver inputs and wires, flip-flop pins and wires, next fire gates
cswpa swpa 0 30f
cswna swna 0 30f
cbita bita 0 12f
crdya readya 0 3f
cswpb swpb 0 30f
cswnb swnb 0 30f
cbitb bitb 0 12f
crdyb readyb 0 3f

.save i(vpa) i(vpb) v(bita) v(bitb)
.tran 5p 11n

* charge drawn by each step, both slices must have decided bit = 1 before the second
.meas tran qra integ i(vpa) from=1.9n to=3.5n
.meas tran qrb integ i(vpb) from=1.9n to=3.5n
.meas tran qda integ i(vpa) from=8.9n to=10.5n
.meas tran qdb integ i(vpb) from=8.9n to=10.5n
.meas tran bit_a_v find v(bita) at=8.8n
.meas tran bit_b_v find v(bitb) at=8.8n
.meas tran cin_reset_a_ff param='abs(qra) / dv * 1e15'
.meas tran cin_reset_b_ff param='abs(qrb) / dv * 1e15'
.meas tran cin_decided_a_ff param='abs(qda) / dv * 1e15'
.meas tran cin_decided_b_ff param='abs(qdb) / dv * 1e15'
.end
