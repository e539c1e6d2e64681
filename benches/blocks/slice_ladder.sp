* calibration ladder and its reference loop: current, string top, window centres and tap step
vddb vddb 0 {vdd}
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

.save i(vddb) i(vrefb) v(top) v(sense) v(lada0) v(lada7) v(lada14) v(ladb0) v(ladb7) v(ladb14)
.tran 100p 20n

* ladder and loop together, all of it from VDD (VREF feeds only a gate)
.meas tran idd avg i(vddb) from=10n to=20n
.meas tran iref avg i(vrefb) from=10n to=20n
.meas tran ladder_ua param='-idd * 1e6'
.meas tran vref_ua param='-iref * 1e6'
.meas tran top_v find v(top) at=20n
.meas tran sense_v find v(sense) at=20n
.meas tran centre_a_v find v(lada7) at=20n
.meas tran centre_b_v find v(ladb7) at=20n
.meas tran base_a find v(lada0) at=20n
.meas tran span_a find v(lada14) at=20n
.meas tran base_b find v(ladb0) at=20n
.meas tran span_b find v(ladb14) at=20n
.meas tran half_step_mv param='(span_a - base_a) / 14 * 1e3'
.meas tran half_step_b_mv param='(span_b - base_b) / 14 * 1e3'
.end
