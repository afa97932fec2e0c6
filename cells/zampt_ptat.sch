v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -920 0 0 {name=p3 lab=vhi}
C {opin.sym} -400 -880 0 0 {name=p4 lab=vlo}
C {opin.sym} -400 -840 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=vbpi}
T {PMOS mirror} 0 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=P1 l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=l1 lab=d1}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=vbpi}
C {lab_pin.sym} 20 -830 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdd}
T {unit, 33 um2 against flicker, W/L of the 1/4 bias units} 45 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -800 0 0 {name=P2a l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -770 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 240 -800 0 0 {name=l6 lab=vbpi}
C {lab_pin.sym} 280 -830 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 -800 0 0 {name=l8 lab=vdd}
T {8 units, 8I branch} 305 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -800 0 0 {name=P2b l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -770 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 440 -800 0 0 {name=l10 lab=vbpi}
C {lab_pin.sym} 480 -830 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -800 0 0 {name=P2c l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -770 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 640 -800 0 0 {name=l14 lab=vbpi}
C {lab_pin.sym} 680 -830 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 680 -800 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -800 0 0 {name=P2d l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -770 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 840 -800 0 0 {name=l18 lab=vbpi}
C {lab_pin.sym} 880 -830 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -800 0 0 {name=P2e l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -770 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 1040 -800 0 0 {name=l22 lab=vbpi}
C {lab_pin.sym} 1080 -830 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -800 0 0 {name=P2f l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -770 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 1240 -800 0 0 {name=l26 lab=vbpi}
C {lab_pin.sym} 1280 -830 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1280 -800 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -800 0 0 {name=P2g l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -770 0 0 {name=l29 lab=d2}
C {lab_pin.sym} 1440 -800 0 0 {name=l30 lab=vbpi}
C {lab_pin.sym} 1480 -830 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1480 -800 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -800 0 0 {name=P2h l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -770 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 1640 -800 0 0 {name=l34 lab=vbpi}
C {lab_pin.sym} 1680 -830 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1680 -800 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -800 0 0 {name=P3 l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -770 0 0 {name=l37 lab=vhi}
C {lab_pin.sym} 1840 -800 0 0 {name=l38 lab=vbpi}
C {lab_pin.sym} 1880 -830 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1880 -800 0 0 {name=l40 lab=vdd}
T {unit into MR and MD} 1905 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -800 0 0 {name=PK l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -770 0 0 {name=l41 lab=g}
C {lab_pin.sym} 2100 -800 0 0 {name=l42 lab=vbpi}
C {lab_pin.sym} 2140 -830 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2140 -800 0 0 {name=l44 lab=vdd}
T {unit, cascode bias} 2165 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -800 0 0 {name=PD l=11u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -770 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 2360 -800 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 2400 -830 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2400 -800 0 0 {name=l48 lab=vdd}
T {unit diode, matches PK} 2425 -845 0 0 0.2 0.2 {}
T {core pair and triode} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=1u w=36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l49 lab=d1}
C {lab_pin.sym} -20 -400 0 0 {name=l50 lab=vlo}
C {lab_pin.sym} 20 -370 0 0 {name=l51 lab=src}
C {lab_pin.sym} 20 -400 0 0 {name=l52 lab=vss}
T {36 um2 against flicker, weak inversion; src lifted, body at vss} 45 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M2 l=1u w=36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l53 lab=d2}
C {lab_pin.sym} 380 -400 0 0 {name=l54 lab=vhi}
C {lab_pin.sym} 420 -370 0 0 {name=l55 lab=src}
C {lab_pin.sym} 420 -400 0 0 {name=l56 lab=vss}
T {identical to M1} 445 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MR l=29.8u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l57 lab=vhi}
C {lab_pin.sym} 780 -400 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 820 -370 0 0 {name=l59 lab=vlo}
C {lab_pin.sym} 820 -400 0 0 {name=l60 lab=vss}
T {149 squares in triode, sets I} 845 -445 0 0 0.2 0.2 {}
T {level and drain loops} 1200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MD l=14u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l61 lab=vlo}
C {lab_pin.sym} 1180 -400 0 0 {name=l62 lab=vlo}
C {lab_pin.sym} 1220 -370 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -400 0 0 {name=l64 lab=vss}
T {sets vlo near 0.3 V, src one VGS of M1 below it} 1245 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=ML l=38u w=1.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l65 lab=src}
C {lab_pin.sym} 1580 -400 0 0 {name=l66 lab=d1}
C {lab_pin.sym} 1620 -370 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l68 lab=vss}
T {ten MB fingers for the 10 units into src} 1645 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MB l=38u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l69 lab=b}
C {lab_pin.sym} 1980 -400 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 2020 -370 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l72 lab=vss}
T {one ML finger, so d2 tracks d1} 2045 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MKB l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 2380 -400 0 0 {name=l74 lab=g}
C {lab_pin.sym} 2420 -370 0 0 {name=l75 lab=b}
C {lab_pin.sym} 2420 -400 0 0 {name=l76 lab=vss}
T {holds b at src, long for low DIBL} 2445 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=MKD l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l77 lab=g}
C {lab_pin.sym} 2780 -400 0 0 {name=l78 lab=g}
C {lab_pin.sym} 2820 -370 0 0 {name=l79 lab=src}
C {lab_pin.sym} 2820 -400 0 0 {name=l80 lab=vss}
T {matches MKB} 2845 -445 0 0 0.2 0.2 {}
T {compensation and decoupling} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=CF0 model=cap_cmim w=62.9e-6 l=62.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l81 lab=vhi}
C {lab_pin.sym} 0 390 0 0 {name=l82 lab=vlo}
T {6 pF across the core, takes the sampling kick and the p1e edge} 45 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 360 0 0 {name=CT model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 330 0 0 {name=l83 lab=vlo}
C {lab_pin.sym} 1100 390 0 0 {name=l84 lab=vss}
T {29 fF, matches the load that vhi sees through CC0 and d2} 1145 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 360 0 0 {name=CC0 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 330 0 0 {name=l85 lab=d2}
C {lab_pin.sym} 400 390 0 0 {name=l86 lab=vhi}
T {Miller across M2, 3.9 pF in all} 445 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 360 0 0 {name=CC1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l87 lab=d2}
C {lab_pin.sym} 700 390 0 0 {name=l88 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} 1400 360 0 0 {name=CB model=cap_cmim w=36.3e-6 l=36.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 330 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1400 390 0 0 {name=l90 lab=vbp}
T {2 pF on vbp for the vbp loop gain margin} 1445 350 0 0 0.2 0.2 {}
T {start-up} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=PS l=11u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l91 lab=y}
C {lab_pin.sym} -20 700 0 0 {name=l92 lab=vbpi}
C {lab_pin.sym} 20 670 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l94 lab=vdd}
T {quarter unit sense leg} 45 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=ND0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l95 lab=y}
C {lab_pin.sym} 380 700 0 0 {name=l96 lab=y}
C {lab_pin.sym} 420 730 0 0 {name=l97 lab=sd1}
C {lab_pin.sym} 420 700 0 0 {name=l98 lab=vss}
T {five diodes lift y above vbp once running} 445 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 700 0 0 {name=ND1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 670 0 0 {name=l99 lab=sd1}
C {lab_pin.sym} 640 700 0 0 {name=l100 lab=sd1}
C {lab_pin.sym} 680 730 0 0 {name=l101 lab=sd2}
C {lab_pin.sym} 680 700 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=ND2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l103 lab=sd2}
C {lab_pin.sym} 900 700 0 0 {name=l104 lab=sd2}
C {lab_pin.sym} 940 730 0 0 {name=l105 lab=sd3}
C {lab_pin.sym} 940 700 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 700 0 0 {name=ND3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l107 lab=sd3}
C {lab_pin.sym} 1160 700 0 0 {name=l108 lab=sd3}
C {lab_pin.sym} 1200 730 0 0 {name=l109 lab=sd4}
C {lab_pin.sym} 1200 700 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 700 0 0 {name=ND4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 0 {name=l111 lab=sd4}
C {lab_pin.sym} 1420 700 0 0 {name=l112 lab=sd4}
C {lab_pin.sym} 1460 730 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1460 700 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MJ l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l115 lab=d2}
C {lab_pin.sym} 1780 700 0 0 {name=l116 lab=y}
C {lab_pin.sym} 1820 670 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 1820 700 0 0 {name=l118 lab=vbp}
T {off by VSG < 0 once running; well on vbp lowers VT for the dead state} 1845 655 0 0 0.2 0.2 {}
T {wire loads} 0 960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1080 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l119 lab=d1}
C {lab_pin.sym} 0 1110 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1080 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 1050 0 0 {name=l121 lab=d2}
C {lab_pin.sym} 150 1110 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1080 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1050 0 0 {name=l123 lab=vhi}
C {lab_pin.sym} 300 1110 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1080 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 1050 0 0 {name=l125 lab=vlo}
C {lab_pin.sym} 450 1110 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1080 0 0 {name=CW4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 1050 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 600 1110 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1080 0 0 {name=CW5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 750 1050 0 0 {name=l129 lab=vbpi}
C {lab_pin.sym} 750 1110 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1080 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1050 0 0 {name=l131 lab=src}
C {lab_pin.sym} 900 1110 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1080 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 1050 0 0 {name=l133 lab=g}
C {lab_pin.sym} 1050 1110 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1080 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1050 0 0 {name=l135 lab=b}
C {lab_pin.sym} 1200 1110 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1080 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 1050 0 0 {name=l137 lab=y}
C {lab_pin.sym} 1350 1110 0 0 {name=l138 lab=vss}
