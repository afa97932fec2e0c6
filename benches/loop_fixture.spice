* Zampt core clocked to its settled state, loop opened at its feedback ports

* supply up, with its dc value for the ac and noise runs
vsup sup 0 dc {vdd} ac 0
rsup sup vdd 1
xdecouple vdd 0 cap_cmim w=81.6e-6 l=81.6e-6

.include $ROOT/benches/bias_fixture.spice

* phases through 1 kohm with 5 ns edges and 5 ns gaps, eight cycles from 5 us; each dc value holds phase 2 for the ac runs
vp1 p1d 0 dc 0 pulse(0 {vdd} 5u 5n 5n 24.99u 50u)
vp1b p1bd 0 dc {vdd} pulse({vdd} 0 5u 5n 5n 24.99u 50u)
vp1e p1ed 0 dc 0 pulse(0 {vdd} 5u 5n 5n 24.985u 50u)
vp1eb p1ebd 0 dc {vdd} pulse({vdd} 0 5u 5n 5n 24.985u 50u)
vp2 p2d 0 dc {vdd} pulse(0 {vdd} 30.01u 5n 5n 24.98u 50u)
vp2b p2bd 0 dc 0 pulse({vdd} 0 30.01u 5n 5n 24.98u 50u)
vsmp smpd 0 dc {vdd} pulse(0 {vdd} 30.01u 5n 5n 24.975u 50u)
rp1 p1d p1 1k
rp1b p1bd p1b 1k
rp1e p1ed p1e 1k
rp1eb p1ebd p1eb 1k
rp2 p2d p2 1k
rp2b p2bd p2b 1k
rsmp smpd smp 1k

* loop break at the feedback ports, differential injection
vprp fbp outp dc 0 ac 0
iprp 0 fbp dc 0 ac 0
vprn fbn outn dc 0 ac 0
iprn 0 fbn dc 0 ac 0

* dc paths for the capacitor-only nodes, set to the settled transient before each ac run
* Inductors close these paths, because switch leakage into a 1 Tohm resistor moves a node by volts at dc.
* Each path is open in the transient, and is altered to 1 ohm and 1e12 H for the operating point and the
* ac and noise runs, which puts it above 6 Tohm from 1 Hz up.
rdsp sump dspl 1e16 noisy=0
ldsp dspl dsp 1n
vdsp dsp outn dc 0
rdsn sumn dsnl 1e16 noisy=0
ldsn dsnl dsn 1n
vdsn dsn outp dc 0
rdcp cmfb dcpl 1e16 noisy=0
ldcp dcpl dcp 1n
vdcp dcp outp dc 0
rdcn cmfb dcnl 1e16 noisy=0
ldcn dcnl dcn 1n
vdcn dcn outn dc 0

* start the operating points from the settled transient
* Every named net gets a nodeset from the settled transient, because gmin and source stepping both stall near 1e-8 S,
* where gmin outweighs the first stage's 100 to 250 Mohm common-mode devices and the restart detector holds the
* outputs low. The loop benches set start1 to start57 with alterparam, in the order of start_nets, and turn them on
* with reset, so the transient runs without them. Nets inside zampt_core go by their schematic names, so a drawn core
* must label them.
.param start_on=0
+ start1=0 start2=0 start3=0 start4=0 start5=0 start6=0 start7=0 start8=0 start9=0 start10=0
+ start11=0 start12=0 start13=0 start14=0 start15=0 start16=0 start17=0 start18=0 start19=0 start20=0
+ start21=0 start22=0 start23=0 start24=0 start25=0 start26=0 start27=0 start28=0 start29=0 start30=0
+ start31=0 start32=0 start33=0 start34=0 start35=0 start36=0 start37=0 start38=0 start39=0 start40=0
+ start41=0 start42=0 start43=0 start44=0 start45=0 start46=0 start47=0 start48=0 start49=0 start50=0
+ start51=0 start52=0 start53=0 start54=0 start55=0 start56=0 start57=0
.if (start_on == 1)
.nodeset
+ v(outp)={start1} v(outn)={start2} v(fbp)={start3} v(fbn)={start4} v(sump)={start5} v(sumn)={start6} v(cmfb)={start7}
+ v(vcm)={start8} v(iota)={start9} v(vhi)={start10} v(vlo)={start11} v(vbp)={start12} v(holdp)={start13}
+ v(holdn)={start14} v(xptat.b)={start15} v(xptat.d1)={start16} v(xptat.d2)={start17} v(xptat.g)={start18}
+ v(xptat.src)={start19} v(xptat.sd1)={start20} v(xptat.sd2)={start21} v(xptat.sd3)={start22} v(xptat.sd4)={start23}
+ v(xptat.y)={start24} v(xbias.ni)={start25} v(xbias.r1)={start26} v(xbias.r2)={start27} v(xbias.vd)={start28}
+ v(xdut.cmref)={start29} v(xdut.xota.ad)={start30} v(xdut.xota.atail)={start31} v(xdut.xota.fn)={start32}
+ v(xdut.xota.fp)={start33} v(xdut.xota.g)={start34} v(xdut.xota.grep)={start35} v(xdut.xota.kx)={start36}
+ v(xdut.xota.ky)={start37} v(xdut.xota.kys)={start38} v(xdut.xota.on)={start39} v(xdut.xota.op)={start40}
+ v(xdut.xota.rep)={start41} v(xdut.xota.tail)={start42} v(xdut.xota.vbn)={start43} v(xdut.xota.vcb)={start44}
+ v(xdut.xota.vcn)={start45} v(xdut.xota.vrg)={start46} v(xdut.xota.zn)={start47} v(xdut.xota.zp)={start48}
+ v(xdut.xsc.cfn)={start49} v(xdut.xsc.cfp)={start50} v(xdut.xsc.cshort)={start51} v(xdut.xsc.csn)={start52}
+ v(xdut.xsc.csp)={start53} v(xdut.xsc.rnc)={start54} v(xdut.xsc.rno)={start55} v(xdut.xsc.rpc)={start56}
+ v(xdut.xsc.rpo)={start57}
.endif
.control
set start_nets = ( outp outn fbp fbn sump sumn cmfb vcm iota vhi vlo vbp holdp holdn
+ xptat.b xptat.d1 xptat.d2 xptat.g xptat.src xptat.sd1 xptat.sd2 xptat.sd3 xptat.sd4 xptat.y
+ xbias.ni xbias.r1 xbias.r2 xbias.vd
+ xdut.cmref
+ xdut.xota.ad xdut.xota.atail xdut.xota.fn xdut.xota.fp xdut.xota.g xdut.xota.grep xdut.xota.kx
+ xdut.xota.ky xdut.xota.kys xdut.xota.on xdut.xota.op xdut.xota.rep xdut.xota.tail xdut.xota.vbn
+ xdut.xota.vcb xdut.xota.vcn xdut.xota.vrg xdut.xota.zn xdut.xota.zp
+ xdut.xsc.cfn xdut.xsc.cfp xdut.xsc.cshort xdut.xsc.csn xdut.xsc.csp xdut.xsc.rnc xdut.xsc.rno
+ xdut.xsc.rpc xdut.xsc.rpo )
.endc
