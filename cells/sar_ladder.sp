* sar_ladder
.subckt sar_ladder LADA14 LADA13 LADA12 LADA11 LADA10 LADA9 LADA8 LADA7 LADA6 LADA5 LADA4 LADA3 LADA2 LADA1 LADA0
+ LADB14 LADB13 LADB12 LADB11 LADB10 LADB9 LADB8 LADB7 LADB6 LADB5 LADB4 LADB3 LADB2 LADB1 LADB0 TOP SENSE VSS

* 108 equal units from VSS to TOP, SENSE held at VREF by sar_ladref, so a tap k units up sits
* at k/64 VREF at every supply and resistor corner (step 12.50 mV, TOP 1.350 V)
* window A 0.913 to 1.088 V, window B 1.113 to 1.288 V

* below sense
XR0 VSS n1 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit, about 760 ohm at tt, 16 uA in the string
XR1 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR2 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR3 n3 n4 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR4 n4 n5 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR5 n5 n6 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR6 n6 n7 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR7 n7 n8 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR8 n8 n9 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR9 n9 n10 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR10 n10 n11 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR11 n11 n12 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR12 n12 n13 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR13 n13 n14 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR14 n14 n15 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR15 n15 n16 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR16 n16 n17 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR17 n17 n18 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR18 n18 n19 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR19 n19 n20 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR20 n20 n21 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR21 n21 n22 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR22 n22 n23 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR23 n23 n24 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR24 n24 n25 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR25 n25 n26 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR26 n26 n27 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR27 n27 n28 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR28 n28 n29 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR29 n29 n30 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR30 n30 n31 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR31 n31 n32 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR32 n32 n33 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR33 n33 n34 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR34 n34 n35 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR35 n35 n36 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR36 n36 n37 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR37 n37 n38 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR38 n38 n39 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR39 n39 n40 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR40 n40 n41 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR41 n41 n42 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR42 n42 n43 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR43 n43 n44 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR44 n44 n45 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR45 n45 n46 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR46 n46 n47 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR47 n47 n48 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR48 n48 n49 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR49 n49 n50 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR50 n50 n51 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR51 n51 n52 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR52 n52 n53 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR53 n53 n54 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR54 n54 n55 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR55 n55 n56 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR56 n56 n57 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR57 n57 n58 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR58 n58 n59 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR59 n59 n60 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR60 n60 n61 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR61 n61 n62 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR62 n62 n63 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR63 n63 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit

* sense to window A
XR64 SENSE n65 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR65 n65 n66 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR66 n66 n67 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR67 n67 n68 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR68 n68 n69 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR69 n69 n70 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR70 n70 n71 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR71 n71 n72 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR72 n72 LADA0 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit

* window A
XR73 LADA0 LADA1 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR74 LADA1 LADA2 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR75 LADA2 LADA3 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR76 LADA3 LADA4 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR77 LADA4 LADA5 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR78 LADA5 LADA6 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR79 LADA6 LADA7 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR80 LADA7 LADA8 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR81 LADA8 LADA9 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR82 LADA9 LADA10 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR83 LADA10 LADA11 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR84 LADA11 LADA12 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR85 LADA12 LADA13 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR86 LADA13 LADA14 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit

* between the windows
XR87 LADA14 n88 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR88 n88 LADB0 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit

* window B
XR89 LADB0 LADB1 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR90 LADB1 LADB2 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR91 LADB2 LADB3 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR92 LADB3 LADB4 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR93 LADB4 LADB5 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR94 LADB5 LADB6 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR95 LADB6 LADB7 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR96 LADB7 LADB8 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR97 LADB8 LADB9 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR98 LADB9 LADB10 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR99 LADB10 LADB11 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR100 LADB11 LADB12 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR101 LADB12 LADB13 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR102 LADB13 LADB14 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit

* window B to top
XR103 LADB14 n104 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR104 n104 n105 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR105 n105 n106 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR106 n106 n107 VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit
XR107 n107 TOP VSS sky130_fd_pr__res_high_po w=0.69 l=0.5 ; unit

* tap decoupling
XCA0 LADA0 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; about 3.2 pF, holds the tap through the trim pairs' kick
XCA1 LADA1 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA2 LADA2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA3 LADA3 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA4 LADA4 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA5 LADA5 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA6 LADA6 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA7 LADA7 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA8 LADA8 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA9 LADA9 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA10 LADA10 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA11 LADA11 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA12 LADA12 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA13 LADA13 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCA14 LADA14 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB0 LADB0 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB1 LADB1 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB2 LADB2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB3 LADB3 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB4 LADB4 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB5 LADB5 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB6 LADB6 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB7 LADB7 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB8 LADB8 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB9 LADB9 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB10 LADB10 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB11 LADB11 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB12 LADB12 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB13 LADB13 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
XCB14 LADB14 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1 ; tap decoupling
.ends sar_ladder
