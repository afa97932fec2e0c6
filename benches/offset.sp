* Zampt core residual offset

.param clock_delay=20u
* supply from a 10 us ramp, decoupled
* The supply drives vdd straight, because a 10 mohm or 1 mohm series resistor still stalled gear in the ramp
* (timestep too small at node vdd) at slow_cold in some mismatch samples.
vsup sup 0 pwl(0 0 10u {vdd})
vsense sup vdd 0
xdecouple vdd 0 cap_cmim w=81.6e-6 l=81.6e-6

.include $ROOT/benches/bias_fixture.spice
.include $ROOT/benches/clock_fixture.spice
* Gear and a 1 Tohm shunt on every node carry the clock edges (no timestep too small). Reltol is held at 1e-4, the
* charge tolerance at 0.1 fC and the maximum step at 250 ns, because with any one of them looser some mismatch
* samples still stalled in the ramp or in phase 2 (trouble with node xptat.d1).
.option method=gear reltol=1e-4 chgtol=1e-16 rshunt=1e12

* both inputs on the core's low node
xdut vdd 0 vlo vlo vcm iota outp outp outn outn sump sumn cmfb p1 p1b p1e p1eb p2 p2b zampt_core

.control
save holdp holdn smp vdd
tran 10n 275u 0 250n
meas tran supply find v(vdd) at=100u
let half = supply/2

* output held by the ADC after the fifth cycle, referred to the input
meas tran tsample when v(smp)=half fall=1 td=245u
let tread = tsample + 200n
let held = v(holdp) - v(holdn)
meas tran out find held at=tread
let residual = abs(out)/6*1e3
echo "residual_mv = $&residual"

* settling over the last cycle, in C at 1.4 mV a degree
let tprevious = tread - 50u
meas tran out_previous find held at=tprevious
let settle = abs(out - out_previous)/1.4e-3
echo "settle_c = $&settle"
.endc
.end
