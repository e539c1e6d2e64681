* sar_cdac
.subckt sar_cdac VTP VTN SWP5 SWP4 SWP3 SWP2 SWP1 SWN5 SWN4 SWN3 SWN2 SWN1 CAL VREF VDD VSS

* capacitor array
* One instance a unit, so that every unit draws its own mismatch. Top plates (c0) face the
* comparators, and each half is named by its bottom-plate node.
xcp1a_1 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ about 57 fF, 49 fF at cap low
xcp1a_2 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_3 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_4 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_5 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_6 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_7 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_8 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_9 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_10 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_11 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_12 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_13 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_14 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_15 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1a_16 VTP bp1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_1 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_2 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_3 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_4 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_5 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_6 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_7 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_8 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_9 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_10 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_11 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_12 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_13 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_14 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_15 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp1b_16 VTP bp1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_1 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_2 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_3 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_4 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_5 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_6 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_7 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2h_8 VTP bp2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_1 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_2 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_3 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_4 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_5 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_6 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_7 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp2l_8 VTP bp2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3h_1 VTP bp3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3h_2 VTP bp3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3h_3 VTP bp3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3h_4 VTP bp3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3l_1 VTP bp3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3l_2 VTP bp3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3l_3 VTP bp3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp3l_4 VTP bp3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp4h_1 VTP bp4h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp4h_2 VTP bp4h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp4l_1 VTP bp4l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp4l_2 VTP bp4l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp5h_1 VTP bp5h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcp5l_1 VTP bp5l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_1 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ about 57 fF, 49 fF at cap low
xcn1a_2 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_3 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_4 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_5 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_6 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_7 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_8 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_9 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_10 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_11 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_12 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_13 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_14 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_15 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1a_16 VTN bn1a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_1 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_2 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_3 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_4 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_5 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_6 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_7 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_8 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_9 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_10 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_11 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_12 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_13 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_14 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_15 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn1b_16 VTN bn1b sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_1 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_2 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_3 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_4 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_5 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_6 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_7 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2h_8 VTN bn2h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_1 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_2 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_3 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_4 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_5 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_6 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_7 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn2l_8 VTN bn2l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3h_1 VTN bn3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3h_2 VTN bn3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3h_3 VTN bn3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3h_4 VTN bn3h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3l_1 VTN bn3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3l_2 VTN bn3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3l_3 VTN bn3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn3l_4 VTN bn3l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn4h_1 VTN bn4h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn4h_2 VTN bn4h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn4l_1 VTN bn4l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn4l_2 VTN bn4l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn5h_1 VTN bn5h sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcn5l_1 VTN bn5l sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* top-plate wiring
* The parasitic Cp holds input charge as the units do, so the gain is (62 Cu + Cp) / 64 Cu. The
* drawn slices bring Cp to about 145 fF, 2.5 Cu here, and most of it does not follow the MIM
* corner, so the unit is sized at cap low: the gain, with the sampler's 0.4% loss, is about 1.01
* there and near 1.00 at cap high.
CwTP VTP VSS 19f $ wire estimate, 15 fF scaled with the unit pitch
CwTN VTN VSS 19f $ wire estimate, 15 fF scaled with the unit pitch

* mode inverter
xicaln calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static pin
xicalp calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise

* bit 1 gating
* With CAL high either decision of slice 1 raises one half a side and the other half stays at 0.
xgp1ana up1a0 CAL gp1am VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low on swn1, or on either decision with cal
xgp1anb gp1am SWP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgp1anc up1a0 SWN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single pull-down
xgp1apa gp1aq CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair
xgp1apb gp1aq SWP1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair
xgp1apc up1a0 SWN1 gp1aq VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with the pair
xgp1bna up1b0 SWN1 gp1bm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low on swn1 without cal
xgp1bnb gp1bm calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgp1bpa up1b0 SWN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgp1bpb up1b0 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn1ana un1a0 CAL gn1am VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low on swp1, or on either decision with cal
xgn1anb gn1am SWN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgn1anc un1a0 SWP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single pull-down
xgn1apa gn1aq CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair
xgn1apb gn1aq SWN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair
xgn1apc un1a0 SWP1 gn1aq VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with the pair
xgn1bna un1b0 SWP1 gn1bm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low on swp1 without cal
xgn1bnb gn1bm calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgn1bpa un1b0 SWP1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn1bpb un1b0 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up

* bit 1 drivers
* Each pull-up has its body on its source in an isolated p-well. With the body at 0 the
* low-threshold follower ends 0.8 V up with almost no overdrive at ss_cold and the tail misses
* the settling budget. The keeper only trims the last millivolts and holds the level.
xdp1a0n dp1ar up1a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper
xdp1a0p dp1ar up1a0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ balanced rise
xdp1a1n dp1ab dp1ar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pull-down and keeper gates, falls first
xdp1a1p dp1ab dp1ar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xdp1a2n dp1a dp1ab VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pull-up gate
xdp1a2p dp1a dp1ab VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced rise
xdrp1au VREF dp1a bp1a bp1a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-threshold follower for 16 cu
xdrp1ak bp1a dp1ab VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp1ad bp1a dp1ab VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down
xdp1b0n dp1br up1b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper
xdp1b0p dp1br up1b0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ balanced rise
xdp1b1n dp1bb dp1br VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pull-down and keeper gates, falls first
xdp1b1p dp1bb dp1br VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xdp1b2n dp1b dp1bb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pull-up gate
xdp1b2p dp1b dp1bb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced rise
xdrp1bu VREF dp1b bp1b bp1b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-threshold follower for 16 cu
xdrp1bk bp1b dp1bb VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp1bd bp1b dp1bb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down
xdn1a0n dn1ar un1a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper
xdn1a0p dn1ar un1a0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ balanced rise
xdn1a1n dn1ab dn1ar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pull-down and keeper gates, falls first
xdn1a1p dn1ab dn1ar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xdn1a2n dn1a dn1ab VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pull-up gate
xdn1a2p dn1a dn1ab VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced rise
xdrn1au VREF dn1a bn1a bn1a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-threshold follower for 16 cu
xdrn1ak bn1a dn1ab VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn1ad bn1a dn1ab VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down
xdn1b0n dn1br un1b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper
xdn1b0p dn1br un1b0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ balanced rise
xdn1b1n dn1bb dn1br VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pull-down and keeper gates, falls first
xdn1b1p dn1bb dn1br VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xdn1b2n dn1b dn1bb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pull-up gate
xdn1b2p dn1b dn1bb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced rise
xdrn1bu VREF dn1b bn1b bn1b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-threshold follower for 16 cu
xdrn1bk bn1b dn1bb VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn1bd bn1b dn1bb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down

* bit 2
xgp2na gp20 SWP2 gp2m VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cal holds the reset levels
xgp2nb gp2m calb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair
xgp2pa gp20 SWP2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xgp2pb gp20 calb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xgn2na gn20 SWN2 gn2m VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cal holds the reset levels
xgn2nb gn2m calb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair
xgn2pa gn20 SWN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xgn2pb gn20 calb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xgp20n gp2r gp20 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
xgp20p gp2r gp20 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xgp21n gp2b gp2r VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the pull-down and keeper gates, falls first
xgp21p gp2b gp2r VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ balanced rise
xgp22n gp2 gp2b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pull-up gate
xgp22p gp2 gp2b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ balanced rise
xgn20n gn2r gn20 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
xgn20p gn2r gn20 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xgn21n gn2b gn2r VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the pull-down and keeper gates, falls first
xgn21p gn2b gn2r VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ balanced rise
xgn22n gn2 gn2b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pull-up gate
xgn22p gn2 gn2b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ balanced rise
xdrp2hu VREF gp2b bp2h bp2h sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reset at vref, falls on swp
xdrp2hk bp2h gp2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp2hd bp2h gp2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pull-down, moves on the decision
xdrn2lu VREF gp2 bn2l bn2l sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reset at 0, rises on swp
xdrn2lk bn2l gp2b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn2ld bn2l gp2b VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pull-down, moves on the decision
xdrn2hu VREF gn2b bn2h bn2h sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reset at vref, falls on swn
xdrn2hk bn2h gn2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn2hd bn2h gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pull-down, moves on the decision
xdrp2lu VREF gn2 bp2l bp2l sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reset at 0, rises on swn
xdrp2lk bp2l gn2b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp2ld bp2l gn2b VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pull-down, moves on the decision

* bit 3
xgp3na gp30 SWP3 gp3m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cal holds the reset levels
xgp3nb gp3m calb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xgp3pa gp30 SWP3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgp3pb gp30 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn3na gn30 SWN3 gn3m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cal holds the reset levels
xgn3nb gn3m calb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xgn3pa gn30 SWN3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn3pb gn30 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgp30n gp3r gp30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ taper
xgp30p gp3r gp30 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgp31n gp3b gp3r VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pull-down and keeper gates, falls first
xgp31p gp3b gp3r VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xgp32n gp3 gp3b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pull-up gate
xgp32p gp3 gp3b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balanced rise
xgn30n gn3r gn30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ taper
xgn30p gn3r gn30 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgn31n gn3b gn3r VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pull-down and keeper gates, falls first
xgn31p gn3b gn3r VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise
xgn32n gn3 gn3b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pull-up gate
xgn32p gn3 gn3b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balanced rise
xdrp3hu VREF gp3b bp3h bp3h sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reset at vref, falls on swp
xdrp3hk bp3h gp3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp3hd bp3h gp3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down, moves on the decision
xdrn3lu VREF gp3 bn3l bn3l sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reset at 0, rises on swp
xdrn3lk bn3l gp3b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn3ld bn3l gp3b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down, moves on the decision
xdrn3hu VREF gn3b bn3h bn3h sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reset at vref, falls on swn
xdrn3hk bn3h gn3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn3hd bn3h gn3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down, moves on the decision
xdrp3lu VREF gn3 bp3l bp3l sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reset at 0, rises on swn
xdrp3lk bp3l gn3b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp3ld bp3l gn3b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-down, moves on the decision

* bit 4
xgp4na gp40 SWP4 gp4m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cal holds the reset levels
xgp4nb gp4m calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgp4pa gp40 SWP4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgp4pb gp40 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn4na gn40 SWN4 gn4m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cal holds the reset levels
xgn4nb gn4m calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgn4pa gn40 SWN4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn4pb gn40 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgp40n gp4r gp40 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ taper
xgp40p gp4r gp40 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgp41n gp4b gp4r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pull-down and keeper gates, falls first
xgp41p gp4b gp4r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise
xgp42n gp4 gp4b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the pull-up gate
xgp42p gp4 gp4b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balanced rise
xgn40n gn4r gn40 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ taper
xgn40p gn4r gn40 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgn41n gn4b gn4r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pull-down and keeper gates, falls first
xgn41p gn4b gn4r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise
xgn42n gn4 gn4b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the pull-up gate
xgn42p gn4 gn4b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balanced rise
xdrp4hu VREF gp4b bp4h bp4h sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset at vref, falls on swp
xdrp4hk bp4h gp4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp4hd bp4h gp4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-down, moves on the decision
xdrn4lu VREF gp4 bn4l bn4l sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset at 0, rises on swp
xdrn4lk bn4l gp4b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn4ld bn4l gp4b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-down, moves on the decision
xdrn4hu VREF gn4b bn4h bn4h sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset at vref, falls on swn
xdrn4hk bn4h gn4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn4hd bn4h gn4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-down, moves on the decision
xdrp4lu VREF gn4 bp4l bp4l sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset at 0, rises on swn
xdrp4lk bp4l gn4b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp4ld bp4l gn4b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-down, moves on the decision

* bit 5
xgp5na gp50 SWP5 gp5m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cal holds the reset levels
xgp5nb gp5m calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgp5pa gp50 SWP5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgp5pb gp50 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn5na gn50 SWN5 gn5m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cal holds the reset levels
xgn5nb gn5m calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xgn5pa gn50 SWN5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgn5pb gn50 calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xgp50n gp5r gp50 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ taper
xgp50p gp5r gp50 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgp51n gp5b gp5r VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the pull-down and keeper gates, falls first
xgp51p gp5b gp5r VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgp52n gp5 gp5b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pull-up gate
xgp52p gp5 gp5b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise
xgn50n gn5r gn50 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ taper
xgn50p gn5r gn50 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgn51n gn5b gn5r VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the pull-down and keeper gates, falls first
xgn51p gn5b gn5r VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xgn52n gn5 gn5b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pull-up gate
xgn52p gn5 gn5b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise
xdrp5hu VREF gp5b bp5h bp5h sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset at vref, falls on swp
xdrp5hk bp5h gp5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp5hd bp5h gp5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-down, moves on the decision
xdrn5lu VREF gp5 bn5l bn5l sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset at 0, rises on swp
xdrn5lk bn5l gp5b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn5ld bn5l gp5b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-down, moves on the decision
xdrn5hu VREF gn5b bn5h bn5h sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset at vref, falls on swn
xdrn5hk bn5h gn5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrn5hd bn5h gn5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-down, moves on the decision
xdrp5lu VREF gn5 bp5l bp5l sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset at 0, rises on swn
xdrp5lk bp5l gn5b VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, holds the level at vref
xdrp5ld bp5l gn5b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-down, moves on the decision

* isolated p-well junctions
* Each follower's well is its width plus 3 um long and 4 um wide, on deep n-well at vdd. The
* capacitances are the kit's pw2dn diode model at 0.9 V reverse bias. That diode stops the
* transient of sample_track and cdac_settle, so it is not instanced.
cpwbp1a bp1a VDD 76f
cpwbp1b bp1b VDD 76f
cpwbn1a bn1a VDD 76f
cpwbn1b bn1b VDD 76f
cpwbp2h bp2h VDD 48f
cpwbn2l bn2l VDD 48f
cpwbn2h bn2h VDD 48f
cpwbp2l bp2l VDD 48f
cpwbp3h bp3h VDD 28f
cpwbn3l bn3l VDD 28f
cpwbn3h bn3h VDD 28f
cpwbp3l bp3l VDD 28f
cpwbp4h bp4h VDD 18f
cpwbn4l bn4l VDD 18f
cpwbn4h bn4h VDD 18f
cpwbp4l bp4l VDD 18f
cpwbp5h bp5h VDD 12f
cpwbn5l bn5l VDD 12f
cpwbn5h bn5h VDD 12f
cpwbp5l bp5l VDD 12f
.ends
