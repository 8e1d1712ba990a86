v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=VINP}
C {ipin.sym} -400 -980 0 0 {name=p2 lab=VINN}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=VCMI}
C {iopin.sym} -400 -880 0 0 {name=p7 lab=SP}
C {iopin.sym} -400 -860 0 0 {name=p8 lab=SN}
C {iopin.sym} -400 -840 0 0 {name=p9 lab=XP}
C {iopin.sym} -400 -820 0 0 {name=p10 lab=XN}
C {iopin.sym} -400 -800 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -400 -780 0 0 {name=p12 lab=OUTN}
C {ipin.sym} -400 -760 0 0 {name=p13 lab=P1}
C {ipin.sym} -400 -740 0 0 {name=p14 lab=P1B}
C {ipin.sym} -400 -720 0 0 {name=p15 lab=P1E}
C {ipin.sym} -400 -700 0 0 {name=p16 lab=P1EB}
C {ipin.sym} -400 -680 0 0 {name=p17 lab=P2}
C {ipin.sym} -400 -660 0 0 {name=p18 lab=P2B}
C {ipin.sym} -400 -640 0 0 {name=p19 lab=P2E}
C {ipin.sym} -400 -620 0 0 {name=p20 lab=P2EB}
C {ipin.sym} -400 -600 0 0 {name=p21 lab=D}
C {ipin.sym} -400 -580 0 0 {name=p22 lab=DB}
C {ipin.sym} -400 -560 0 0 {name=p23 lab=RST}
C {iopin.sym} -400 -540 0 0 {name=p24 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p25 lab=VSS}
T {positive half} 0 -760 0 0 0.4 0.4 {}
T {input sampling gate, long l} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MINNP l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=AP}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VINP}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -600 0 0 {name=MINPP l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -630 0 1 {name=l5 lab=VINP}
C {lab_pin.sym} 200 -600 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 240 -570 0 1 {name=l7 lab=AP}
C {lab_pin.sym} 240 -600 0 1 {name=l8 lab=VDD}
T {summing plate to vcmi, early} 440 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -600 0 0 {name=MSUMP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -630 0 1 {name=l9 lab=SP}
C {lab_pin.sym} 420 -600 0 0 {name=l10 lab=SUMG}
C {lab_pin.sym} 460 -570 0 1 {name=l11 lab=VCMI}
C {lab_pin.sym} 460 -600 0 1 {name=l12 lab=VSS}
T {input plate to vcm} 660 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -600 0 0 {name=MAVP l=0.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -630 0 1 {name=l13 lab=AP}
C {lab_pin.sym} 640 -600 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 680 -570 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 680 -600 0 1 {name=l16 lab=VSS}
T {dac: vrefn when d, vrefp when db} 880 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -600 0 0 {name=MRNPP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -630 0 1 {name=l17 lab=RP}
C {lab_pin.sym} 860 -600 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 900 -570 0 1 {name=l19 lab=RNP}
C {lab_pin.sym} 900 -600 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=MRNDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l21 lab=RNP}
C {lab_pin.sym} 1080 -600 0 0 {name=l22 lab=D}
C {lab_pin.sym} 1120 -570 0 1 {name=l23 lab=VREFN}
C {lab_pin.sym} 1120 -600 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -600 0 0 {name=MRPPP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -630 0 1 {name=l25 lab=RPP}
C {lab_pin.sym} 1300 -600 0 0 {name=l26 lab=P1B}
C {lab_pin.sym} 1340 -570 0 1 {name=l27 lab=RP}
C {lab_pin.sym} 1340 -600 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -600 0 0 {name=MRPDP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -630 0 1 {name=l29 lab=VREFP}
C {lab_pin.sym} 1520 -600 0 0 {name=l30 lab=D}
C {lab_pin.sym} 1560 -570 0 1 {name=l31 lab=RPP}
C {lab_pin.sym} 1560 -600 0 1 {name=l32 lab=VDD}
T {reference plate to vcm} 1760 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -600 0 0 {name=MRVP l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -630 0 1 {name=l33 lab=RP}
C {lab_pin.sym} 1740 -600 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 1780 -570 0 1 {name=l35 lab=VCM}
C {lab_pin.sym} 1780 -600 0 1 {name=l36 lab=VSS}
T {x to out gate, long l} 1980 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -600 0 0 {name=MXONP l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -630 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 1960 -600 0 0 {name=l38 lab=XOG}
C {lab_pin.sym} 2000 -570 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 2000 -600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=MXOPP l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 2180 -600 0 0 {name=l42 lab=XOGB}
C {lab_pin.sym} 2220 -570 0 1 {name=l43 lab=XP}
C {lab_pin.sym} 2220 -600 0 1 {name=l44 lab=VDD}
T {cint to summing node, early} 2420 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -600 0 0 {name=MINTP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -630 0 1 {name=l45 lab=IP}
C {lab_pin.sym} 2400 -600 0 0 {name=l46 lab=INTG}
C {lab_pin.sym} 2440 -570 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 2440 -600 0 1 {name=l48 lab=VSS}
T {reset across cint plates} 2640 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -600 0 0 {name=MRSTP l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -630 0 1 {name=l49 lab=IP}
C {lab_pin.sym} 2620 -600 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 2660 -570 0 1 {name=l51 lab=JP}
C {lab_pin.sym} 2660 -600 0 1 {name=l52 lab=VSS}
T {1 pf units} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -320 0 0 {name=CSP[9:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -350 0 1 {name=l53 lab=SP}
C {lab_pin.sym} 0 -290 0 1 {name=l54 lab=AP}
C {sg13g2_pr/cap_cmim.sym} 220 -320 0 0 {name=CREFP[1:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l55 lab=SP}
C {lab_pin.sym} 220 -290 0 1 {name=l56 lab=RP}
C {sg13g2_pr/cap_cmim.sym} 440 -320 0 0 {name=CCDSP[4:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 440 -350 0 1 {name=l57 lab=SP}
C {lab_pin.sym} 440 -290 0 1 {name=l58 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 660 -320 0 0 {name=CINTP[9:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 660 -350 0 1 {name=l59 lab=IP}
C {lab_pin.sym} 660 -290 0 1 {name=l60 lab=JP}
C {sg13g2_pr/cap_cmim.sym} 1980 -320 0 0 {name=CPAIRP model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 -350 0 1 {name=l80 lab=IP}
C {lab_pin.sym} 1980 -290 0 1 {name=l81 lab=VSS}
T {cint output plate to out in p2} 2860 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -600 0 0 {name=MONNP l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -630 0 1 {name=l70 lab=JP}
C {lab_pin.sym} 2840 -600 0 0 {name=l71 lab=ONG}
C {lab_pin.sym} 2880 -570 0 1 {name=l72 lab=OUTP}
C {lab_pin.sym} 2880 -600 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -600 0 0 {name=MONPP l=0.5u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -630 0 1 {name=l74 lab=OUTP}
C {lab_pin.sym} 3060 -600 0 0 {name=l75 lab=ONGB}
C {lab_pin.sym} 3100 -570 0 1 {name=l76 lab=JP}
C {lab_pin.sym} 3100 -600 0 1 {name=l77 lab=VDD}
T {negative half} 0 -160 0 0 0.4 0.4 {}
T {input sampling gate, long l} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINNN l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l101 lab=AN}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l103 lab=VINN}
C {lab_pin.sym} 20 0 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MINPN l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l105 lab=VINN}
C {lab_pin.sym} 200 0 0 0 {name=l106 lab=P1B}
C {lab_pin.sym} 240 30 0 1 {name=l107 lab=AN}
C {lab_pin.sym} 240 0 0 1 {name=l108 lab=VDD}
T {summing plate to vcmi, early} 440 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MSUMN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l109 lab=SN}
C {lab_pin.sym} 420 0 0 0 {name=l110 lab=SUMG}
C {lab_pin.sym} 460 30 0 1 {name=l111 lab=VCMI}
C {lab_pin.sym} 460 0 0 1 {name=l112 lab=VSS}
T {input plate to vcm} 660 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MAVN l=0.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l113 lab=AN}
C {lab_pin.sym} 640 0 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 680 30 0 1 {name=l115 lab=VCM}
C {lab_pin.sym} 680 0 0 1 {name=l116 lab=VSS}
T {dac: vrefn when db, vrefp when d} 880 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MRNPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l117 lab=RN}
C {lab_pin.sym} 860 0 0 0 {name=l118 lab=P1}
C {lab_pin.sym} 900 30 0 1 {name=l119 lab=RNN}
C {lab_pin.sym} 900 0 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MRNDN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l121 lab=RNN}
C {lab_pin.sym} 1080 0 0 0 {name=l122 lab=DB}
C {lab_pin.sym} 1120 30 0 1 {name=l123 lab=VREFN}
C {lab_pin.sym} 1120 0 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MRPPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l125 lab=RPN}
C {lab_pin.sym} 1300 0 0 0 {name=l126 lab=P1B}
C {lab_pin.sym} 1340 30 0 1 {name=l127 lab=RN}
C {lab_pin.sym} 1340 0 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MRPDN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l129 lab=VREFP}
C {lab_pin.sym} 1520 0 0 0 {name=l130 lab=DB}
C {lab_pin.sym} 1560 30 0 1 {name=l131 lab=RPN}
C {lab_pin.sym} 1560 0 0 1 {name=l132 lab=VDD}
T {reference plate to vcm} 1760 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MRVN l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l133 lab=RN}
C {lab_pin.sym} 1740 0 0 0 {name=l134 lab=P2}
C {lab_pin.sym} 1780 30 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 1780 0 0 1 {name=l136 lab=VSS}
T {x to out gate, long l} 1980 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MXONN l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l137 lab=XN}
C {lab_pin.sym} 1960 0 0 0 {name=l138 lab=XOG}
C {lab_pin.sym} 2000 30 0 1 {name=l139 lab=OUTN}
C {lab_pin.sym} 2000 0 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MXOPN l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l141 lab=OUTN}
C {lab_pin.sym} 2180 0 0 0 {name=l142 lab=XOGB}
C {lab_pin.sym} 2220 30 0 1 {name=l143 lab=XN}
C {lab_pin.sym} 2220 0 0 1 {name=l144 lab=VDD}
T {cint to summing node, early} 2420 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 0 {name=MINTN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 1 {name=l145 lab=IN}
C {lab_pin.sym} 2400 0 0 0 {name=l146 lab=INTG}
C {lab_pin.sym} 2440 30 0 1 {name=l147 lab=SN}
C {lab_pin.sym} 2440 0 0 1 {name=l148 lab=VSS}
T {reset across cint plates} 2640 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 0 0 0 {name=MRSTN l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l149 lab=IN}
C {lab_pin.sym} 2620 0 0 0 {name=l150 lab=RST}
C {lab_pin.sym} 2660 30 0 1 {name=l151 lab=JN}
C {lab_pin.sym} 2660 0 0 1 {name=l152 lab=VSS}
T {1 pf units} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CSN[9:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 1 {name=l153 lab=SN}
C {lab_pin.sym} 0 310 0 1 {name=l154 lab=AN}
C {sg13g2_pr/cap_cmim.sym} 220 280 0 0 {name=CREFN[1:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l155 lab=SN}
C {lab_pin.sym} 220 310 0 1 {name=l156 lab=RN}
C {sg13g2_pr/cap_cmim.sym} 440 280 0 0 {name=CCDSN[4:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l157 lab=SN}
C {lab_pin.sym} 440 310 0 1 {name=l158 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 660 280 0 0 {name=CINTN[9:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l159 lab=IN}
C {lab_pin.sym} 660 310 0 1 {name=l160 lab=JN}
C {sg13g2_pr/cap_cmim.sym} 1980 280 0 0 {name=CPAIRN model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 250 0 1 {name=l180 lab=IN}
C {lab_pin.sym} 1980 310 0 1 {name=l181 lab=VSS}
T {cint output plate to out in p2} 2860 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 0 0 0 {name=MONNN l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 1 {name=l170 lab=JN}
C {lab_pin.sym} 2840 0 0 0 {name=l171 lab=ONG}
C {lab_pin.sym} 2880 30 0 1 {name=l172 lab=OUTN}
C {lab_pin.sym} 2880 0 0 1 {name=l173 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 0 0 0 {name=MONPN l=0.5u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l174 lab=OUTN}
C {lab_pin.sym} 3060 0 0 0 {name=l175 lab=ONGB}
C {lab_pin.sym} 3100 30 0 1 {name=l176 lab=JN}
C {lab_pin.sym} 3100 0 0 1 {name=l177 lab=VDD}
T {input tg, l = 0.5u for low vt at slow_cold,
width for the 2.5 kohm cs path; no dc current} -20 -550 0 0 0.2 0.2 {}
T {pmos half of the input tg, same size
for the top of the input range; no dc current} 200 -550 0 0 0.2 0.2 {}
T {s to vcmi on sumg (p1e or rst), vgs = vdd - vcmi, short l;
opens first, so its charge is signal-free; no dc current} 420 -550 0 0 0.2 0.2 {}
T {cs input plate to vcm, carries the whole
sampled charge, wide long-l nmos; no dc current} 640 -550 0 0 0.2 0.2 {}
T {dac nmos at vrefn, vgs near vdd,
small for 2 pf; no dc current} 860 -550 0 0 0.2 0.2 {}
T {dac nmos selected by d,
as its series partner; no dc current} 1080 -550 0 0 0.2 0.2 {}
T {dac pmos at vrefp, twice the nmos
width for hole mobility; no dc current} 1300 -550 0 0 0.2 0.2 {}
T {dac pmos selected by d,
as its series partner; no dc current} 1520 -550 0 0 0.2 0.2 {}
T {cref plate to vcm in p2,
long l for low vt at vcm; no dc current} 1740 -550 0 0 0.2 0.2 {}
T {x-out tg in p1 and through rst, under 5 kohm
so its pole stays above 35 mhz; no dc current} 1960 -550 0 0 0.2 0.2 {}
T {pmos half of x-out for the top
of the out range; no dc current} 2180 -550 0 0 0.2 0.2 {}
T {cint to s on p2e; both its terminals sit at vcmi
while it is open, so it does not leak; no dc current} 2400 -550 0 0 0.2 0.2 {}
T {reset across the cint plates, long l;
in p1 vgs <= -0.2 v on both halves; no dc current} 2620 -550 0 0 0.2 0.2 {}
T {cint output plate to out in p2, in the ota1 loop:
0.64 kohm at slow_cold puts its pole with cint
above 40 mhz; open in p1, so jp keeps vcm +-w1/2
and ip stays at vcmi; opens after p2e, so its charge
moves the floating pair, not ip's charge; no dc current} 2840 -550 0 0 0.2 0.2 {}
T {pmos half for the top of the
out range, same size; no dc current} 3060 -550 0 0 0.2 0.2 {}
T {input tg, l = 0.5u for low vt at slow_cold,
width for the 2.5 kohm cs path; no dc current} -20 50 0 0 0.2 0.2 {}
T {pmos half of the input tg, same size
for the top of the input range; no dc current} 200 50 0 0 0.2 0.2 {}
T {s to vcmi on sumg (p1e or rst), vgs = vdd - vcmi, short l;
opens first, so its charge is signal-free; no dc current} 420 50 0 0 0.2 0.2 {}
T {cs input plate to vcm, carries the whole
sampled charge, wide long-l nmos; no dc current} 640 50 0 0 0.2 0.2 {}
T {dac nmos at vrefn, vgs near vdd,
small for 2 pf; no dc current} 860 50 0 0 0.2 0.2 {}
T {dac nmos selected by d,
as its series partner; no dc current} 1080 50 0 0 0.2 0.2 {}
T {dac pmos at vrefp, twice the nmos
width for hole mobility; no dc current} 1300 50 0 0 0.2 0.2 {}
T {dac pmos selected by d,
as its series partner; no dc current} 1520 50 0 0 0.2 0.2 {}
T {cref plate to vcm in p2,
long l for low vt at vcm; no dc current} 1740 50 0 0 0.2 0.2 {}
T {x-out tg in p1 and through rst, under 5 kohm
so its pole stays above 35 mhz; no dc current} 1960 50 0 0 0.2 0.2 {}
T {pmos half of x-out for the top
of the out range; no dc current} 2180 50 0 0 0.2 0.2 {}
T {cint to s on p2e; both its terminals sit at vcmi
while it is open, so it does not leak; no dc current} 2400 50 0 0 0.2 0.2 {}
T {reset across the cint plates, long l;
in p1 vgs <= -0.2 v on both halves; no dc current} 2620 50 0 0 0.2 0.2 {}
T {cint output plate to out in p2, in the ota1 loop:
0.64 kohm at slow_cold puts its pole with cint
above 40 mhz; open in p1, so jp keeps vcm +-w1/2
and ip stays at vcmi; opens after p2e, so its charge
moves the floating pair, not ip's charge; no dc current} 2840 50 0 0 0.2 0.2 {}
T {pmos half for the top of the
out range, same size; no dc current} 3060 50 0 0 0.2 0.2 {}
T {cs, 10 units: ai1 = cs/cint = 1} -20 -270 0 0 0.2 0.2 {}
T {cref, 2 units: af1 = cref/cint = 0.2} 200 -270 0 0 0.2 0.2 {}
T {ccds, 5 units: holds ota1 offset in p1} 420 -270 0 0 0.2 0.2 {}
T {cint, 10 units: both plates float in p1} 640 -270 0 0 0.2 0.2 {}
T {cs, 10 units: ai1 = cs/cint = 1} -20 330 0 0 0.2 0.2 {}
T {cref, 2 units: af1 = cref/cint = 0.2} 200 330 0 0 0.2 0.2 {}
T {ccds, 5 units: holds ota1 offset in p1} 420 330 0 0 0.2 0.2 {}
T {cint, 10 units: both plates float in p1} 640 330 0 0 0.2 0.2 {}
T {pair capacitor, 1 pf: holds the floating cint pair
against the output switch's charge, so jp stays
0.1 v clear of the rails at the w1 peak; on ip,
not jp, so that ota1 does not carry it in p2} 1960 -270 0 0 0.2 0.2 {}
T {pair capacitor, 1 pf: holds the floating cint pair
against the output switch's charge, so jp stays
0.1 v clear of the rails at the w1 peak; on ip,
not jp, so that ota1 does not carry it in p2} 1960 330 0 0 0.2 0.2 {}
T {reset steering: while rst is high ota1 stays in its p1 unity-gain configuration and cint is
cleared by mrst, while the phases and both cmfbs keep running} 0 600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MG1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l301 lab=XON}
C {lab_pin.sym} -20 700 0 0 {name=l302 lab=P1}
C {lab_pin.sym} 20 730 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l304 lab=VSS}
T {xon = nor(p1, rst)} -40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 700 0 0 {name=MG1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 670 0 1 {name=l305 lab=XON}
C {lab_pin.sym} 200 700 0 0 {name=l306 lab=RST}
C {lab_pin.sym} 240 730 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 240 700 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 700 0 0 {name=MG1C l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 420 700 0 0 {name=l310 lab=RST}
C {lab_pin.sym} 460 730 0 1 {name=l311 lab=XOS}
C {lab_pin.sym} 460 700 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 700 0 0 {name=MG1D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 670 0 1 {name=l313 lab=XOS}
C {lab_pin.sym} 640 700 0 0 {name=l314 lab=P1}
C {lab_pin.sym} 680 730 0 1 {name=l315 lab=XON}
C {lab_pin.sym} 680 700 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 700 0 0 {name=MG2A l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l317 lab=XOG}
C {lab_pin.sym} 860 700 0 0 {name=l318 lab=XON}
C {lab_pin.sym} 900 730 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 900 700 0 1 {name=l320 lab=VSS}
T {drivers as strong as the clock generator's, for the x-out gates} 840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MG2B l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 1080 700 0 0 {name=l322 lab=XON}
C {lab_pin.sym} 1120 730 0 1 {name=l323 lab=XOG}
C {lab_pin.sym} 1120 700 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 700 0 0 {name=MG3A l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 670 0 1 {name=l325 lab=XOGB}
C {lab_pin.sym} 1300 700 0 0 {name=l326 lab=XOG}
C {lab_pin.sym} 1340 730 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 1340 700 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 700 0 0 {name=MG3B l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 670 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 1520 700 0 0 {name=l330 lab=XOG}
C {lab_pin.sym} 1560 730 0 1 {name=l331 lab=XOGB}
C {lab_pin.sym} 1560 700 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MG4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l333 lab=SUMN}
C {lab_pin.sym} -20 900 0 0 {name=l334 lab=P1E}
C {lab_pin.sym} 20 930 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l336 lab=VSS}
T {sumn = nor(p1e, rst)} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 900 0 0 {name=MG4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 870 0 1 {name=l337 lab=SUMN}
C {lab_pin.sym} 200 900 0 0 {name=l338 lab=RST}
C {lab_pin.sym} 240 930 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 240 900 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 900 0 0 {name=MG4C l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 420 900 0 0 {name=l342 lab=RST}
C {lab_pin.sym} 460 930 0 1 {name=l343 lab=SUMS}
C {lab_pin.sym} 460 900 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 900 0 0 {name=MG4D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 870 0 1 {name=l345 lab=SUMS}
C {lab_pin.sym} 640 900 0 0 {name=l346 lab=P1E}
C {lab_pin.sym} 680 930 0 1 {name=l347 lab=SUMN}
C {lab_pin.sym} 680 900 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 900 0 0 {name=MG5A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l349 lab=SUMG}
C {lab_pin.sym} 860 900 0 0 {name=l350 lab=SUMN}
C {lab_pin.sym} 900 930 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 900 900 0 1 {name=l352 lab=VSS}
T {two summing switches only} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MG5B l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 1080 900 0 0 {name=l354 lab=SUMN}
C {lab_pin.sym} 1120 930 0 1 {name=l355 lab=SUMG}
C {lab_pin.sym} 1120 900 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MG6A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l357 lab=INTG}
C {lab_pin.sym} -20 1100 0 0 {name=l358 lab=P2EB}
C {lab_pin.sym} 20 1130 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l360 lab=VSS}
T {intg = nor(p2eb, rst): p2e while rst is low} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1100 0 0 {name=MG6B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l361 lab=INTG}
C {lab_pin.sym} 200 1100 0 0 {name=l362 lab=RST}
C {lab_pin.sym} 240 1130 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 240 1100 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1100 0 0 {name=MG6C l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l365 lab=VDD}
C {lab_pin.sym} 420 1100 0 0 {name=l366 lab=RST}
C {lab_pin.sym} 460 1130 0 1 {name=l367 lab=INTS}
C {lab_pin.sym} 460 1100 0 1 {name=l368 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1100 0 0 {name=MG6D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1070 0 1 {name=l369 lab=INTS}
C {lab_pin.sym} 640 1100 0 0 {name=l370 lab=P2EB}
C {lab_pin.sym} 680 1130 0 1 {name=l371 lab=INTG}
C {lab_pin.sym} 680 1100 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MG7A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l373 lab=ONN}
C {lab_pin.sym} -20 1300 0 0 {name=l374 lab=P2B}
C {lab_pin.sym} 20 1330 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l376 lab=VSS}
T {onn = nor(p2b, rst): p2 while rst is low} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1300 0 0 {name=MG7B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l377 lab=ONN}
C {lab_pin.sym} 200 1300 0 0 {name=l378 lab=RST}
C {lab_pin.sym} 240 1330 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 240 1300 0 1 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1300 0 0 {name=MG7C l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 420 1300 0 0 {name=l382 lab=RST}
C {lab_pin.sym} 460 1330 0 1 {name=l383 lab=ONS}
C {lab_pin.sym} 460 1300 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1300 0 0 {name=MG7D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1270 0 1 {name=l385 lab=ONS}
C {lab_pin.sym} 640 1300 0 0 {name=l386 lab=P2B}
C {lab_pin.sym} 680 1330 0 1 {name=l387 lab=ONN}
C {lab_pin.sym} 680 1300 0 1 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1300 0 0 {name=MG8A l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l389 lab=ONGB}
C {lab_pin.sym} 860 1300 0 0 {name=l390 lab=ONN}
C {lab_pin.sym} 900 1330 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 900 1300 0 1 {name=l392 lab=VSS}
T {strong drivers for the j-out gates} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MG8B l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 1080 1300 0 0 {name=l394 lab=ONN}
C {lab_pin.sym} 1120 1330 0 1 {name=l395 lab=ONGB}
C {lab_pin.sym} 1120 1300 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1300 0 0 {name=MG9A l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1270 0 1 {name=l397 lab=ONG}
C {lab_pin.sym} 1300 1300 0 0 {name=l398 lab=ONGB}
C {lab_pin.sym} 1340 1330 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 1340 1300 0 1 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1300 0 0 {name=MG9B l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 1520 1300 0 0 {name=l402 lab=ONGB}
C {lab_pin.sym} 1560 1330 0 1 {name=l403 lab=ONG}
C {lab_pin.sym} 1560 1300 0 1 {name=l404 lab=VDD}
