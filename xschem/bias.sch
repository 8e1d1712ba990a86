v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=VBPC}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBNC}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VCMI}
T {beta multiplier core, k = 4, unit current iu = 2.5 ua at typ} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {core diode, 2.5 ua} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {4x m1 sets k = 4, 2.5 ua} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=0.5u l=56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=NR}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {rppd: 10% spread, 170 ppm/k; sets iu} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {core mirror, 2.5 ua} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {pg diode, 2.5 ua} 1640 50 0 0 0.2 0.2 {}
T {start-up, su high while ng is dead} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=40u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=SU}
C {lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {weak pull-up, under 0.1 ua} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l23 sig_type=std_logic lab=SU}
C {lab_pin.sym} 400 200 0 0 {name=l24 sig_type=std_logic lab=NG}
C {lab_pin.sym} 440 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {pulls su low once ng is up} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l27 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 200 0 0 {name=l28 sig_type=std_logic lab=SU}
C {lab_pin.sym} 860 230 0 0 {name=l29 sig_type=std_logic lab=NG}
C {lab_pin.sym} 860 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {start-up injector, off when settled} 800 250 0 0 0.2 0.2 {}
T {vbn diode} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {one unit, 2.5 ua} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 400 400 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 430 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {nmos unit 8u/2u, 2.5 ua} 380 450 0 0 0.2 0.2 {}
T {vbnc: cascode replica on the lower quarter tap, so the sinks keep a quarter of the supply} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 600 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {eighth unit, 0.3 ua, small against the tap current} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l43 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 400 600 0 0 {name=l44 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 440 630 0 0 {name=l45 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} 440 600 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {half the ota cascode density, 25 mv less vgs centres the nmos window, 0.3 ua} 380 650 0 0 0.2 0.2 {}
T {vbp: top replica under its own cascode} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M14 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l51 sig_type=std_logic lab=N5}
C {lab_pin.sym} -20 800 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {one unit, 2.5 ua} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=M18 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 800 0 0 {name=l56 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 440 830 0 0 {name=l57 sig_type=std_logic lab=N5}
C {lab_pin.sym} 440 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {cascode at ota density} 380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l59 sig_type=std_logic lab=PP}
C {lab_pin.sym} 820 800 0 0 {name=l60 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 860 830 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 800 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {cascode replica, pp at the tops vsd} 800 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=M15 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 800 0 0 {name=l64 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 830 0 0 {name=l65 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1280 800 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {pmos unit 8u/2u, wide for a low vdsat, 2.5 ua} 1220 850 0 0 0.2 0.2 {}
T {vbpc: cascode replica hung from a quarter tap of vdd, so the top sources keep a quarter of the supply} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l67 sig_type=std_logic lab=N6}
C {lab_pin.sym} -20 1000 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1030 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {quarter unit, 0.6 ua} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=M19 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l71 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 400 1000 0 0 {name=l72 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 440 1030 0 0 {name=l73 sig_type=std_logic lab=N6}
C {lab_pin.sym} 440 1000 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {cascode at ota density} 380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l75 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} 820 1000 0 0 {name=l76 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 860 1030 0 0 {name=l77 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 860 1000 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {ota pmos cascode density and body bias, 0.6 ua} 800 1050 0 0 0.2 0.2 {}
T {vcmi diode at twice vbn density} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l84 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1230 0 0 {name=l85 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 1200 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {one unit, 2.5 ua} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l87 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 400 1200 0 0 {name=l88 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 440 1230 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1200 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {sets vcmi near 0.3 v} 380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=C1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l91 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 840 1230 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {decoupling, 10 pf} 800 1250 0 0 0.2 0.2 {}
T {quarter taps from eight rppd segments, 2.9 ua at 1.2 v} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R2 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1430 0 0 {name=l101 sig_type=std_logic lab=TOP1}
C {sg13g2_pr/rppd.sym} 420 1400 0 0 {name=R3 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1370 0 0 {name=l102 sig_type=std_logic lab=TOP1}
C {lab_pin.sym} 420 1430 0 0 {name=l103 sig_type=std_logic lab=TAPP}
C {sg13g2_pr/rppd.sym} 840 1400 0 0 {name=R4 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l104 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} 840 1430 0 0 {name=l105 sig_type=std_logic lab=BOT1}
C {sg13g2_pr/rppd.sym} 1260 1400 0 0 {name=R5 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1370 0 0 {name=l106 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 1260 1430 0 0 {name=l107 sig_type=std_logic lab=BOT2}
C {sg13g2_pr/rppd.sym} 1680 1400 0 0 {name=R6 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1370 0 0 {name=l108 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 1680 1430 0 0 {name=l109 sig_type=std_logic lab=BOT3}
C {sg13g2_pr/rppd.sym} 2100 1400 0 0 {name=R7 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1370 0 0 {name=l110 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 2100 1430 0 0 {name=l111 sig_type=std_logic lab=TAPN}
C {sg13g2_pr/rppd.sym} 2520 1400 0 0 {name=R8 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1370 0 0 {name=l112 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} 2520 1430 0 0 {name=l113 sig_type=std_logic lab=BOT4}
C {sg13g2_pr/rppd.sym} 2940 1400 0 0 {name=R9 w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1370 0 0 {name=l114 sig_type=std_logic lab=BOT4}
C {lab_pin.sym} 2940 1430 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {50 kohm segments, separate for matching} -40 1450 0 0 0.2 0.2 {}
