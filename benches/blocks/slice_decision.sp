* slice decision time for 12.5 mV at both decision common modes
.param vin=0.0125 cma={vcm} cmb={vcm+vref/4}

* supplies through the package
vddb vddb 0 {vdd}
rpkgd vddb vddp {rpkg}
lpkgd vddp vdd {lpkg}
vrefb vrefb 0 {vref}
rpkgr vrefb vrefp {rpkg}
lpkgr vrefp vref {lpkg}
xcdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdr vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* conversion clock, two decisions, the input flips sign during the reset between them
vconv convs 0 pulse(0 {vdd} 1n 300p 300p 4.7n 10n)
rconv convs conv {rsrc}

* inputs held on top-plate capacitors
vpa pas 0 pwl(0 {cma+vin/2} 7n {cma+vin/2} 7.3n {cma-vin/2})
vna nas 0 pwl(0 {cma-vin/2} 7n {cma-vin/2} 7.3n {cma+vin/2})
vpb pbs 0 pwl(0 {cmb+vin/2} 7n {cmb+vin/2} 7.3n {cmb-vin/2})
vnb nbs 0 pwl(0 {cmb-vin/2} 7n {cmb-vin/2} 7.3n {cmb+vin/2})
rpa pas vtpa {rsrc}
rna nas vtna {rsrc}
rpb pbs vtpb {rsrc}
rnb nbs vtnb {rsrc}
xcpa vtpa 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcna vtna 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcpb vtpb 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcnb vtnb 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42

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

.save v(conv) v(swpa) v(swna) v(readya) v(swpb) v(swnb) v(readyb)
.tran 10p 16n

* first decision positive, second negative
.meas tran fire1 when v(conv)={vdd/2} rise=1
.meas tran fire2 when v(conv)={vdd/2} rise=2
.meas tran pa when v(swpa)={vdd/2} rise=1
.meas tran na when v(swna)={vdd/2} rise=1
.meas tran pb when v(swpb)={vdd/2} rise=1
.meas tran nb when v(swnb)={vdd/2} rise=1
.meas tran ra1 when v(readya)={vdd/2} rise=1
.meas tran ra2 when v(readya)={vdd/2} rise=2
.meas tran rb1 when v(readyb)={vdd/2} rise=1
.meas tran rb2 when v(readyb)={vdd/2} rise=2
.meas tran swap_a param='(pa < fire2 && na > fire2) ? 1 : 0'
.meas tran swap_b param='(pb < fire2 && nb > fire2) ? 1 : 0'
.meas tran decision_a_ns param='max(pa - fire1, na - fire2) * 1e9'
.meas tran decision_b_ns param='max(pb - fire1, nb - fire2) * 1e9'
.meas tran ready_a_ns param='max(ra1 - pa, ra2 - na) * 1e9'
.meas tran ready_b_ns param='max(rb1 - pb, rb2 - nb) * 1e9'
.end
