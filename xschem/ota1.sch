v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=CMC}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBCM}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {first stage: folded cascode whose outputs qp, qn swing only w1 over the output stage's gain} 0 -140 0 0 0.4 0.4 {}
T {input pair, long for flicker} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {15 ua in weak inversion, gm1 0.37 ms} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=FP}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched to m1, 15 ua} 380 50 0 0 0.2 0.2 {}
T {tail, 12 vbn units} 840 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=2u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {30 ua: over cc, 6.6 v/us at typ and 3.7 v/us at slow_cold} 800 50 0 0 0.2 0.2 {}
T {top sources on the cm loop's gate top} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=0.5u w=110u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {25 ua = input + fold; 0.23 ua/um keeps vdsat near 0.14 v
under the fifth of vdd that casc leaves it} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M5 l=0.5u w=110u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 200 0 0 {name=l18 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 440 230 0 0 {name=l19 sig_type=std_logic lab=FN}
C {lab_pin.sym} 440 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {matched to m4, 25 ua} 380 250 0 0 0.2 0.2 {}
T {folded cascodes} 840 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 200 0 0 {name=l22 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 860 230 0 0 {name=l23 sig_type=std_logic lab=QP}
C {lab_pin.sym} 860 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {10 ua fold, 0.25 ua/um like m32} 800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M7 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l25 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1240 200 0 0 {name=l26 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 1280 230 0 0 {name=l27 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1280 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matched to m6, 10 ua} 1220 250 0 0 0.2 0.2 {}
T {nmos cascodes and sinks: qp and qn sit at 0.5 to 0.85 v, so no booster is needed} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M8 l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 sig_type=std_logic lab=QP}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 430 0 0 {name=l31 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {the bias's cascode density, 12.5 ua} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M9 l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l33 sig_type=std_logic lab=QN}
C {lab_pin.sym} 400 400 0 0 {name=l34 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 440 430 0 0 {name=l35 sig_type=std_logic lab=BN}
C {lab_pin.sym} 440 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matched to m8, 12.5 ua} 380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=M10 l=2u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l37 sig_type=std_logic lab=BP}
C {lab_pin.sym} 820 400 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {5 units, 12.5 ua = fold + level shift} 800 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=M11 l=2u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l41 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1240 400 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matched to m10, 12.5 ua} 1220 450 0 0 0.2 0.2 {}
T {level shift: each driver gate sits i r above its first-stage output} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M16 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 600 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {one vbp unit, 2.5 ua down through r1} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M17 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 600 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 630 0 0 {name=l51 sig_type=std_logic lab=GN}
C {lab_pin.sym} 440 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {matched to m16, 2.5 ua} 380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=R1 w=0.5u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l53 sig_type=std_logic lab=GP}
C {lab_pin.sym} 840 630 0 0 {name=l54 sig_type=std_logic lab=QP}
T {75 kohm: 0.1 v at slow_cold to 0.21 v at fast_hot,
which the pmos stack above qp needs where the driver's vgs is least} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 600 0 0 {name=R2 w=0.5u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 570 0 0 {name=l55 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1260 630 0 0 {name=l56 sig_type=std_logic lab=QN}
T {matched to r1} 1220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l57 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1680 630 0 0 {name=l58 sig_type=std_logic lab=QP}
T {1 pf across r1: r1 with the 0.15 pf on qp
put a pole near the p1 crossover at fast_hot} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l59 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2100 630 0 0 {name=l60 sig_type=std_logic lab=QN}
T {matched to c1} 2060 650 0 0 0.2 0.2 {}
T {output stage: class a, driver gp drives outn and gn drives outp} 0 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M12 l=0.5u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 830 0 0 {name=l63 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 800 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {24 ua at typ, 0.13 ua/um: vdsat 0.14 v at slow_hot
leaves 0.1 v at 0.3 v above vcm on 1.08 v} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=M13 l=0.5u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 800 0 0 {name=l66 sig_type=std_logic lab=GP}
C {lab_pin.sym} 440 830 0 0 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 800 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {matched to m12, 24 ua} 380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=M14 l=2u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 800 0 0 {name=l70 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 860 830 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 800 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {sinks on cmc: cmc up pulls out down; 0.16 ua/um for vdsat,
l = 2u for output resistance} 800 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=M15 l=2u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 800 0 0 {name=l74 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1280 830 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {matched to m14, 24 ua} 1220 850 0 0 0.2 0.2 {}
T {miller compensation with nulling resistors} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C3 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l77 sig_type=std_logic lab=GN}
C {lab_pin.sym} 0 1030 0 0 {name=l78 sig_type=std_logic lab=ZP}
T {4.6 pf: gm1 / cc sets a gbw of 8 to 14 mhz,
and tail / cc keeps 3.7 v/us of slew at slow_cold} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=C4 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l79 sig_type=std_logic lab=GP}
C {lab_pin.sym} 420 1030 0 0 {name=l80 sig_type=std_logic lab=ZN}
T {matched to c3} 380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=R3 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 970 0 0 {name=l81 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 840 1030 0 0 {name=l82 sig_type=std_logic lab=OUTP}
T {5 kohm, several times 1/gm2: the lhp zero near 10 mhz
buys the p1 margin, where beta is 1} 800 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1000 0 0 {name=R4 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 970 0 0 {name=l83 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 1260 1030 0 0 {name=l84 sig_type=std_logic lab=OUTN}
T {matched to r3} 1220 1050 0 0 0.2 0.2 {}
T {first-stage common mode: a driver replica sets gref, two pairs hold gp and gn at it by the tops} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M18 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 20 1230 0 0 {name=l87 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 20 1200 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {two driver fingers: the drivers carry 8x its 2.5 ua} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l89 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 400 1200 0 0 {name=l90 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 440 1230 0 0 {name=l91 sig_type=std_logic lab=REFC}
C {lab_pin.sym} 440 1200 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {cascode: gref is 0.5 to 0.9 v above vss,
and a bare unit would carry 30% more there} 380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M20 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l93 sig_type=std_logic lab=REFC}
C {lab_pin.sym} 820 1200 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 1230 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1200 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {one vbn unit, 2.5 ua} 800 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l97 sig_type=std_logic lab=TOPD}
C {lab_pin.sym} -20 1400 0 0 {name=l98 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1430 0 0 {name=l99 sig_type=std_logic lab=SENA}
C {lab_pin.sym} 20 1400 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {pair a senses gp; drain on topd, the twin of top, so both halves see one vds} -40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l101 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 400 1400 0 0 {name=l102 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 440 1430 0 0 {name=l103 sig_type=std_logic lab=SENA}
C {lab_pin.sym} 440 1400 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {gp low steers current into top, which raises the tops} 380 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l105 sig_type=std_logic lab=TOPD}
C {lab_pin.sym} 820 1400 0 0 {name=l106 sig_type=std_logic lab=GN}
C {lab_pin.sym} 860 1430 0 0 {name=l107 sig_type=std_logic lab=SENB}
C {lab_pin.sym} 860 1400 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {pair b senses gn} 800 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l109 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1240 1400 0 0 {name=l110 sig_type=std_logic lab=GREF}
C {lab_pin.sym} 1280 1430 0 0 {name=l111 sig_type=std_logic lab=SENB}
C {lab_pin.sym} 1280 1400 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {matched to m22} 1220 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=M25 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l113 sig_type=std_logic lab=SENA}
C {lab_pin.sym} 1660 1400 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 1430 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1400 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {one unit each} 1640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=M26 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l117 sig_type=std_logic lab=SENB}
C {lab_pin.sym} 2080 1400 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 1430 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1400 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M27 l=0.5u w=13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l122 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 1630 0 0 {name=l123 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 1600 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {top diode, a low impedance so that the cm loop has one slow node;
the tops are 8.5x it and need 2.9 ua when gp sits at gref} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=M28 l=0.5u w=13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1600 0 0 {name=l126 sig_type=std_logic lab=TOPD}
C {lab_pin.sym} 440 1630 0 0 {name=l127 sig_type=std_logic lab=TOPD}
C {lab_pin.sym} 440 1600 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {matched to m27} 380 1650 0 0 0.2 0.2 {}
T {cmfb reference: the switched-capacitor cmfb holds cmc at vbcm, where the sinks carry the drivers' current} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M29 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l130 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1830 0 0 {name=l131 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 20 1800 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {one driver finger on each gate: their sum
carries the drivers' common-mode current over 16} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=M30 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1800 0 0 {name=l134 sig_type=std_logic lab=GN}
C {lab_pin.sym} 440 1830 0 0 {name=l135 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 440 1800 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {matched to m29} 380 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=M31 l=2u w=27u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 0 {name=l137 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 820 1800 0 0 {name=l138 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 860 1830 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {sink replica, 3 of the sinks' 15 fingers: the extra width
makes up for its vds, a vgs where the sinks sit at vcm} 800 1850 0 0 0.2 0.2 {}
T {cascode gate casc: a cascode replica hung from a fifth of vdd} 0 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 2000 0 0 {name=R5 w=0.5u l=37u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2030 0 0 {name=l142 sig_type=std_logic lab=TAP}
T {five equal rhigh segments, 2.4 ua at 1.2 v:
only their ratio counts} -40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2000 0 0 {name=R6 w=0.5u l=37u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l143 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 420 2030 0 0 {name=l144 sig_type=std_logic lab=DIV2}
C {sg13g2_pr/rhigh.sym} 840 2000 0 0 {name=R7 w=0.5u l=37u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l145 sig_type=std_logic lab=DIV2}
C {lab_pin.sym} 840 2030 0 0 {name=l146 sig_type=std_logic lab=DIV3}
C {sg13g2_pr/rhigh.sym} 1260 2000 0 0 {name=R8 w=0.5u l=37u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1970 0 0 {name=l147 sig_type=std_logic lab=DIV3}
C {lab_pin.sym} 1260 2030 0 0 {name=l148 sig_type=std_logic lab=DIV4}
C {sg13g2_pr/rhigh.sym} 1680 2000 0 0 {name=R9 w=0.5u l=37u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1970 0 0 {name=l149 sig_type=std_logic lab=DIV4}
C {lab_pin.sym} 1680 2030 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M32 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l151 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -20 2200 0 0 {name=l152 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 20 2230 0 0 {name=l153 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 20 2200 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {m6's density and body bias, so fp sits at tap:
the tops keep 0.19 to 0.21 vdd at every corner} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=M33 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2170 0 0 {name=l155 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 400 2200 0 0 {name=l156 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 2230 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2200 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {0.3 ua, small against the tap current} 380 2250 0 0 0.2 0.2 {}
