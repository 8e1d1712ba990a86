v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -340 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -320 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
T {strongarm latch, resets while clk is low} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch, conducts only while clk is high; no static current} -10 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, area for offset} 160 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u x 0.26u: area sets the offset; dynamic, no static current} 150 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=dp}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of m1} 310 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {cross-coupled pairs} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, regeneration speed only} -10 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of m3} 150 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 170 0 0 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 140 200 0 0 {name=l18 sig_type=std_logic lab=xa}
C {lab_pin.sym} 180 230 0 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 180 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, regeneration speed only} 310 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 200 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 340 230 0 0 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} 340 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of m5} 470 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 500 230 0 0 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {reset to vdd} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, sized to precharge xa within the low half} -10 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 430 0 0 {name=l31 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of mr1} 150 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 370 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 430 0 0 {name=l35 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges dp so no memory is left from the last decision} 310 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 370 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 430 0 0 {name=l39 sig_type=std_logic lab=dp}
C {lab_pin.sym} 340 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of mr3} 470 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 370 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 400 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 500 430 0 0 {name=l43 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {equal loads on xa and xb whatever the latch holds} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNSA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter, equal load on xa} -10 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l45 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MPSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for a mid trip point} 150 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 570 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 600 0 0 {name=l50 sig_type=std_logic lab=xa}
C {lab_pin.sym} 180 630 0 0 {name=l51 sig_type=std_logic lab=sa}
C {lab_pin.sym} 180 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MNSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter, equal load on xb} 310 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 570 0 0 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 300 600 0 0 {name=l54 sig_type=std_logic lab=xb}
C {lab_pin.sym} 340 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MPSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for a mid trip point} 470 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l58 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 630 0 0 {name=l59 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {nor sr latch, holds between decisions} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNANQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor gate, set side} -10 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l61 sig_type=std_logic lab=ql}
C {lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 830 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 800 0 0 {name=MNBNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor gate, feedback} 150 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 770 0 0 {name=l65 sig_type=std_logic lab=ql}
C {lab_pin.sym} 140 800 0 0 {name=l66 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 180 830 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MPANQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos, twice the nmos} 310 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 770 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 800 0 0 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 340 830 0 0 {name=l71 sig_type=std_logic lab=nnq}
C {lab_pin.sym} 340 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPBNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos, twice the nmos} 470 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 770 0 0 {name=l73 sig_type=std_logic lab=nnq}
C {lab_pin.sym} 460 800 0 0 {name=l74 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 500 830 0 0 {name=l75 sig_type=std_logic lab=ql}
C {lab_pin.sym} 500 800 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MNANQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor gate, reset side} 630 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 770 0 0 {name=l77 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 620 800 0 0 {name=l78 sig_type=std_logic lab=sa}
C {lab_pin.sym} 660 830 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNBNQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor gate, feedback} 790 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l81 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 780 800 0 0 {name=l82 sig_type=std_logic lab=ql}
C {lab_pin.sym} 820 830 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPANQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos, twice the nmos} 950 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 770 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 800 0 0 {name=l86 sig_type=std_logic lab=sa}
C {lab_pin.sym} 980 830 0 0 {name=l87 sig_type=std_logic lab=nnqb}
C {lab_pin.sym} 980 800 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=MPBNQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos, twice the nmos} 1110 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 1140 770 0 0 {name=l89 sig_type=std_logic lab=nnqb}
C {lab_pin.sym} 1100 800 0 0 {name=l90 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1140 830 0 0 {name=l91 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 1140 800 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {drivers for both dacs and dout} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNOQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {driver: dout, both dacs and the pad buffer} -10 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 1000 0 0 {name=l94 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 20 1030 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=MPOQ l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x for equal edges into the dac gates} 150 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 970 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1000 0 0 {name=l98 sig_type=std_logic lab=qbl}
C {lab_pin.sym} 180 1030 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 1000 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MNOQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {driver: complement for the dacs} 310 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 970 0 0 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 1000 0 0 {name=l102 sig_type=std_logic lab=ql}
C {lab_pin.sym} 340 1030 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1000 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MPOQB l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5x for equal edges into the dac gates} 470 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 970 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1000 0 0 {name=l106 sig_type=std_logic lab=ql}
C {lab_pin.sym} 500 1030 0 0 {name=l107 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 1000 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {wire load estimate} 655 1040 0 0 0.2 0.2 {}
C {capa.sym} 640 1000 0 0 {name=CWQ m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 640 970 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 1030 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire load estimate} 815 1040 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=CWQB m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 800 970 0 0 {name=l111 sig_type=std_logic lab=QB}
C {lab_pin.sym} 800 1030 0 0 {name=l112 sig_type=std_logic lab=VSS}
