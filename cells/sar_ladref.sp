* sar_ladref
.subckt sar_ladref VREF SENSE TOP VDD VSS

* bias
* a resistor into a diode has one operating point, so the loop needs no start-up circuit
XRb1 VDD nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; eight in series, about 800 kohm, 1.4 uA at tt
XRb2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb4 nr3 nr4 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb5 nr4 nr5 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb6 nr5 nr6 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb7 nr6 nr7 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XRb8 nr7 nbias VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; bias resistor
XMba nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two diode units against the tail's one and a half
XMbb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second diode unit
XMt ntail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; tail, 1.0 uA at tt, slews XCc at power-up

* input pair
* low-threshold NMOS takes VREF directly and, with the source resistors, still leaves the tail
* 0.17 V at ss_cold and 1.62 V
XM1 nd SENSE ns1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2, an offset of about 3 mV scales every tap by 0.4%
XM2 ng VREF ns2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XM1

* source degeneration
* cuts the pair's transconductance to about a third, so the tail that slews XCc at power-up can be
* 2.6 times the old 0.4 uA while the crossover stays under 80 kHz
XRs1 ns1 ntail VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; about 150 kohm, 80 mV at tt
XRs2 ns2 ntail VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; matched to XRs1

* mirror load
XM3 nd nd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, for output resistance
XM4 ng nd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XM3

* pass device
* twice the width that would match the load's gate voltage, so the gate stays clear of the
* tail at ss_cold, and near weak inversion, so 0.27 V of drain voltage at 1.62 V keeps it saturated
XMp TOP ng VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; 16.4 uA into the string at tt, 14.9 at ss_cold, 18.5 at ff_hot

* compensation
* XCc is a Miller capacitor from the pass gate to TOP, but it reaches TOP through the lead
* resistor XRz, and XCg ties the pass gate to VDD. At 3.125 MHz XCg is about 10 kohm against
* 250 kohm of XRz, so the gate follows VDD ripple and the pass device stays a current source
* instead of a diode from VDD. With XCc straight on TOP, window B's end taps rippled 9.4 mVpp
* apart for 30 mVpp on the board at tt, and now 0.9 mVpp.
XCc ng nz sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1 ; about 5 pF, 2500 um2, crossover 54 kHz at ss_cold to 79 kHz at ff_hot
XRz1 nz nz1 VSS sky130_fd_pr__res_high_po w=0.35 l=125 ; lead resistor, two in series, about 250 kohm, zero near 130 kHz
XRz2 nz1 TOP VSS sky130_fd_pr__res_high_po w=0.35 l=125 ; lead resistor
XCg ng VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1 ; about 5 pF, 2500 um2, holds the pass gate to VDD at the ripple frequency
.ends sar_ladref
