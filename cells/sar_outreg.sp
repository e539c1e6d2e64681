* sar_outreg
* EARLY and CAL are extra ports. The READY states at EARLY tell which slice was late, and CAL
* holds the late flag off in test mode, where every slice sits at its null and the tester
* counts the decisions as they come.
.subckt sar_outreg BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 READY6 READY5 READY4 READY3 READY2 READY1
+ CAL DEADLINE EARLY CKREG DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS

* ready states at early
* READY6 needs no flip-flop here: whenever the conversion is late, slice 6 was undecided at the
* deadline and so at EARLY as well
XE1 EARLY READY1 VSS VSS VDD VDD ready1e sky130_fd_sc_hd__dfxtp_1 $ arbiter, has until ckreg to settle
XE2 EARLY READY2 VSS VSS VDD VDD ready2e sky130_fd_sc_hd__dfxtp_1 $ arbiter, has until ckreg to settle
XE3 EARLY READY3 VSS VSS VDD VDD ready3e sky130_fd_sc_hd__dfxtp_1 $ arbiter, has until ckreg to settle
XE4 EARLY READY4 VSS VSS VDD VDD ready4e sky130_fd_sc_hd__dfxtp_1 $ arbiter, has until ckreg to settle
XE5 EARLY READY5 VSS VSS VDD VDD ready5e sky130_fd_sc_hd__dfxtp_1 $ arbiter, has until ckreg to settle

* late flag at the deadline
XLN READY6 CAL VSS VSS VDD VDD pending sky130_fd_sc_hd__nor2_1 $ slice 6 undecided, test mode off
XL DEADLINE pending VSS VSS VDD VDD late sky130_fd_sc_hd__dfxtp_1 $ the arbiter of a decision at the deadline

* slices 1 to k decided by early
XP2 ready1e ready2e VSS VSS VDD VDD upto2 sky130_fd_sc_hd__and2_1
XP3 upto2 ready3e VSS VSS VDD VDD upto3 sky130_fd_sc_hd__and2_1
XP4 upto3 ready4e VSS VSS VDD VDD upto4 sky130_fd_sc_hd__and2_1
XP5 upto4 ready5e VSS VSS VDD VDD upto5 sky130_fd_sc_hd__and2_1

* a late conversion forces slice k's bit when slice k or an earlier one missed early
XF1 ready1e late VSS VSS VDD VDD force1 sky130_fd_sc_hd__and2b_1
XF2 upto2 late VSS VSS VDD VDD force2 sky130_fd_sc_hd__and2b_1
XF3 upto3 late VSS VSS VDD VDD force3 sky130_fd_sc_hd__and2b_1
XF4 upto4 late VSS VSS VDD VDD force4 sky130_fd_sc_hd__and2b_1
XF5 upto5 late VSS VSS VDD VDD force5 sky130_fd_sc_hd__and2b_1

* threshold code of the late slice: the bits before it, a 1 in its place, 0 after it
XM1 BIT1 force1 VSS VSS VDD VDD next5 sky130_fd_sc_hd__or2_1
XM2 BIT2 ready1e force2 VSS VSS VDD VDD next4 sky130_fd_sc_hd__mux2_1
XM3 BIT3 upto2 force3 VSS VSS VDD VDD next3 sky130_fd_sc_hd__mux2_1
XM4 BIT4 upto3 force4 VSS VSS VDD VDD next2 sky130_fd_sc_hd__mux2_1
XM5 BIT5 upto4 force5 VSS VSS VDD VDD next1 sky130_fd_sc_hd__mux2_1
XM6 BIT6 upto5 late VSS VSS VDD VDD next0 sky130_fd_sc_hd__mux2_1

* output register, dout5 is the msb from slice 1
XR5 CKREG next5 VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XR4 CKREG next4 VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XR3 CKREG next3 VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XR2 CKREG next2 VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XR1 CKREG next1 VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XR0 CKREG next0 VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout

* wire estimates
Cwlate late VSS 5f
Cwready1e ready1e VSS 3f
Cwupto2 upto2 VSS 3f
Cwupto3 upto3 VSS 3f
Cwupto4 upto4 VSS 3f
Cwupto5 upto5 VSS 3f
.ends
