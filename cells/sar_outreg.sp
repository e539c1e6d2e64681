* sar_outreg
.subckt sar_outreg BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 CKREG DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS

* dout5 is the msb, decided by slice 1
XF5 CKREG BIT1 VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XF4 CKREG BIT2 VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XF3 CKREG BIT3 VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XF2 CKREG BIT4 VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XF1 CKREG BIT5 VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
XF0 CKREG BIT6 VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, one fanout
.ends
