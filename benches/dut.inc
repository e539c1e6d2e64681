* converter under test, every trim code 0, test mode off
xc inp inn clk lo
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ dout5 dout4 dout3 dout2 dout1 dout0 vref vdd 0 sar_core
