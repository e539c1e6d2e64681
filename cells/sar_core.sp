* sar_core
.subckt sar_core VINP VINN CLK CAL
+ TRIM1_6 TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_6 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_6 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM4_6 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ TRIM5_6 TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM6_6 TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VREF VDD VSS

* clock and register
xclk CLK TRK CONV CKREG VDD VSS sar_clkgen
xreg BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 CKREG DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS sar_outreg

* sampler, cdac and test-mode short
xsmp VINP VINN VTP VTN TRK VDD VSS sar_sample
xdac VTP VTN SWP5 SWP4 SWP3 SWP2 SWP1 SWN5 SWN4 SWN3 SWN2 SWN1 CAL VREF VDD VSS sar_cdac
xsht VTP VTN CAL VDD VSS sar_short

* calibration ladder from VSS to TOP, and its reference loop, which holds SENSE at VREF
xlad
+ LADA14 LADA13 LADA12 LADA11 LADA10 LADA9 LADA8 LADA7 LADA6 LADA5 LADA4 LADA3 LADA2 LADA1 LADA0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0
+ TOP SENSE VSS sar_ladder
xref VREF SENSE TOP VDD VSS sar_ladref

* six slices, each fired by the one before, each slice's tap-switch well TW on the string top
xs1 VTP VTN CONV CONV READY1 SWP1 SWN1 BIT1
+ TRIM1_6 TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ LADA14 LADA13 LADA12 LADA11 LADA10 LADA9 LADA8 LADA7 LADA6 LADA5 LADA4 LADA3 LADA2 LADA1 LADA0
+ TOP VDD VSS sar_slice
xs2 VTP VTN READY1 CONV READY2 SWP2 SWN2 BIT2
+ TRIM2_6 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0
+ TOP VDD VSS sar_slice
xs3 VTP VTN READY2 CONV READY3 SWP3 SWN3 BIT3
+ TRIM3_6 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0
+ TOP VDD VSS sar_slice
xs4 VTP VTN READY3 CONV READY4 SWP4 SWN4 BIT4
+ TRIM4_6 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0
+ TOP VDD VSS sar_slice
xs5 VTP VTN READY4 CONV READY5 SWP5 SWN5 BIT5
+ TRIM5_6 TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0
+ TOP VDD VSS sar_slice
xs6 VTP VTN READY5 CONV READY6 SWP6 SWN6 BIT6
+ TRIM6_6 TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0
+ TOP VDD VSS sar_slice

* slice 6 load, the gate width that sar_cdac puts on swp1 and swn1
XMdpn dummyp SWP6 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; cdac nmos inputs
XMdpp dummyp SWP6 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cdac pmos inputs
XMdnn dummyn SWN6 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; cdac nmos inputs
XMdnp dummyn SWN6 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cdac pmos inputs

* supply decoupling
xdec VDD VREF VSS sar_decap

* wire estimates
Cwready1 READY1 VSS 5f
Cwready2 READY2 VSS 5f
Cwready3 READY3 VSS 5f
Cwready4 READY4 VSS 5f
Cwready5 READY5 VSS 5f
.ends
