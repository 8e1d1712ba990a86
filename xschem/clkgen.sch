v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=RST}
C {opin.sym} -400 -360 0 0 {name=p3 lab=P1}
C {opin.sym} -400 -340 0 0 {name=p4 lab=P1B}
C {opin.sym} -400 -320 0 0 {name=p5 lab=P1E}
C {opin.sym} -400 -300 0 0 {name=p6 lab=P1EB}
C {opin.sym} -400 -280 0 0 {name=p7 lab=P2}
C {opin.sym} -400 -260 0 0 {name=p8 lab=P2B}
C {opin.sym} -400 -240 0 0 {name=p9 lab=P2E}
C {opin.sym} -400 -220 0 0 {name=p10 lab=P2EB}
C {opin.sym} -400 -200 0 0 {name=p11 lab=LAT}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=VSS}
T {clock input} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNCI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 40 0 0 {name=MPCI1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 10 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 40 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 70 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 40 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {clk receiver, 0.5u/1.2u for equal edges, 8 na} 340 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNCI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l9 sig_type=std_logic lab=clki}
C {lab_pin.sym} -20 180 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 210 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 180 0 0 {name=MPCI2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 180 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 210 0 0 {name=l15 sig_type=std_logic lab=clki}
C {lab_pin.sym} 180 180 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {clk again for phase 2 and the strobe, 8 na} 340 170 0 0 0.25 0.25 {}
T {phase 1 start, nor against phase 2} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNANS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 360 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 390 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 360 0 0 {name=MNBNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 140 360 0 0 {name=l22 sig_type=std_logic lab=f2}
C {lab_pin.sym} 180 390 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 360 0 0 {name=MPANS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 360 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 340 390 0 0 {name=l27 sig_type=std_logic lab=nns1}
C {lab_pin.sym} 340 360 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=MPBNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l29 sig_type=std_logic lab=nns1}
C {lab_pin.sym} 460 360 0 0 {name=l30 sig_type=std_logic lab=f2}
C {lab_pin.sym} 500 390 0 0 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 500 360 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {a1 rises with clk high once p2 is closed, 2u p stack against 0.5u n, also charges ce1, 88 na} 660 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNIA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=ab1}
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 530 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 500 0 0 {name=MPIA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 500 0 0 {name=l38 sig_type=std_logic lab=a1}
C {lab_pin.sym} 180 530 0 0 {name=l39 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 180 500 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {inverse for the p1 nand, 4 na} 340 490 0 0 0.25 0.25 {}
T {early opening: p1e closes on a1, p1 one rc later} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=RE1 w=0.5u l=135u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 0 {name=l41 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 710 0 0 {name=l42 sig_type=std_logic lab=r1}
T {rppd 0.5u x 135u, about 70 kohm, 10% spread and 170 ppm/k (rhigh gave 4.2 to 10.1 ns)} 180 670 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 820 0 0 {name=CE1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 790 0 0 {name=l43 sig_type=std_logic lab=r1}
C {lab_pin.sym} 0 850 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {cmim 8u x 8u, about 100 ff, tau about 7 ns for 6 to 9 ns of early opening} 180 810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNIS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l45 sig_type=std_logic lab=adb1}
C {lab_pin.sym} -20 960 0 0 {name=l46 sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 990 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 960 0 0 {name=MPIS1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 930 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 960 0 0 {name=l50 sig_type=std_logic lab=r1}
C {lab_pin.sym} 180 990 0 0 {name=l51 sig_type=std_logic lab=adb1}
C {lab_pin.sym} 180 960 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {l 0.5u trips at 0.40 to 0.41 vdd at every corner, so the delay follows the rc, 19 na} 340 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNANP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l53 sig_type=std_logic lab=ps1}
C {lab_pin.sym} -20 1100 0 0 {name=l54 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 20 1130 0 0 {name=l55 sig_type=std_logic lab=nnp1}
C {lab_pin.sym} 20 1100 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1100 0 0 {name=MNBNP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1070 0 0 {name=l57 sig_type=std_logic lab=nnp1}
C {lab_pin.sym} 140 1100 0 0 {name=l58 sig_type=std_logic lab=adb1}
C {lab_pin.sym} 180 1130 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1100 0 0 {name=MPANP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1100 0 0 {name=l62 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 340 1130 0 0 {name=l63 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 340 1100 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1100 0 0 {name=MPBNP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1100 0 0 {name=l66 sig_type=std_logic lab=adb1}
C {lab_pin.sym} 500 1130 0 0 {name=l67 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 500 1100 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {p1 source: a1 or its delayed copy, opens with p1e, 8 na} 660 1090 0 0 0.25 0.25 {}
T {p1e and p1eb drivers for 2 pf of switch gates} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MNE1T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l69 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} -20 1280 0 0 {name=l70 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 1310 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1280 0 0 {name=MPE1T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1250 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1280 0 0 {name=l74 sig_type=std_logic lab=a1}
C {lab_pin.sym} 180 1310 0 0 {name=l75 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} 180 1280 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {taper 5 into t2, 19 na} 340 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MNE1T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l77 sig_type=std_logic lab=P1E}
C {lab_pin.sym} -20 1420 0 0 {name=l78 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} 20 1450 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1420 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1420 0 0 {name=MPE1T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1390 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1420 0 0 {name=l82 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} 180 1450 0 0 {name=l83 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 180 1420 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.28 ua} 340 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNE1C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l85 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} -20 1560 0 0 {name=l86 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 1590 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1560 0 0 {name=MPE1C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1530 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1560 0 0 {name=l90 sig_type=std_logic lab=a1}
C {lab_pin.sym} 180 1590 0 0 {name=l91 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} 180 1560 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {the inverse takes one more stage, kept small on a1, 6 na} 340 1550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MNE1C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l93 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} -20 1700 0 0 {name=l94 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} 20 1730 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1700 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1700 0 0 {name=MPE1C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1670 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1700 0 0 {name=l98 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} 180 1730 0 0 {name=l99 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} 180 1700 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {taper 5 into c2, 18 na} 340 1690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MNE1C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 0 {name=l101 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} -20 1840 0 0 {name=l102 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} 20 1870 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1840 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1840 0 0 {name=MPE1C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1810 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1840 0 0 {name=l106 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} 180 1870 0 0 {name=l107 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 180 1840 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.28 ua} 340 1830 0 0 0.25 0.25 {}
T {wire load estimate} 15 2020 0 0 0.2 0.2 {}
C {capa.sym} 0 1980 0 0 {name=CWP1E m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 1950 0 0 {name=l109 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 0 2010 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire load estimate} 175 2020 0 0 0.2 0.2 {}
C {capa.sym} 160 1980 0 0 {name=CWP1EB m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 160 1950 0 0 {name=l111 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 160 2010 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {p1 and p1b drivers for 2 pf of switch gates} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MNP1T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l113 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} -20 2160 0 0 {name=l114 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 20 2190 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2160 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2160 0 0 {name=MPP1T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2130 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2160 0 0 {name=l118 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 180 2190 0 0 {name=l119 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} 180 2160 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {taper 5 into t2, 18 na} 340 2150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MNP1T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l121 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 2300 0 0 {name=l122 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} 20 2330 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2300 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2300 0 0 {name=MPP1T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2270 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2300 0 0 {name=l126 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} 180 2330 0 0 {name=l127 sig_type=std_logic lab=P1}
C {lab_pin.sym} 180 2300 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.28 ua} 340 2290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MNP1C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=l129 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} -20 2440 0 0 {name=l130 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 20 2470 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2440 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2440 0 0 {name=MPP1C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2410 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2440 0 0 {name=l134 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 180 2470 0 0 {name=l135 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} 180 2440 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {the inverse takes one more stage, kept small on ps1, 5 na} 340 2430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=MNP1C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 0 {name=l137 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} -20 2580 0 0 {name=l138 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} 20 2610 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2580 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2580 0 0 {name=MPP1C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2550 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2580 0 0 {name=l142 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} 180 2610 0 0 {name=l143 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} 180 2580 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {taper 5 into c2, 18 na} 340 2570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2720 0 0 {name=MNP1C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 0 {name=l145 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -20 2720 0 0 {name=l146 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} 20 2750 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2720 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2720 0 0 {name=MPP1C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2690 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2720 0 0 {name=l150 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} 180 2750 0 0 {name=l151 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 180 2720 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.48 ua} 340 2710 0 0 0.25 0.25 {}
T {wire load estimate} 15 2900 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=CWP1 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 2830 0 0 {name=l153 sig_type=std_logic lab=P1}
C {lab_pin.sym} 0 2890 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {wire load estimate} 175 2900 0 0 0.2 0.2 {}
C {capa.sym} 160 2860 0 0 {name=CWP1B m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 160 2830 0 0 {name=l155 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 160 2890 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {non-overlap delay from the loaded p1b line} 0 2960 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3040 0 0 {name=RGA1 w=0.5u l=105u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3010 0 0 {name=l157 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 0 3070 0 0 {name=l158 sig_type=std_logic lab=gt1}
T {rppd 105u and 45u, about 78 kohm in all, tap at 0.3 for the strobe} 180 3030 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 3180 0 0 {name=RGB1 w=0.5u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3150 0 0 {name=l159 sig_type=std_logic lab=gt1}
C {lab_pin.sym} 0 3210 0 0 {name=l160 sig_type=std_logic lab=g1}
T {second part of the divider} 180 3170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 3320 0 0 {name=CG1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3290 0 0 {name=l161 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 3350 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {cmim 14u x 14u, about 300 ff, tau about 23 ns for a gap of 12.5 ns or more} 180 3310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3460 0 0 {name=MNIG1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 0 {name=l163 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 3460 0 0 {name=l164 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 3490 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3460 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 3460 0 0 {name=MPIG1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3430 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 3460 0 0 {name=l168 sig_type=std_logic lab=g1}
C {lab_pin.sym} 180 3490 0 0 {name=l169 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 3460 0 0 {name=l170 sig_type=std_logic lab=VDD}
T {same receiver as is1, p2 may start once it trips, 54 na} 340 3450 0 0 0.25 0.25 {}
T {phase 2 start, nor against phase 1} 0 3560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MNANS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l171 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 3640 0 0 {name=l172 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 3670 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3640 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 3640 0 0 {name=MNBNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3610 0 0 {name=l175 sig_type=std_logic lab=a2}
C {lab_pin.sym} 140 3640 0 0 {name=l176 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 3670 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 3640 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3640 0 0 {name=MPANS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3610 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 3640 0 0 {name=l180 sig_type=std_logic lab=clki}
C {lab_pin.sym} 340 3670 0 0 {name=l181 sig_type=std_logic lab=nns2}
C {lab_pin.sym} 340 3640 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3640 0 0 {name=MPBNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3610 0 0 {name=l183 sig_type=std_logic lab=nns2}
C {lab_pin.sym} 460 3640 0 0 {name=l184 sig_type=std_logic lab=f1}
C {lab_pin.sym} 500 3670 0 0 {name=l185 sig_type=std_logic lab=a2}
C {lab_pin.sym} 500 3640 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {a2 rises with clk low once p1 is closed, 2u p stack against 0.5u n, also charges ce2, 88 na} 660 3630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3780 0 0 {name=MNIA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 0 {name=l187 sig_type=std_logic lab=ab2}
C {lab_pin.sym} -20 3780 0 0 {name=l188 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 3810 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3780 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 3780 0 0 {name=MPIA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3750 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 3780 0 0 {name=l192 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 3810 0 0 {name=l193 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 180 3780 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {inverse for the p2 nand, 4 na} 340 3770 0 0 0.25 0.25 {}
T {early opening: p2e closes on a2, p2 one rc later} 0 3880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3960 0 0 {name=RE2 w=0.5u l=135u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3930 0 0 {name=l195 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 3990 0 0 {name=l196 sig_type=std_logic lab=r2}
T {rppd 0.5u x 135u, about 70 kohm, 10% spread and 170 ppm/k (rhigh gave 4.2 to 10.1 ns)} 180 3950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 4100 0 0 {name=CE2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4070 0 0 {name=l197 sig_type=std_logic lab=r2}
C {lab_pin.sym} 0 4130 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {cmim 8u x 8u, about 100 ff, tau about 7 ns for 6 to 9 ns of early opening} 180 4090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4240 0 0 {name=MNIS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4210 0 0 {name=l199 sig_type=std_logic lab=adb2}
C {lab_pin.sym} -20 4240 0 0 {name=l200 sig_type=std_logic lab=r2}
C {lab_pin.sym} 20 4270 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4240 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 4240 0 0 {name=MPIS2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4210 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 4240 0 0 {name=l204 sig_type=std_logic lab=r2}
C {lab_pin.sym} 180 4270 0 0 {name=l205 sig_type=std_logic lab=adb2}
C {lab_pin.sym} 180 4240 0 0 {name=l206 sig_type=std_logic lab=VDD}
T {l 0.5u trips at 0.40 to 0.41 vdd at every corner, so the delay follows the rc, 19 na} 340 4230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4380 0 0 {name=MNANP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4350 0 0 {name=l207 sig_type=std_logic lab=ps2}
C {lab_pin.sym} -20 4380 0 0 {name=l208 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 20 4410 0 0 {name=l209 sig_type=std_logic lab=nnp2}
C {lab_pin.sym} 20 4380 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 4380 0 0 {name=MNBNP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4350 0 0 {name=l211 sig_type=std_logic lab=nnp2}
C {lab_pin.sym} 140 4380 0 0 {name=l212 sig_type=std_logic lab=adb2}
C {lab_pin.sym} 180 4410 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 4380 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4380 0 0 {name=MPANP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4350 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 4380 0 0 {name=l216 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 340 4410 0 0 {name=l217 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 340 4380 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 4380 0 0 {name=MPBNP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 4350 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 4380 0 0 {name=l220 sig_type=std_logic lab=adb2}
C {lab_pin.sym} 500 4410 0 0 {name=l221 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 500 4380 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {p2 source: a2 or its delayed copy, opens with p2e, 8 na} 660 4370 0 0 0.25 0.25 {}
T {p2e and p2eb drivers for 2 pf of switch gates} 0 4480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4560 0 0 {name=MNE2T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=l223 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} -20 4560 0 0 {name=l224 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 4590 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4560 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 4560 0 0 {name=MPE2T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4530 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 4560 0 0 {name=l228 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 4590 0 0 {name=l229 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} 180 4560 0 0 {name=l230 sig_type=std_logic lab=VDD}
T {taper 5 into t2, 19 na} 340 4550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4700 0 0 {name=MNE2T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4670 0 0 {name=l231 sig_type=std_logic lab=P2E}
C {lab_pin.sym} -20 4700 0 0 {name=l232 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} 20 4730 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4700 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 4700 0 0 {name=MPE2T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4670 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 4700 0 0 {name=l236 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} 180 4730 0 0 {name=l237 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 180 4700 0 0 {name=l238 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.28 ua} 340 4690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4840 0 0 {name=MNE2C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4810 0 0 {name=l239 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} -20 4840 0 0 {name=l240 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 4870 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4840 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 4840 0 0 {name=MPE2C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4810 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 4840 0 0 {name=l244 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 4870 0 0 {name=l245 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} 180 4840 0 0 {name=l246 sig_type=std_logic lab=VDD}
T {the inverse takes one more stage, kept small on a2, 6 na} 340 4830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4980 0 0 {name=MNE2C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4950 0 0 {name=l247 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} -20 4980 0 0 {name=l248 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} 20 5010 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4980 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 4980 0 0 {name=MPE2C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4950 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 4980 0 0 {name=l252 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} 180 5010 0 0 {name=l253 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} 180 4980 0 0 {name=l254 sig_type=std_logic lab=VDD}
T {taper 5 into c2, 18 na} 340 4970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5120 0 0 {name=MNE2C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5090 0 0 {name=l255 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} -20 5120 0 0 {name=l256 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} 20 5150 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5120 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 5120 0 0 {name=MPE2C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5090 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 5120 0 0 {name=l260 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} 180 5150 0 0 {name=l261 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 180 5120 0 0 {name=l262 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.28 ua} 340 5110 0 0 0.25 0.25 {}
T {wire load estimate} 15 5300 0 0 0.2 0.2 {}
C {capa.sym} 0 5260 0 0 {name=CWP2E m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 5230 0 0 {name=l263 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 0 5290 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {wire load estimate} 175 5300 0 0 0.2 0.2 {}
C {capa.sym} 160 5260 0 0 {name=CWP2EB m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 160 5230 0 0 {name=l265 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 160 5290 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {p2 and p2b drivers for 2 pf of switch gates} 0 5360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5440 0 0 {name=MNP2T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5410 0 0 {name=l267 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} -20 5440 0 0 {name=l268 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 20 5470 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5440 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 5440 0 0 {name=MPP2T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5410 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 5440 0 0 {name=l272 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 180 5470 0 0 {name=l273 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} 180 5440 0 0 {name=l274 sig_type=std_logic lab=VDD}
T {taper 5 into t2, 18 na} 340 5430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5580 0 0 {name=MNP2T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5550 0 0 {name=l275 sig_type=std_logic lab=P2}
C {lab_pin.sym} -20 5580 0 0 {name=l276 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} 20 5610 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5580 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 5580 0 0 {name=MPP2T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5550 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 5580 0 0 {name=l280 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} 180 5610 0 0 {name=l281 sig_type=std_logic lab=P2}
C {lab_pin.sym} 180 5580 0 0 {name=l282 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.28 ua} 340 5570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5720 0 0 {name=MNP2C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 0 {name=l283 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} -20 5720 0 0 {name=l284 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 20 5750 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5720 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 5720 0 0 {name=MPP2C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5690 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 5720 0 0 {name=l288 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 180 5750 0 0 {name=l289 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} 180 5720 0 0 {name=l290 sig_type=std_logic lab=VDD}
T {the inverse takes one more stage, kept small on ps2, 5 na} 340 5710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5860 0 0 {name=MNP2C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5830 0 0 {name=l291 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} -20 5860 0 0 {name=l292 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} 20 5890 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5860 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 5860 0 0 {name=MPP2C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5830 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 5860 0 0 {name=l296 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} 180 5890 0 0 {name=l297 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} 180 5860 0 0 {name=l298 sig_type=std_logic lab=VDD}
T {taper 5 into c2, 18 na} 340 5850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=MNP2C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 0 {name=l299 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -20 6000 0 0 {name=l300 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} 20 6030 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 6000 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 6000 0 0 {name=MPP2C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5970 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 6000 0 0 {name=l304 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} 180 6030 0 0 {name=l305 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 180 6000 0 0 {name=l306 sig_type=std_logic lab=VDD}
T {1.5 ns edge into 2 pf, 1.48 ua} 340 5990 0 0 0.25 0.25 {}
T {wire load estimate} 15 6180 0 0 0.2 0.2 {}
C {capa.sym} 0 6140 0 0 {name=CWP2 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 6110 0 0 {name=l307 sig_type=std_logic lab=P2}
C {lab_pin.sym} 0 6170 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {wire load estimate} 175 6180 0 0 0.2 0.2 {}
C {capa.sym} 160 6140 0 0 {name=CWP2B m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 160 6110 0 0 {name=l309 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 160 6170 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {non-overlap delay from the loaded p2b line} 0 6240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 6320 0 0 {name=RGA2 w=0.5u l=105u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6290 0 0 {name=l311 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 0 6350 0 0 {name=l312 sig_type=std_logic lab=gt2}
T {rppd 105u and 45u, about 78 kohm in all, split as in phase 1} 180 6310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 6460 0 0 {name=RGB2 w=0.5u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6430 0 0 {name=l313 sig_type=std_logic lab=gt2}
C {lab_pin.sym} 0 6490 0 0 {name=l314 sig_type=std_logic lab=g2}
T {second part of the divider} 180 6450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 6600 0 0 {name=CG2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6570 0 0 {name=l315 sig_type=std_logic lab=g2}
C {lab_pin.sym} 0 6630 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {cmim 14u x 14u, about 300 ff, tau about 23 ns for a gap of 12.5 ns or more} 180 6590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6740 0 0 {name=MNIG2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6710 0 0 {name=l317 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 6740 0 0 {name=l318 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 6770 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 6740 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 6740 0 0 {name=MPIG2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 6710 0 0 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 6740 0 0 {name=l322 sig_type=std_logic lab=g2}
C {lab_pin.sym} 180 6770 0 0 {name=l323 sig_type=std_logic lab=f2}
C {lab_pin.sym} 180 6740 0 0 {name=l324 sig_type=std_logic lab=VDD}
T {same receiver as is2, p1 may start once it trips, 54 na} 340 6730 0 0 0.25 0.25 {}
T {latch strobe: rises in the gap after p1 closes, falls with clk, low in reset} 0 6840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6920 0 0 {name=MNIL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6890 0 0 {name=l325 sig_type=std_logic lab=lt}
C {lab_pin.sym} -20 6920 0 0 {name=l326 sig_type=std_logic lab=gt1}
C {lab_pin.sym} 20 6950 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 6920 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 6920 0 0 {name=MPIL l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 6890 0 0 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 6920 0 0 {name=l330 sig_type=std_logic lab=gt1}
C {lab_pin.sym} 180 6950 0 0 {name=l331 sig_type=std_logic lab=lt}
C {lab_pin.sym} 180 6920 0 0 {name=l332 sig_type=std_logic lab=VDD}
T {the tap jumps to 0.3 vdd as p1b rises, so this trips mid-gap, 54 na} 340 6910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7060 0 0 {name=MNANL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7030 0 0 {name=l333 sig_type=std_logic lab=LAT}
C {lab_pin.sym} -20 7060 0 0 {name=l334 sig_type=std_logic lab=lt}
C {lab_pin.sym} 20 7090 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 7060 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 7060 0 0 {name=MNBNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 7030 0 0 {name=l337 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 140 7060 0 0 {name=l338 sig_type=std_logic lab=clki}
C {lab_pin.sym} 180 7090 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 7060 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 7060 0 0 {name=MNCNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 7030 0 0 {name=l341 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 300 7060 0 0 {name=l342 sig_type=std_logic lab=RST}
C {lab_pin.sym} 340 7090 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 7060 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 7060 0 0 {name=MPANL l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 7030 0 0 {name=l345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 7060 0 0 {name=l346 sig_type=std_logic lab=lt}
C {lab_pin.sym} 500 7090 0 0 {name=l347 sig_type=std_logic lab=nnl}
C {lab_pin.sym} 500 7060 0 0 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 7060 0 0 {name=MPBNL l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 7030 0 0 {name=l349 sig_type=std_logic lab=nnl}
C {lab_pin.sym} 620 7060 0 0 {name=l350 sig_type=std_logic lab=clki}
C {lab_pin.sym} 660 7090 0 0 {name=l351 sig_type=std_logic lab=mnl}
C {lab_pin.sym} 660 7060 0 0 {name=l352 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 7060 0 0 {name=MPCNL l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 7030 0 0 {name=l353 sig_type=std_logic lab=mnl}
C {lab_pin.sym} 780 7060 0 0 {name=l354 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 7090 0 0 {name=l355 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 820 7060 0 0 {name=l356 sig_type=std_logic lab=VDD}
T {clk high or rst hold lat low, 2.5u p stack for a 1 ns edge into 0.2 pf, 0.14 ua} 980 7050 0 0 0.25 0.25 {}
T {wire load estimate} 15 7240 0 0 0.2 0.2 {}
C {capa.sym} 0 7200 0 0 {name=CWLAT m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 7170 0 0 {name=l357 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 0 7230 0 0 {name=l358 sig_type=std_logic lab=VSS}
