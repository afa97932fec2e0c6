* zampt core loop gain, Tian probe between vbp and vbpi

* supply and cells, with the bias generator loading vbp as in the channel
vdd vdd 0 {vdd}
xp vdd 0 vhi vlo vbp vbpi zampt_ptat
xb vdd 0 vbp vcm iota zampt_bias
xl iota iota vdd vdd sg13_lv_pmos w=2u l=2u
xcm vcm 0 cap_cmim w=25.7e-6 l=25.7e-6 m=1

* sampling capacitors of the channel, six 150 fF units on each core output
xsh1 vhi 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsh2 vhi 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsh3 vhi 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsh4 vhi 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsh5 vhi 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsh6 vhi 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsl1 vlo 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsl2 vlo 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsl3 vlo 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsl4 vlo 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsl5 vlo 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
xsl6 vlo 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1

* probe: voltage injection in series, current injection into vbpi
vinj vbpi vbp dc 0 ac 1
iinj 0 vbpi dc 0 ac 0

* start the operating point near the running state, since the zero-current state is also a solution.
* The guesses follow vdd because the three corners differ mainly with it.
.nodeset v(vcm)=0.45 v(iota)={vdd-0.45} v(xb.ni)=0.4 v(xb.vd)=0.2 v(xb.r1)=0.37 v(xb.r2)=0.28 v(vbp)={0.79+1.4*(vdd-1.2)} v(vlo)={0.31-0.17*(vdd-1.2)} v(vhi)={0.375-0.2*(vdd-1.2)} v(xp.src)={0.255+0.43*(vdd-1.2)} v(xp.d1)={0.56} v(xp.d2)={0.56} v(xp.b)={0.26+0.43*(vdd-1.2)} v(xp.g)={0.53} v(xp.y)={vdd} v(xp.sd1)={0.8*vdd} v(xp.sd2)={0.6*vdd} v(xp.sd3)={0.4*vdd} v(xp.sd4)={0.2*vdd}
.option method=gear reltol=1e-4

.control
op
let dv_op_mv=(v(vhi)-v(vlo))*1e3
let idd_op_ua=-i(vdd)*1e6
echo "dv_op_mv = $&dv_op_mv"

* refuse a loop gain taken at a state other than the running one
if dv_op_mv < 40
  echo "error: the operating point is not the running state"
  quit 1
end
echo "idd_op_ua = $&idd_op_ua"

* run the voltage and the current injection
ac dec 20 1 100meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
echo "progress: both injections done"

* combine the two runs into the return ratio
let tv=-ac1.v(vbp)/ac1.v(vbpi)
let ti=ac2.i(vinj)/(1-ac2.i(vinj))
let t=(tv*ti-1)/(tv+ti+2)
let mag=db(t)
let ph=180*cph(t)/pi
meas ac t0_db find mag at=1
meas ac fc when mag=0 fall=1
meas ac phc find ph when mag=0 fall=1
meas ac gm180 find mag when ph=-180 fall=1
let pm_deg=180+phc
let gm_db=-gm180
let fc_khz=fc/1e3
echo "t0_db = $&t0_db"
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
