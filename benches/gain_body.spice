* Zampt core closed-loop gain, shared deck body

.param clock_delay=20u
* supply from a 10 us ramp, decoupled
* The supply drives vdd straight, because a 10 mohm or 1 mohm series resistor still stalled gear in the ramp
* (timestep too small at node vdd) at slow_cold in some mismatch samples.
vsup sup 0 pwl(0 0 10u {vdd})
vsense sup vdd 0
xdecouple vdd 0 cap_cmim w=81.6e-6 l=81.6e-6

.include $ROOT/benches/bias_fixture.spice
.include $ROOT/benches/clock_fixture.spice
* Gear and a 1 Tohm shunt on every node carry the clock edges (no timestep too small); reltol 2e-4 with the default charge tolerance and a 1 us maximum step keep the run short, checked against the tight setting in the design notes.
.option method=gear reltol=2e-4 rshunt=1e12

* floating input about 0.15 V: 55 mV, then 80 mV from 400 us, each side through 100 kohm onto 5 pF
vinhi srchi 0 pwl(0 0.1775 400u 0.1775 400.1u 0.19)
vinlo srclo 0 pwl(0 0.1225 400u 0.1225 400.1u 0.11)
xrhi srchi inhi 0 rhigh w=0.5e-6 l=37e-6 m=1
xrlo srclo inlo 0 rhigh w=0.5e-6 l=37e-6 m=1
xchi inhi 0 cap_cmim w=57.7e-6 l=57.7e-6
xclo inlo 0 cap_cmim w=57.7e-6 l=57.7e-6

xdut vdd 0 inhi inlo vcm iota outp outp outn outn sump sumn cmfb p1 p1b p1e p1eb p2 p2b zampt_core

.control
save holdp holdn smp inhi inlo vdd
tran 10n 630u 0 1u
meas tran supply find v(vdd) at=100u
let half = supply/2

* input at the end of the sixth and twelfth sampling phases, output as the ADC holds it
let input = v(inhi) - v(inlo)
meas tran in1 find input at=294u
meas tran in2 find input at=594u
meas tran t1 when v(smp)=half fall=1 td=300u
meas tran t2 when v(smp)=half fall=1 td=600u
let tread1 = t1 + 200n
let tread2 = t2 + 200n
let held = v(holdp) - v(holdn)
meas tran out1 find held at=tread1
meas tran out2 find held at=tread2
let slope = (out2 - out1)/(in2 - in1)
let error = abs(slope/6 - 1)*100
echo "gain = $&slope"
echo "error_pct = $&error"

* settling over the cycle before each read, in C at 1.4 mV a degree
let tprevious1 = tread1 - 50u
let tprevious2 = tread2 - 50u
meas tran out1_previous find held at=tprevious1
meas tran out2_previous find held at=tprevious2
let drifts = vector(2)
let drifts[0] = abs(out1 - out1_previous)
let drifts[1] = abs(out2 - out2_previous)
let settle = vecmax(drifts)/1.4e-3
echo "settle_c = $&settle"
.endc
