* short_ron: top-plate short resistance over 0.9 to 1.1 V with CAL high

vvdd vddb 0 {vdd}
rvdd vddb vdd {rpkg}
vcal calb 0 {vdd}
rcal calb cal {rsrc}

* 10 mV across the switch at each common mode
vtp vtp 0 0.9
vdiff vtp vtn 0.01

xshort vtp vtn cal vdd 0 sar_short

.control
dc vtp 0.9 1.1 0.05
let r = 0.01/abs(i(vdiff))
meas dc r090 find r at=0.9
meas dc r100 find r at=1.0
meas dc r110 find r at=1.1
let rmax = vecmax(r)
echo "ron_090_ohm = $&r090"
echo "ron_100_ohm = $&r100"
echo "ron_110_ohm = $&r110"
echo "ron_max_ohm = $&rmax"
.endc
.end
