v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IREF diode, W/L 1 at 2.5 uA; L = 10 um like the copies M6 to M8} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2A l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {state input diode, two 4/8 units} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2B l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {second unit of the state diode} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=S}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {one unit: sinks IN/2 from S, sets IA - IC = i/2 with M5} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {IB/4 input diode, one unit} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M5A l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=T}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {two units: sinks IB/2 from T} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M5B l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {second unit of the IB copy} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M6A l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=GA}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=NM6A}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {c2 = 0.33 of the diode current into B; three in series for area, since the 2 c2 subtraction sets the zero} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M6B l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=NM6A}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=NM6B}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M6C l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=NM6B}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M7A l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=NM7A}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {c2 into D, as M6} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M7B l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 sig_type=std_logic lab=NM7A}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2020 330 0 1 {name=l47 sig_type=std_logic lab=NM7B}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M7C l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=NM7B}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M8A l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=NM8A}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {subtracts 2 c2 at OUT with M8X: two copies of the M6 stack} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M8B l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=NM8A}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=NM8B}
C {lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M8C l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=NM8B}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M8XA l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1620 630 0 1 {name=l67 sig_type=std_logic lab=NM8XA}
C {lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M8XB l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l69 sig_type=std_logic lab=NM8XA}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2020 630 0 1 {name=l71 sig_type=std_logic lab=NM8XB}
C {lab_pin.sym} 2020 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M8XC l=10u w=9.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=NM8XB}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M9 l=4u w=25.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=T}
C {lab_pin.sym} 420 930 0 1 {name=l79 sig_type=std_logic lab=T}
C {lab_pin.sym} 420 900 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {T holder, W/L 6.4 at the current density of the 16/1 first cut, so A and C keep their margin at ss_cold} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=M10 l=4u w=25.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=T}
C {lab_pin.sym} 820 930 0 1 {name=l83 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 900 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {copies M9 into S, VSD within 0.2 V of M9} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=M11 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 sig_type=std_logic lab=T}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1220 930 0 1 {name=l87 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=T}
T {loop A, well on own source; W/L 0.4 keeps the first cut's overdrive at 0.4 of its c2} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=M12 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l89 sig_type=std_logic lab=T}
C {lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1620 930 0 1 {name=l91 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1620 900 0 1 {name=l92 sig_type=std_logic lab=T}
T {loop D, replica of A} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=M13 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l93 sig_type=std_logic lab=S}
C {lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2020 930 0 1 {name=l95 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2020 900 0 1 {name=l96 sig_type=std_logic lab=S}
T {loop B, replica of C} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M14 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=GC}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=S}
T {loop C} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l101 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 1230 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l103 sig_type=std_logic lab=T}
C {lab_pin.sym} 800 1230 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l105 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1200 1230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l107 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1600 1230 0 0 {name=l108 sig_type=std_logic lab=VSS}
