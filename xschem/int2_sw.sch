v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VINP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=VINN}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VCMI}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=SP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=SN}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=OUTN}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=P1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=P1B}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=P1E}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=P1EB}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=P2}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=P2B}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=P2E}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=P2EB}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=D}
C {ipin.sym} -400 -20 0 0 {name=p20 lab=DB}
C {ipin.sym} -400 0 0 0 {name=p21 lab=RST}
C {iopin.sym} -400 20 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p23 lab=VSS}
T {p side capacitors, 1 pf units} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP[1:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
T {cs2, two 1 pf units, ai2 = cs/cint = 0.5} -10 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ap}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CREFP model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
T {cref2, one 1 pf unit, af2 = cref/cint = 0.25} 150 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=bp}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=rp}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CINTP[3:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
T {cint2, four 1 pf units} 310 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=SP}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=OUTP}
T {input plate, tg with long-l nmos for mid-rail} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNVIP l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {samples w1 in p2; long l for a low threshold at vcm} -10 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 20 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MPVIP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half, minimum l} 150 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 170 0 0 {name=l11 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 140 200 0 0 {name=l12 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 180 230 0 0 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNVCP l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input plate to vcm in p1} 310 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 170 0 0 {name=l15 sig_type=std_logic lab=ap}
C {lab_pin.sym} 300 200 0 0 {name=l16 sig_type=std_logic lab=P1}
C {lab_pin.sym} 340 230 0 0 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 340 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPVCP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half, minimum l} 470 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 170 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 460 200 0 0 {name=l20 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 500 230 0 0 {name=l21 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNRCP l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference plate to vcm in p2} 630 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 170 0 0 {name=l23 sig_type=std_logic lab=rp}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=P2}
C {lab_pin.sym} 660 230 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPRCP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half, minimum l} 790 245 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 200 0 0 {name=l28 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 820 230 0 0 {name=l29 sig_type=std_logic lab=rp}
C {lab_pin.sym} 820 200 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {summing-node plate, nmos at vcmi, early} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to vcmi in p2, opens early on p2e} -10 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=MSSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to the summing node in p1, opens early on p1e} 150 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 370 0 0 {name=l35 sig_type=std_logic lab=bp}
C {lab_pin.sym} 140 400 0 0 {name=l36 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 180 430 0 0 {name=l37 sig_type=std_logic lab=SP}
C {lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {dac: vrefp when d, vrefn when not d} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dac, vrefp path in p1: 2x the nmos for ron} -10 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l39 sig_type=std_logic lab=dap}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 600 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MDBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {selects vrefp when db is low} 150 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 570 0 0 {name=l43 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 140 600 0 0 {name=l44 sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 630 0 0 {name=l45 sig_type=std_logic lab=dap}
C {lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MDCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dac, vrefn path in p1} 310 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 570 0 0 {name=l47 sig_type=std_logic lab=rp}
C {lab_pin.sym} 300 600 0 0 {name=l48 sig_type=std_logic lab=P1}
C {lab_pin.sym} 340 630 0 0 {name=l49 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 340 600 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MDDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {selects vrefn when db is high} 470 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 570 0 0 {name=l51 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 460 600 0 0 {name=l52 sig_type=std_logic lab=DB}
C {lab_pin.sym} 500 630 0 0 {name=l53 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {reset across cint} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNRSP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset across cint2; no static current in any switch} -10 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l55 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 800 0 0 {name=l56 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 830 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MPRSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half} 150 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 770 0 0 {name=l59 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 140 800 0 0 {name=l60 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 830 0 0 {name=l61 sig_type=std_logic lab=SP}
C {lab_pin.sym} 180 800 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {wire load estimate} 335 840 0 0 0.2 0.2 {}
C {capa.sym} 320 800 0 0 {name=CWSP m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 320 770 0 0 {name=l63 sig_type=std_logic lab=SP}
C {lab_pin.sym} 320 830 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {wire load estimate} 495 840 0 0 0.2 0.2 {}
C {capa.sym} 480 800 0 0 {name=CWBP m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 480 770 0 0 {name=l65 sig_type=std_logic lab=bp}
C {lab_pin.sym} 480 830 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire load estimate} 655 840 0 0 0.2 0.2 {}
C {capa.sym} 640 800 0 0 {name=CWOUTP m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 640 770 0 0 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 830 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {n side capacitors, 1 pf units} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CSN[1:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
T {cs2, two 1 pf units} -10 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 970 0 0 {name=l69 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 1030 0 0 {name=l70 sig_type=std_logic lab=an}
C {sg13g2_pr/cap_cmim.sym} 160 1000 0 0 {name=CREFN model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
T {cref2, one 1 pf unit} 150 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 970 0 0 {name=l71 sig_type=std_logic lab=bn}
C {lab_pin.sym} 160 1030 0 0 {name=l72 sig_type=std_logic lab=rn}
C {sg13g2_pr/cap_cmim.sym} 320 1000 0 0 {name=CINTN[3:0] model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
T {cint2, four 1 pf units} 310 1045 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 970 0 0 {name=l73 sig_type=std_logic lab=SN}
C {lab_pin.sym} 320 1030 0 0 {name=l74 sig_type=std_logic lab=OUTN}
T {input plate, tg with long-l nmos for mid-rail} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNVIN l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {samples w1 in p2; long l for a low threshold at vcm} -10 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l75 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 1200 0 0 {name=l76 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 1230 0 0 {name=l77 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 20 1200 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1200 0 0 {name=MPVIN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half, minimum l} 150 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1170 0 0 {name=l79 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 140 1200 0 0 {name=l80 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 180 1230 0 0 {name=l81 sig_type=std_logic lab=an}
C {lab_pin.sym} 180 1200 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MNVCN l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input plate to vcm in p1} 310 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1170 0 0 {name=l83 sig_type=std_logic lab=an}
C {lab_pin.sym} 300 1200 0 0 {name=l84 sig_type=std_logic lab=P1}
C {lab_pin.sym} 340 1230 0 0 {name=l85 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 340 1200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MPVCN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half, minimum l} 470 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 1170 0 0 {name=l87 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 460 1200 0 0 {name=l88 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 500 1230 0 0 {name=l89 sig_type=std_logic lab=an}
C {lab_pin.sym} 500 1200 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MNRCN l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference plate to vcm in p2} 630 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1170 0 0 {name=l91 sig_type=std_logic lab=rn}
C {lab_pin.sym} 620 1200 0 0 {name=l92 sig_type=std_logic lab=P2}
C {lab_pin.sym} 660 1230 0 0 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 1200 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPRCN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half, minimum l} 790 1245 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l95 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 1200 0 0 {name=l96 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 820 1230 0 0 {name=l97 sig_type=std_logic lab=rn}
C {lab_pin.sym} 820 1200 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {summing-node plate, nmos at vcmi, early} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to vcmi in p2, opens early on p2e} -10 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l99 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 1400 0 0 {name=l100 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 20 1430 0 0 {name=l101 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 1400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1400 0 0 {name=MSSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to the summing node in p1, opens early on p1e} 150 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1370 0 0 {name=l103 sig_type=std_logic lab=bn}
C {lab_pin.sym} 140 1400 0 0 {name=l104 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 180 1430 0 0 {name=l105 sig_type=std_logic lab=SN}
C {lab_pin.sym} 180 1400 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {dac: vrefn when d, vrefp when not d} 0 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MDAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dac, vrefn path in p1} -10 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l107 sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 1600 0 0 {name=l108 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1630 0 0 {name=l109 sig_type=std_logic lab=dan}
C {lab_pin.sym} 20 1600 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1600 0 0 {name=MDBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {selects vrefn when d is high} 150 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1570 0 0 {name=l111 sig_type=std_logic lab=dan}
C {lab_pin.sym} 140 1600 0 0 {name=l112 sig_type=std_logic lab=D}
C {lab_pin.sym} 180 1630 0 0 {name=l113 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 180 1600 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1600 0 0 {name=MDCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dac, vrefp path in p1: 2x the nmos for ron} 310 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1570 0 0 {name=l115 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 300 1600 0 0 {name=l116 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 340 1630 0 0 {name=l117 sig_type=std_logic lab=rn}
C {lab_pin.sym} 340 1600 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1600 0 0 {name=MDDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {selects vrefp when d is low} 470 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 1570 0 0 {name=l119 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 460 1600 0 0 {name=l120 sig_type=std_logic lab=D}
C {lab_pin.sym} 500 1630 0 0 {name=l121 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 500 1600 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {reset across cint} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNRSN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset across cint2} -10 1845 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 0 {name=l123 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 1800 0 0 {name=l124 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1830 0 0 {name=l125 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 1800 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1800 0 0 {name=MPRSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half} 150 1845 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1770 0 0 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 140 1800 0 0 {name=l128 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 1830 0 0 {name=l129 sig_type=std_logic lab=SN}
C {lab_pin.sym} 180 1800 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {wire load estimate} 335 1840 0 0 0.2 0.2 {}
C {capa.sym} 320 1800 0 0 {name=CWSN m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 320 1770 0 0 {name=l131 sig_type=std_logic lab=SN}
C {lab_pin.sym} 320 1830 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire load estimate} 495 1840 0 0 0.2 0.2 {}
C {capa.sym} 480 1800 0 0 {name=CWBN m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 480 1770 0 0 {name=l133 sig_type=std_logic lab=bn}
C {lab_pin.sym} 480 1830 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire load estimate} 655 1840 0 0 0.2 0.2 {}
C {capa.sym} 640 1800 0 0 {name=CWOUTN m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 640 1770 0 0 {name=l135 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 1830 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {reset complement} 0 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter for rstb} -10 2045 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 0 {name=l137 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 2000 0 0 {name=l138 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 2030 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2000 0 0 {name=MPRB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2.7x for a mid trip point} 150 2045 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 1970 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2000 0 0 {name=l142 sig_type=std_logic lab=RST}
C {lab_pin.sym} 180 2030 0 0 {name=l143 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 2000 0 0 {name=l144 sig_type=std_logic lab=VDD}
