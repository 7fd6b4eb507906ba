v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN1}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IN2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IB1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IB2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IREF}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IO2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RANGE}
C {ipin.sym} -400 280 0 0 {name=p8 lab=REL}
C {opin.sym} -400 320 0 0 {name=p9 lab=CTRLP}
C {opin.sym} -400 360 0 0 {name=p10 lab=CTRLN}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {squarer.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=SB1}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 60 0 0 {name=l4 sig_type=std_logic lab=CTRLN}
C {lab_pin.sym} -80 80 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {its IREF diode and X2's take IREF_DET, 2.5 uA each} -60 130 0 0 0.2 0.2 {}
C {squarer.sym} 400 0 0 0 {name=X2}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=SQ2}
C {lab_pin.sym} 320 20 0 0 {name=l8 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 320 40 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 60 0 0 {name=l10 sig_type=std_logic lab=CTRLN}
C {lab_pin.sym} 320 80 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=REL}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {opens the state input while REL is low, so the presets feed no squarer} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=SQ2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as MS1} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {opens IB with IN, so the idle squarer gives no output and leaves Vref where the loop will find it} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1980 0 0 0 {name=l26 sig_type=std_logic lab=REL}
C {lab_pin.sym} 2020 30 0 1 {name=l27 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 2020 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as MS3} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M9A l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 sig_type=std_logic lab=CTRLN}
C {lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 330 0 1 {name=l31 sig_type=std_logic lab=N9}
C {lab_pin.sym} 20 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {set point IREF/20: two 2/10 in series, W/L 0.1 against the diodes' 2} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M9B l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 sig_type=std_logic lab=N9}
C {lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {lower half of the set point} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M2 l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 300 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {IREF/4 into the PMOS bias diode} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M3 l=10u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {PMOS bias diode, L = 10 um so the copy holds its ratio over 1 V of drain swing} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M6 l=10u w=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l46 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 330 0 1 {name=l47 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1620 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {2 IREF into the Vref diode, eight fingers of M3} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M7 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l49 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1980 300 0 0 {name=l50 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2020 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Vref diode at 2 IREF, W/L 1/3 for the overdrive of the first cut, near its zero-TC point} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R1 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l53 sig_type=std_logic lab=CTRLN}
C {lab_pin.sym} 0 630 0 0 {name=l54 sig_type=std_logic lab=VREF}
T {Rp for the squarers at 0.4 of the first cut: kp 0.1 with the 1/gm of M7} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M10 l=4u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l55 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 380 600 0 0 {name=l56 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 420 630 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {Io2/4 input diode, 90 times M11 in W/L, for ki 2.2e-3 with R1} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M11 l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l59 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 600 0 0 {name=l60 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 820 630 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {tail about Io2/560, always on (low range): ki 2.3e-3 with R1, so the gate-node loss at IO2 = 1 uA is taken up in about ten cycles} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M12 l=8u w=2.83u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l63 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1180 600 0 0 {name=l64 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 1220 630 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {added in the high range, 3.6 times M11 for a 5:1 ratio with the switch drop} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l67 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 600 0 0 {name=l68 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1620 630 0 1 {name=l69 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1620 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {RANGE switch for the 5:1 integral gain} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l71 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} 1980 600 0 0 {name=l72 sig_type=std_logic lab=CTRLN}
C {lab_pin.sym} 2020 630 0 1 {name=l73 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 600 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {pair in weak inversion, gm = It/(2 n UT)} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -20 900 0 0 {name=l76 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 930 0 1 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 900 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {pair reference side at Vref} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M16 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l80 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 420 930 0 1 {name=l81 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 420 900 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {mirror load diode, L 10 um: its drain swing sets the integral offset} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=M17 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l84 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 820 930 0 1 {name=l85 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} 820 900 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {mirror output into the AGC capacitor} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l87 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1180 900 0 0 {name=l88 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 1220 930 0 1 {name=l89 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} 1220 900 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {holds CTRLP at Vref while REL is low; NMOS because a PMOS with its well at VDD does not pass 1.4 V at ss_cold} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l92 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1620 930 0 1 {name=l93 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 1620 900 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {release inverter} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l95 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 1980 900 0 0 {name=l96 sig_type=std_logic lab=REL}
C {lab_pin.sym} 2020 930 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M19 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l99 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} -20 1200 0 0 {name=l100 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 1230 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l102 sig_type=std_logic lab=CTRLP}
T {windup clamp, conducts once CTRLP is about |VT| above Vref; well on CTRLP} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C1 model=cap_cmim w=57.75e-6 l=57.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l103 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} 400 1230 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Cagc 20 pF as four 5 pF plates, each inside the model's 75 um side} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C5 model=cap_cmim w=57.75e-6 l=57.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l105 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} 800 1230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C6 model=cap_cmim w=57.75e-6 l=57.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l107 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} 1200 1230 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C7 model=cap_cmim w=57.75e-6 l=57.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l109 sig_type=std_logic lab=CTRLP}
C {lab_pin.sym} 1600 1230 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l111 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2000 1230 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l113 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 1530 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l115 sig_type=std_logic lab=CTRLN}
C {lab_pin.sym} 400 1530 0 0 {name=l116 sig_type=std_logic lab=VSS}
