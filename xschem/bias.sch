v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/bias.py; edit the script, not this file} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=VBPC}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBNC}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VCMI}
T {beta multiplier core, k = 4} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=R1 w=0.5u l=10.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=NR}
C {lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=PG}
C {lab_pin.sym} 500 30 0 0 {name=l13 sig_type=std_logic lab=NG}
C {lab_pin.sym} 500 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 660 30 0 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 660 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {start-up, su high while ng is dead} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=40u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=SU}
C {lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l23 sig_type=std_logic lab=SU}
C {lab_pin.sym} 140 200 0 0 {name=l24 sig_type=std_logic lab=NG}
C {lab_pin.sym} 180 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l27 sig_type=std_logic lab=PG}
C {lab_pin.sym} 300 200 0 0 {name=l28 sig_type=std_logic lab=SU}
C {lab_pin.sym} 340 230 0 0 {name=l29 sig_type=std_logic lab=NG}
C {lab_pin.sym} 340 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {vbn diode} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 140 400 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 430 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {vbnc cascode diode over resistor drop} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 600 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l43 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 140 600 0 0 {name=l44 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 180 630 0 0 {name=l45 sig_type=std_logic lab=N4}
C {lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 320 600 0 0 {name=R2 w=0.5u l=58u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l47 sig_type=std_logic lab=N4}
C {lab_pin.sym} 320 630 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {vbp diode fed by a cascoded vbn unit} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M14 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 sig_type=std_logic lab=N5}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 830 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 800 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 770 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 140 800 0 0 {name=l54 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 180 830 0 0 {name=l55 sig_type=std_logic lab=N5}
C {lab_pin.sym} 180 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=M15 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 800 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 830 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 800 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {vbpc cascode diode under resistor drop} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l61 sig_type=std_logic lab=N6}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1030 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l65 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 140 1000 0 0 {name=l66 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 180 1030 0 0 {name=l67 sig_type=std_logic lab=N6}
C {lab_pin.sym} 180 1000 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l69 sig_type=std_logic lab=P6}
C {lab_pin.sym} 300 1000 0 0 {name=l70 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 340 1030 0 0 {name=l71 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 340 1000 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 480 1000 0 0 {name=R3 w=0.5u l=130u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 970 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1030 0 0 {name=l74 sig_type=std_logic lab=P6}
T {vcmi diode at twice vbn density} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l76 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1230 0 0 {name=l77 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 1200 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1200 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1170 0 0 {name=l79 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 140 1200 0 0 {name=l80 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 180 1230 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1200 0 0 {name=C1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l83 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 320 1230 0 0 {name=l84 sig_type=std_logic lab=VSS}
