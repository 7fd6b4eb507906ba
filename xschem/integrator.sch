v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IO1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IO2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IPRE}
C {ipin.sym} -400 200 0 0 {name=p6 lab=REL}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RNG}
C {ipin.sym} -400 520 0 0 {name=p14 lab=EN}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUT_NEXT}
C {opin.sym} -400 320 0 0 {name=p9 lab=OUT_FB}
C {opin.sym} -400 360 0 0 {name=p10 lab=OUT_DET}
C {opin.sym} -400 400 0 0 {name=p11 lab=OUT_PIN}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {sqrt_cell.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 10 0 0 {name=l1 sig_type=std_logic lab=isq}
C {lab_pin.sym} -100 30 0 0 {name=l2 sig_type=std_logic lab=IO1}
C {lab_pin.sym} 100 10 0 1 {name=l3 sig_type=std_logic lab=iz}
C {lab_pin.sym} 100 30 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 50 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {muldiv.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 10 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 300 30 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 50 0 0 {name=l8 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 300 70 0 0 {name=l9 sig_type=std_logic lab=iz}
C {lab_pin.sym} 500 10 0 1 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 500 50 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 70 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MMD l=2u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l14 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 820 -30 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {mirror diode, 0.4 V overdrive at 15 uA} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MMC l=2u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {mirror copy: returns the OUTN current into VG} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CIZ model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l22 sig_type=std_logic lab=iz}
C {lab_pin.sym} 1600 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CMD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l24 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 2000 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MSQ l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l26 sig_type=std_logic lab=isq}
C {lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 270 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {state unit: beta 66 uA/V2 sets K with C, 0.46 V overdrive at 7.5 uA} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MNX l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l30 sig_type=std_logic lab=OUT_NEXT}
C {lab_pin.sym} 380 300 0 0 {name=l31 sig_type=std_logic lab=VG}
C {lab_pin.sym} 420 270 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {1:1 state copy} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MFB l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l34 sig_type=std_logic lab=OUT_FB}
C {lab_pin.sym} 780 300 0 0 {name=l35 sig_type=std_logic lab=VG}
C {lab_pin.sym} 820 270 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {1:1 state copy} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MDT l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l38 sig_type=std_logic lab=OUT_DET}
C {lab_pin.sym} 1180 300 0 0 {name=l39 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1220 270 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {1:1 state copy} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPN l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l42 sig_type=std_logic lab=OUT_PIN}
C {lab_pin.sym} 1580 300 0 0 {name=l43 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1620 270 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {2:1 pin copy, two unit fingers} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CH0 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l46 sig_type=std_logic lab=vch}
C {lab_pin.sym} 2000 330 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {C_hi, two 8 pF plates with the gates near 16.8 pF, through RZ} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CH1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l48 sig_type=std_logic lab=vch}
C {lab_pin.sym} 0 630 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {C_hi, two 8 pF plates with the gates near 16.8 pF} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CB0 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l50 sig_type=std_logic lab=bank}
C {lab_pin.sym} 400 630 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CB1 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l52 sig_type=std_logic lab=bank}
C {lab_pin.sym} 800 630 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CB2 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l54 sig_type=std_logic lab=bank}
C {lab_pin.sym} 1200 630 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CB3 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l56 sig_type=std_logic lab=bank}
C {lab_pin.sym} 1600 630 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CB4 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l58 sig_type=std_logic lab=bank}
C {lab_pin.sym} 2000 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CB5 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l60 sig_type=std_logic lab=bank}
C {lab_pin.sym} 0 930 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CB6 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l62 sig_type=std_logic lab=bank}
C {lab_pin.sym} 400 930 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CB7 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l64 sig_type=std_logic lab=bank}
C {lab_pin.sym} 800 930 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MSR l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l66 sig_type=std_logic lab=bank}
C {lab_pin.sym} 1180 900 0 0 {name=l67 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 1220 870 0 1 {name=l68 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1220 900 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {range switch, about 700 ohm at VSG 2 V} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MSH l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l70 sig_type=std_logic lab=bank}
C {lab_pin.sym} 1580 900 0 0 {name=l71 sig_type=std_logic lab=rngn}
C {lab_pin.sym} 1620 870 0 1 {name=l72 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1620 900 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {holds the idle bank at the preset voltage} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l74 sig_type=std_logic lab=rngn}
C {lab_pin.sym} 1980 900 0 0 {name=l75 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 2020 870 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {range inverter} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l78 sig_type=std_logic lab=rngn}
C {lab_pin.sym} -20 1200 0 0 {name=l79 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 20 1230 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MPI l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l82 sig_type=std_logic lab=IPRE}
C {lab_pin.sym} 380 1200 0 0 {name=l83 sig_type=std_logic lab=IPRE}
C {lab_pin.sym} 420 1230 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {preset current input} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MPC l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l86 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 780 1200 0 0 {name=l87 sig_type=std_logic lab=IPRE}
C {lab_pin.sym} 820 1230 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {1:1 into the replica} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MRP l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l90 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1180 1200 0 0 {name=l91 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1220 1170 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {replica of the state unit} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MSP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l94 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1580 1200 0 0 {name=l95 sig_type=std_logic lab=REL}
C {lab_pin.sym} 1620 1170 0 1 {name=l96 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1620 1200 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {preset switch, open once REL rises} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MSI l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l98 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1980 1200 0 0 {name=l99 sig_type=std_logic lab=reln}
C {lab_pin.sym} 2020 1230 0 1 {name=l100 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2020 1200 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {balances the divider inputs while preset, so the replica is not loaded} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MIP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l102 sig_type=std_logic lab=reln}
C {lab_pin.sym} -20 1500 0 0 {name=l103 sig_type=std_logic lab=REL}
C {lab_pin.sym} 20 1470 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {release inverter} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MIN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l106 sig_type=std_logic lab=reln}
C {lab_pin.sym} 380 1500 0 0 {name=l107 sig_type=std_logic lab=REL}
C {lab_pin.sym} 420 1530 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RZ w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l110 sig_type=std_logic lab=VG}
C {lab_pin.sym} 400 2430 0 0 {name=l111 sig_type=std_logic lab=vch}
T {about 3 kohm in series with C_hi: the zero near 3 MHz cancels the lag of the multiplier/divider and invmirror poles at ff_hot, including the wiring of the interleaved units} 460 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CB8 model=cap_cmim w=70.9u l=70.9u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l150 sig_type=std_logic lab=bank}
C {lab_pin.sym} 2400 630 0 0 {name=l151 sig_type=std_logic lab=VDD}
T {bank plate, nine make four times the extracted fixed part} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l152 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 780 1500 0 0 {name=l153 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 1470 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1500 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {shutdown: holds the preset node, the gate node and the bank at VDD while EN is low, so every state copy is off} 740 1550 0 0 0.2 0.2 {}
