* sar_sample
.subckt sar_sample VINP VINN VTP VTN TRK VDD VSS

* track phase inverters
xtrkn trkb TRK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 3 and 4 um gates on both sides
xtrkp trkb TRK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise
xtrk2n trkd trkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the kick, two inverters and the compensation gates
xtrk2p trkd trkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds trkd against the bottom-plate swing
xtrkdc trkd VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 $ 20 ff, damps the miller step from trkb without a gate of its own

* gate hold release
* trkg falls one slow inverter after trkd rises, so the gates are still held low while the
* kick swings zp and zn down. Released with trkb, the coupling pulled them 50 mV below ground.
xtrk4n trkg trkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its load sets the fall
xtrk4p trkg trkd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds trkg at the rail in hold
xtrkgc trkg VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 $ 35 ff, about 150 ps of overlap with the kick

* delayed release
* trke falls about 250 ps after trk rises, so the bottom plates stay grounded while the kick
* lifts the gates. Released earlier, they float and the gate charge pulls them below ground.
xtrk3n trke trkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the mim load sets the delay
xtrk3p trke trkd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise at the end of tracking
xtrkc trke VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 m=1 $ 65 ff delay load, a long-channel device here kicked trke above the rail

* The switch, its input device and the turn-on devices of each side share an isolated p-well
* (deep n-well on VDD) whose bias is the bootstrap capacitor's bottom plate, so the gate never
* stands more than the stored voltage above the channel or the body.

* p side switch
xswp VTP gp VINP cbp sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 45 ohm at vgs 0.87 vdd, vtp on the shared middle diffusion
xinp cbp gp VINP cbp sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the capacitor bottom to vinp within 0.5 ns
xcbp cbp trkb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ recharge path, grounds the bottom plate at the start of hold
xcep cbp trke VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the kick current with under 15 mv of bump
xcpp cbp trkb VINP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps lift the bottom plate at high inputs
xctp VDD gp ctp ctp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ recharge path
xtopp ctp zp gp ctp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ charges the 60 fF gate in about 100 ps
xzupp ctp gp zp ctp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the top device off in hold
xzdnp zp gp cbp cbp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the top device gate on the bottom plate
xzkp zkp trkd cbp cbp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick, kept off zp so trkd does not lift it
xzlp zp trke zkp cbp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick ends with the bottom-plate hold
xgcp gp VDD gxp VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode, keeps the boosted gate off the lower devices
xgdp gxp trkb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-off in under 250 ps
xgfp gxp trkg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the gate through the kick
xkdp gxp trkd gxp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ff, cancels part of the zp fall coupled through xtopp
xktp gxp TRK gxp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 ff, cancels the trkb fall coupled through xgdp
xcbootp ctp cbp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1 $ 400 ff, boost about 0.87 vdd

* n side switch
xswn VTN gn VINN cbn sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as the p side
xinn cbn gn VINN cbn sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the p side
xcbn cbn trkb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the p side
xcen cbn trke VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the p side
xcpn cbn trkb VINN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xctn VDD gn ctn ctn sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the p side
xtopn ctn zn gn ctn sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the p side
xzupn ctn gn zn ctn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xzdnn zn gn cbn cbn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xzkn zkn trkd cbn cbn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xzln zn trke zkn cbn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xgcn gn VDD gxn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the p side
xgdn gxn trkb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the p side
xgfn gxn trkg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xkdn gxn trkd gxn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the p side
xktn gxn TRK gxn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the p side
xcbootn ctn cbn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1 $ as the p side

* isolated p-well junctions
* Estimated capacitances of an 11 x 4 um well at 0.9 V reverse bias, from the kit's pw2dn diode
* model. That diode stops the transient (no end in 10 minutes at tt), so it is not instanced.
cpwp cbp VDD 21f
cpwn cbn VDD 21f

.ends
