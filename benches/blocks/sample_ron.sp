* sample_ron: sampler on-resistance over 0.5 to 1.3 V and gate-oxide stress of every device

* board supply through the package
vvdd vddb 0 {vdd}
rvdd vddb vddr {rpkg}
lvdd vddr vdd {lpkg}
xdecd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4
vpvdd pvdd 0 {vdd}

* inputs ramp in opposite directions over 0.5 to 1.3 V, then hold their ends
vinp inpb 0 pwl(0 0.5 50n 0.5 350n 1.3)
vinn innb 0 pwl(0 1.3 50n 1.3 350n 0.5)
rinp inpb vinp {rsrc}
rinn innb vinn {rsrc}

* tracking from 5 ns to 400 ns, then four 40 MS/s cycles at the input extremes
vtrk trkb 0 pwl(0 {vdd} 5n {vdd} 5.3n 0 400n 0 400.3n {vdd} 412.5n {vdd} 412.8n 0 425n 0 425.3n {vdd}
+ 437.5n {vdd} 437.8n 0 450n 0 450.3n {vdd} 462.5n {vdd} 462.8n 0 475n 0 475.3n {vdd} 487.5n {vdd} 487.8n 0)
rtrk trkb trki {rsrc}
xtrkn trk trki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrkp trk trki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 200 uA drawn through the p switch during the ramp only; the load charging current adds about
* 3% and makes the reading slightly pessimistic
itest vtp 0 pwl(0 0 40n 0 45n 200u 355n 200u 360n 0)
xloadp vtp 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xloadn vtn 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

xsample vinp vinn vtp vtn trk vdd 0 sar_sample

.control
save pvdd trk vdd vinn vinp vtn vtp xsample.cbp xsample.ctp xsample.gp xsample.gxp xsample.zp xsample.zkp xsample.cbn xsample.ctn xsample.gn xsample.gxn xsample.zn xsample.zkn xsample.trkb xsample.trkd xsample.trke
tran 10p 500n

* on-resistance along the input ramp
let ron = (v(vinp)-v(vtp))/200u
meas tran ron050 find ron at=50n
meas tran ron090 find ron at=200n
meas tran ron130 find ron at=350n
meas tran ronmax max ron from=50n to=350n
meas tran ronmin min ron from=50n to=350n

* largest gate stress of every device over ramp and clocked hold
let oxmax = 0
let gs = vecmax(abs(v(xsample.gp)-v(vinp)))
let gd = vecmax(abs(v(xsample.gp)-v(vtp)))
let gb = vecmax(abs(v(xsample.gp)-v(xsample.cbp)))
echo "vgs_swp = $&gs"
echo "vgd_swp = $&gd"
echo "vgb_swp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gp)-v(vinp)))
let gd = vecmax(abs(v(xsample.gp)-v(xsample.cbp)))
let gb = vecmax(abs(v(xsample.gp)-v(xsample.cbp)))
echo "vgs_inp = $&gs"
echo "vgd_inp = $&gd"
echo "vgb_inp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.cbp)))
let gb = vecmax(abs(v(xsample.trkb)))
echo "vgs_cbp = $&gs"
echo "vgd_cbp = $&gd"
echo "vgb_cbp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trke)))
let gd = vecmax(abs(v(xsample.trke)-v(xsample.cbp)))
let gb = vecmax(abs(v(xsample.trke)))
echo "vgs_cep = $&gs"
echo "vgd_cep = $&gd"
echo "vgb_cep = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)-v(vinp)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.cbp)))
let gb = vecmax(abs(v(xsample.trkb)-v(vdd)))
echo "vgs_cpp = $&gs"
echo "vgd_cpp = $&gd"
echo "vgb_cpp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gp)-v(xsample.ctp)))
let gd = vecmax(abs(v(xsample.gp)-v(vdd)))
let gb = vecmax(abs(v(xsample.gp)-v(xsample.ctp)))
echo "vgs_ctp = $&gs"
echo "vgd_ctp = $&gd"
echo "vgb_ctp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.zp)-v(xsample.gp)))
let gd = vecmax(abs(v(xsample.zp)-v(xsample.ctp)))
let gb = vecmax(abs(v(xsample.zp)-v(xsample.ctp)))
echo "vgs_topp = $&gs"
echo "vgd_topp = $&gd"
echo "vgb_topp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gp)-v(xsample.zp)))
let gd = vecmax(abs(v(xsample.gp)-v(xsample.ctp)))
let gb = vecmax(abs(v(xsample.gp)-v(xsample.ctp)))
echo "vgs_zupp = $&gs"
echo "vgd_zupp = $&gd"
echo "vgb_zupp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gp)-v(xsample.cbp)))
let gd = vecmax(abs(v(xsample.gp)-v(xsample.zp)))
let gb = vecmax(abs(v(xsample.gp)-v(xsample.cbp)))
echo "vgs_zdnp = $&gs"
echo "vgd_zdnp = $&gd"
echo "vgb_zdnp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkd)-v(xsample.zkp)))
let gd = vecmax(abs(v(xsample.trkd)-v(xsample.zp)))
let gb = vecmax(abs(v(xsample.trkd)-v(xsample.cbp)))
echo "vgs_zkp = $&gs"
echo "vgd_zkp = $&gd"
echo "vgb_zkp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trke)-v(xsample.cbp)))
let gd = vecmax(abs(v(xsample.trke)-v(xsample.zkp)))
let gb = vecmax(abs(v(xsample.trke)-v(xsample.cbp)))
echo "vgs_zlp = $&gs"
echo "vgd_zlp = $&gd"
echo "vgb_zlp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(vdd)-v(xsample.gxp)))
let gd = vecmax(abs(v(vdd)-v(xsample.gp)))
let gb = vecmax(abs(v(vdd)))
echo "vgs_gcp = $&gs"
echo "vgd_gcp = $&gd"
echo "vgb_gcp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.gxp)))
let gb = vecmax(abs(v(xsample.trkb)))
echo "vgs_gdp = $&gs"
echo "vgd_gdp = $&gd"
echo "vgb_gdp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gn)-v(vinn)))
let gd = vecmax(abs(v(xsample.gn)-v(vtn)))
let gb = vecmax(abs(v(xsample.gn)-v(xsample.cbn)))
echo "vgs_swn = $&gs"
echo "vgd_swn = $&gd"
echo "vgb_swn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gn)-v(vinn)))
let gd = vecmax(abs(v(xsample.gn)-v(xsample.cbn)))
let gb = vecmax(abs(v(xsample.gn)-v(xsample.cbn)))
echo "vgs_inn = $&gs"
echo "vgd_inn = $&gd"
echo "vgb_inn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.cbn)))
let gb = vecmax(abs(v(xsample.trkb)))
echo "vgs_cbn = $&gs"
echo "vgd_cbn = $&gd"
echo "vgb_cbn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trke)))
let gd = vecmax(abs(v(xsample.trke)-v(xsample.cbn)))
let gb = vecmax(abs(v(xsample.trke)))
echo "vgs_cen = $&gs"
echo "vgd_cen = $&gd"
echo "vgb_cen = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)-v(vinn)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.cbn)))
let gb = vecmax(abs(v(xsample.trkb)-v(vdd)))
echo "vgs_cpn = $&gs"
echo "vgd_cpn = $&gd"
echo "vgb_cpn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gn)-v(xsample.ctn)))
let gd = vecmax(abs(v(xsample.gn)-v(vdd)))
let gb = vecmax(abs(v(xsample.gn)-v(xsample.ctn)))
echo "vgs_ctn = $&gs"
echo "vgd_ctn = $&gd"
echo "vgb_ctn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.zn)-v(xsample.gn)))
let gd = vecmax(abs(v(xsample.zn)-v(xsample.ctn)))
let gb = vecmax(abs(v(xsample.zn)-v(xsample.ctn)))
echo "vgs_topn = $&gs"
echo "vgd_topn = $&gd"
echo "vgb_topn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gn)-v(xsample.zn)))
let gd = vecmax(abs(v(xsample.gn)-v(xsample.ctn)))
let gb = vecmax(abs(v(xsample.gn)-v(xsample.ctn)))
echo "vgs_zupn = $&gs"
echo "vgd_zupn = $&gd"
echo "vgb_zupn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.gn)-v(xsample.cbn)))
let gd = vecmax(abs(v(xsample.gn)-v(xsample.zn)))
let gb = vecmax(abs(v(xsample.gn)-v(xsample.cbn)))
echo "vgs_zdnn = $&gs"
echo "vgd_zdnn = $&gd"
echo "vgb_zdnn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkd)-v(xsample.zkn)))
let gd = vecmax(abs(v(xsample.trkd)-v(xsample.zn)))
let gb = vecmax(abs(v(xsample.trkd)-v(xsample.cbn)))
echo "vgs_zkn = $&gs"
echo "vgd_zkn = $&gd"
echo "vgb_zkn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trke)-v(xsample.cbn)))
let gd = vecmax(abs(v(xsample.trke)-v(xsample.zkn)))
let gb = vecmax(abs(v(xsample.trke)-v(xsample.cbn)))
echo "vgs_zln = $&gs"
echo "vgd_zln = $&gd"
echo "vgb_zln = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(vdd)-v(xsample.gxn)))
let gd = vecmax(abs(v(vdd)-v(xsample.gn)))
let gb = vecmax(abs(v(vdd)))
echo "vgs_gcn = $&gs"
echo "vgd_gcn = $&gd"
echo "vgb_gcn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.gxn)))
let gb = vecmax(abs(v(xsample.trkb)))
echo "vgs_gdn = $&gs"
echo "vgd_gdn = $&gd"
echo "vgb_gdn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(trk)))
let gd = vecmax(abs(v(trk)-v(xsample.trkb)))
let gb = vecmax(abs(v(trk)))
echo "vgs_trkn = $&gs"
echo "vgd_trkn = $&gd"
echo "vgb_trkn = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(trk)-v(vdd)))
let gd = vecmax(abs(v(trk)-v(xsample.trkb)))
let gb = vecmax(abs(v(trk)-v(vdd)))
echo "vgs_trkp = $&gs"
echo "vgd_trkp = $&gd"
echo "vgb_trkp = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.trkd)))
let gb = vecmax(abs(v(xsample.trkb)))
echo "vgs_trk2n = $&gs"
echo "vgd_trk2n = $&gd"
echo "vgb_trk2n = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkb)-v(vdd)))
let gd = vecmax(abs(v(xsample.trkb)-v(xsample.trkd)))
let gb = vecmax(abs(v(xsample.trkb)-v(vdd)))
echo "vgs_trk2p = $&gs"
echo "vgd_trk2p = $&gd"
echo "vgb_trk2p = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkd)))
let gd = vecmax(abs(v(xsample.trkd)))
let gb = vecmax(abs(v(xsample.trkd)))
echo "vgs_trkdc = $&gs"
echo "vgd_trkdc = $&gd"
echo "vgb_trkdc = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkd)))
let gd = vecmax(abs(v(xsample.trkd)-v(xsample.trke)))
let gb = vecmax(abs(v(xsample.trkd)))
echo "vgs_trk3n = $&gs"
echo "vgd_trk3n = $&gd"
echo "vgb_trk3n = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trkd)-v(vdd)))
let gd = vecmax(abs(v(xsample.trkd)-v(xsample.trke)))
let gb = vecmax(abs(v(xsample.trkd)-v(vdd)))
echo "vgs_trk3p = $&gs"
echo "vgd_trk3p = $&gd"
echo "vgb_trk3p = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))
let gs = vecmax(abs(v(xsample.trke)))
let gd = vecmax(abs(v(xsample.trke)))
let gb = vecmax(abs(v(xsample.trke)))
echo "vgs_trkc = $&gs"
echo "vgd_trkc = $&gd"
echo "vgb_trkc = $&gb"
let oxmax = max(oxmax, max(gs, max(gd, gb)))

* the package rail itself, which every rail-to-rail gate sees
let vddpk = vecmax(v(vdd))
let margin = v(pvdd)[0] - oxmax
let boostp = v(xsample.gp)-v(vinp)
meas tran boost find boostp at=200n

echo "ron_050_ohm = $&ron050"
echo "ron_090_ohm = $&ron090"
echo "ron_130_ohm = $&ron130"
echo "ron_max_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"
echo "boost_v = $&boost"
echo "vdd_peak_v = $&vddpk"
echo "oxide_max_v = $&oxmax"
echo "oxide_margin_v = $&margin"
.endc
.end
