* Zampt channel settled at seven temperatures

* Each temperature starts from a 1 us supply ramp and is read after 20 cycles, as the channel bench is.
.param clock_delay=5u ramp_time=1u
.csparam cycles=20
.include $ROOT/benches/channel_fixture.spice
* Gear and a 1 Tohm shunt on every node carry the clock edges with a 1 us maximum step. Keep reltol at 1e-4,
* because 2e-4 stalled at a clock edge at slow_cold (timestep too small at clk).
.option method=gear reltol=1e-4 rshunt=1e12

.control
save holdp holdn smp vdd
let tlast = 5u + 50u*cycles
let tstop = tlast + 10u
let tsearch = tlast - 20u
let settled = vector(7)
let index = 0
foreach temperature -20 -2.5 15 32.5 50 67.5 85
  option temp=$temperature
  tran 10n $&tstop 0 1u

  * held outputs after the ADC samples at the end of the last cycle, and one cycle before
  let t_smp_fall = 1e30
  let hp = 1e30
  let hn = 1e30
  let hp_previous = 1e30
  let hn_previous = 1e30
  meas tran vsupply find v(vdd) at=tsearch
  let half = vsupply/2
  meas tran t_smp_fall when v(smp)=half fall=1 td=tsearch
  let tread = t_smp_fall + 200n
  let tprevious = tread - 50u
  meas tran hp find v(holdp) at=tread
  meas tran hn find v(holdn) at=tread
  meas tran hp_previous find v(holdp) at=tprevious
  meas tran hn_previous find v(holdn) at=tprevious
  if t_smp_fall > 1e29 | hp > 1e29 | hn > 1e29 | hp_previous > 1e29 | hn_previous > 1e29
    echo "Error: no sample read at $temperature C"
  else
    let vout = (hp - hn)*1e3
    let settled[index] = abs(hp - hn - hp_previous + hn_previous)/1.4e-3
    echo "point $temperature $&vout"
  end
  let index = index + 1
end

* settling over the last cycle, in C at 1.4 mV a degree, worst of the seven
let settle = vecmax(settled)
echo "settle_c = $&settle"
.endc
.end
