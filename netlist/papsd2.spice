* second-order switched-capacitor sigma-delta modulator
.include netlist/int1.spice
.include netlist/int2.spice
.subckt papsd2 VINP VINN VREFP VREFN VCM CLK RST DOUT VDD VSS
xbias VDD VSS VBP VBPC VBN VBNC VCMI bias
xclk CLK RST P1 P1B P1E P1EB P2 P2B P2E P2EB LAT VDD VSS clkgen
xint1 VINP VINN VREFP VREFN VCM VCMI W1P W1N P1 P1B P1E P1EB P2 P2B P2E P2EB DOUT DB RST
+ VBP VBN VBNC VDD VSS int1
xint2 W1P W1N VREFP VREFN VCM VCMI W2P W2N P1 P1B P1E P1EB P2 P2B P2E P2EB DOUT DB RST
+ VBP VBPC VBN VBNC VDD VSS int2
* the comparator's Q is DOUT and drives both DACs
xcomp W2P W2N LAT DOUT DB VDD VSS comp
.ends papsd2
