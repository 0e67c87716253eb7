* Hybrid ADC macro with its power-down logic
.subckt adc_macro VINP VINN VREFP VREFN VCM CLK PD RSTN T0 T1 T2 T3 T4
+ RSTF INT SWAP XCF DBL REF TERN FF RF TIE AWAKE CDRDY CD0 CD1 CD2 CD3 CD4 CD5 CD6 CD7 CD8 CD9 CD10 CD11
+ CMPH CMPL RSTC DRDY DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 VDDA VDDD VDDC VSS

xcore VINP VINN VREFP VREFN VCM CLK PD T0 T1 T2 T3 T4
+ RSTFC INTC SWAPC XCFC DBLC REFC TERNC FFC RFC TIEC CMPH CMPL VDDA VDDD VSS adc_core
xpdl RSTF INT SWAP XCF DBL REF TERN FF RF TIE AWAKE CDRDY CD0 CD1 CD2 CD3 CD4 CD5 CD6 CD7 CD8 CD9 CD10 CD11
+ RSTFC INTC SWAPC XCFC DBLC REFC TERNC FFC RFC TIEC DRDY DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11
+ PD RSTN RSTC VDDC VDDD VSS pdlogic

* The controller's rail and outputs cross about 100 um of its own block
xwvddc VDDC VSS cparasitic c=20f
xwrstc RSTC VSS cparasitic c=5f
.ends adc_macro
