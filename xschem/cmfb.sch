v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=OUTN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=CMC}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VBCM}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=P1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=P1B}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=P2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=P2B}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {sense capacitors} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=CMC}
T {refresh capacitors} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=BP}
C {sg13g2_pr/cap_cmim.sym} 160 200 0 0 {name=C4 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l7 sig_type=std_logic lab=TN}
C {lab_pin.sym} 160 230 0 0 {name=l8 sig_type=std_logic lab=BN}
T {p1 puts refresh across sense} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l13 sig_type=std_logic lab=TP}
C {lab_pin.sym} 140 400 0 0 {name=l14 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 180 430 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 400 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 400 0 0 {name=l18 sig_type=std_logic lab=P1}
C {lab_pin.sym} 340 430 0 0 {name=l19 sig_type=std_logic lab=TN}
C {lab_pin.sym} 340 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l21 sig_type=std_logic lab=TN}
C {lab_pin.sym} 460 400 0 0 {name=l22 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 500 430 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l25 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 400 0 0 {name=l26 sig_type=std_logic lab=P1}
C {lab_pin.sym} 660 430 0 0 {name=l27 sig_type=std_logic lab=BP}
C {lab_pin.sym} 660 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l29 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 780 400 0 0 {name=l30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 820 430 0 0 {name=l31 sig_type=std_logic lab=BN}
C {lab_pin.sym} 820 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {p2 charges refresh to vcm and vbcm} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l37 sig_type=std_logic lab=TP}
C {lab_pin.sym} 140 600 0 0 {name=l38 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 180 630 0 0 {name=l39 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 600 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 600 0 0 {name=l42 sig_type=std_logic lab=P2}
C {lab_pin.sym} 340 630 0 0 {name=l43 sig_type=std_logic lab=TN}
C {lab_pin.sym} 340 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l45 sig_type=std_logic lab=TN}
C {lab_pin.sym} 460 600 0 0 {name=l46 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 500 630 0 0 {name=l47 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 500 600 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l49 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 620 600 0 0 {name=l50 sig_type=std_logic lab=P2}
C {lab_pin.sym} 660 630 0 0 {name=l51 sig_type=std_logic lab=BP}
C {lab_pin.sym} 660 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l53 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 780 600 0 0 {name=l54 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 630 0 0 {name=l55 sig_type=std_logic lab=BN}
C {lab_pin.sym} 820 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {sense, 0.5 pf per side: cmc follows the output cm
against the sink gates, small load on out; no dc current} -20 50 0 0 0.2 0.2 {}
T {refresh, 0.25 pf per side: half the sense, so a cm
error is removed over a few clocks with a small kick; no dc current} -20 250 0 0 0.2 0.2 {}
T {minimum tg: moves 0.25 pf within a phase,
both halves for out over its range; no dc current} -20 450 0 0 0.2 0.2 {}
T {nmos alone: cmc sits near vbn,
far below mid-rail; no dc current} 620 450 0 0 0.2 0.2 {}
T {minimum tg at vcm; no dc current} -20 650 0 0 0.2 0.2 {}
T {nmos alone at vbcm (vbn); no dc current} 620 650 0 0 0.2 0.2 {}
