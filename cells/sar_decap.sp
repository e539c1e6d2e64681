* sar_decap
.subckt sar_decap VDD VREF VSS

* reference, mim because a mos decap at 0.8 v is near threshold at ss_cold
XCR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=120 $ 218 pf, holds a bit-1 packet to under 3 mv
XCRD rdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=60 $ half of the direct cap, damping leg
XRRD VREF rdamp VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=24 $ about 4.3 ohm, near sqrt(lpkg/c)

* supply, thin-oxide nmos under the mim
XMS VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=480 $ about 100 pf
XMSD VSS sdamp VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=480 $ equal damping leg
XRSD VDD sdamp VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=22 $ about 4.5 ohm, near sqrt(lpkg/c)
.ends
