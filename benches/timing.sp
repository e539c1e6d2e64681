timing: whole converter at 40 MS/s, dc inputs at the code centres 0, 1, 2, 15, 16, 31, 32, 47, 48, 61, 62, 63, and slice 1's threshold
.include cells/sar_core.sp
.include benches/board.inc
.include benches/dut.inc
.include benches/timing_inputs.inc

.param period=25n ripple_on=0

.control
save v(vddb) v(clk) v(xc.trk) v(vsp) v(vsn) v(xc.swp6) v(xc.swn6) v(xc.ready5) v(xc.ready6) v(xc.early) v(xc.deadline) v(xc.xreg.late) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
tran 20p 338n 0 50p
let clk = v(clk)
let trk = v(xc.trk)
let vsp = v(vsp)
let vsn = v(vsn)
let swp6 = v(xc.swp6)
let swn6 = v(xc.swn6)
let ready5 = v(xc.ready5)
let ready6 = v(xc.ready6)
let early = v(xc.early)
let deadline = v(xc.deadline)
let late = v(xc.xreg.late)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
set wr_singlescale
set wr_vecnames
wrdata timing.dat clk trk vsp vsn swp6 swn6 ready5 ready6 early deadline late dout0 dout1 dout2 dout3 dout4 dout5

* slice 1 at its threshold
* Each step tracks from the operating point, with the clock held high for 3 ns, and stops once
* slice 1 has decided, which is much cheaper than a whole period. The offset sources add to the
* code 32 input of the first segment.
let supply = v(vddb)[0]
let first = v(vsp)[0] - v(vsn)[0]
set vfull = $&supply
set start = $&first
alter @vclk[pulse] = [ $vfull 0 3n 300p 300p 12.2n 25n ]
save v(xc.swp1) v(xc.swn1)
set lo = -0.01
set hi = 0.01
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let mid = ($lo + $hi) / 2
  let half = (mid - $start) / 2
  alter vbp dc = $&half
  let half = -half
  alter vbn dc = $&half
  set mid = $&mid
  tran 50p 11n
  let last = length(time) - 1
  let split = v(xc.swp1)[last] - v(xc.swn1)[last]
  if split > 0
    set hi = $mid
  else
    set lo = $mid
  end
end

* the whole conversion at the middle of the bracket, read after the register edge
let mid = ($lo + $hi) / 2
let half = (mid - $start) / 2
alter vbp dc = $&half
let half = -half
alter vbn dc = $&half
set mid = $&mid
save v(clk) v(xc.ready1) v(xc.ready6) v(xc.early) v(xc.deadline) v(xc.xreg.late) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
tran 50p 19.5n
let vh = $vfull / 2
meas tran t_fall when v(clk)=$&vh fall=1
meas tran t_early when v(xc.early)=$&vh rise=1
meas tran t_deadline when v(xc.deadline)=$&vh rise=1
meas tran r1 find v(xc.ready1) at=$&t_early
meas tran r6 find v(xc.ready6) at=$&t_deadline
meas tran v_late find v(xc.xreg.late) at=19.3n
meas tran v5 find v(dout5) at=19.3n
meas tran v4 find v(dout4) at=19.3n
meas tran v3 find v(dout3) at=19.3n
meas tran v2 find v(dout2) at=19.3n
meas tran v1 find v(dout1) at=19.3n
meas tran v0 find v(dout0) at=19.3n
let code = 32*(v5 gt vh) + 16*(v4 gt vh) + 8*(v3 gt vh) + 4*(v2 gt vh) + 2*(v1 gt vh) + (v0 gt vh)
let acted = v_late gt vh
let ready1_at_early = r1 gt vh
let ready6_at_deadline = r6 gt vh
let bracket_uv = ($hi - $lo)*1e6
let input_mv = $mid*1e3
let deadline_ns = (t_deadline - t_fall)*1e9
echo "threshold_input_mv = $&input_mv"
echo "threshold_bracket_uv = $&bracket_uv"
echo "threshold_deadline_ns = $&deadline_ns"
echo "threshold_ready1_at_early = $&ready1_at_early"
echo "threshold_ready6_at_deadline = $&ready6_at_deadline"
echo "threshold_deadline_acted = $&acted"
echo "threshold_code = $&code"
.endc
.end
