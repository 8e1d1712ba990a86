v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/clkgen.py; edit the script, not this file} -400 -480 0 0 0.4 0.4 {}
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
T {clock input} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPCI1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNCI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=clki}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPCI2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=clki}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {phase 1 set, nor against phase 2} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNANS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MNBNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 140 200 0 0 {name=l22 sig_type=std_logic lab=f2}
C {lab_pin.sym} 180 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MPANS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 200 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 340 230 0 0 {name=l27 sig_type=std_logic lab=nns1}
C {lab_pin.sym} 340 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPBNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l29 sig_type=std_logic lab=nns1}
C {lab_pin.sym} 460 200 0 0 {name=l30 sig_type=std_logic lab=f2}
C {lab_pin.sym} 500 230 0 0 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 500 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNIA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l33 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 620 200 0 0 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} 660 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPIA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l38 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 230 0 0 {name=l39 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 820 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {early delay, rc on ppd poly} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNIR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 sig_type=std_logic lab=rd1}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MPIR1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=l46 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 180 430 0 0 {name=l47 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 180 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=RE1 w=0.5u l=135u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l49 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 320 430 0 0 {name=l50 sig_type=std_logic lab=r1}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=CE1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l51 sig_type=std_logic lab=r1}
C {lab_pin.sym} 480 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {long l against crowbar on the slow ramp} 640 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MNIS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l53 sig_type=std_logic lab=adb1}
C {lab_pin.sym} 620 400 0 0 {name=l54 sig_type=std_logic lab=r1}
C {lab_pin.sym} 660 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPIS1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=r1}
C {lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=adb1}
C {lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {p1e source and p1 source} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNIE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=e1}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 20 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MPIE1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 600 0 0 {name=l66 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 180 630 0 0 {name=l67 sig_type=std_logic lab=e1}
C {lab_pin.sym} 180 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MNANP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l69 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 300 600 0 0 {name=l70 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 340 630 0 0 {name=l71 sig_type=std_logic lab=nnp1}
C {lab_pin.sym} 340 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MNBNP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l73 sig_type=std_logic lab=nnp1}
C {lab_pin.sym} 460 600 0 0 {name=l74 sig_type=std_logic lab=adb1}
C {lab_pin.sym} 500 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MPANP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l78 sig_type=std_logic lab=ab1}
C {lab_pin.sym} 660 630 0 0 {name=l79 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 660 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPBNP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=adb1}
C {lab_pin.sym} 820 630 0 0 {name=l83 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {p1e and p1eb drivers, 2 pf lines} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNE1T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l85 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} -20 800 0 0 {name=l86 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 830 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MPE1T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 770 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 800 0 0 {name=l90 sig_type=std_logic lab=e1}
C {lab_pin.sym} 180 830 0 0 {name=l91 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} 180 800 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MNE1T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l93 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 300 800 0 0 {name=l94 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} 340 830 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 800 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPE1T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 800 0 0 {name=l98 sig_type=std_logic lab=e1t1}
C {lab_pin.sym} 500 830 0 0 {name=l99 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 500 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MNE1C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l101 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} 620 800 0 0 {name=l102 sig_type=std_logic lab=e1}
C {lab_pin.sym} 660 830 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPE1C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=e1}
C {lab_pin.sym} 820 830 0 0 {name=l107 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} 820 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNE1C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l109 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} 940 800 0 0 {name=l110 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} 980 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=MPE1C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 800 0 0 {name=l114 sig_type=std_logic lab=e1c0}
C {lab_pin.sym} 1140 830 0 0 {name=l115 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} 1140 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MNE1C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l117 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1260 800 0 0 {name=l118 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} 1300 830 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPE1C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l122 sig_type=std_logic lab=e1c1}
C {lab_pin.sym} 1460 830 0 0 {name=l123 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1460 800 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {wire load estimate} 1615 840 0 0 0.2 0.2 {}
C {capa.sym} 1600 800 0 0 {name=CWP1E m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1600 770 0 0 {name=l125 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1600 830 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire load estimate} 1775 840 0 0 0.2 0.2 {}
C {capa.sym} 1760 800 0 0 {name=CWP1EB m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1760 770 0 0 {name=l127 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1760 830 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {p1 and p1b drivers, 2 pf lines} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNP1T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l129 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} -20 1000 0 0 {name=l130 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 20 1030 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=MPP1T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1000 0 0 {name=l134 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 180 1030 0 0 {name=l135 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} 180 1000 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MNP1T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l137 sig_type=std_logic lab=P1}
C {lab_pin.sym} 300 1000 0 0 {name=l138 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} 340 1030 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1000 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MPP1T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1000 0 0 {name=l142 sig_type=std_logic lab=p1t1}
C {lab_pin.sym} 500 1030 0 0 {name=l143 sig_type=std_logic lab=P1}
C {lab_pin.sym} 500 1000 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MNP1C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l145 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} 620 1000 0 0 {name=l146 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 660 1030 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1000 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPP1C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l150 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 820 1030 0 0 {name=l151 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} 820 1000 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MNP1C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l153 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} 940 1000 0 0 {name=l154 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} 980 1030 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=MPP1C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1000 0 0 {name=l158 sig_type=std_logic lab=p1c0}
C {lab_pin.sym} 1140 1030 0 0 {name=l159 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} 1140 1000 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MNP1C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l161 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1260 1000 0 0 {name=l162 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} 1300 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPP1C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l166 sig_type=std_logic lab=p1c1}
C {lab_pin.sym} 1460 1030 0 0 {name=l167 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1460 1000 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {wire load estimate} 1615 1040 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=CWP1 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1600 970 0 0 {name=l169 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1600 1030 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {wire load estimate} 1775 1040 0 0 0.2 0.2 {}
C {capa.sym} 1760 1000 0 0 {name=CWP1B m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1760 970 0 0 {name=l171 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1760 1030 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {non-overlap delay from the loaded p1b} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNIF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l173 sig_type=std_logic lab=fd1}
C {lab_pin.sym} -20 1200 0 0 {name=l174 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 1230 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1200 0 0 {name=MPIF1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1170 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1200 0 0 {name=l178 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 180 1230 0 0 {name=l179 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 180 1200 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RG1 w=0.5u l=110u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 0 {name=l181 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 320 1230 0 0 {name=l182 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 480 1200 0 0 {name=CG1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l183 sig_type=std_logic lab=g1}
C {lab_pin.sym} 480 1230 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MNIG1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l185 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 620 1200 0 0 {name=l186 sig_type=std_logic lab=g1}
C {lab_pin.sym} 660 1230 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1200 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPIG1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l190 sig_type=std_logic lab=g1}
C {lab_pin.sym} 820 1230 0 0 {name=l191 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 820 1200 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MNIH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l193 sig_type=std_logic lab=f1}
C {lab_pin.sym} 940 1200 0 0 {name=l194 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 980 1230 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=MPIH1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1200 0 0 {name=l198 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1140 1230 0 0 {name=l199 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1140 1200 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {phase 2 set, nor against phase 1} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNANS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l201 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 1400 0 0 {name=l202 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 1430 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1400 0 0 {name=MNBNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1370 0 0 {name=l205 sig_type=std_logic lab=a2}
C {lab_pin.sym} 140 1400 0 0 {name=l206 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 1430 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1400 0 0 {name=MPANS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1370 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1400 0 0 {name=l210 sig_type=std_logic lab=clki}
C {lab_pin.sym} 340 1430 0 0 {name=l211 sig_type=std_logic lab=nns2}
C {lab_pin.sym} 340 1400 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MPBNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l213 sig_type=std_logic lab=nns2}
C {lab_pin.sym} 460 1400 0 0 {name=l214 sig_type=std_logic lab=f1}
C {lab_pin.sym} 500 1430 0 0 {name=l215 sig_type=std_logic lab=a2}
C {lab_pin.sym} 500 1400 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MNIA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 0 {name=l217 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 620 1400 0 0 {name=l218 sig_type=std_logic lab=a2}
C {lab_pin.sym} 660 1430 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1400 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPIA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l222 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 1430 0 0 {name=l223 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 820 1400 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {early delay, rc on ppd poly} 0 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNIR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l225 sig_type=std_logic lab=rd2}
C {lab_pin.sym} -20 1600 0 0 {name=l226 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 20 1630 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1600 0 0 {name=MPIR2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1570 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1600 0 0 {name=l230 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 180 1630 0 0 {name=l231 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 180 1600 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 320 1600 0 0 {name=RE2 w=0.5u l=135u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1570 0 0 {name=l233 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 320 1630 0 0 {name=l234 sig_type=std_logic lab=r2}
C {sg13g2_pr/cap_cmim.sym} 480 1600 0 0 {name=CE2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l235 sig_type=std_logic lab=r2}
C {lab_pin.sym} 480 1630 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {long l against crowbar on the slow ramp} 640 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=MNIS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=l237 sig_type=std_logic lab=adb2}
C {lab_pin.sym} 620 1600 0 0 {name=l238 sig_type=std_logic lab=r2}
C {lab_pin.sym} 660 1630 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1600 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPIS2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l242 sig_type=std_logic lab=r2}
C {lab_pin.sym} 820 1630 0 0 {name=l243 sig_type=std_logic lab=adb2}
C {lab_pin.sym} 820 1600 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {p2e source and p2 source} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNIE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l245 sig_type=std_logic lab=e2}
C {lab_pin.sym} -20 1800 0 0 {name=l246 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 20 1830 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1800 0 0 {name=MPIE2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1770 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1800 0 0 {name=l250 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 180 1830 0 0 {name=l251 sig_type=std_logic lab=e2}
C {lab_pin.sym} 180 1800 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1800 0 0 {name=MNANP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1770 0 0 {name=l253 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 300 1800 0 0 {name=l254 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 340 1830 0 0 {name=l255 sig_type=std_logic lab=nnp2}
C {lab_pin.sym} 340 1800 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=MNBNP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l257 sig_type=std_logic lab=nnp2}
C {lab_pin.sym} 460 1800 0 0 {name=l258 sig_type=std_logic lab=adb2}
C {lab_pin.sym} 500 1830 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1800 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MPANP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1800 0 0 {name=l262 sig_type=std_logic lab=ab2}
C {lab_pin.sym} 660 1830 0 0 {name=l263 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 660 1800 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPBNP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l266 sig_type=std_logic lab=adb2}
C {lab_pin.sym} 820 1830 0 0 {name=l267 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 820 1800 0 0 {name=l268 sig_type=std_logic lab=VDD}
T {p2e and p2eb drivers, 2 pf lines} 0 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNE2T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l269 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} -20 2000 0 0 {name=l270 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 2030 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2000 0 0 {name=MPE2T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1970 0 0 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2000 0 0 {name=l274 sig_type=std_logic lab=e2}
C {lab_pin.sym} 180 2030 0 0 {name=l275 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} 180 2000 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2000 0 0 {name=MNE2T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1970 0 0 {name=l277 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 300 2000 0 0 {name=l278 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} 340 2030 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2000 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=MPE2T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2000 0 0 {name=l282 sig_type=std_logic lab=e2t1}
C {lab_pin.sym} 500 2030 0 0 {name=l283 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 500 2000 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2000 0 0 {name=MNE2C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1970 0 0 {name=l285 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} 620 2000 0 0 {name=l286 sig_type=std_logic lab=e2}
C {lab_pin.sym} 660 2030 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2000 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MPE2C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2000 0 0 {name=l290 sig_type=std_logic lab=e2}
C {lab_pin.sym} 820 2030 0 0 {name=l291 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} 820 2000 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MNE2C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 0 {name=l293 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} 940 2000 0 0 {name=l294 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} 980 2030 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2000 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2000 0 0 {name=MPE2C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 0 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2000 0 0 {name=l298 sig_type=std_logic lab=e2c0}
C {lab_pin.sym} 1140 2030 0 0 {name=l299 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} 1140 2000 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2000 0 0 {name=MNE2C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 0 {name=l301 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1260 2000 0 0 {name=l302 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} 1300 2030 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 2000 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2000 0 0 {name=MPE2C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 0 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2000 0 0 {name=l306 sig_type=std_logic lab=e2c1}
C {lab_pin.sym} 1460 2030 0 0 {name=l307 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1460 2000 0 0 {name=l308 sig_type=std_logic lab=VDD}
T {wire load estimate} 1615 2040 0 0 0.2 0.2 {}
C {capa.sym} 1600 2000 0 0 {name=CWP2E m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1600 1970 0 0 {name=l309 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1600 2030 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {wire load estimate} 1775 2040 0 0 0.2 0.2 {}
C {capa.sym} 1760 2000 0 0 {name=CWP2EB m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1760 1970 0 0 {name=l311 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1760 2030 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {p2 and p2b drivers, 2 pf lines} 0 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNP2T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l313 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} -20 2200 0 0 {name=l314 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 20 2230 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2200 0 0 {name=MPP2T1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2170 0 0 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2200 0 0 {name=l318 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 180 2230 0 0 {name=l319 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} 180 2200 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2200 0 0 {name=MNP2T2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2170 0 0 {name=l321 sig_type=std_logic lab=P2}
C {lab_pin.sym} 300 2200 0 0 {name=l322 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} 340 2230 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2200 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2200 0 0 {name=MPP2T2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2170 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2200 0 0 {name=l326 sig_type=std_logic lab=p2t1}
C {lab_pin.sym} 500 2230 0 0 {name=l327 sig_type=std_logic lab=P2}
C {lab_pin.sym} 500 2200 0 0 {name=l328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=MNP2C0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2170 0 0 {name=l329 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} 620 2200 0 0 {name=l330 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 660 2230 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2200 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MPP2C0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2200 0 0 {name=l334 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 820 2230 0 0 {name=l335 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} 820 2200 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MNP2C1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 0 {name=l337 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} 940 2200 0 0 {name=l338 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} 980 2230 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2200 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2200 0 0 {name=MPP2C1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2170 0 0 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2200 0 0 {name=l342 sig_type=std_logic lab=p2c0}
C {lab_pin.sym} 1140 2230 0 0 {name=l343 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} 1140 2200 0 0 {name=l344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=MNP2C2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 0 {name=l345 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1260 2200 0 0 {name=l346 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} 1300 2230 0 0 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 2200 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2200 0 0 {name=MPP2C2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 0 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2200 0 0 {name=l350 sig_type=std_logic lab=p2c1}
C {lab_pin.sym} 1460 2230 0 0 {name=l351 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1460 2200 0 0 {name=l352 sig_type=std_logic lab=VDD}
T {wire load estimate} 1615 2240 0 0 0.2 0.2 {}
C {capa.sym} 1600 2200 0 0 {name=CWP2 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1600 2170 0 0 {name=l353 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1600 2230 0 0 {name=l354 sig_type=std_logic lab=VSS}
T {wire load estimate} 1775 2240 0 0 0.2 0.2 {}
C {capa.sym} 1760 2200 0 0 {name=CWP2B m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1760 2170 0 0 {name=l355 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1760 2230 0 0 {name=l356 sig_type=std_logic lab=VSS}
T {non-overlap delay from the loaded p2b} 0 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNIF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l357 sig_type=std_logic lab=fd2}
C {lab_pin.sym} -20 2400 0 0 {name=l358 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 20 2430 0 0 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2400 0 0 {name=MPIF2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2370 0 0 {name=l361 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2400 0 0 {name=l362 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 180 2430 0 0 {name=l363 sig_type=std_logic lab=fd2}
C {lab_pin.sym} 180 2400 0 0 {name=l364 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 320 2400 0 0 {name=RG2 w=0.5u l=110u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2370 0 0 {name=l365 sig_type=std_logic lab=fd2}
C {lab_pin.sym} 320 2430 0 0 {name=l366 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 480 2400 0 0 {name=CG2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 480 2370 0 0 {name=l367 sig_type=std_logic lab=g2}
C {lab_pin.sym} 480 2430 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MNIG2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l369 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 620 2400 0 0 {name=l370 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 2430 0 0 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2400 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPIG2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2400 0 0 {name=l374 sig_type=std_logic lab=g2}
C {lab_pin.sym} 820 2430 0 0 {name=l375 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 820 2400 0 0 {name=l376 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MNIH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l377 sig_type=std_logic lab=f2}
C {lab_pin.sym} 940 2400 0 0 {name=l378 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 980 2430 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2400 0 0 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2400 0 0 {name=MPIH2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2370 0 0 {name=l381 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2400 0 0 {name=l382 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1140 2430 0 0 {name=l383 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1140 2400 0 0 {name=l384 sig_type=std_logic lab=VDD}
T {latch strobe, from p1 fully open to clk rising, held low in reset} 0 2520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNIRS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l385 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 2600 0 0 {name=l386 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 2630 0 0 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2600 0 0 {name=MPIRS l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2570 0 0 {name=l389 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2600 0 0 {name=l390 sig_type=std_logic lab=RST}
C {lab_pin.sym} 180 2630 0 0 {name=l391 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 2600 0 0 {name=l392 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=MNID1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 0 {name=l393 sig_type=std_logic lab=p1d1}
C {lab_pin.sym} 300 2600 0 0 {name=l394 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 340 2630 0 0 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2600 0 0 {name=l396 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2600 0 0 {name=MPID1 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2570 0 0 {name=l397 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2600 0 0 {name=l398 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 500 2630 0 0 {name=l399 sig_type=std_logic lab=p1d1}
C {lab_pin.sym} 500 2600 0 0 {name=l400 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MNID2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 0 {name=l401 sig_type=std_logic lab=p1d2}
C {lab_pin.sym} 620 2600 0 0 {name=l402 sig_type=std_logic lab=p1d1}
C {lab_pin.sym} 660 2630 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2600 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MPID2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l405 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2600 0 0 {name=l406 sig_type=std_logic lab=p1d1}
C {lab_pin.sym} 820 2630 0 0 {name=l407 sig_type=std_logic lab=p1d2}
C {lab_pin.sym} 820 2600 0 0 {name=l408 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=MNID3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 0 {name=l409 sig_type=std_logic lab=p1d3}
C {lab_pin.sym} 940 2600 0 0 {name=l410 sig_type=std_logic lab=p1d2}
C {lab_pin.sym} 980 2630 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2600 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2600 0 0 {name=MPID3 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2570 0 0 {name=l413 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2600 0 0 {name=l414 sig_type=std_logic lab=p1d2}
C {lab_pin.sym} 1140 2630 0 0 {name=l415 sig_type=std_logic lab=p1d3}
C {lab_pin.sym} 1140 2600 0 0 {name=l416 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MNID4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 0 {name=l417 sig_type=std_logic lab=p1d4}
C {lab_pin.sym} 1260 2600 0 0 {name=l418 sig_type=std_logic lab=p1d3}
C {lab_pin.sym} 1300 2630 0 0 {name=l419 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 2600 0 0 {name=l420 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2600 0 0 {name=MPID4 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 0 {name=l421 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2600 0 0 {name=l422 sig_type=std_logic lab=p1d3}
C {lab_pin.sym} 1460 2630 0 0 {name=l423 sig_type=std_logic lab=p1d4}
C {lab_pin.sym} 1460 2600 0 0 {name=l424 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MNANL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l425 sig_type=std_logic lab=latb}
C {lab_pin.sym} 1580 2600 0 0 {name=l426 sig_type=std_logic lab=p1d4}
C {lab_pin.sym} 1620 2630 0 0 {name=l427 sig_type=std_logic lab=nnl}
C {lab_pin.sym} 1620 2600 0 0 {name=l428 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2600 0 0 {name=MNBNL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2570 0 0 {name=l429 sig_type=std_logic lab=nnl}
C {lab_pin.sym} 1740 2600 0 0 {name=l430 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1780 2630 0 0 {name=l431 sig_type=std_logic lab=mnl}
C {lab_pin.sym} 1780 2600 0 0 {name=l432 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2600 0 0 {name=MNCNL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2570 0 0 {name=l433 sig_type=std_logic lab=mnl}
C {lab_pin.sym} 1900 2600 0 0 {name=l434 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1940 2630 0 0 {name=l435 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 2600 0 0 {name=l436 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2600 0 0 {name=MPANL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 0 {name=l437 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 2600 0 0 {name=l438 sig_type=std_logic lab=p1d4}
C {lab_pin.sym} 2100 2630 0 0 {name=l439 sig_type=std_logic lab=latb}
C {lab_pin.sym} 2100 2600 0 0 {name=l440 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2600 0 0 {name=MPBNL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2570 0 0 {name=l441 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 2600 0 0 {name=l442 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2260 2630 0 0 {name=l443 sig_type=std_logic lab=latb}
C {lab_pin.sym} 2260 2600 0 0 {name=l444 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2600 0 0 {name=MPCNL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 0 {name=l445 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 2600 0 0 {name=l446 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2420 2630 0 0 {name=l447 sig_type=std_logic lab=latb}
C {lab_pin.sym} 2420 2600 0 0 {name=l448 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2600 0 0 {name=MNIL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2570 0 0 {name=l449 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 2540 2600 0 0 {name=l450 sig_type=std_logic lab=latb}
C {lab_pin.sym} 2580 2630 0 0 {name=l451 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 2600 0 0 {name=l452 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2600 0 0 {name=MPIL l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2570 0 0 {name=l453 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 2600 0 0 {name=l454 sig_type=std_logic lab=latb}
C {lab_pin.sym} 2740 2630 0 0 {name=l455 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 2740 2600 0 0 {name=l456 sig_type=std_logic lab=VDD}
T {wire load estimate} 2895 2640 0 0 0.2 0.2 {}
C {capa.sym} 2880 2600 0 0 {name=CWLAT m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2880 2570 0 0 {name=l457 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 2880 2630 0 0 {name=l458 sig_type=std_logic lab=VSS}
