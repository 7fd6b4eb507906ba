v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 80 0 0 {name=p3 lab=IO2}
C {ipin.sym} 0 120 0 0 {name=p4 lab=IZ}
C {opin.sym} 200 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} 200 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MF l=8u w=0.59u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l1 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 370 0 1 {name=l2 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Iz input, bias half of both loops; 1.8 times MD so the sum of roots squared is 0.7 Iz} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 400 0 0 {name=MZC l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=l5 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 940 370 0 1 {name=l6 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 940 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Iz copy at 0.51 for the E bias and the common-part return} 980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 400 0 0 {name=MPZ l=10u w=5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 400 0 0 {name=l9 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1360 370 0 1 {name=l10 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1360 430 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {E bias mirror diode, 1 um fingers so E and the return are whole fingers} 1400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=MIP l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 400 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1780 370 0 1 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1780 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {INP input, W/L = 10 keeps the 2 pF pin pole above 5 MHz} 1820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MIN l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 670 0 1 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 730 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 700 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {INN input, W/L = 10 keeps the 2 pF pin pole above 5 MHz} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 700 0 0 {name=MIO l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 700 0 0 {name=l21 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 940 670 0 1 {name=l22 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 940 730 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 700 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {IO2 input} 980 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 700 0 0 {name=MCA l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 700 0 0 {name=l25 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 1360 670 0 1 {name=l26 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 1360 730 0 1 {name=l27 sig_type=std_logic lab=CA1}
C {lab_pin.sym} 1360 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {squaring device at VSS; W/L = 0.04 keeps D out of weak inversion at the peaks. Four units of the whole 0.32 by 8 um, two stacks of two in parallel, so each unit is the size the circuit was designed with, interleaved with MCB: halves in parallel would be under the 0.3 um minimum width, and 0.32 by 4 um halves in series carry 15 to 38% more current in the kit model than the 8 um device, which raised the muldiv gain error from 0.9 to 26%} 1400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3100 0 0 {name=MCA_2 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3100 0 0 {name=l159 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 520 3070 0 1 {name=l160 sig_type=std_logic lab=CA1}
C {lab_pin.sym} 520 3130 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3100 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {MCA, lower unit of the first stack (CA1 between)} 560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3100 0 0 {name=MCA_3 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3100 0 0 {name=l163 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 940 3070 0 1 {name=l164 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 940 3130 0 1 {name=l165 sig_type=std_logic lab=CA2}
C {lab_pin.sym} 940 3100 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {MCA, upper unit of the second stack} 980 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 3100 0 0 {name=MCA_4 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3100 0 0 {name=l167 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 1360 3070 0 1 {name=l168 sig_type=std_logic lab=CA2}
C {lab_pin.sym} 1360 3130 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 3100 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {MCA, lower unit of the second stack (CA2 between)} 1400 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 700 0 0 {name=MDA l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 700 0 0 {name=l29 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 670 0 1 {name=l30 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 1780 730 0 1 {name=l31 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 1780 700 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {squaring device at X, same W/L as MC, and drawn as MCA is: four whole 0.32 by 8 um units, two stacks of two in parallel, interleaved with MDB} 1820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 3100 0 0 {name=MDA_2 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 3100 0 0 {name=l171 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 3070 0 1 {name=l172 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 1780 3130 0 1 {name=l173 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1780 3100 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {MDA, lower unit of the first stack (DA1 between)} 1820 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3400 0 0 {name=MDA_3 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3400 0 0 {name=l175 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 3370 0 1 {name=l176 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 520 3430 0 1 {name=l177 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 520 3400 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {MDA, upper unit of the second stack} 560 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3400 0 0 {name=MDA_4 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3400 0 0 {name=l179 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 940 3370 0 1 {name=l180 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 940 3430 0 1 {name=l181 sig_type=std_logic lab=XA}
C {lab_pin.sym} 940 3400 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {MDA, lower unit of the second stack (DA2 between)} 980 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=MEA l=2.5u w=1.125u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l33 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 520 970 0 1 {name=l34 sig_type=std_logic lab=NEA}
C {lab_pin.sym} 520 1030 0 1 {name=l35 sig_type=std_logic lab=XA}
C {lab_pin.sym} 520 1000 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {bias device at X, E = Iz / 10; 22 times the W/L of MC so X sits near VC - VT. Two 1.125 um units in parallel, interleaved with MEB: 1.25 um long units in series doubled the signal error of the transfer (6.3 to 13%), units in parallel leave it} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 3400 0 0 {name=MEA_2 l=2.5u w=1.125u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3400 0 0 {name=l183 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 1360 3370 0 1 {name=l184 sig_type=std_logic lab=NEA}
C {lab_pin.sym} 1360 3430 0 1 {name=l185 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1360 3400 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {MEA, second unit in parallel} 1400 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1000 0 0 {name=MTA l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1000 0 0 {name=l37 sig_type=std_logic lab=GA}
C {lab_pin.sym} 940 970 0 1 {name=l38 sig_type=std_logic lab=XA}
C {lab_pin.sym} 940 1030 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1000 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {shunt of the E loop, gate driven from NE through the follower ML. 2 by 0.5 um runs in weak inversion, so it stays saturated with X down to 0.3 V, and its short drain adds little to the pole at X} 980 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 1000 0 0 {name=MPDA l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1000 0 0 {name=l41 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 1360 970 0 1 {name=l42 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 1360 1030 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1000 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {D mirror, forces C - D = x} 1400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1000 0 0 {name=MPCA l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 1000 0 0 {name=l45 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 1780 970 0 1 {name=l46 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 1780 1030 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1000 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {D plus the positive injections into MC} 1820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1300 0 0 {name=MPEA l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1300 0 0 {name=l49 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 520 1270 0 1 {name=l50 sig_type=std_logic lab=NEA}
C {lab_pin.sym} 520 1330 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1300 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {E source, one finger of MPZ} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1300 0 0 {name=MDOA l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1300 0 0 {name=l53 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 940 1270 0 1 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 940 1330 0 1 {name=l55 sig_type=std_logic lab=DOA1}
C {lab_pin.sym} 940 1300 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {output share of D, about 5 times MD in drive (2 x 0.8/8 against 0.64/16 um, less the narrow-width loss of the kit model), which keeps the gain at the trim point (IO2 = 3 uA) where the trim span was set. Two stacks in parallel, each of two 0.8 by 4 um units in series, so that its upper units and its lower units share a centroid with the other half's and with MD's. Whole 1.6 by 8 um units in that 2 x 2 would put four times the gate area on IZ (pole ratio 13)} 980 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3700 0 0 {name=MDOA_2 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3700 0 0 {name=l191 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 3670 0 1 {name=l192 sig_type=std_logic lab=DOA1}
C {lab_pin.sym} 520 3730 0 1 {name=l193 sig_type=std_logic lab=XA}
C {lab_pin.sym} 520 3700 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {MDOA, lower unit of the first stack (DOA1 between)} 560 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1300 0 0 {name=MCOA l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1300 0 0 {name=l57 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 1360 1270 0 1 {name=l58 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1360 1330 0 1 {name=l59 sig_type=std_logic lab=COA1}
C {lab_pin.sym} 1360 1300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {output share of C, 1.9% narrower than MDO (0.785 against 0.8 um units) for its higher drain voltage against MC. The ratio sets how the gain at IO2 = 1 uA falls with Iz, and so the THD at the bottom of the ranges: at 0.964 the fall from Iz = 3.5 to 6.1 uA was 13.8% at tt, at 0.981 it is 6.4 to 10.2% over the corners and crossings (muldiv_transfer, schematic). Two stacks in parallel, each of two 0.785 by 4 um units in series, split as MDO is, and drawn with MC on one centroid} 1400 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 3700 0 0 {name=MCOA_2 l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3700 0 0 {name=l195 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 940 3670 0 1 {name=l196 sig_type=std_logic lab=COA1}
C {lab_pin.sym} 940 3730 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 3700 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {MCOA, lower unit of the first stack (COA1 between)} 980 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1300 0 0 {name=MPSA l=10u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 1300 0 0 {name=l61 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1780 1270 0 1 {name=l62 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1780 1330 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1300 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {returns Iz of the common part of the output} 1820 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1600 0 0 {name=MJAP l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1600 0 0 {name=l65 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 1570 0 1 {name=l66 sig_type=std_logic lab=JA}
C {lab_pin.sym} 520 1630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {INP into x, one finger of MIP, k = 1/4} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1600 0 0 {name=MJAO l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1600 0 0 {name=l69 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 940 1570 0 1 {name=l70 sig_type=std_logic lab=JA}
C {lab_pin.sym} 940 1630 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {Io2 into x, one finger of MIO} 980 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1600 0 0 {name=MJAN l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1600 0 0 {name=l73 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1360 1570 0 1 {name=l74 sig_type=std_logic lab=KA}
C {lab_pin.sym} 1360 1630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {INN out of x, one finger of MIN} 1400 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1600 0 0 {name=MKAP l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1600 0 0 {name=l77 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 1570 0 1 {name=l78 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 1780 1630 0 1 {name=l79 sig_type=std_logic lab=JA}
C {lab_pin.sym} 1780 1600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {cascode; holds the copies off the supply so x does not move with VDD} 1820 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1900 0 0 {name=MKAN l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1900 0 0 {name=l81 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 1870 0 1 {name=l82 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 520 1930 0 1 {name=l83 sig_type=std_logic lab=KA}
C {lab_pin.sym} 520 1900 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {cascode, same drain voltage for every copy} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1900 0 0 {name=MCB l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1900 0 0 {name=l85 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 940 1870 0 1 {name=l86 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 940 1930 0 1 {name=l87 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 940 1900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {squaring device at VSS; W/L = 0.04 keeps D out of weak inversion at the peaks. Four units of the whole 0.32 by 8 um, two stacks of two in parallel, so each unit is the size the circuit was designed with, interleaved with MCA: halves in parallel would be under the 0.3 um minimum width, and 0.32 by 4 um halves in series carry 15 to 38% more current in the kit model than the 8 um device, which raised the muldiv gain error from 0.9 to 26%} 980 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 3700 0 0 {name=MCB_2 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3700 0 0 {name=l199 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1360 3670 0 1 {name=l200 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1360 3730 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 3700 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {MCB, lower unit of the first stack (CB1 between)} 1400 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 3700 0 0 {name=MCB_3 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 3700 0 0 {name=l203 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1780 3670 0 1 {name=l204 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1780 3730 0 1 {name=l205 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 1780 3700 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {MCB, upper unit of the second stack} 1820 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4000 0 0 {name=MCB_4 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4000 0 0 {name=l207 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 520 3970 0 1 {name=l208 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 520 4030 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 4000 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {MCB, lower unit of the second stack (CB2 between)} 560 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1900 0 0 {name=MDB l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1900 0 0 {name=l89 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1360 1870 0 1 {name=l90 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 1360 1930 0 1 {name=l91 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1360 1900 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {squaring device at X, same W/L as MC, and drawn as MCB is: four whole 0.32 by 8 um units, two stacks of two in parallel, interleaved with MDA} 1400 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4000 0 0 {name=MDB_2 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4000 0 0 {name=l211 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 940 3970 0 1 {name=l212 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 940 4030 0 1 {name=l213 sig_type=std_logic lab=XB}
C {lab_pin.sym} 940 4000 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {MDB, lower unit of the first stack (DB1 between)} 980 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 4000 0 0 {name=MDB_3 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4000 0 0 {name=l215 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1360 3970 0 1 {name=l216 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 1360 4030 0 1 {name=l217 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1360 4000 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {MDB, upper unit of the second stack} 1400 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4000 0 0 {name=MDB_4 l=8u w=0.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 4000 0 0 {name=l219 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 3970 0 1 {name=l220 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1780 4030 0 1 {name=l221 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1780 4000 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {MDB, lower unit of the second stack (DB2 between)} 1820 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1900 0 0 {name=MEB l=2.5u w=1.125u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1900 0 0 {name=l93 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1780 1870 0 1 {name=l94 sig_type=std_logic lab=NEB}
C {lab_pin.sym} 1780 1930 0 1 {name=l95 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1780 1900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {bias device at X, E = Iz / 10; 22 times the W/L of MC so X sits near VC - VT. Two 1.125 um units in parallel, interleaved with MEA: 1.25 um long units in series doubled the signal error of the transfer (6.3 to 13%), units in parallel leave it} 1820 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4300 0 0 {name=MEB_2 l=2.5u w=1.125u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4300 0 0 {name=l223 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 520 4270 0 1 {name=l224 sig_type=std_logic lab=NEB}
C {lab_pin.sym} 520 4330 0 1 {name=l225 sig_type=std_logic lab=XB}
C {lab_pin.sym} 520 4300 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {MEB, second unit in parallel} 560 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2200 0 0 {name=MTB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2200 0 0 {name=l97 sig_type=std_logic lab=GB}
C {lab_pin.sym} 520 2170 0 1 {name=l98 sig_type=std_logic lab=XB}
C {lab_pin.sym} 520 2230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {shunt of the E loop, gate driven from NE through the follower ML. 2 by 0.5 um runs in weak inversion, so it stays saturated with X down to 0.3 V, and its short drain adds little to the pole at X} 560 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 2200 0 0 {name=MPDB l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2200 0 0 {name=l101 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 940 2170 0 1 {name=l102 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 940 2230 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {D mirror, forces C - D = x} 980 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 2200 0 0 {name=MPCB l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2200 0 0 {name=l105 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 1360 2170 0 1 {name=l106 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1360 2230 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 2200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {D plus the positive injections into MC} 1400 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2200 0 0 {name=MPEB l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 2200 0 0 {name=l109 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1780 2170 0 1 {name=l110 sig_type=std_logic lab=NEB}
C {lab_pin.sym} 1780 2230 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 2200 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {E source, one finger of MPZ} 1820 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2500 0 0 {name=MDOB l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2500 0 0 {name=l113 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 2470 0 1 {name=l114 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 2530 0 1 {name=l115 sig_type=std_logic lab=DOB1}
C {lab_pin.sym} 520 2500 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {output share of D, about 5 times MD in drive (2 x 0.8/8 against 0.64/16 um, less the narrow-width loss of the kit model), which keeps the gain at the trim point (IO2 = 3 uA) where the trim span was set. Two stacks in parallel, each of two 0.8 by 4 um units in series, so that its upper units and its lower units share a centroid with the other half's and with MD's. Whole 1.6 by 8 um units in that 2 x 2 would put four times the gate area on IZ (pole ratio 13)} 560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 4300 0 0 {name=MDOB_2 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4300 0 0 {name=l231 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1360 4270 0 1 {name=l232 sig_type=std_logic lab=DOB1}
C {lab_pin.sym} 1360 4330 0 1 {name=l233 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1360 4300 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {MDOB, lower unit of the first stack (DOB1 between)} 1400 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2500 0 0 {name=MCOB l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2500 0 0 {name=l117 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 940 2470 0 1 {name=l118 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 2530 0 1 {name=l119 sig_type=std_logic lab=COB1}
C {lab_pin.sym} 940 2500 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {output share of C, 1.9% narrower than MDO (0.785 against 0.8 um units) for its higher drain voltage against MC. The ratio sets how the gain at IO2 = 1 uA falls with Iz, and so the THD at the bottom of the ranges: at 0.964 the fall from Iz = 3.5 to 6.1 uA was 13.8% at tt, at 0.981 it is 6.4 to 10.2% over the corners and crossings (muldiv_transfer, schematic). Two stacks in parallel, each of two 0.785 by 4 um units in series, split as MDO is, and drawn with MC on one centroid} 980 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4300 0 0 {name=MCOB_2 l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 4300 0 0 {name=l235 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1780 4270 0 1 {name=l236 sig_type=std_logic lab=COB1}
C {lab_pin.sym} 1780 4330 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 4300 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {MCOB, lower unit of the first stack (COB1 between)} 1820 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 2500 0 0 {name=MPSB l=10u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2500 0 0 {name=l121 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1360 2470 0 1 {name=l122 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1360 2530 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 2500 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {returns Iz of the common part of the output} 1400 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2500 0 0 {name=MJBP l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2500 0 0 {name=l125 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1780 2470 0 1 {name=l126 sig_type=std_logic lab=JB}
C {lab_pin.sym} 1780 2530 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 2500 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {INN into x, one finger of MIN} 1820 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2800 0 0 {name=MJBO l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2800 0 0 {name=l129 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 520 2770 0 1 {name=l130 sig_type=std_logic lab=JB}
C {lab_pin.sym} 520 2830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2800 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {Io2 into x, one finger of MIO} 560 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2800 0 0 {name=MJBN l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2800 0 0 {name=l133 sig_type=std_logic lab=INP}
C {lab_pin.sym} 940 2770 0 1 {name=l134 sig_type=std_logic lab=KB}
C {lab_pin.sym} 940 2830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2800 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {INP out of x, one finger of MIP} 980 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 2800 0 0 {name=MKBP l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2800 0 0 {name=l137 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1360 2770 0 1 {name=l138 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 1360 2830 0 1 {name=l139 sig_type=std_logic lab=JB}
C {lab_pin.sym} 1360 2800 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {cascode; holds the copies off the supply so x does not move with VDD} 1400 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2800 0 0 {name=MKBN l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2800 0 0 {name=l141 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 2770 0 1 {name=l142 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1780 2830 0 1 {name=l143 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1780 2800 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {cascode, same drain voltage for every copy} 1820 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 5800 0 0 {name=MLA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 5800 0 0 {name=l401 sig_type=std_logic lab=NEA}
C {lab_pin.sym} 520 5770 0 1 {name=l402 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 5830 0 1 {name=l403 sig_type=std_logic lab=GA}
C {lab_pin.sym} 520 5800 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {level shift: NE sits one VGS of ML above the gate of MT, near two thresholds, and follows VC - VT(ME), so ME and MPE stay saturated at every corner and crossing. The 2 um length lifts NE by 80 mV for ME at ff_hot} 560 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 5800 0 0 {name=MLIA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 5800 0 0 {name=l405 sig_type=std_logic lab=LD}
C {lab_pin.sym} 940 5770 0 1 {name=l406 sig_type=std_logic lab=GA}
C {lab_pin.sym} 940 5830 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 5800 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {bias of ML, 0.2 Iz from MLD, so the follower is off with Iz. Same 2 by 2 um unit as MLD} 980 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 5800 0 0 {name=CEA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 5770 0 0 {name=l409 sig_type=std_logic lab=NEA}
C {lab_pin.sym} 1340 5830 0 0 {name=l410 sig_type=std_logic lab=VSS}
T {dominant pole of the E loop. 150 fF at NE sets its unity gain at 6 to 21 MHz with 69 to 80 degrees of margin to the poles at X and at the gate of MT} 1400 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 5800 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 5800 0 0 {name=l411 sig_type=std_logic lab=NEB}
C {lab_pin.sym} 1780 5770 0 1 {name=l412 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 5830 0 1 {name=l413 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1780 5800 0 1 {name=l414 sig_type=std_logic lab=VSS}
T {level shift: NE sits one VGS of ML above the gate of MT, near two thresholds, and follows VC - VT(ME), so ME and MPE stay saturated at every corner and crossing. The 2 um length lifts NE by 80 mV for ME at ff_hot} 1820 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 6100 0 0 {name=MLIB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 6100 0 0 {name=l415 sig_type=std_logic lab=LD}
C {lab_pin.sym} 520 6070 0 1 {name=l416 sig_type=std_logic lab=GB}
C {lab_pin.sym} 520 6130 0 1 {name=l417 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 6100 0 1 {name=l418 sig_type=std_logic lab=VSS}
T {bias of ML, 0.2 Iz from MLD, so the follower is off with Iz. Same 2 by 2 um unit as MLD} 560 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 6100 0 0 {name=CEB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 920 6070 0 0 {name=l419 sig_type=std_logic lab=NEB}
C {lab_pin.sym} 920 6130 0 0 {name=l420 sig_type=std_logic lab=VSS}
T {dominant pole of the E loop. 150 fF at NE sets its unity gain at 6 to 21 MHz with 69 to 80 degrees of margin to the poles at X and at the gate of MT} 980 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 6100 0 0 {name=MPL l=10u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 6100 0 0 {name=l421 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1360 6070 0 1 {name=l422 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1360 6130 0 1 {name=l423 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 6100 0 1 {name=l424 sig_type=std_logic lab=VDD}
T {follower bias, two fingers of MPZ (0.2 Iz)} 1400 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 6100 0 0 {name=MLD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 6100 0 0 {name=l425 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1780 6070 0 1 {name=l426 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1780 6130 0 1 {name=l427 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 6100 0 1 {name=l428 sig_type=std_logic lab=VSS}
T {follower bias diode, 2 by 2 um near weak inversion, so the sinks below the gates of MT keep 0.3 V of margin} 1820 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l145 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 200 330 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 300 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l147 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 320 330 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l149 sig_type=std_logic lab=IO2}
C {lab_pin.sym} 440 330 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l151 sig_type=std_logic lab=INP}
C {lab_pin.sym} 560 330 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 300 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l153 sig_type=std_logic lab=INN}
C {lab_pin.sym} 680 330 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l155 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 800 330 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 300 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l157 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 920 330 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {sqrt(C) + sqrt(D) = sqrt(E) + sqrt(F) with C - D = k (Io2 +- (INP - INN)), k = 1/4, so OUTP - OUTN = M (Sa - Sb) = Io2 (INP - INN) / Iz with S = C + D} 500 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4900 0 0 {name=MDOA_3 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4900 0 0 {name=l255 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 520 4870 0 1 {name=l256 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 520 4930 0 1 {name=l257 sig_type=std_logic lab=DOA2}
C {lab_pin.sym} 520 4900 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {MDOA, upper unit of the second stack} 560 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 4900 0 0 {name=MDOA_4 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4900 0 0 {name=l259 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 940 4870 0 1 {name=l260 sig_type=std_logic lab=DOA2}
C {lab_pin.sym} 940 4930 0 1 {name=l261 sig_type=std_logic lab=XA}
C {lab_pin.sym} 940 4900 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {MDOA, lower unit of the second stack (DOA2 between)} 980 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 4900 0 0 {name=MDOB_3 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4900 0 0 {name=l263 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1360 4870 0 1 {name=l264 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1360 4930 0 1 {name=l265 sig_type=std_logic lab=DOB2}
C {lab_pin.sym} 1360 4900 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {MDOB, upper unit of the second stack} 1400 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4900 0 0 {name=MDOB_4 l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 4900 0 0 {name=l267 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 4870 0 1 {name=l268 sig_type=std_logic lab=DOB2}
C {lab_pin.sym} 1780 4930 0 1 {name=l269 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1780 4900 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {MDOB, lower unit of the second stack (DOB2 between)} 1820 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 5200 0 0 {name=MCOA_3 l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 5200 0 0 {name=l271 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 520 5170 0 1 {name=l272 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 520 5230 0 1 {name=l273 sig_type=std_logic lab=COA2}
C {lab_pin.sym} 520 5200 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {MCOA, upper unit of the second stack} 560 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 5200 0 0 {name=MCOA_4 l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 5200 0 0 {name=l275 sig_type=std_logic lab=VCA}
C {lab_pin.sym} 940 5170 0 1 {name=l276 sig_type=std_logic lab=COA2}
C {lab_pin.sym} 940 5230 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 5200 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {MCOA, lower unit of the second stack (COA2 between)} 980 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 5200 0 0 {name=MCOB_3 l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 5200 0 0 {name=l279 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1360 5170 0 1 {name=l280 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1360 5230 0 1 {name=l281 sig_type=std_logic lab=COB2}
C {lab_pin.sym} 1360 5200 0 1 {name=l282 sig_type=std_logic lab=VSS}
T {MCOB, upper unit of the second stack} 1400 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 5200 0 0 {name=MCOB_4 l=4u w=0.785u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 5200 0 0 {name=l283 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1780 5170 0 1 {name=l284 sig_type=std_logic lab=COB2}
C {lab_pin.sym} 1780 5230 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 5200 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {MCOB, lower unit of the second stack (COB2 between)} 1820 5140 0 0 0.2 0.2 {}
