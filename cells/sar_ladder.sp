* sar_ladder
.subckt sar_ladder LADA14 LADA13 LADA12 LADA11 LADA10 LADA9 LADA8 LADA7 LADA6 LADA5 LADA4 LADA3 LADA2 LADA1 LADA0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0 VDD VREF

* 72 equal units from vref to vdd, so every tap is a fixed fraction of vdd - vref
* the body goes to vref, the quiet decoupled rail, to keep supply ripple off the taps

* below window a
XRlo1 VREF nb1 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; about 1.46 kohm a unit, 9.5 ua at tt
XRlo2 nb1 nb2 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRlo3 nb2 nb3 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRlo4 nb3 LADA0 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit

* window a, centre 11 units up
XRa0 LADA0 LADA1 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa1 LADA1 LADA2 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa2 LADA2 LADA3 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa3 LADA3 LADA4 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa4 LADA4 LADA5 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa5 LADA5 LADA6 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa6 LADA6 LADA7 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa7 LADA7 LADA8 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa8 LADA8 LADA9 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa9 LADA9 LADA10 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa10 LADA10 LADA11 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa11 LADA11 LADA12 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa12 LADA12 LADA13 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRa13 LADA13 LADA14 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2

* between the windows
XRmid1 LADA14 nm1 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRmid2 nm1 LADB0 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit

* window b, centre 27 units up
XRb0 LADB0 LADB1 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb1 LADB1 LADB2 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb2 LADB2 LADB3 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb3 LADB3 LADB4 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb4 LADB4 LADB5 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb5 LADB5 LADB6 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb6 LADB6 LADB7 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb7 LADB7 LADB8 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb8 LADB8 LADB9 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb9 LADB9 LADB10 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb10 LADB10 LADB11 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb11 LADB11 LADB12 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb12 LADB12 LADB13 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2
XRb13 LADB13 LADB14 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; one tap step, vs/2

* above window b
XRhi1 LADB14 nt1 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi2 nt1 nt2 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi3 nt2 nt3 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi4 nt3 nt4 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi5 nt4 nt5 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi6 nt5 nt6 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi7 nt6 nt7 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi8 nt7 nt8 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi9 nt8 nt9 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi10 nt9 nt10 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi11 nt10 nt11 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi12 nt11 nt12 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi13 nt12 nt13 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi14 nt13 nt14 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi15 nt14 nt15 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi16 nt15 nt16 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi17 nt16 nt17 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi18 nt17 nt18 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi19 nt18 nt19 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi20 nt19 nt20 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi21 nt20 nt21 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi22 nt21 nt22 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi23 nt22 nt23 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi24 nt23 nt24 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi25 nt24 nt25 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi26 nt25 nt26 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi27 nt26 nt27 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi28 nt27 nt28 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi29 nt28 nt29 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi30 nt29 nt30 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi31 nt30 nt31 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi32 nt31 nt32 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi33 nt32 nt33 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi34 nt33 nt34 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi35 nt34 nt35 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi36 nt35 nt36 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi37 nt36 nt37 VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
XRhi38 nt37 VDD VREF sky130_fd_pr__res_high_po w=0.35 l=0.5 ; unit
.ends sar_ladder
