v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=pin1 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=pin2 lab=vss}
C {ipin.sym} -600 -420 0 0 {name=pin3 lab=clk}
C {opin.sym} -400 -500 0 0 {name=pin4 lab=p1}
C {opin.sym} -400 -460 0 0 {name=pin5 lab=p1b}
C {opin.sym} -400 -420 0 0 {name=pin6 lab=p1e}
C {opin.sym} -400 -380 0 0 {name=pin7 lab=p1eb}
C {opin.sym} -400 -340 0 0 {name=pin8 lab=p2}
C {opin.sym} -400 -300 0 0 {name=pin9 lab=p2b}
C {opin.sym} -400 -260 0 0 {name=pin10 lab=p2e}
C {opin.sym} -400 -220 0 0 {name=pin11 lab=p2eb}
C {opin.sym} -400 -180 0 0 {name=pin12 lab=smp}
T {input buffer, unit cells load the 1 kohm hub source lightly} -640 -180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 -120 0 0 {name=xin0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -600 -120 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -520 -120 0 1 {name=l2 lab=clkb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -120 0 0 {name=xin1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -120 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} -360 -120 0 1 {name=l4 lab=ck}
T {falling-edge delays} -640 0 0 0 0.2 0.2 {}
T {nor4 with its inputs tied charges the cmim through four PMOS in series, and the tied nand4 switches near the top of that ramp} -640 20 0 0 0.2 0.2 {}
T {12 um cmim gives about 2.7 ns a delay at fast_hot and 7.5 ns at slow_cold, a rising edge passes in under 0.3 ns} -640 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} -520 120 0 0 {name=xwck VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -580 60 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -580 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -580 140 0 0 {name=l7 lab=ck}
C {lab_pin.sym} -580 180 0 0 {name=l8 lab=ck}
C {lab_pin.sym} -460 120 0 1 {name=l9 lab=rck}
C {sg13g2_pr/cap_cmim.sym} -380 140 0 0 {name=crck model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -380 110 0 0 {name=l10 lab=rck}
C {lab_pin.sym} -380 170 0 0 {name=l11 lab=vss}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} -220 120 0 0 {name=xsck VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -280 60 0 0 {name=l12 lab=rck}
C {lab_pin.sym} -280 100 0 0 {name=l13 lab=rck}
C {lab_pin.sym} -280 140 0 0 {name=l14 lab=rck}
C {lab_pin.sym} -280 180 0 0 {name=l15 lab=rck}
C {lab_pin.sym} -160 120 0 1 {name=l16 lab=sck}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} -520 300 0 0 {name=xwckb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -580 240 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} -580 280 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} -580 320 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} -580 360 0 0 {name=l20 lab=clkb}
C {lab_pin.sym} -460 300 0 1 {name=l21 lab=rckb}
C {sg13g2_pr/cap_cmim.sym} -380 320 0 0 {name=crckb model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -380 290 0 0 {name=l22 lab=rckb}
C {lab_pin.sym} -380 350 0 0 {name=l23 lab=vss}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} -220 300 0 0 {name=xsckb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -280 240 0 0 {name=l24 lab=rckb}
C {lab_pin.sym} -280 280 0 0 {name=l25 lab=rckb}
C {lab_pin.sym} -280 320 0 0 {name=l26 lab=rckb}
C {lab_pin.sym} -280 360 0 0 {name=l27 lab=rckb}
C {lab_pin.sym} -160 300 0 1 {name=l28 lab=sckb}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} -520 480 0 0 {name=xwp1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -580 420 0 0 {name=l29 lab=p1}
C {lab_pin.sym} -580 460 0 0 {name=l30 lab=p1}
C {lab_pin.sym} -580 500 0 0 {name=l31 lab=p1}
C {lab_pin.sym} -580 540 0 0 {name=l32 lab=p1}
C {lab_pin.sym} -460 480 0 1 {name=l33 lab=rp1}
C {sg13g2_pr/cap_cmim.sym} -380 500 0 0 {name=crp1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=l34 lab=rp1}
C {lab_pin.sym} -380 530 0 0 {name=l35 lab=vss}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} -220 480 0 0 {name=xsp1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -280 420 0 0 {name=l36 lab=rp1}
C {lab_pin.sym} -280 460 0 0 {name=l37 lab=rp1}
C {lab_pin.sym} -280 500 0 0 {name=l38 lab=rp1}
C {lab_pin.sym} -280 540 0 0 {name=l39 lab=rp1}
C {lab_pin.sym} -160 480 0 1 {name=l40 lab=sp1}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} -520 660 0 0 {name=xwp2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -580 600 0 0 {name=l41 lab=p2}
C {lab_pin.sym} -580 640 0 0 {name=l42 lab=p2}
C {lab_pin.sym} -580 680 0 0 {name=l43 lab=p2}
C {lab_pin.sym} -580 720 0 0 {name=l44 lab=p2}
C {lab_pin.sym} -460 660 0 1 {name=l45 lab=rp2}
C {sg13g2_pr/cap_cmim.sym} -380 680 0 0 {name=crp2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -380 650 0 0 {name=l46 lab=rp2}
C {lab_pin.sym} -380 710 0 0 {name=l47 lab=vss}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} -220 660 0 0 {name=xsp2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -280 600 0 0 {name=l48 lab=rp2}
C {lab_pin.sym} -280 640 0 0 {name=l49 lab=rp2}
C {lab_pin.sym} -280 680 0 0 {name=l50 lab=rp2}
C {lab_pin.sym} -280 720 0 0 {name=l51 lab=rp2}
C {lab_pin.sym} -160 660 0 1 {name=l52 lab=sp2}
T {p1 and p2 feed their own delays from the driven phase, which keeps the inner nodes free and the complements close} -100 100 0 0 0.2 0.2 {}
T {decode, each phase turns on only once the other has been off for one delay} -640 860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} -500 920 0 0 {name=xg_g1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -560 900 0 0 {name=l53 lab=sp2}
C {lab_pin.sym} -560 940 0 0 {name=l54 lab=sck}
C {lab_pin.sym} -440 920 0 1 {name=l55 lab=g1}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} -500 1020 0 0 {name=xg_g1e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -560 1000 0 0 {name=l56 lab=sp2}
C {lab_pin.sym} -560 1040 0 0 {name=l57 lab=ck}
C {lab_pin.sym} -440 1020 0 1 {name=l58 lab=g1e}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} -500 1120 0 0 {name=xg_g2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -560 1100 0 0 {name=l59 lab=sp1}
C {lab_pin.sym} -560 1140 0 0 {name=l60 lab=sckb}
C {lab_pin.sym} -440 1120 0 1 {name=l61 lab=g2}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} -500 1220 0 0 {name=xg_g2e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -560 1200 0 0 {name=l62 lab=sp1}
C {lab_pin.sym} -560 1240 0 0 {name=l63 lab=clkb}
C {lab_pin.sym} -440 1220 0 1 {name=l64 lab=g2e}
T {inv_2 drivers for the 60 fF phases, inv_1 for the early phases} -200 860 0 0 0.2 0.2 {}
T {each complement one unit inverter behind its phase} -200 880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -160 920 0 0 {name=xo_p1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 920 0 0 {name=l65 lab=g1}
C {lab_pin.sym} -120 920 0 1 {name=l66 lab=p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 970 0 0 {name=xh_p1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 970 0 0 {name=l67 lab=g1}
C {lab_pin.sym} -120 970 0 1 {name=l68 lab=g1h}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 970 0 0 {name=xo_p1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 970 0 0 {name=l69 lab=g1h}
C {lab_pin.sym} 40 970 0 1 {name=l70 lab=p1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1040 0 0 {name=xo_p1e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 1040 0 0 {name=l71 lab=g1e}
C {lab_pin.sym} -120 1040 0 1 {name=l72 lab=p1e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1090 0 0 {name=xh_p1e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 1090 0 0 {name=l73 lab=g1e}
C {lab_pin.sym} -120 1090 0 1 {name=l74 lab=g1eh}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1090 0 0 {name=xo_p1eb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1090 0 0 {name=l75 lab=g1eh}
C {lab_pin.sym} 40 1090 0 1 {name=l76 lab=p1eb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -160 1160 0 0 {name=xo_p2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 1160 0 0 {name=l77 lab=g2}
C {lab_pin.sym} -120 1160 0 1 {name=l78 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1210 0 0 {name=xh_p2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 1210 0 0 {name=l79 lab=g2}
C {lab_pin.sym} -120 1210 0 1 {name=l80 lab=g2h}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1210 0 0 {name=xo_p2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1210 0 0 {name=l81 lab=g2h}
C {lab_pin.sym} 40 1210 0 1 {name=l82 lab=p2b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1280 0 0 {name=xo_p2e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 1280 0 0 {name=l83 lab=g2e}
C {lab_pin.sym} -120 1280 0 1 {name=l84 lab=p2e}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1330 0 0 {name=xh_p2e VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 1330 0 0 {name=l85 lab=g2e}
C {lab_pin.sym} -120 1330 0 1 {name=l86 lab=g2eh}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1330 0 0 {name=xo_p2eb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1330 0 0 {name=l87 lab=g2eh}
C {lab_pin.sym} 40 1330 0 1 {name=l88 lab=p2eb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1400 0 0 {name=xo_smp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -200 1400 0 0 {name=l89 lab=g2e}
C {lab_pin.sym} -120 1400 0 1 {name=l90 lab=smp}
T {smp shares the p2e decode, so both fall together} -100 1390 0 0 0.2 0.2 {}
T {wire loads} 300 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 940 0 0 {name=cw0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 910 0 0 {name=l91 lab=ck}
C {lab_pin.sym} 300 970 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 940 0 0 {name=cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 910 0 0 {name=l93 lab=clkb}
C {lab_pin.sym} 360 970 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 940 0 0 {name=cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 910 0 0 {name=l95 lab=rck}
C {lab_pin.sym} 420 970 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 940 0 0 {name=cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 910 0 0 {name=l97 lab=rckb}
C {lab_pin.sym} 480 970 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 940 0 0 {name=cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 910 0 0 {name=l99 lab=rp1}
C {lab_pin.sym} 540 970 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 940 0 0 {name=cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 910 0 0 {name=l101 lab=rp2}
C {lab_pin.sym} 600 970 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 940 0 0 {name=cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 910 0 0 {name=l103 lab=sck}
C {lab_pin.sym} 660 970 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l105 lab=sckb}
C {lab_pin.sym} 300 1070 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1040 0 0 {name=cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l107 lab=sp1}
C {lab_pin.sym} 360 1070 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1040 0 0 {name=cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l109 lab=sp2}
C {lab_pin.sym} 420 1070 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1040 0 0 {name=cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l111 lab=g1}
C {lab_pin.sym} 480 1070 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1040 0 0 {name=cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l113 lab=g1e}
C {lab_pin.sym} 540 1070 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1040 0 0 {name=cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l115 lab=g2}
C {lab_pin.sym} 600 1070 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1040 0 0 {name=cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l117 lab=g2e}
C {lab_pin.sym} 660 1070 0 0 {name=l118 lab=vss}
