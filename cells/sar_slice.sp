* sar_slice
.subckt sar_slice VTP VTN FIRE CONV READY SWP SWN BIT TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ LAD14 LAD13 LAD12 LAD11 LAD10 LAD9 LAD8 LAD7 LAD6 LAD5 LAD4 LAD3 LAD2 LAD1 LAD0 TW VDD VSS

* slice clock, fire and conv
XMka1 fireb FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small gate load on the previous ready
XMka2 fireb CONV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the fire side
XMka3 fireb FIRE kmid VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; stacked pull-down, wide for the drawn fireb wire
XMka4 kmid CONV VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; stacked pull-down
XMkb1 ck fireb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16 ; drives the tail and five reset gates and about 25 ff of drawn wire
XMkb2 ck fireb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; resets the clock at the end of the conversion, not timed

* strong-arm tail
XMt tail ck VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0.87 as=1.16 pd=6.16 ps=8.24 ; strong, so the tail falls before the trim pairs gain a head start
XMtr tail ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; resets the tail node between decisions

* input pair
XMip xp VTP tail VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 nf=8 ad=0.9744 as=1.218 pd=5.68 ps=7.1 ; eight 0.84 um fingers, input capacitance budget
XMin xn VTN tail VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 nf=8 ad=0.9744 as=1.218 pd=5.68 ps=7.1 ; matched to XMip

* calibration pairs
* a quarter and a sixteenth of the input pair's w/l, at l=0.2, where the fine step varies least
* over the corners
XMcp xp gcp tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.2 nf=4 ad=0.3248 as=0.4872 pd=3.4 ps=5.1 ; coarse, four fingers of the fine device
XMcn xn gcn tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.2 nf=4 ad=0.3248 as=0.4872 pd=3.4 ps=5.1 ; coarse, four fingers of the fine device
XMfp xp gfp tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.2 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 ; fine, w/l of 2.8 at the length where the step varies least over the corners
XMfn xn gfn tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.2 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 ; fine, w/l of 2.8 at the length where the step varies least over the corners

* regeneration
XMlnp op on xp VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; cross-coupled nmos, wide because its mismatch led the offset
XMlnn on op xn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; matched to XMlnp
XMlpp op on VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; cross-coupled pmos, holds the decision
XMlpn on op VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; cross-coupled pmos, holds the decision

* reset
XMrop op ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output reset
XMron on ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output reset
XMrxp xp ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; internal node reset
XMrxn xn ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; internal node reset

* switch outputs
XMsp1 SWP op VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 ; 30 ff predriver and about 15 ff of drawn wire
XMsp2 SWP op VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds low in reset
XMsn1 SWN on VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 ; matched to the swp driver
XMsn2 SWN on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to the swp driver

* bit buffer, with a matching dummy on swn
XMb1 bitb SWP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum load on swp
XMb2 bitb SWP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on swp
XMb3 BIT bitb VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; flip-flop pin and wire
XMb4 BIT bitb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; flip-flop pin and wire
XMd1 dumb SWN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal load on swn
XMd2 dumb SWN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal load on swn

* ready gate
XMr1 rn1 SWP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow rise is fine, reset only
XMr2 done SWN rn1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow rise is fine, reset only
XMr3 done SWP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; either decision pulls down
XMr4 done SWN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; either decision pulls down

* ready
* one inverter after the ready gate: the drawn wire on done (about 16 fF) and READY sets the
* delay, about 0.3 ns from decision to READY at ss_cold on the extracted slice, which with the
* next slice's fire path covers the 0.4 ns that bit 1 takes to settle. Two more delay stages
* cost 42 uW of the power row in their drawn wiring
XMy3p READY done VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the next fire gates and the wire between slices
XMy3n READY done VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the next fire gates and the wire between slices

* trim bit complements
XMt6p trim6b TRIM6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
XMt6n trim6b TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
XMt5p trim5b TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
XMt5n trim5b TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
XMt4p trim4b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
XMt4n trim4b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
XMt3p trim3b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
XMt3n trim3b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
XMt2p trim2b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
XMt2n trim2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
XMt1p trim1b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
XMt1n trim1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
XMt0p trim0b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
XMt0n trim0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static

* coarse taps, lad(7+c) and lad(7-c)
XMch10a LAD7 TRIM3 ch10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch10b LAD8 trim3b ch10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch11a LAD9 TRIM3 ch11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch11b LAD10 trim3b ch11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch12a LAD11 TRIM3 ch12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch12b LAD12 trim3b ch12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch13a LAD13 TRIM3 ch13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch13b LAD14 trim3b ch13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch20a ch10 TRIM4 ch20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch20b ch11 trim4b ch20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch21a ch12 TRIM4 ch21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch21b ch13 trim4b ch21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch3a ch20 TRIM5 chi TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMch3b ch21 trim5b chi TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl10a LAD7 TRIM3 cl10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl10b LAD6 trim3b cl10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl11a LAD5 TRIM3 cl11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl11b LAD4 trim3b cl11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl12a LAD3 TRIM3 cl12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl12b LAD2 trim3b cl12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl13a LAD1 TRIM3 cl13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl13b LAD0 trim3b cl13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl20a cl10 TRIM4 cl20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl20b cl11 trim4b cl20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl21a cl12 TRIM4 cl21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl21b cl13 trim4b cl21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl3a cl20 TRIM5 clo TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMcl3b cl21 trim5b clo TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap

* fine taps, lad(7+f) and lad(7-f)
XMfh10a LAD7 TRIM0 fh10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh10b LAD8 trim0b fh10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh11a LAD9 TRIM0 fh11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh11b LAD10 trim0b fh11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh12a LAD11 TRIM0 fh12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh12b LAD12 trim0b fh12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh13a LAD13 TRIM0 fh13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh13b LAD14 trim0b fh13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh20a fh10 TRIM1 fh20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh20b fh11 trim1b fh20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh21a fh12 TRIM1 fh21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh21b fh13 trim1b fh21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh3a fh20 TRIM2 fhi TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfh3b fh21 trim2b fhi TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl10a LAD7 TRIM0 fl10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl10b LAD6 trim0b fl10 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl11a LAD5 TRIM0 fl11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl11b LAD4 trim0b fl11 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl12a LAD3 TRIM0 fl12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl12b LAD2 trim0b fl12 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl13a LAD1 TRIM0 fl13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl13b LAD0 trim0b fl13 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl20a fl10 TRIM1 fl20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl20b fl11 trim1b fl20 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl21a fl12 TRIM1 fl21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl21b fl13 trim1b fl21 TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl3a fl20 TRIM2 flo TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap
XMfl3b fl21 trim2b flo TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four in series, wide for a 3 ns hold time constant at the lowest tap

* sign swap, sign 0 puts the high tap on the vtn side
XMscn chi TRIM6 gcn TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps
XMscp clo TRIM6 gcp TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps
XMscx chi trim6b gcp TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps
XMscy clo trim6b gcn TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps
XMsfn fhi TRIM6 gfn TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps
XMsfp flo TRIM6 gfp TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps
XMsfx fhi trim6b gfp TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps
XMsfy flo trim6b gfn TW sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; last of the four in series, as wide as the taps

* trim charge dummies
* each trim gate takes its pair's channel charge from the ladder tap when the tail falls and
* gives it back at reset, more at the higher tap, which leaves the taps' ripple at the next
* FIRE edge as a trim drift. A copy of each pair device with source and drain on ckd, which
* rises as the tail falls, holds the same charge in reset and none in the decision, so the gate
* charge stays the same in both phases.
XMkd1 ckd fireb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so fireb and the decision slow by under 20 ps
XMkd2 ckd fireb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; small, so fireb and the decision slow by under 20 ps
XMdcp ckd gcp ckd VSS sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.2 nf=4 ad=0.3248 as=0.4872 pd=3.4 ps=5.1 ; copy of XMcp
XMdcn ckd gcn ckd VSS sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.2 nf=4 ad=0.3248 as=0.4872 pd=3.4 ps=5.1 ; copy of XMcn
XMdfp ckd gfp ckd VSS sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.2 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 ; copy of XMfp
XMdfn ckd gfn ckd VSS sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.2 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 ; copy of XMfn

* trim hold capacitors
XCgcp gcp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 ; about 55 ff, a 3 ns hold time constant at the lowest tap
XCgcn gcn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 ; about 55 ff, a 3 ns hold time constant at the lowest tap
XCgfp gfp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 ; about 55 ff, a 3 ns hold time constant at the lowest tap
XCgfn gfn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 ; about 55 ff, a 3 ns hold time constant at the lowest tap
.ends sar_slice
