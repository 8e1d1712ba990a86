* first integrator: CDS switch network, OTA1 and its CMFB
* XP drives the inverting input, so OUTP closes the loop through CINT and the P1 X-OUT switch
.subckt int1 VINP VINN VREFP VREFN VCM VCMI OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VBP VBN VBNC VDD VSS
xsw VINP VINN VREFP VREFN VCM VCMI SP SN XP XN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VDD VSS int1_sw
xamp XN XP OUTP OUTN CMC VCM VBP VBN VBNC P1 P1B P2 P2B VDD VSS ota1_cm
.ends int1

* OTA1 with its CMFB, whose reference VBCM comes from OTA1's own sink replica
.subckt ota1_cm INP INN OUTP OUTN CMC VCM VBP VBN VBNC P1 P1B P2 P2B VDD VSS
xota INP INN OUTP OUTN CMC VBCM VBP VBN VBNC VDD VSS ota1
xcmfb OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B VDD VSS cmfb
.ends ota1_cm
