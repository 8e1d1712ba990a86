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
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {input pair, long for flicker} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {weak inversion for gm/id, 22.5 ua} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=FP}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched to m1, 22.5 ua} 380 50 0 0 0.2 0.2 {}
T {tail, 18 vbn units} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=2u w=144u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {gm for settling, 45 ua} -40 250 0 0 0.2 0.2 {}
T {top sources, 22 vbp units, above the whole tail} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M4 l=2u w=176u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {22 > 18 keeps the fold fed in a full step, 55 ua} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=M5 l=2u w=176u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 400 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 430 0 0 {name=l19 sig_type=std_logic lab=FN}
C {lab_pin.sym} 440 400 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {matched to m4, 55 ua} 380 450 0 0 0.2 0.2 {}
T {folded cascodes, 13 units each} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6 l=1u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {4u/1u per unit like m13, 32.5 ua} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M7 l=1u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l25 sig_type=std_logic lab=FN}
C {lab_pin.sym} 400 600 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 440 630 0 0 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matched to m6, 32.5 ua} 380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M8 l=2u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 600 0 0 {name=l30 sig_type=std_logic lab=GP}
C {lab_pin.sym} 860 630 0 0 {name=l31 sig_type=std_logic lab=BP}
C {lab_pin.sym} 860 600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {4u/2u per unit like m11, 32.5 ua} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=M9 l=2u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 600 0 0 {name=l34 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1280 630 0 0 {name=l35 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1280 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matched to m8, 32.5 ua} 1220 650 0 0 0.2 0.2 {}
T {sinks take cmc, 13 vbn units = 22 - 18/2} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M10 l=2u w=104u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 sig_type=std_logic lab=BP}
C {lab_pin.sym} -20 800 0 0 {name=l38 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 830 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {balanced at cmc = vbn, 32.5 ua} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=M11 l=2u w=104u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l41 sig_type=std_logic lab=BN}
C {lab_pin.sym} 400 800 0 0 {name=l42 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 440 830 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matched to m10, 32.5 ua} 380 850 0 0 0.2 0.2 {}
T {cascode boosters hold bp and bn at one vgs} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M12 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l45 sig_type=std_logic lab=GP}
C {lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 1030 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {twice the unit density sets the sinks vds, 5 ua} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=M13 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l49 sig_type=std_logic lab=GN}
C {lab_pin.sym} 400 1000 0 0 {name=l50 sig_type=std_logic lab=BN}
C {lab_pin.sym} 440 1030 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matched to m12, 5 ua} 380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=M14 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 1030 0 0 {name=l55 sig_type=std_logic lab=GP}
C {lab_pin.sym} 860 1000 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {two units: the booster doublet stays short of the settling window, 5 ua} 800 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=M15 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1000 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 1030 0 0 {name=l59 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1280 1000 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {matched to m14, 5 ua} 1220 1050 0 0 0.2 0.2 {}
