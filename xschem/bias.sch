v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IO2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RANGE}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TRIM4}
C {opin.sym} -400 360 0 0 {name=p10 lab=IB_INN1}
C {opin.sym} -400 400 0 0 {name=p11 lab=IB_INN2}
C {opin.sym} -400 440 0 0 {name=p12 lab=IB_INV}
C {opin.sym} -400 480 0 0 {name=p13 lab=IB_FB1}
C {opin.sym} -400 520 0 0 {name=p14 lab=IB_FB2}
C {opin.sym} -400 560 0 0 {name=p15 lab=IB_SQ1}
C {opin.sym} -400 600 0 0 {name=p16 lab=IB_SQ2}
C {opin.sym} -400 640 0 0 {name=p17 lab=IREF_DET}
C {opin.sym} -400 680 0 0 {name=p18 lab=IO1_1}
C {opin.sym} -400 720 0 0 {name=p19 lab=IO1_2}
C {opin.sym} -400 760 0 0 {name=p20 lab=IO2_1}
C {opin.sym} -400 800 0 0 {name=p21 lab=IO2_2}
C {opin.sym} -400 840 0 0 {name=p22 lab=IO2_DET}
C {opin.sym} -400 880 0 0 {name=p23 lab=IPRE1}
C {opin.sym} -400 920 0 0 {name=p24 lab=IPRE2}
C {opin.sym} -400 960 0 0 {name=p25 lab=REL}
C {opin.sym} -400 1000 0 0 {name=p26 lab=RNG}
C {opin.sym} -400 1120 0 0 {name=p29 lab=ENI}
C {iopin.sym} -400 1040 0 0 {name=p27 lab=VDD}
C {iopin.sym} -400 1080 0 0 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRD l=10u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IREF diode, four 10/10 fingers, L 10 um against the drain swing of the copies; each NMOS copy below is one finger or less} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MRC l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=NRC}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {IREF/4 into the IB diode} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MRS l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=NRC}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {power-down switch in the copy's drain} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPB l=8u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {IB diode at IREF/4, one finger; copies are 4 fingers for IB} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {pulls the IB line to VDD while EN is low} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MC_IB_INN1 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=IB_INN1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {IB copy, 4 fingers} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MC_IB_INN2 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=IB_INN2}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {IB copy, 4 fingers} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MC_IB_INV l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=IB_INV}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {IB copy, 4 fingers} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MC_IB_FB1 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=IB_FB1}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {IB copy, 4 fingers} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MC_IB_FB2 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=IB_FB2}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {IB copy, 4 fingers} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MC_IO1_1 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=IO1_1}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {IB copy, 4 fingers} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MC_IO1_2 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 330 0 1 {name=l47 sig_type=std_logic lab=IO1_2}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {IB copy, 4 fingers} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MC_IB_SQ1 l=8u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=IB_SQ1}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {IB/4: the squarer scales it up, its offset is second order in the amplitude} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MC_IB_SQ2 l=8u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=IB_SQ2}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {IB/4: the squarer scales it up, its offset is second order in the amplitude} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MC_IREF_DET l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=IREF_DET}
C {lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {IREF copy for the detector, 4 fingers} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CPB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l61 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1200 630 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {IB line across the block} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MRP l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l63 sig_type=std_logic lab=NRP}
C {lab_pin.sym} 1580 600 0 0 {name=l64 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1620 630 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {IREF/4 into the preset diode} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPP l=8u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l68 sig_type=std_logic lab=PP}
C {lab_pin.sym} 2020 630 0 1 {name=l69 sig_type=std_logic lab=PP}
C {lab_pin.sym} 2020 600 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {preset diode, two fingers at IREF/8 each} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MC_IPRE1 l=8u w=66u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l72 sig_type=std_logic lab=PP}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=IPRE1}
C {lab_pin.sym} 20 900 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {1.375 IB: first state preset at 75% of the set amplitude} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MC_IPRE2 l=8u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l76 sig_type=std_logic lab=PP}
C {lab_pin.sym} 420 930 0 1 {name=l77 sig_type=std_logic lab=IPRE2}
C {lab_pin.sym} 420 900 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {IB: second state preset at the centre} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MXC l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l79 sig_type=std_logic lab=NXC}
C {lab_pin.sym} 780 900 0 0 {name=l80 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 930 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {IPRE2/16, pulls the replica like MPC pulls the gate node} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MXD l=4u w=0.625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l84 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1220 930 0 1 {name=l85 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1220 900 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {1/16 of the integrator's preset diode MRP (10/4)} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CXR model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l87 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1600 930 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {6 pF: 1/16 of C_hi, bank and gates (83 pF) plus 15% so the replica is the slower} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MXS l=4u w=0.625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l90 sig_type=std_logic lab=XR}
C {lab_pin.sym} 2020 930 0 1 {name=l91 sig_type=std_logic lab=XQ}
C {lab_pin.sym} 2020 900 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {sense copy of the replica diode} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MXQ l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 sig_type=std_logic lab=XQ}
C {lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {0.8 of the replica current: XQ rises once the replica is within 20% of its final current} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l98 sig_type=std_logic lab=XQ}
C {lab_pin.sym} 420 1230 0 1 {name=l99 sig_type=std_logic lab=XQN}
C {lab_pin.sym} 420 1200 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MNQ l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l101 sig_type=std_logic lab=XQN}
C {lab_pin.sym} 780 1200 0 0 {name=l102 sig_type=std_logic lab=XQ}
C {lab_pin.sym} 820 1230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MDL l=8u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1220 1230 0 1 {name=l107 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {0.5 uA ramp current} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MDR l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l109 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1580 1200 0 0 {name=l110 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1620 1230 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {holds the ramp at VSS while EN is low or the supply is short} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MDH l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l113 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 sig_type=std_logic lab=XQN}
C {lab_pin.sym} 2020 1230 0 1 {name=l115 sig_type=std_logic lab=NDH}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {holds the ramp until the replica has settled} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MDK l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l117 sig_type=std_logic lab=NDH}
C {lab_pin.sym} -20 1500 0 0 {name=l118 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 20 1530 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {off once released, so a later dip of XQ cannot drop REL} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CDL model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l121 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 400 1530 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {4 pF: 0.5 uA reaches the inverter threshold in about 11 us, once Vref has charged the AGC capacitor through M18} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPD1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l124 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 820 1530 0 1 {name=l125 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 820 1500 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {slow-ramp inverter, crowbar only during the release} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l127 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 1180 1500 0 0 {name=l128 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1220 1530 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MPD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l132 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 1620 1530 0 1 {name=l133 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1620 1500 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MND2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l135 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1980 1500 0 0 {name=l136 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 2020 1530 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPE1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l140 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1830 0 1 {name=l141 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1800 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MNE1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l143 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 1800 0 0 {name=l144 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 1830 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MPE2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l148 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 1830 0 1 {name=l149 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 820 1800 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {EN buffered for the supply monitor, which runs whatever the supply} 740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MNE2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l151 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1180 1800 0 0 {name=l152 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 1830 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MPG1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l156 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1620 1830 0 1 {name=l157 sig_type=std_logic lab=RNGN}
C {lab_pin.sym} 1620 1800 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1540 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MNG1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l159 sig_type=std_logic lab=RNGN}
C {lab_pin.sym} 1980 1800 0 0 {name=l160 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 2020 1830 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1800 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPG2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l164 sig_type=std_logic lab=RNGN}
C {lab_pin.sym} 20 2130 0 1 {name=l165 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 20 2100 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=MNG2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l167 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 380 2100 0 0 {name=l168 sig_type=std_logic lab=RNGN}
C {lab_pin.sym} 420 2130 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=MOD l=10u w=1u ng=1 m=160 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l171 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 780 2100 0 0 {name=l172 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 820 2130 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {IO2 diode, 160 units: one unit is Io2/40 at the outputs, the 2.5% trim step} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MOB l=10u w=1u ng=1 m=27 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l175 sig_type=std_logic lab=NOS}
C {lab_pin.sym} 1180 2100 0 0 {name=l176 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 1220 2130 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {base branch, 27 units: code 0 gives 0.675 IO2 and code 13, the nominal, IO2} 1140 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MPT0A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2100 0 0 {name=l180 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1620 2130 0 1 {name=l181 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1620 2100 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1540 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=MNT0A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l183 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1980 2100 0 0 {name=l184 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2020 2130 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2100 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPT0B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l188 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 20 2430 0 1 {name=l189 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 2400 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MNT0B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l191 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 380 2400 0 0 {name=l192 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 420 2430 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MO0 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l195 sig_type=std_logic lab=NO0}
C {lab_pin.sym} 780 2400 0 0 {name=l196 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 820 2430 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {trim bit 0, 1 unit(s)} 740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MS0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l199 sig_type=std_logic lab=NOS}
C {lab_pin.sym} 1180 2400 0 0 {name=l200 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1220 2430 0 1 {name=l201 sig_type=std_logic lab=NO0}
C {lab_pin.sym} 1220 2400 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {trim switch} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MPT1A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2400 0 0 {name=l204 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1620 2430 0 1 {name=l205 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 1620 2400 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2400 0 0 {name=MNT1A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l207 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 1980 2400 0 0 {name=l208 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2020 2430 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2400 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MPT1B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=l212 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 20 2730 0 1 {name=l213 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 20 2700 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} -60 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MNT1B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l215 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 380 2700 0 0 {name=l216 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 420 2730 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2700 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=MO1 l=10u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l219 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 780 2700 0 0 {name=l220 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 820 2730 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2700 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {trim bit 1, 2 unit(s)} 740 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2700 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l223 sig_type=std_logic lab=NOS}
C {lab_pin.sym} 1180 2700 0 0 {name=l224 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1220 2730 0 1 {name=l225 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 1220 2700 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {trim switch} 1140 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2700 0 0 {name=MPT2A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2700 0 0 {name=l228 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1620 2730 0 1 {name=l229 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 1620 2700 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1540 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2700 0 0 {name=MNT2A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l231 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 1980 2700 0 0 {name=l232 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2020 2730 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2700 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MPT2B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l236 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 20 3030 0 1 {name=l237 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 20 3000 0 1 {name=l238 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} -60 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MNT2B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l239 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 380 3000 0 0 {name=l240 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 420 3030 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3000 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3000 0 0 {name=MO2 l=10u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l243 sig_type=std_logic lab=NO2}
C {lab_pin.sym} 780 3000 0 0 {name=l244 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 820 3030 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3000 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {trim bit 2, 4 unit(s)} 740 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l247 sig_type=std_logic lab=NOS}
C {lab_pin.sym} 1180 3000 0 0 {name=l248 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1220 3030 0 1 {name=l249 sig_type=std_logic lab=NO2}
C {lab_pin.sym} 1220 3000 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {trim switch} 1140 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3000 0 0 {name=MPT3A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 3000 0 0 {name=l252 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1620 3030 0 1 {name=l253 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 1620 3000 0 1 {name=l254 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1540 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3000 0 0 {name=MNT3A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l255 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 1980 3000 0 0 {name=l256 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2020 3030 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3000 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MPT3B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3300 0 0 {name=l260 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 20 3330 0 1 {name=l261 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 20 3300 0 1 {name=l262 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} -60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3300 0 0 {name=MNT3B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l263 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 380 3300 0 0 {name=l264 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 420 3330 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3300 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3300 0 0 {name=MO3 l=10u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l267 sig_type=std_logic lab=NO3}
C {lab_pin.sym} 780 3300 0 0 {name=l268 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 820 3330 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3300 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {trim bit 3, 8 unit(s)} 740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3300 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=l271 sig_type=std_logic lab=NOS}
C {lab_pin.sym} 1180 3300 0 0 {name=l272 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1220 3330 0 1 {name=l273 sig_type=std_logic lab=NO3}
C {lab_pin.sym} 1220 3300 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {trim switch} 1140 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3300 0 0 {name=MPT4A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 3300 0 0 {name=l276 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1620 3330 0 1 {name=l277 sig_type=std_logic lab=TN4}
C {lab_pin.sym} 1620 3300 0 1 {name=l278 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1540 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3300 0 0 {name=MNT4A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 1 {name=l279 sig_type=std_logic lab=TN4}
C {lab_pin.sym} 1980 3300 0 0 {name=l280 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 2020 3330 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3300 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MPT4B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l284 sig_type=std_logic lab=TN4}
C {lab_pin.sym} 20 3630 0 1 {name=l285 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 20 3600 0 1 {name=l286 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} -60 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3600 0 0 {name=MNT4B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l287 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 380 3600 0 0 {name=l288 sig_type=std_logic lab=TN4}
C {lab_pin.sym} 420 3630 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3600 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3600 0 0 {name=MO4 l=10u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=l291 sig_type=std_logic lab=NO4}
C {lab_pin.sym} 780 3600 0 0 {name=l292 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 820 3630 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3600 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {trim bit 4, 16 unit(s)} 740 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3600 0 0 {name=MS4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l295 sig_type=std_logic lab=NOS}
C {lab_pin.sym} 1180 3600 0 0 {name=l296 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1220 3630 0 1 {name=l297 sig_type=std_logic lab=NO4}
C {lab_pin.sym} 1220 3600 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {trim switch} 1140 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3600 0 0 {name=MOE l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 1 {name=l299 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1580 3600 0 0 {name=l300 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1620 3630 0 1 {name=l301 sig_type=std_logic lab=NOS}
C {lab_pin.sym} 1620 3600 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {power-down switch of the trimmed branch} 1540 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3600 0 0 {name=MPO l=8u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 3600 0 0 {name=l304 sig_type=std_logic lab=PO}
C {lab_pin.sym} 2020 3630 0 1 {name=l305 sig_type=std_logic lab=PO}
C {lab_pin.sym} 2020 3600 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {Io2 diode at Io2 (27 + code) / 160, one finger} 1940 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MPU2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3900 0 0 {name=l308 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 20 3930 0 1 {name=l309 sig_type=std_logic lab=PO}
C {lab_pin.sym} 20 3900 0 1 {name=l310 sig_type=std_logic lab=VDD}
T {pulls the Io2 line to VDD while EN is low} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3900 0 0 {name=MC_IO2_1 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 3900 0 0 {name=l312 sig_type=std_logic lab=PO}
C {lab_pin.sym} 420 3930 0 1 {name=l313 sig_type=std_logic lab=IO2_1}
C {lab_pin.sym} 420 3900 0 1 {name=l314 sig_type=std_logic lab=VDD}
T {4 fingers: Io2 (27 + code) / 40} 340 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3900 0 0 {name=MC_IO2_2 l=8u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3870 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3900 0 0 {name=l316 sig_type=std_logic lab=PO}
C {lab_pin.sym} 820 3930 0 1 {name=l317 sig_type=std_logic lab=IO2_2}
C {lab_pin.sym} 820 3900 0 1 {name=l318 sig_type=std_logic lab=VDD}
T {4 fingers: Io2 (27 + code) / 40} 740 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3900 0 0 {name=MC_IO2_DET l=8u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 3900 0 0 {name=l320 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1220 3930 0 1 {name=l321 sig_type=std_logic lab=IO2_DET}
C {lab_pin.sym} 1220 3900 0 1 {name=l322 sig_type=std_logic lab=VDD}
T {one finger: the AGC tail needs only Io2/360} 1140 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3900 0 0 {name=CPO model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 3870 0 0 {name=l323 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1600 3930 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {Io2 line across the block} 1540 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4500 0 0 {name=MRE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l900 sig_type=std_logic lab=PP}
C {lab_pin.sym} -20 4500 0 0 {name=l901 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 20 4530 0 1 {name=l902 sig_type=std_logic lab=NRP}
C {lab_pin.sym} 20 4500 0 1 {name=l903 sig_type=std_logic lab=VSS}
T {shutdown switch in the preset copy's drain} -60 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4500 0 0 {name=MPUP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4470 0 1 {name=l904 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 4500 0 0 {name=l905 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 4530 0 1 {name=l906 sig_type=std_logic lab=PP}
C {lab_pin.sym} 420 4500 0 1 {name=l907 sig_type=std_logic lab=VDD}
T {pulls the preset line to VDD while EN is low} 340 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4500 0 0 {name=MXE l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4470 0 1 {name=l908 sig_type=std_logic lab=XR}
C {lab_pin.sym} 780 4500 0 0 {name=l909 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 820 4530 0 1 {name=l910 sig_type=std_logic lab=NXC}
C {lab_pin.sym} 820 4500 0 1 {name=l911 sig_type=std_logic lab=VSS}
T {shutdown switch in the replica's pull} 740 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4500 0 0 {name=MXR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4470 0 1 {name=l912 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 4500 0 0 {name=l913 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1220 4530 0 1 {name=l914 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1220 4500 0 1 {name=l915 sig_type=std_logic lab=VDD}
T {resets the replica to VDD while EN is low, so it slews with the presets after every EN edge} 1140 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4800 0 0 {name=MSA l=10u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l916 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4800 0 0 {name=l917 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 4830 0 1 {name=l918 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 4800 0 1 {name=l919 sig_type=std_logic lab=VDD}
T {supply monitor, two stacked PMOS drops at IREF/8. 0.7/10 puts the rising threshold at 2.67 V at tt and 2.85 V slow and hot, above the supply where the loop dies} -60 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4800 0 0 {name=MSB l=10u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4770 0 1 {name=l920 sig_type=std_logic lab=SA}
C {lab_pin.sym} 380 4800 0 0 {name=l921 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 4830 0 1 {name=l922 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 4800 0 1 {name=l923 sig_type=std_logic lab=SA}
T {lower drop, well on its own source} 340 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4800 0 0 {name=MSW l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4770 0 1 {name=l924 sig_type=std_logic lab=SB}
C {lab_pin.sym} 780 4800 0 0 {name=l925 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 4830 0 1 {name=l926 sig_type=std_logic lab=NSW}
C {lab_pin.sym} 820 4800 0 1 {name=l927 sig_type=std_logic lab=VSS}
T {IREF/8 through the stack} 740 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4800 0 0 {name=MSWE l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4770 0 1 {name=l928 sig_type=std_logic lab=NSW}
C {lab_pin.sym} 1180 4800 0 0 {name=l929 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1220 4830 0 1 {name=l930 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 4800 0 1 {name=l931 sig_type=std_logic lab=VSS}
T {off with EN low} 1140 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4800 0 0 {name=MSC l=10u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4770 0 1 {name=l932 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 4800 0 0 {name=l933 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1620 4830 0 1 {name=l934 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1620 4800 0 1 {name=l935 sig_type=std_logic lab=VDD}
T {copy of the stack current} 1540 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4800 0 0 {name=MSN l=10u w=3.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4770 0 1 {name=l936 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1980 4800 0 0 {name=l937 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2020 4830 0 1 {name=l938 sig_type=std_logic lab=NSE}
C {lab_pin.sym} 2020 4800 0 1 {name=l939 sig_type=std_logic lab=VSS}
T {0.65 of IREF/8, so SD falls once the stack carries less} 1940 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5100 0 0 {name=MSH l=10u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l940 sig_type=std_logic lab=SD}
C {lab_pin.sym} -20 5100 0 0 {name=l941 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 5130 0 1 {name=l942 sig_type=std_logic lab=NSH}
C {lab_pin.sym} 20 5100 0 1 {name=l943 sig_type=std_logic lab=VSS}
T {0.05 of IREF/8 more until the supply is good, about 0.1 V of hysteresis} -60 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5100 0 0 {name=MSHS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5070 0 1 {name=l944 sig_type=std_logic lab=NSH}
C {lab_pin.sym} 380 5100 0 0 {name=l945 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 420 5130 0 1 {name=l946 sig_type=std_logic lab=NSE}
C {lab_pin.sym} 420 5100 0 1 {name=l947 sig_type=std_logic lab=VSS}
T {hysteresis switch} 340 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5100 0 0 {name=MSNE l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5070 0 1 {name=l948 sig_type=std_logic lab=NSE}
C {lab_pin.sym} 780 5100 0 0 {name=l949 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 820 5130 0 1 {name=l950 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 5100 0 1 {name=l951 sig_type=std_logic lab=VSS}
T {off with EN low} 740 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5100 0 0 {name=MSR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5070 0 1 {name=l952 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1180 5100 0 0 {name=l953 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 5130 0 1 {name=l954 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 5100 0 1 {name=l955 sig_type=std_logic lab=VSS}
T {holds SD low with EN low} 1140 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 5100 0 0 {name=CSD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 5070 0 0 {name=l956 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1600 5130 0 0 {name=l957 sig_type=std_logic lab=VSS}
T {SD wire} 1540 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 5100 0 0 {name=MPS1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5070 0 1 {name=l958 sig_type=std_logic lab=NSP}
C {lab_pin.sym} 1980 5100 0 0 {name=l959 sig_type=std_logic lab=SD}
C {lab_pin.sym} 2020 5130 0 1 {name=l960 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 2020 5100 0 1 {name=l961 sig_type=std_logic lab=VDD}
T {Schmitt trigger. Enabling the bias kicks IREF, and a plain inverter on SD chattered for 0.4 us} 1940 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5400 0 0 {name=MPS2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l962 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 5400 0 0 {name=l963 sig_type=std_logic lab=SD}
C {lab_pin.sym} 20 5430 0 1 {name=l964 sig_type=std_logic lab=NSP}
C {lab_pin.sym} 20 5400 0 1 {name=l965 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5400 0 0 {name=MPS3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5370 0 1 {name=l966 sig_type=std_logic lab=NSP}
C {lab_pin.sym} 380 5400 0 0 {name=l967 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 420 5430 0 1 {name=l968 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 5400 0 1 {name=l969 sig_type=std_logic lab=VDD}
T {feedback, 2 um long, since a 0.5 um snap stalled ngspice at ff and -20 C} 340 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5400 0 0 {name=MNS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5370 0 1 {name=l970 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 780 5400 0 0 {name=l971 sig_type=std_logic lab=SD}
C {lab_pin.sym} 820 5430 0 1 {name=l972 sig_type=std_logic lab=NSN}
C {lab_pin.sym} 820 5400 0 1 {name=l973 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5400 0 0 {name=MNS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5370 0 1 {name=l974 sig_type=std_logic lab=NSN}
C {lab_pin.sym} 1180 5400 0 0 {name=l975 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1220 5430 0 1 {name=l976 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 5400 0 1 {name=l977 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 5400 0 0 {name=MNS3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5370 0 1 {name=l978 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 5400 0 0 {name=l979 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 1620 5430 0 1 {name=l980 sig_type=std_logic lab=NSN}
C {lab_pin.sym} 1620 5400 0 1 {name=l981 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 5400 0 0 {name=CPK model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 5370 0 0 {name=l982 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 2000 5430 0 0 {name=l983 sig_type=std_logic lab=VSS}
T {POKB wire} 1940 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5700 0 0 {name=MPN1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 1 {name=l984 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 5700 0 0 {name=l985 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 5730 0 1 {name=l986 sig_type=std_logic lab=NNR}
C {lab_pin.sym} 20 5700 0 1 {name=l987 sig_type=std_logic lab=VDD}
T {NOR gives ENI, EN high with the supply good. 2 um long, so the bias turns on over about 100 ns and kicks IREF less} -60 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5700 0 0 {name=MPN2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5670 0 1 {name=l988 sig_type=std_logic lab=NNR}
C {lab_pin.sym} 380 5700 0 0 {name=l989 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 420 5730 0 1 {name=l990 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 5700 0 1 {name=l991 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5700 0 0 {name=MNN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5670 0 1 {name=l992 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 780 5700 0 0 {name=l993 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 5730 0 1 {name=l994 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 5700 0 1 {name=l995 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5700 0 0 {name=MNN2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5670 0 1 {name=l996 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1180 5700 0 0 {name=l997 sig_type=std_logic lab=POKB}
C {lab_pin.sym} 1220 5730 0 1 {name=l998 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 5700 0 1 {name=l999 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 5700 0 0 {name=CENI model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 5670 0 0 {name=l1000 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1600 5730 0 0 {name=l1001 sig_type=std_logic lab=VSS}
T {ENI line across the block and to both integrators} 1540 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 5700 0 0 {name=MPE3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5670 0 1 {name=l1002 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 5700 0 0 {name=l1003 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2020 5730 0 1 {name=l1004 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 2020 5700 0 1 {name=l1005 sig_type=std_logic lab=VDD}
T {logic inverter, minimum length} 1940 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6000 0 0 {name=MNE3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 1 {name=l1006 sig_type=std_logic lab=ENN}
C {lab_pin.sym} -20 6000 0 0 {name=l1007 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 20 6030 0 1 {name=l1008 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 6000 0 1 {name=l1009 sig_type=std_logic lab=VSS}
