* code-centre inputs and decision record shared by the timing decks
* codes 32 (settling), 0, 15, 16, 31, 32, 47, 48, 63, one a conversion, changed while tracking
vsp vsp 0 pwl(
+ 0 {vcm+vref*(65/64-1)/2}
+ {1*period} {vcm+vref*(65/64-1)/2}
+ {1*period+300p} {vcm+vref*(1/64-1)/2}
+ {2*period} {vcm+vref*(1/64-1)/2}
+ {2*period+300p} {vcm+vref*(31/64-1)/2}
+ {3*period} {vcm+vref*(31/64-1)/2}
+ {3*period+300p} {vcm+vref*(33/64-1)/2}
+ {4*period} {vcm+vref*(33/64-1)/2}
+ {4*period+300p} {vcm+vref*(63/64-1)/2}
+ {5*period} {vcm+vref*(63/64-1)/2}
+ {5*period+300p} {vcm+vref*(65/64-1)/2}
+ {6*period} {vcm+vref*(65/64-1)/2}
+ {6*period+300p} {vcm+vref*(95/64-1)/2}
+ {7*period} {vcm+vref*(95/64-1)/2}
+ {7*period+300p} {vcm+vref*(97/64-1)/2}
+ {8*period} {vcm+vref*(97/64-1)/2}
+ {8*period+300p} {vcm+vref*(127/64-1)/2}
+ {9*period} {vcm+vref*(127/64-1)/2}
+ )
vsn vsn 0 pwl(
+ 0 {vcm-vref*(65/64-1)/2}
+ {1*period} {vcm-vref*(65/64-1)/2}
+ {1*period+300p} {vcm-vref*(1/64-1)/2}
+ {2*period} {vcm-vref*(1/64-1)/2}
+ {2*period+300p} {vcm-vref*(31/64-1)/2}
+ {3*period} {vcm-vref*(31/64-1)/2}
+ {3*period+300p} {vcm-vref*(33/64-1)/2}
+ {4*period} {vcm-vref*(33/64-1)/2}
+ {4*period+300p} {vcm-vref*(63/64-1)/2}
+ {5*period} {vcm-vref*(63/64-1)/2}
+ {5*period+300p} {vcm-vref*(65/64-1)/2}
+ {6*period} {vcm-vref*(65/64-1)/2}
+ {6*period+300p} {vcm-vref*(95/64-1)/2}
+ {7*period} {vcm-vref*(95/64-1)/2}
+ {7*period+300p} {vcm-vref*(97/64-1)/2}
+ {8*period} {vcm-vref*(97/64-1)/2}
+ {8*period+300p} {vcm-vref*(127/64-1)/2}
+ {9*period} {vcm-vref*(127/64-1)/2}
+ )
rsp vsp inp {rsrc}
rsn vsn inn {rsrc}

