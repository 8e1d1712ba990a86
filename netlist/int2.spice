* second integrator: switch network, OTA2 and its CMFB
* int2 samples w1 in P2 and transfers in P1
.subckt int2 VINP VINN VREFP VREFN VCM VCMI OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VBP VBPC VBN VBNC VDD VSS
xsw VINP VINN VREFP VREFN VCM VCMI SP SN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VDD VSS int2_sw
xota SN SP OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS ota2
xcmfb OUTP OUTN CMC VCM VBN P1 P1B P2 P2B VDD VSS cmfb
.ends int2
