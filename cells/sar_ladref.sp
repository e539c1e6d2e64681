* sar_ladref
.subckt sar_ladref VREF SENSE TOP VDD VSS

* bias
* a resistor into a diode has one operating point, so the loop needs no start-up circuit
XRb1 VDD nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; eight in series, about 800 kohm, 1.5 uA at tt
XRb2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb4 nr3 nr4 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb5 nr4 nr5 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb6 nr5 nr6 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb7 nr6 nr7 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb8 nr7 nbias VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XMba nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two diode units against the tail's half unit
XMbb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second diode unit
XMt ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail, 0.4 uA at tt, sets the crossover with XCc

* input pair
* low-threshold NMOS takes VREF directly and still leaves the tail about 0.24 V at ss_cold and 1.62 V
XM1 nd SENSE ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, an offset of about 3 mV scales every tap by 0.4%
XM2 ng VREF ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XM1

* mirror load
XM3 nd nd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, for output resistance
XM4 ng nd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XM3

* pass device
* twice the width that would match the load's gate voltage, so the gate stays clear of the
* tail at ss_cold, and near weak inversion, so 0.27 V of drain voltage at 1.62 V keeps it saturated
XMp TOP ng VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; 16 uA into the string

* compensation
* Miller capacitor from the pass gate to TOP, crossover near 40 kHz, well below the pole that
* window A's tap capacitors put between TOP and SENSE
XCc ng TOP sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1 ; about 10 pF
.ends sar_ladref
