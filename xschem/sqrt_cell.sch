v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=I}
C {ipin.sym} 0 40 0 0 {name=p2 lab=IO1}
C {opin.sym} 200 80 0 0 {name=p3 lab=IZ}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M1 l=4u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l1 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 520 370 0 1 {name=l2 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 520 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {loop up at VSS, Io1; narrow so VGS exceeds the X devices by about 0.4 V. Two 0.75 um units in parallel, interleaved with M4 (ABBA): 2 um long units in series drive 6% more in the kit model and raised the transfer error from 0.32 to 3.8%, units in parallel 0.53%} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1600 0 0 {name=M1_2 l=4u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1600 0 0 {name=l65 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 520 1570 0 1 {name=l66 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 520 1630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {M1, second unit in parallel} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 400 0 0 {name=M3 l=4u w=13.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=l5 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 940 370 0 1 {name=l6 sig_type=std_logic lab=ND}
C {lab_pin.sym} 940 430 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {loop down at X, Ic; 9x M1 so X sits near 0.3 V} 980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 400 0 0 {name=M2 l=4u w=13.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 400 0 0 {name=l9 sig_type=std_logic lab=V2}
C {lab_pin.sym} 1360 370 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 430 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 1360 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {loop up at X, carries I; pairs M3 against body effect} 1400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=M4 l=4u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 400 0 0 {name=l13 sig_type=std_logic lab=V2}
C {lab_pin.sym} 1780 370 0 1 {name=l14 sig_type=std_logic lab=V2}
C {lab_pin.sym} 1780 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {loop down at VSS, Ic; matches M1, split as M1 is and interleaved with it} 1820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1600 0 0 {name=M4_2 l=4u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1600 0 0 {name=l69 sig_type=std_logic lab=V2}
C {lab_pin.sym} 940 1570 0 1 {name=l70 sig_type=std_logic lab=V2}
C {lab_pin.sym} 940 1630 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {M4, second unit in parallel} 980 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MI l=1.5u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l17 sig_type=std_logic lab=I}
C {lab_pin.sym} 520 670 0 1 {name=l18 sig_type=std_logic lab=I}
C {lab_pin.sym} 520 730 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 700 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input diode, W/L = 20 keeps the overdrive low for the tail copy at X} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 700 0 0 {name=MIT l=1.5u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 700 0 0 {name=l21 sig_type=std_logic lab=I}
C {lab_pin.sym} 940 670 0 1 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 730 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 700 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {tail copy of I} 980 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 700 0 0 {name=MC l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 700 0 0 {name=l25 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1360 670 0 1 {name=l26 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1360 730 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Ic/2 diode for the tail} 1400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 700 0 0 {name=MCT l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 700 0 0 {name=l29 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1780 670 0 1 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 730 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 700 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {tail copy of Ic, 2:1} 1820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1000 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l33 sig_type=std_logic lab=ND}
C {lab_pin.sym} 520 970 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1030 0 1 {name=l35 sig_type=std_logic lab=ND}
C {lab_pin.sym} 520 1000 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Ic mirror diode} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1000 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1000 0 0 {name=l37 sig_type=std_logic lab=ND}
C {lab_pin.sym} 940 970 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1030 0 1 {name=l39 sig_type=std_logic lab=V2}
C {lab_pin.sym} 940 1000 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {Ic into M4} 980 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 1000 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1000 0 0 {name=l41 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1360 970 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1030 0 1 {name=l43 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1360 1000 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {Ic/2 into the tail diode} 1400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1000 0 0 {name=MP4 l=4u w=7.524u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 1000 0 0 {name=l45 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1780 970 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1030 0 1 {name=l47 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 1000 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {output 1.89 Ic} 1820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1300 0 0 {name=MO1 l=4u w=1.252u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1300 0 0 {name=l49 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 520 1270 0 1 {name=l50 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 1330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {subtracts 0.84 Io1} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1300 0 0 {name=MOI l=1.5u w=0.36u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1300 0 0 {name=l53 sig_type=std_logic lab=I}
C {lab_pin.sym} 940 1270 0 1 {name=l54 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 940 1330 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1300 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {subtracts 0.016 I} 980 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l57 sig_type=std_logic lab=ND}
C {lab_pin.sym} 200 330 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 300 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l59 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 320 330 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l61 sig_type=std_logic lab=I}
C {lab_pin.sym} 440 330 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 560 330 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Loop 3 sqrt(Io1) + sqrt(I) = 4 sqrt(Ic) by geometry. Output weights fitted to the simulated loop over tt, ss_cold and ff_hot: Iz = 1.89 Ic - 0.84 Io1 - 0.016 I} 500 200 0 0 0.3 0.3 {}
