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

* clock through the clock generator: one settling conversion, tracking from 28 ns to 400 ns,
* then four 40 MS/s cycles at the input extremes
vclk clkb 0 pwl(0 0 2.5n 0 2.8n {vdd} 15n {vdd} 15.3n 0 27.5n 0 27.8n {vdd} 400n {vdd} 400.3n 0
+ 412.5n 0 412.8n {vdd} 425n {vdd} 425.3n 0 437.5n 0 437.8n {vdd} 450n {vdd} 450.3n 0
+ 462.5n 0 462.8n {vdd} 475n {vdd} 475.3n 0 487.5n 0 487.8n {vdd})
rclk clkb clk {rsrc}
xclk clk trk conv ckreg vdd 0 sar_clkgen
cconv conv 0 40f
cckreg ckreg 0 15f

* 200 uA drawn through the p switch during the ramp only; the load charging current adds about
* 5% and makes the reading slightly pessimistic
itest vtp 0 pwl(0 0 40n 0 45n 200u 355n 200u 360n 0)
xloadp vtp 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xloadn vtn 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42

xsample vinp vinn vtp vtn trk vdd 0 sar_sample

.control
save pvdd trk vdd vinn vinp vtn vtp xsample.cbp xsample.ctp xsample.gp xsample.gxp xsample.zp xsample.zkp xsample.cbn xsample.ctn xsample.gn xsample.gxn xsample.zn xsample.zkn xsample.trkb xsample.trkd xsample.trkg xsample.trke
tran 10p 500n
let vnom = v(pvdd)[0]
let half = vnom/2

* tracking must span the ramp and every clocked edge must be there
let missing = 0
meas tran trkon when v(trk)=$&half rise=1 from=27n to=30n
meas tran trkoff when v(trk)=$&half fall=1 from=399n to=402n
if (trkon < 27n) or (trkon > 30n)
  let missing = missing + 1
end
if (trkoff < 399n) or (trkoff > 402n)
  let missing = missing + 1
end
let k = 0
while k < 4
  let tlo = 412n + 25n*k
  let thi = tlo + 3n
  meas tran tup when v(trk)=$&half rise=1 from=$&tlo to=$&thi
  if (tup < tlo) or (tup > thi)
    let missing = missing + 1
  end
  let k = k + 1
end

* on-resistance along the input ramp
let ron = (v(vinp)-v(vtp))/200u
meas tran ron050 find ron at=50n
meas tran ron090 find ron at=200n
meas tran ron130 find ron at=350n
meas tran ronmax max ron from=50n to=350n
meas tran ronmin min ron from=50n to=350n
let boostp = v(xsample.gp)-v(vinp)
meas tran boost find boostp at=200n

* Oxide stress of every gate against drain, source and body, after the settling conversion.
* A pair with a side on VDD, on TRK or an internal clock (trkb, trkd, trkg, trke), or on a
* node recharged from VDD in hold (ctp, ctn, zp, zn) is held to the local VDD at that instant,
* so package ringing of the rail itself is not counted. Every other pair, inside the boosted
* network, is held to the nominal VDD.
let live = time ge 27n
let gnd = 0*time
let vloc = v(vdd)
let mtrk = 9
let mlogic = 9
let mswitch = 9
let p = vecmin((vloc - abs(v(trk) - gnd))*live + 9*(1 - live))
let m = p
let mtrk = min(mtrk, p)
let p = vecmin((vloc - abs(v(trk) - v(xsample.trkb)))*live + 9*(1 - live))
let m = min(m, p)
let mtrk = min(mtrk, p)
echo "margin_trkn = $&m"
let p = vecmin((vloc - abs(v(trk) - v(vdd)))*live + 9*(1 - live))
let m = p
let mtrk = min(mtrk, p)
let p = vecmin((vloc - abs(v(trk) - v(xsample.trkb)))*live + 9*(1 - live))
let m = min(m, p)
let mtrk = min(mtrk, p)
echo "margin_trkp = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.trkd)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_trk2n = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - v(vdd)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.trkd)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_trk2p = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.trkg)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_trk4n = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - v(vdd)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.trkg)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_trk4p = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.trke)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_trk3n = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - v(vdd)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.trke)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_trk3p = $&m"
let p = vecmin((vnom - abs(v(xsample.gp) - v(vinp)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vnom - abs(v(xsample.gp) - v(vtp)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
let p = vecmin((vnom - abs(v(xsample.gp) - v(xsample.cbp)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_swp = $&m"
let p = vecmin((vnom - abs(v(xsample.gp) - v(vinp)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vnom - abs(v(xsample.gp) - v(xsample.cbp)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_inp = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.cbp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_cbp = $&m"
let p = vecmin((vloc - abs(v(xsample.trke) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.cbp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_cep = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - v(vinp)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.cbp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(vdd)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_cpp = $&m"
let p = vecmin((vloc - abs(v(xsample.gp) - v(xsample.ctp)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.gp) - v(vdd)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_ctp = $&m"
let p = vecmin((vloc - abs(v(xsample.zp) - v(xsample.gp)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.zp) - v(xsample.ctp)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_topp = $&m"
let p = vecmin((vloc - abs(v(xsample.gp) - v(xsample.zp)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.gp) - v(xsample.ctp)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_zupp = $&m"
let p = vecmin((vnom - abs(v(xsample.gp) - v(xsample.cbp)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.gp) - v(xsample.zp)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_zdnp = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.cbp)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.zkp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_zkp = $&m"
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.zkp)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.zp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.cbp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_zlp = $&m"
let p = vecmin((vloc - abs(v(vdd) - v(xsample.gxp)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(vdd) - v(xsample.gp)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(vdd) - gnd))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_gcp = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.gxp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_gdp = $&m"
let p = vecmin((vloc - abs(v(xsample.trkg) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkg) - v(xsample.gxp)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_gfp = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.gxp)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - gnd))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_kdp = $&m"
let p = vecmin((vloc - abs(v(trk) - v(xsample.gxp)))*live + 9*(1 - live))
let m = p
let mtrk = min(mtrk, p)
let p = vecmin((vloc - abs(v(trk) - gnd))*live + 9*(1 - live))
let m = min(m, p)
let mtrk = min(mtrk, p)
echo "margin_ktp = $&m"
let p = vecmin((vnom - abs(v(xsample.gn) - v(vinn)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vnom - abs(v(xsample.gn) - v(vtn)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
let p = vecmin((vnom - abs(v(xsample.gn) - v(xsample.cbn)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_swn = $&m"
let p = vecmin((vnom - abs(v(xsample.gn) - v(vinn)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vnom - abs(v(xsample.gn) - v(xsample.cbn)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_inn = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.cbn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_cbn = $&m"
let p = vecmin((vloc - abs(v(xsample.trke) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.cbn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_cen = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - v(vinn)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.cbn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(vdd)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_cpn = $&m"
let p = vecmin((vloc - abs(v(xsample.gn) - v(xsample.ctn)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.gn) - v(vdd)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_ctn = $&m"
let p = vecmin((vloc - abs(v(xsample.zn) - v(xsample.gn)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.zn) - v(xsample.ctn)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_topn = $&m"
let p = vecmin((vloc - abs(v(xsample.gn) - v(xsample.zn)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.gn) - v(xsample.ctn)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_zupn = $&m"
let p = vecmin((vnom - abs(v(xsample.gn) - v(xsample.cbn)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(xsample.gn) - v(xsample.zn)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_zdnn = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.cbn)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.zkn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_zkn = $&m"
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.zkn)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.zn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trke) - v(xsample.cbn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_zln = $&m"
let p = vecmin((vloc - abs(v(vdd) - v(xsample.gxn)))*live + 9*(1 - live))
let m = p
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(vdd) - v(xsample.gn)))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
let p = vecmin((vloc - abs(v(vdd) - gnd))*live + 9*(1 - live))
let m = min(m, p)
let mswitch = min(mswitch, p)
echo "margin_gcn = $&m"
let p = vecmin((vloc - abs(v(xsample.trkb) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkb) - v(xsample.gxn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_gdn = $&m"
let p = vecmin((vloc - abs(v(xsample.trkg) - gnd))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkg) - v(xsample.gxn)))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_gfn = $&m"
let p = vecmin((vloc - abs(v(xsample.trkd) - v(xsample.gxn)))*live + 9*(1 - live))
let m = p
let mlogic = min(mlogic, p)
let p = vecmin((vloc - abs(v(xsample.trkd) - gnd))*live + 9*(1 - live))
let m = min(m, p)
let mlogic = min(mlogic, p)
echo "margin_kdn = $&m"
let p = vecmin((vloc - abs(v(trk) - v(xsample.gxn)))*live + 9*(1 - live))
let m = p
let mtrk = min(mtrk, p)
let p = vecmin((vloc - abs(v(trk) - gnd))*live + 9*(1 - live))
let m = min(m, p)
let mtrk = min(mtrk, p)
echo "margin_ktn = $&m"

* worst pair per group: the boosted network, the internal clocks, the TRK input
let mall = min(mswitch, min(mlogic, mtrk))
let vddpk = vecmax(v(vdd))
let trkpk = vecmax(v(trk))

echo "missing_edges = $&missing"
echo "ron_050_ohm = $&ron050"
echo "ron_090_ohm = $&ron090"
echo "ron_130_ohm = $&ron130"
echo "ron_max_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"
echo "boost_v = $&boost"
echo "vdd_peak_v = $&vddpk"
echo "trk_peak_v = $&trkpk"
echo "oxide_margin_switch_v = $&mswitch"
echo "oxide_margin_clocks_v = $&mlogic"
echo "oxide_margin_trk_v = $&mtrk"
echo "oxide_margin_v = $&mall"
.endc
.end
