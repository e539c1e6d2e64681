* sar_short
.subckt sar_short VTP VTN CAL VDD VSS

* gate driver
xdrvn calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static pin, speed unimportant
xdrvp calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pin, speed unimportant

* top-plate short
* The n-well stays on VDD because the top plates part by up to 0.8 V in normal conversions, which
* would forward-bias a junction of a well tied to either plate.
xswa VTP calb VTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1.6 kohm with its twin at 0.9 V and ss_cold, lvt because an nmos or a standard pmos is off there
xswb VTN calb VTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirrored twin, equal junctions on both plates
.ends
