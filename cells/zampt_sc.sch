v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -900 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -860 0 0 {name=p7 lab=vss}
C {ipin.sym} -800 -820 0 0 {name=p8 lab=vhi}
C {ipin.sym} -800 -780 0 0 {name=p9 lab=vlo}
C {ipin.sym} -800 -740 0 0 {name=p10 lab=vcm}
C {iopin.sym} -800 -700 0 0 {name=p11 lab=sump}
C {iopin.sym} -800 -660 0 0 {name=p12 lab=sumn}
C {iopin.sym} -800 -620 0 0 {name=p13 lab=fbp}
C {iopin.sym} -800 -580 0 0 {name=p14 lab=fbn}
C {ipin.sym} -800 -540 0 0 {name=p15 lab=outp}
C {ipin.sym} -600 -900 0 0 {name=p16 lab=outn}
C {opin.sym} -600 -860 0 0 {name=p17 lab=cmfb}
C {ipin.sym} -600 -820 0 0 {name=p18 lab=cmref}
C {ipin.sym} -600 -780 0 0 {name=p19 lab=p1}
C {ipin.sym} -600 -740 0 0 {name=p20 lab=p1b}
C {ipin.sym} -600 -700 0 0 {name=p21 lab=p1e}
C {ipin.sym} -600 -660 0 0 {name=p22 lab=p1eb}
C {ipin.sym} -600 -620 0 0 {name=p23 lab=p2}
C {ipin.sym} -600 -580 0 0 {name=p24 lab=p2b}
T {Cs on sumn, six 150 fF units} -800 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -400 0 0 {name=Csn0 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 -430 0 0 {name=l1 lab=sumn}
C {lab_pin.sym} -800 -370 0 0 {name=l2 lab=csn}
C {sg13g2_pr/cap_cmim.sym} -720 -400 0 0 {name=Csn1 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -720 -430 0 0 {name=l3 lab=sumn}
C {lab_pin.sym} -720 -370 0 0 {name=l4 lab=csn}
C {sg13g2_pr/cap_cmim.sym} -640 -400 0 0 {name=Csn2 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -430 0 0 {name=l5 lab=sumn}
C {lab_pin.sym} -640 -370 0 0 {name=l6 lab=csn}
C {sg13g2_pr/cap_cmim.sym} -560 -400 0 0 {name=Csn3 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -430 0 0 {name=l7 lab=sumn}
C {lab_pin.sym} -560 -370 0 0 {name=l8 lab=csn}
C {sg13g2_pr/cap_cmim.sym} -480 -400 0 0 {name=Csn4 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l9 lab=sumn}
C {lab_pin.sym} -480 -370 0 0 {name=l10 lab=csn}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=Csn5 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 0 {name=l11 lab=sumn}
C {lab_pin.sym} -400 -370 0 0 {name=l12 lab=csn}
T {Cf on sumn, one unit} -280 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -400 0 0 {name=Cfn model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -240 -430 0 0 {name=l13 lab=sumn}
C {lab_pin.sym} -240 -370 0 0 {name=l14 lab=cfn}
T {bottom plate to the input, 1u/0.13u with VGS near 0.9 V for a few kohm} -800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -200 0 0 {name=Mbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -230 0 1 {name=l15 lab=csn}
C {lab_pin.sym} -780 -200 0 0 {name=l16 lab=p1}
C {lab_pin.sym} -740 -170 0 1 {name=l17 lab=vhi}
C {lab_pin.sym} -740 -200 0 1 {name=l18 lab=vss}
T {bottom plate short, same size as the input switch} -520 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -200 0 0 {name=Msn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -230 0 1 {name=l19 lab=csn}
C {lab_pin.sym} -500 -200 0 0 {name=l20 lab=p2}
C {lab_pin.sym} -460 -170 0 1 {name=l21 lab=cshort}
C {lab_pin.sym} -460 -200 0 1 {name=l22 lab=vss}
T {auto-zero n 0.5u/1u, 1 um long for 0.28 V overdrive, 20 kohm at slow_cold} -200 -280 0 0 0.2 0.2 {}
T {p 2.2u/1u cancels the n channel charge at typical} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=Mann l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 1 {name=l23 lab=sumn}
C {lab_pin.sym} -180 -200 0 0 {name=l24 lab=p1e}
C {lab_pin.sym} -140 -170 0 1 {name=l25 lab=fbp}
C {lab_pin.sym} -140 -200 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Manp l=1u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l27 lab=sumn}
C {lab_pin.sym} -20 -200 0 0 {name=l28 lab=p1eb}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=fbp}
C {lab_pin.sym} 20 -200 0 1 {name=l30 lab=vdd}
T {Cf plate to vcm, same length as the auto-zero switch for overdrive} 280 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -420 0 0 {name=Mvn l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -450 0 1 {name=l31 lab=cfn}
C {lab_pin.sym} 300 -420 0 0 {name=l32 lab=p1}
C {lab_pin.sym} 340 -390 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 340 -420 0 1 {name=l34 lab=vss}
T {Cf plate TG to the output, under 40 kohm over 0.2 to 0.7 V} 280 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=Monn l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l35 lab=cfn}
C {lab_pin.sym} 300 -200 0 0 {name=l36 lab=p2}
C {lab_pin.sym} 340 -170 0 1 {name=l37 lab=fbp}
C {lab_pin.sym} 340 -200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=Monp l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -170 0 1 {name=l39 lab=cfn}
C {lab_pin.sym} 460 -200 0 0 {name=l40 lab=p2b}
C {lab_pin.sym} 500 -230 0 1 {name=l41 lab=fbp}
C {lab_pin.sym} 500 -200 0 1 {name=l42 lab=vdd}
T {Cs on sump, six 150 fF units} -800 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 300 0 0 {name=Csp0 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 270 0 0 {name=l43 lab=sump}
C {lab_pin.sym} -800 330 0 0 {name=l44 lab=csp}
C {sg13g2_pr/cap_cmim.sym} -720 300 0 0 {name=Csp1 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -720 270 0 0 {name=l45 lab=sump}
C {lab_pin.sym} -720 330 0 0 {name=l46 lab=csp}
C {sg13g2_pr/cap_cmim.sym} -640 300 0 0 {name=Csp2 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 270 0 0 {name=l47 lab=sump}
C {lab_pin.sym} -640 330 0 0 {name=l48 lab=csp}
C {sg13g2_pr/cap_cmim.sym} -560 300 0 0 {name=Csp3 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 270 0 0 {name=l49 lab=sump}
C {lab_pin.sym} -560 330 0 0 {name=l50 lab=csp}
C {sg13g2_pr/cap_cmim.sym} -480 300 0 0 {name=Csp4 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -480 270 0 0 {name=l51 lab=sump}
C {lab_pin.sym} -480 330 0 0 {name=l52 lab=csp}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=Csp5 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 270 0 0 {name=l53 lab=sump}
C {lab_pin.sym} -400 330 0 0 {name=l54 lab=csp}
T {Cf on sump, one unit} -280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 300 0 0 {name=Cfp model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -240 270 0 0 {name=l55 lab=sump}
C {lab_pin.sym} -240 330 0 0 {name=l56 lab=cfp}
T {bottom plate to the input, 1u/0.13u with VGS near 0.9 V for a few kohm} -800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 500 0 0 {name=Mbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 470 0 1 {name=l57 lab=csp}
C {lab_pin.sym} -780 500 0 0 {name=l58 lab=p1}
C {lab_pin.sym} -740 530 0 1 {name=l59 lab=vlo}
C {lab_pin.sym} -740 500 0 1 {name=l60 lab=vss}
T {bottom plate short, same size as the input switch} -520 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 500 0 0 {name=Msp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 470 0 1 {name=l61 lab=csp}
C {lab_pin.sym} -500 500 0 0 {name=l62 lab=p2}
C {lab_pin.sym} -460 530 0 1 {name=l63 lab=cshort}
C {lab_pin.sym} -460 500 0 1 {name=l64 lab=vss}
T {auto-zero n 0.5u/1u, 1 um long for 0.28 V overdrive, 20 kohm at slow_cold} -200 420 0 0 0.2 0.2 {}
T {p 2.2u/1u cancels the n channel charge at typical} -200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 500 0 0 {name=Mapn l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 470 0 1 {name=l65 lab=sump}
C {lab_pin.sym} -180 500 0 0 {name=l66 lab=p1e}
C {lab_pin.sym} -140 530 0 1 {name=l67 lab=fbn}
C {lab_pin.sym} -140 500 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mapp l=1u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l69 lab=sump}
C {lab_pin.sym} -20 500 0 0 {name=l70 lab=p1eb}
C {lab_pin.sym} 20 470 0 1 {name=l71 lab=fbn}
C {lab_pin.sym} 20 500 0 1 {name=l72 lab=vdd}
T {Cf plate to vcm, same length as the auto-zero switch for overdrive} 280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 280 0 0 {name=Mvp l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 250 0 1 {name=l73 lab=cfp}
C {lab_pin.sym} 300 280 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 340 310 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 340 280 0 1 {name=l76 lab=vss}
T {Cf plate TG to the output, under 40 kohm over 0.2 to 0.7 V} 280 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 500 0 0 {name=Mopn l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l77 lab=cfp}
C {lab_pin.sym} 300 500 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 340 530 0 1 {name=l79 lab=fbn}
C {lab_pin.sym} 340 500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 500 0 0 {name=Mopp l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l81 lab=cfp}
C {lab_pin.sym} 460 500 0 0 {name=l82 lab=p2b}
C {lab_pin.sym} 500 470 0 1 {name=l83 lab=fbn}
C {lab_pin.sym} 500 500 0 1 {name=l84 lab=vdd}
T {CMFB sense, one 150 fF unit from each output} 700 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 -400 0 0 {name=Cmp model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -430 0 0 {name=l85 lab=cmfb}
C {lab_pin.sym} 740 -370 0 0 {name=l86 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 840 -400 0 0 {name=Cmn model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -430 0 0 {name=l87 lab=cmfb}
C {lab_pin.sym} 840 -370 0 0 {name=l88 lab=outn}
T {CMFB refresh, one 150 fF unit like the sense, so the common-mode error halves each cycle} 700 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 -100 0 0 {name=Crp model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -130 0 0 {name=l89 lab=rpc}
C {lab_pin.sym} 740 -70 0 0 {name=l90 lab=rpo}
T {output side of the refresh, sized like the Cf plate switches} 900 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -100 0 0 {name=Mrvp l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l91 lab=rpo}
C {lab_pin.sym} 920 -100 0 0 {name=l92 lab=p1}
C {lab_pin.sym} 960 -70 0 1 {name=l93 lab=vcm}
C {lab_pin.sym} 960 -100 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 20 0 0 {name=Mropn l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -10 0 1 {name=l95 lab=rpo}
C {lab_pin.sym} 920 20 0 0 {name=l96 lab=p2}
C {lab_pin.sym} 960 50 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 960 20 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 20 0 0 {name=Mropp l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l99 lab=rpo}
C {lab_pin.sym} 1080 20 0 0 {name=l100 lab=p2b}
C {lab_pin.sym} 1120 -10 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 1120 20 0 1 {name=l102 lab=vdd}
T {cmref and cmfb sides, small n and p; the n onto cmfb is minimum, since a 0.3/0.25 um one left 4 fC a cycle on cmfb at fast_hot} 900 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 140 0 0 {name=Mrrpn l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 110 0 1 {name=l103 lab=rpc}
C {lab_pin.sym} 920 140 0 0 {name=l104 lab=p1}
C {lab_pin.sym} 960 170 0 1 {name=l105 lab=cmref}
C {lab_pin.sym} 960 140 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 140 0 0 {name=Mrrpp l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l107 lab=rpc}
C {lab_pin.sym} 1080 140 0 0 {name=l108 lab=p1b}
C {lab_pin.sym} 1120 110 0 1 {name=l109 lab=cmref}
C {lab_pin.sym} 1120 140 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=Mrfpn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 230 0 1 {name=l111 lab=rpc}
C {lab_pin.sym} 920 260 0 0 {name=l112 lab=p2}
C {lab_pin.sym} 960 290 0 1 {name=l113 lab=cmfb}
C {lab_pin.sym} 960 260 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=Mrfpp l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 1 {name=l115 lab=rpc}
C {lab_pin.sym} 1080 260 0 0 {name=l116 lab=p2b}
C {lab_pin.sym} 1120 230 0 1 {name=l117 lab=cmfb}
C {lab_pin.sym} 1120 260 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 740 500 0 0 {name=Crn model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l119 lab=rnc}
C {lab_pin.sym} 740 530 0 0 {name=l120 lab=rno}
T {output side of the refresh, sized like the Cf plate switches} 900 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 500 0 0 {name=Mrvn l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l121 lab=rno}
C {lab_pin.sym} 920 500 0 0 {name=l122 lab=p1}
C {lab_pin.sym} 960 530 0 1 {name=l123 lab=vcm}
C {lab_pin.sym} 960 500 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 620 0 0 {name=Mronn l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 590 0 1 {name=l125 lab=rno}
C {lab_pin.sym} 920 620 0 0 {name=l126 lab=p2}
C {lab_pin.sym} 960 650 0 1 {name=l127 lab=outn}
C {lab_pin.sym} 960 620 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 620 0 0 {name=Mronp l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 650 0 1 {name=l129 lab=rno}
C {lab_pin.sym} 1080 620 0 0 {name=l130 lab=p2b}
C {lab_pin.sym} 1120 590 0 1 {name=l131 lab=outn}
C {lab_pin.sym} 1120 620 0 1 {name=l132 lab=vdd}
T {cmref and cmfb sides, small n and p; the n onto cmfb is minimum, since a 0.3/0.25 um one left 4 fC a cycle on cmfb at fast_hot} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 740 0 0 {name=Mrrnn l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l133 lab=rnc}
C {lab_pin.sym} 920 740 0 0 {name=l134 lab=p1}
C {lab_pin.sym} 960 770 0 1 {name=l135 lab=cmref}
C {lab_pin.sym} 960 740 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 740 0 0 {name=Mrrnp l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l137 lab=rnc}
C {lab_pin.sym} 1080 740 0 0 {name=l138 lab=p1b}
C {lab_pin.sym} 1120 710 0 1 {name=l139 lab=cmref}
C {lab_pin.sym} 1120 740 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 860 0 0 {name=Mrfnn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 830 0 1 {name=l141 lab=rnc}
C {lab_pin.sym} 920 860 0 0 {name=l142 lab=p2}
C {lab_pin.sym} 960 890 0 1 {name=l143 lab=cmfb}
C {lab_pin.sym} 960 860 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 860 0 0 {name=Mrfnp l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 890 0 1 {name=l145 lab=rnc}
C {lab_pin.sym} 1080 860 0 0 {name=l146 lab=p2b}
C {lab_pin.sym} 1120 830 0 1 {name=l147 lab=cmfb}
C {lab_pin.sym} 1120 860 0 1 {name=l148 lab=vdd}
T {wire loads, the Cs bottom plates include the Metal5 plate} -800 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 1000 0 0 {name=Cw0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -800 970 0 0 {name=l149 lab=sumn}
C {lab_pin.sym} -800 1030 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -730 1000 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -730 970 0 0 {name=l151 lab=sump}
C {lab_pin.sym} -730 1030 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -660 1000 0 0 {name=Cw2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -660 970 0 0 {name=l153 lab=csn}
C {lab_pin.sym} -660 1030 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -590 1000 0 0 {name=Cw3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -590 970 0 0 {name=l155 lab=csp}
C {lab_pin.sym} -590 1030 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -520 1000 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -520 970 0 0 {name=l157 lab=cshort}
C {lab_pin.sym} -520 1030 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -450 1000 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -450 970 0 0 {name=l159 lab=cfn}
C {lab_pin.sym} -450 1030 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -380 1000 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -380 970 0 0 {name=l161 lab=cfp}
C {lab_pin.sym} -380 1030 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -310 1000 0 0 {name=Cw7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -310 970 0 0 {name=l163 lab=fbp}
C {lab_pin.sym} -310 1030 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -240 1000 0 0 {name=Cw8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -240 970 0 0 {name=l165 lab=fbn}
C {lab_pin.sym} -240 1030 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -170 1000 0 0 {name=Cw9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -170 970 0 0 {name=l167 lab=outp}
C {lab_pin.sym} -170 1030 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 1000 0 0 {name=Cw10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 970 0 0 {name=l169 lab=outn}
C {lab_pin.sym} -100 1030 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -30 1000 0 0 {name=Cw11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -30 970 0 0 {name=l171 lab=cmfb}
C {lab_pin.sym} -30 1030 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 40 1000 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 40 970 0 0 {name=l173 lab=rpo}
C {lab_pin.sym} 40 1030 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 110 1000 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 110 970 0 0 {name=l175 lab=rno}
C {lab_pin.sym} 110 1030 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1000 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l177 lab=rpc}
C {lab_pin.sym} 180 1030 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 1000 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 970 0 0 {name=l179 lab=rnc}
C {lab_pin.sym} 250 1030 0 0 {name=l180 lab=vss}
