* ladder reference loop gain, broken on SENSE at the amplifier's input

* supplies through the package
vddb vddb 0 {vdd}
rpkgd vddb vddp {rpkg}
lpkgd vddp vdd {lpkg}
vrefb vrefb 0 {vref}
rpkgr vrefb vrefp {rpkg}
lpkgr vrefp vref {lpkg}
xcdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdr vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* the loop, with one series source between the string's SENSE and the amplifier's gate
xlad lada14 lada13 lada12 lada11 lada10 lada9 lada8 lada7 lada6 lada5 lada4 lada3 lada2 lada1 lada0
+ ladb14 ladb13 ladb12 ladb11 ladb10 ladb9 ladb8 ladb7 ladb6 ladb5 ladb4 ladb3 ladb2 ladb1 ladb0 top sense 0 sar_ladder
xref vref samp top vdd 0 sar_ladref
vinj samp sense dc 0 ac 1

* six slices in reset as the load, tap-switch wells on the string top
vlo lo 0 0
vhi hi 0 {vdd}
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
op
let top_v = v(top)
let sense_v = v(sense)
let gate_v = v(xref.ng)
let supply_ua = -i(vddb) * 1e6
print top_v sense_v gate_v supply_ua
ac dec 40 10 1g
* loop gain T = -v(sense)/v(samp), positive at dc. Without a crossover in the sweep
* unity_gain_hz fails, and the margin, which rests on it, fails the run with it.
let tg = -v(sense) / v(samp)
let tdb = db(tg)
let tph = 180 / pi * cph(tg)
set wr_singlescale
set wr_vecnames
wrdata ladder_loop.dat tdb tph
meas ac dc_gain_db find tdb at=10
meas ac unity_gain_hz when tdb=0 fall=1
meas ac tphase find tph at=unity_gain_hz
let phase_margin_deg = 180 + tphase
print phase_margin_deg
.endc
.end
