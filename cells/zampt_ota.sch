v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=cmfb}
C {opin.sym} -400 -120 0 0 {name=p8 lab=cmref}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=iota}
T {bias from iota} -60 -90 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iota}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iota}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {iota diode, 4 units of 50 nA} 120 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=iota}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=iota}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {iota diode, 4 units of 50 nA} 120 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=iota}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=iota}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {iota diode, 4 units of 50 nA} 120 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=iota}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=iota}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {iota diode, 4 units of 50 nA} 120 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=iota}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 200 nA, 4 units} 120 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=iota}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 200 nA, 4 units} 120 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=iota}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 200 nA, 4 units} 120 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=iota}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MT4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 200 nA, 4 units} 120 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=iota}
C {lab_pin.sym} 20 1310 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 nA into the sink diode} 120 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1410 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 20 1470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MB6 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink unit diode, L 5u for VA} 120 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=iota}
C {lab_pin.sym} 20 1630 0 1 {name=l43 lab=vcn}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MB7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 nA into the cascode bias stack} 120 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} -20 1760 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 20 1790 0 1 {name=l47 lab=vcb}
C {lab_pin.sym} 20 1760 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MB8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode replica, sets sink VDS = vbn} 120 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 0 1 {name=l49 lab=vcb}
C {lab_pin.sym} -20 1920 0 0 {name=l50 lab=vcb}
C {lab_pin.sym} 20 1950 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MB9 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink replica diode} 120 1910 0 0 0.2 0.2 {}
T {input pair, ABBA} -60 1990 0 0 0.4 0.4 {}
C {lab_pin.sym} 20 2050 0 1 {name=l53 lab=tail}
C {lab_pin.sym} -20 2080 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 20 2110 0 1 {name=l55 lab=fp}
C {lab_pin.sym} 20 2080 0 1 {name=l56 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MIA1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, W/L 10 a side for weak inversion} 120 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2210 0 1 {name=l57 lab=tail}
C {lab_pin.sym} -20 2240 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 20 2270 0 1 {name=l59 lab=fp}
C {lab_pin.sym} 20 2240 0 1 {name=l60 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MIA2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, W/L 10 a side for weak inversion} 120 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l61 lab=tail}
C {lab_pin.sym} -20 2400 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 20 2430 0 1 {name=l63 lab=fn}
C {lab_pin.sym} 20 2400 0 1 {name=l64 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MIB1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, W/L 10 a side for weak inversion} 120 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 720 30 0 1 {name=l67 lab=fn}
C {lab_pin.sym} 720 0 0 1 {name=l68 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MIB2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, W/L 10 a side for weak inversion} 820 -10 0 0 0.2 0.2 {}
T {folded cascode, side p} 640 70 0 0 0.4 0.4 {}
C {lab_pin.sym} 720 130 0 1 {name=l69 lab=fp}
C {lab_pin.sym} 680 160 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 720 190 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MSp1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folding sink, 3 units = 150 nA} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 290 0 1 {name=l73 lab=fp}
C {lab_pin.sym} 680 320 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 720 350 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MSp2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folding sink, 3 units = 150 nA} 820 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 450 0 1 {name=l77 lab=fp}
C {lab_pin.sym} 680 480 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 720 510 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MSp3 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folding sink, 3 units = 150 nA} 820 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 610 0 1 {name=l81 lab=op}
C {lab_pin.sym} 680 640 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 720 670 0 1 {name=l83 lab=fp}
C {lab_pin.sym} 720 640 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MCp l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 50 nA} 820 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 770 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 680 800 0 0 {name=l86 lab=g}
C {lab_pin.sym} 720 830 0 1 {name=l87 lab=op}
C {lab_pin.sym} 720 800 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MLp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load unit 50 nA, gate on CM node} 820 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 930 0 0 {name=l89 lab=op}
C {lab_pin.sym} 700 990 0 0 {name=l90 lab=g}
C {sg13g2_pr/cap_cmim.sym} 700 960 0 0 {name=CSp model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {CM sense, keeps the local CM loop one-pole} 820 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1090 0 1 {name=l91 lab=g}
C {lab_pin.sym} 680 1120 0 0 {name=l92 lab=vrg}
C {lab_pin.sym} 720 1150 0 1 {name=l93 lab=op}
C {lab_pin.sym} 720 1120 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1120 0 0 {name=MRp l=10u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long triode, 100 to 250 Mohm, sets the CM node DC} 820 1110 0 0 0.2 0.2 {}
T {folded cascode, side n} 640 1190 0 0 0.4 0.4 {}
C {lab_pin.sym} 720 1250 0 1 {name=l95 lab=fn}
C {lab_pin.sym} 680 1280 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 720 1310 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 720 1280 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1280 0 0 {name=MSn1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folding sink, 3 units = 150 nA} 820 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1410 0 1 {name=l99 lab=fn}
C {lab_pin.sym} 680 1440 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 720 1470 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 720 1440 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1440 0 0 {name=MSn2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folding sink, 3 units = 150 nA} 820 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1570 0 1 {name=l103 lab=fn}
C {lab_pin.sym} 680 1600 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 720 1630 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 720 1600 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MSn3 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folding sink, 3 units = 150 nA} 820 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1730 0 1 {name=l107 lab=on}
C {lab_pin.sym} 680 1760 0 0 {name=l108 lab=vcn}
C {lab_pin.sym} 720 1790 0 1 {name=l109 lab=fn}
C {lab_pin.sym} 720 1760 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1760 0 0 {name=MCn l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 50 nA} 820 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1890 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 680 1920 0 0 {name=l112 lab=g}
C {lab_pin.sym} 720 1950 0 1 {name=l113 lab=on}
C {lab_pin.sym} 720 1920 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1920 0 0 {name=MLn l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load unit 50 nA, gate on CM node} 820 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2050 0 0 {name=l115 lab=on}
C {lab_pin.sym} 700 2110 0 0 {name=l116 lab=g}
C {sg13g2_pr/cap_cmim.sym} 700 2080 0 0 {name=CSn model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {CM sense, keeps the local CM loop one-pole} 820 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2210 0 1 {name=l117 lab=g}
C {lab_pin.sym} 680 2240 0 0 {name=l118 lab=vrg}
C {lab_pin.sym} 720 2270 0 1 {name=l119 lab=on}
C {lab_pin.sym} 720 2240 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2240 0 0 {name=MRn l=10u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long triode, 100 to 250 Mohm, sets the CM node DC} 820 2230 0 0 0.2 0.2 {}
T {triode gate bias} 640 2310 0 0 0.4 0.4 {}
C {lab_pin.sym} 720 2370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 680 2400 0 0 {name=l122 lab=grep}
C {lab_pin.sym} 720 2430 0 1 {name=l123 lab=grep}
C {lab_pin.sym} 720 2400 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MG1 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load replica at the same density} 820 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l125 lab=grep}
C {lab_pin.sym} 1380 0 0 0 {name=l126 lab=vrg}
C {lab_pin.sym} 1420 30 0 1 {name=l127 lab=vrg}
C {lab_pin.sym} 1420 0 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MG2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak-inversion diode, the triode devices run at 1/500 of its W/L} 1520 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 130 0 1 {name=l129 lab=vrg}
C {lab_pin.sym} 1380 160 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 1420 190 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MG3 l=10u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 to 30 nA from vbn} 1520 150 0 0 0.2 0.2 {}
T {output stage, side p} 1340 230 0 0 0.4 0.4 {}
C {lab_pin.sym} 1420 290 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l134 lab=op}
C {lab_pin.sym} 1420 350 0 1 {name=l135 lab=outp}
C {lab_pin.sym} 1420 320 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MPp1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 450 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1380 480 0 0 {name=l138 lab=op}
C {lab_pin.sym} 1420 510 0 1 {name=l139 lab=outp}
C {lab_pin.sym} 1420 480 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MPp2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 610 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1380 640 0 0 {name=l142 lab=op}
C {lab_pin.sym} 1420 670 0 1 {name=l143 lab=outp}
C {lab_pin.sym} 1420 640 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MPp3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l146 lab=op}
C {lab_pin.sym} 1420 830 0 1 {name=l147 lab=outp}
C {lab_pin.sym} 1420 800 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPp4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 930 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1380 960 0 0 {name=l150 lab=op}
C {lab_pin.sym} 1420 990 0 1 {name=l151 lab=outp}
C {lab_pin.sym} 1420 960 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MPp5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1090 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1380 1120 0 0 {name=l154 lab=op}
C {lab_pin.sym} 1420 1150 0 1 {name=l155 lab=outp}
C {lab_pin.sym} 1420 1120 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1120 0 0 {name=MPp6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1250 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1380 1280 0 0 {name=l158 lab=op}
C {lab_pin.sym} 1420 1310 0 1 {name=l159 lab=outp}
C {lab_pin.sym} 1420 1280 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1280 0 0 {name=MPp7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1410 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1380 1440 0 0 {name=l162 lab=op}
C {lab_pin.sym} 1420 1470 0 1 {name=l163 lab=outp}
C {lab_pin.sym} 1420 1440 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=MPp8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1380 1600 0 0 {name=l166 lab=op}
C {lab_pin.sym} 1420 1630 0 1 {name=l167 lab=outp}
C {lab_pin.sym} 1420 1600 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MPp9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1730 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1380 1760 0 0 {name=l170 lab=op}
C {lab_pin.sym} 1420 1790 0 1 {name=l171 lab=outp}
C {lab_pin.sym} 1420 1760 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1760 0 0 {name=MPp10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1890 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1380 1920 0 0 {name=l174 lab=op}
C {lab_pin.sym} 1420 1950 0 1 {name=l175 lab=outp}
C {lab_pin.sym} 1420 1920 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1920 0 0 {name=MPp11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2050 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1380 2080 0 0 {name=l178 lab=op}
C {lab_pin.sym} 1420 2110 0 1 {name=l179 lab=outp}
C {lab_pin.sym} 1420 2080 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2080 0 0 {name=MPp12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 1520 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2210 0 1 {name=l181 lab=outp}
C {lab_pin.sym} 1380 2240 0 0 {name=l182 lab=vbn}
C {lab_pin.sym} 1420 2270 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1420 2240 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2240 0 0 {name=MFp1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 1520 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2370 0 1 {name=l185 lab=outp}
C {lab_pin.sym} 1380 2400 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 1420 2430 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1420 2400 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MFp2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 1520 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l189 lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l190 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MFp3 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 130 0 1 {name=l193 lab=outp}
C {lab_pin.sym} 2080 160 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 2120 190 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MFp4 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2220 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 290 0 1 {name=l197 lab=outp}
C {lab_pin.sym} 2080 320 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 2120 350 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MFp5 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2220 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 450 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 2080 480 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 2120 510 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MFp6 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2220 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 610 0 1 {name=l205 lab=outp}
C {lab_pin.sym} 2080 640 0 0 {name=l206 lab=vbn}
C {lab_pin.sym} 2120 670 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MFp7 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2220 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 770 0 1 {name=l209 lab=outp}
C {lab_pin.sym} 2080 800 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 2120 830 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MFp8 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2220 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 930 0 1 {name=l213 lab=outp}
C {lab_pin.sym} 2080 960 0 0 {name=l214 lab=cmfb}
C {lab_pin.sym} 2120 990 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MKp1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 2220 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1090 0 1 {name=l217 lab=outp}
C {lab_pin.sym} 2080 1120 0 0 {name=l218 lab=cmfb}
C {lab_pin.sym} 2120 1150 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2120 1120 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1120 0 0 {name=MKp2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 2220 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1250 0 1 {name=l221 lab=outp}
C {lab_pin.sym} 2080 1280 0 0 {name=l222 lab=cmfb}
C {lab_pin.sym} 2120 1310 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1280 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MKp3 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 2220 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1410 0 1 {name=l225 lab=outp}
C {lab_pin.sym} 2080 1440 0 0 {name=l226 lab=cmfb}
C {lab_pin.sym} 2120 1470 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2120 1440 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1440 0 0 {name=MKp4 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 2220 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1570 0 0 {name=l229 lab=outp}
C {lab_pin.sym} 2100 1630 0 0 {name=l230 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=CCp model=cap_cmim w=14.55e-6 l=14.55e-6 m=1 spiceprefix=X}
T {Miller cap, 320 fF, centres ugb over the corners with gm of the pair} 2220 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1730 0 0 {name=l231 lab=zp}
C {lab_pin.sym} 2100 1790 0 0 {name=l232 lab=op}
C {sg13g2_pr/rhigh.sym} 2100 1760 0 0 {name=RZp model=rhigh w=0.5e-6 l=85e-6 m=1 b=0 body=vss spiceprefix=X}
T {nulling resistor, about 250 k, LHP zero for phase 1} 2220 1750 0 0 0.2 0.2 {}
T {output stage, side n} 2040 1830 0 0 0.4 0.4 {}
C {lab_pin.sym} 2120 1890 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2080 1920 0 0 {name=l234 lab=on}
C {lab_pin.sym} 2120 1950 0 1 {name=l235 lab=outn}
C {lab_pin.sym} 2120 1920 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1920 0 0 {name=MPn1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2220 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2050 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2080 2080 0 0 {name=l238 lab=on}
C {lab_pin.sym} 2120 2110 0 1 {name=l239 lab=outn}
C {lab_pin.sym} 2120 2080 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2080 0 0 {name=MPn2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2220 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2210 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2080 2240 0 0 {name=l242 lab=on}
C {lab_pin.sym} 2120 2270 0 1 {name=l243 lab=outn}
C {lab_pin.sym} 2120 2240 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2240 0 0 {name=MPn3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2220 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2370 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 2080 2400 0 0 {name=l246 lab=on}
C {lab_pin.sym} 2120 2430 0 1 {name=l247 lab=outn}
C {lab_pin.sym} 2120 2400 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPn4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2220 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l250 lab=on}
C {lab_pin.sym} 2820 30 0 1 {name=l251 lab=outn}
C {lab_pin.sym} 2820 0 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPn5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 130 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2780 160 0 0 {name=l254 lab=on}
C {lab_pin.sym} 2820 190 0 1 {name=l255 lab=outn}
C {lab_pin.sym} 2820 160 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=MPn6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 290 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2780 320 0 0 {name=l258 lab=on}
C {lab_pin.sym} 2820 350 0 1 {name=l259 lab=outn}
C {lab_pin.sym} 2820 320 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 320 0 0 {name=MPn7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 450 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2780 480 0 0 {name=l262 lab=on}
C {lab_pin.sym} 2820 510 0 1 {name=l263 lab=outn}
C {lab_pin.sym} 2820 480 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=MPn8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 610 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2780 640 0 0 {name=l266 lab=on}
C {lab_pin.sym} 2820 670 0 1 {name=l267 lab=outn}
C {lab_pin.sym} 2820 640 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 640 0 0 {name=MPn9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 770 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 2780 800 0 0 {name=l270 lab=on}
C {lab_pin.sym} 2820 830 0 1 {name=l271 lab=outn}
C {lab_pin.sym} 2820 800 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MPn10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 930 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2780 960 0 0 {name=l274 lab=on}
C {lab_pin.sym} 2820 990 0 1 {name=l275 lab=outn}
C {lab_pin.sym} 2820 960 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=MPn11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1090 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 2780 1120 0 0 {name=l278 lab=on}
C {lab_pin.sym} 2820 1150 0 1 {name=l279 lab=outn}
C {lab_pin.sym} 2820 1120 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1120 0 0 {name=MPn12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver unit, mirrors the load density} 2920 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1250 0 1 {name=l281 lab=outn}
C {lab_pin.sym} 2780 1280 0 0 {name=l282 lab=vbn}
C {lab_pin.sym} 2820 1310 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2820 1280 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1280 0 0 {name=MFn1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1410 0 1 {name=l285 lab=outn}
C {lab_pin.sym} 2780 1440 0 0 {name=l286 lab=vbn}
C {lab_pin.sym} 2820 1470 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2820 1440 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1440 0 0 {name=MFn2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1570 0 1 {name=l289 lab=outn}
C {lab_pin.sym} 2780 1600 0 0 {name=l290 lab=vbn}
C {lab_pin.sym} 2820 1630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2820 1600 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MFn3 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1730 0 1 {name=l293 lab=outn}
C {lab_pin.sym} 2780 1760 0 0 {name=l294 lab=vbn}
C {lab_pin.sym} 2820 1790 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2820 1760 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1760 0 0 {name=MFn4 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1890 0 1 {name=l297 lab=outn}
C {lab_pin.sym} 2780 1920 0 0 {name=l298 lab=vbn}
C {lab_pin.sym} 2820 1950 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2820 1920 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1920 0 0 {name=MFn5 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2050 0 1 {name=l301 lab=outn}
C {lab_pin.sym} 2780 2080 0 0 {name=l302 lab=vbn}
C {lab_pin.sym} 2820 2110 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2820 2080 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2080 0 0 {name=MFn6 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2210 0 1 {name=l305 lab=outn}
C {lab_pin.sym} 2780 2240 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 2820 2270 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 2820 2240 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2240 0 0 {name=MFn7 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2370 0 1 {name=l309 lab=outn}
C {lab_pin.sym} 2780 2400 0 0 {name=l310 lab=vbn}
C {lab_pin.sym} 2820 2430 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2820 2400 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MFn8 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed sink unit} 2920 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -30 0 1 {name=l313 lab=outn}
C {lab_pin.sym} 3480 0 0 0 {name=l314 lab=cmfb}
C {lab_pin.sym} 3520 30 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MKn1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 3620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 130 0 1 {name=l317 lab=outn}
C {lab_pin.sym} 3480 160 0 0 {name=l318 lab=cmfb}
C {lab_pin.sym} 3520 190 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3520 160 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 160 0 0 {name=MKn2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 3620 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 290 0 1 {name=l321 lab=outn}
C {lab_pin.sym} 3480 320 0 0 {name=l322 lab=cmfb}
C {lab_pin.sym} 3520 350 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 3520 320 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 320 0 0 {name=MKn3 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 3620 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 450 0 1 {name=l325 lab=outn}
C {lab_pin.sym} 3480 480 0 0 {name=l326 lab=cmfb}
C {lab_pin.sym} 3520 510 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3520 480 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 480 0 0 {name=MKn4 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb sink unit} 3620 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 610 0 0 {name=l329 lab=outn}
C {lab_pin.sym} 3500 670 0 0 {name=l330 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 3500 640 0 0 {name=CCn model=cap_cmim w=14.55e-6 l=14.55e-6 m=1 spiceprefix=X}
T {Miller cap, 320 fF, centres ugb over the corners with gm of the pair} 3620 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 770 0 0 {name=l331 lab=zn}
C {lab_pin.sym} 3500 830 0 0 {name=l332 lab=on}
C {sg13g2_pr/rhigh.sym} 3500 800 0 0 {name=RZn model=rhigh w=0.5e-6 l=85e-6 m=1 b=0 body=vss spiceprefix=X}
T {nulling resistor, about 250 k, LHP zero for phase 1} 3620 790 0 0 0.2 0.2 {}
T {cmref replica and loop amplifier} 3440 870 0 0 0.4 0.4 {}
C {lab_pin.sym} 3520 930 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 3480 960 0 0 {name=l334 lab=g}
C {lab_pin.sym} 3520 990 0 1 {name=l335 lab=rep}
C {lab_pin.sym} 3520 960 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 960 0 0 {name=MQP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica driver, 1/6} 3620 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1090 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 3480 1120 0 0 {name=l338 lab=g}
C {lab_pin.sym} 3520 1150 0 1 {name=l339 lab=rep}
C {lab_pin.sym} 3520 1120 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1120 0 0 {name=MQP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica driver, 1/6} 3620 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1250 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 3480 1280 0 0 {name=l342 lab=g}
C {lab_pin.sym} 3520 1310 0 1 {name=l343 lab=rep}
C {lab_pin.sym} 3520 1280 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1280 0 0 {name=MQP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica driver, 1/6} 3620 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1410 0 1 {name=l345 lab=rep}
C {lab_pin.sym} 3480 1440 0 0 {name=l346 lab=vbn}
C {lab_pin.sym} 3520 1470 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 3520 1440 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1440 0 0 {name=MQF1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica fixed sink} 3620 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1570 0 1 {name=l349 lab=rep}
C {lab_pin.sym} 3480 1600 0 0 {name=l350 lab=vbn}
C {lab_pin.sym} 3520 1630 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 3520 1600 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1600 0 0 {name=MQF2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica fixed sink} 3620 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1730 0 1 {name=l353 lab=rep}
C {lab_pin.sym} 3480 1760 0 0 {name=l354 lab=cmref}
C {lab_pin.sym} 3520 1790 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 3520 1760 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1760 0 0 {name=MQK1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica cmfb sink} 3620 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1890 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 3480 1920 0 0 {name=l358 lab=iota}
C {lab_pin.sym} 3520 1950 0 1 {name=l359 lab=atail}
C {lab_pin.sym} 3520 1920 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1920 0 0 {name=MA0 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier tail 25 nA} 3620 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 2050 0 1 {name=l361 lab=atail}
C {lab_pin.sym} 3480 2080 0 0 {name=l362 lab=rep}
C {lab_pin.sym} 3520 2110 0 1 {name=l363 lab=ad}
C {lab_pin.sym} 3520 2080 0 1 {name=l364 lab=atail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2080 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier pair} 3620 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 2210 0 1 {name=l365 lab=atail}
C {lab_pin.sym} 3480 2240 0 0 {name=l366 lab=vcm}
C {lab_pin.sym} 3520 2270 0 1 {name=l367 lab=cmref}
C {lab_pin.sym} 3520 2240 0 1 {name=l368 lab=atail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2240 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier pair} 3620 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 2370 0 1 {name=l369 lab=ad}
C {lab_pin.sym} 3480 2400 0 0 {name=l370 lab=ad}
C {lab_pin.sym} 3520 2430 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 3520 2400 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2400 0 0 {name=MA3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} 3620 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 -30 0 1 {name=l373 lab=cmref}
C {lab_pin.sym} 4180 0 0 0 {name=l374 lab=ad}
C {lab_pin.sym} 4220 30 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MA4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load} 4320 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 130 0 0 {name=l377 lab=rep}
C {lab_pin.sym} 4200 190 0 0 {name=l378 lab=cmref}
C {sg13g2_pr/cap_cmim.sym} 4200 160 0 0 {name=CA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {Miller cap of the replica loop} 4320 150 0 0 0.2 0.2 {}
T {restart detector and pull-downs} 4140 230 0 0 0.4 0.4 {}
C {lab_pin.sym} 4220 290 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 4180 320 0 0 {name=l380 lab=g}
C {lab_pin.sym} 4220 350 0 1 {name=l381 lab=kx}
C {lab_pin.sym} 4220 320 0 1 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 320 0 0 {name=MX1 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load current copy, 10 nA, 30 nA with the pair off} 4320 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 450 0 1 {name=l383 lab=kx}
C {lab_pin.sym} 4180 480 0 0 {name=l384 lab=vbn}
C {lab_pin.sym} 4220 510 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 4220 480 0 1 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 480 0 0 {name=MX2 l=5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold 20 nA} 4320 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 610 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 4180 640 0 0 {name=l388 lab=iota}
C {lab_pin.sym} 4220 670 0 1 {name=l389 lab=ky}
C {lab_pin.sym} 4220 640 0 1 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 640 0 0 {name=MX3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 nA pull-up, flows only in restart} 4320 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 770 0 1 {name=l391 lab=ky}
C {lab_pin.sym} 4180 800 0 0 {name=l392 lab=kx}
C {lab_pin.sym} 4220 830 0 1 {name=l393 lab=kys}
C {lab_pin.sym} 4220 800 0 1 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MX4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair, leaks under 25 nA at fast_hot} 4320 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 930 0 1 {name=l395 lab=kys}
C {lab_pin.sym} 4180 960 0 0 {name=l396 lab=kx}
C {lab_pin.sym} 4220 990 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 4220 960 0 1 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 960 0 0 {name=MX5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair, leaks under 25 nA at fast_hot} 4320 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 1090 0 1 {name=l399 lab=outp}
C {lab_pin.sym} 4180 1120 0 0 {name=l400 lab=ky}
C {lab_pin.sym} 4220 1150 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 4220 1120 0 1 {name=l402 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1120 0 0 {name=MZp l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restart pull-down, gate at vdd when settled} 4320 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 1250 0 1 {name=l403 lab=outn}
C {lab_pin.sym} 4180 1280 0 0 {name=l404 lab=ky}
C {lab_pin.sym} 4220 1310 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 4220 1280 0 1 {name=l406 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1280 0 0 {name=MZn l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restart pull-down, gate at vdd when settled} 4320 1270 0 0 0.2 0.2 {}
T {wire loads} 4140 1350 0 0 0.4 0.4 {}
C {lab_pin.sym} 4200 1410 0 0 {name=l407 lab=inp}
C {lab_pin.sym} 4200 1470 0 0 {name=l408 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 1440 0 0 {name=CW_inp model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 4320 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 1570 0 0 {name=l409 lab=inn}
C {lab_pin.sym} 4200 1630 0 0 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 1600 0 0 {name=CW_inn model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 4320 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 1730 0 0 {name=l411 lab=tail}
C {lab_pin.sym} 4200 1790 0 0 {name=l412 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 1760 0 0 {name=CW_tail model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 4320 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 1890 0 0 {name=l413 lab=fp}
C {lab_pin.sym} 4200 1950 0 0 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 1920 0 0 {name=CW_fp model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 4320 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 2050 0 0 {name=l415 lab=fn}
C {lab_pin.sym} 4200 2110 0 0 {name=l416 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 2080 0 0 {name=CW_fn model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 4320 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 2210 0 0 {name=l417 lab=op}
C {lab_pin.sym} 4200 2270 0 0 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 2240 0 0 {name=CW_op model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 4320 2230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 2370 0 0 {name=l419 lab=on}
C {lab_pin.sym} 4200 2430 0 0 {name=l420 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 2400 0 0 {name=CW_on model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 4320 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 -30 0 0 {name=l421 lab=g}
C {lab_pin.sym} 4900 30 0 0 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 0 0 0 {name=CW_g model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5020 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 130 0 0 {name=l423 lab=zp}
C {lab_pin.sym} 4900 190 0 0 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 160 0 0 {name=CW_zp model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5020 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 290 0 0 {name=l425 lab=zn}
C {lab_pin.sym} 4900 350 0 0 {name=l426 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 320 0 0 {name=CW_zn model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5020 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 450 0 0 {name=l427 lab=outp}
C {lab_pin.sym} 4900 510 0 0 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 480 0 0 {name=CW_outp model=cparasitic C=5f spiceprefix=X}
T {wire load estimate} 5020 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 610 0 0 {name=l429 lab=outn}
C {lab_pin.sym} 4900 670 0 0 {name=l430 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 640 0 0 {name=CW_outn model=cparasitic C=5f spiceprefix=X}
T {wire load estimate} 5020 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 770 0 0 {name=l431 lab=cmfb}
C {lab_pin.sym} 4900 830 0 0 {name=l432 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 800 0 0 {name=CW_cmfb model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 5020 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 930 0 0 {name=l433 lab=cmref}
C {lab_pin.sym} 4900 990 0 0 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 960 0 0 {name=CW_cmref model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 5020 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 1090 0 0 {name=l435 lab=rep}
C {lab_pin.sym} 4900 1150 0 0 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 1120 0 0 {name=CW_rep model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5020 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 1250 0 0 {name=l437 lab=vbn}
C {lab_pin.sym} 4900 1310 0 0 {name=l438 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 1280 0 0 {name=CW_vbn model=cparasitic C=3f spiceprefix=X}
T {wire load estimate} 5020 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 1410 0 0 {name=l439 lab=vcn}
C {lab_pin.sym} 4900 1470 0 0 {name=l440 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 1440 0 0 {name=CW_vcn model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5020 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 1570 0 0 {name=l441 lab=iota}
C {lab_pin.sym} 4900 1630 0 0 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 1600 0 0 {name=CW_iota model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5020 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 1730 0 0 {name=l443 lab=kx}
C {lab_pin.sym} 4900 1790 0 0 {name=l444 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 1760 0 0 {name=CW_kx model=cparasitic C=1f spiceprefix=X}
T {wire load estimate} 5020 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 4900 1890 0 0 {name=l445 lab=ky}
C {lab_pin.sym} 4900 1950 0 0 {name=l446 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 1920 0 0 {name=CW_ky model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5020 1910 0 0 0.2 0.2 {}
