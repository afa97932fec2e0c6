* Zampt channel fixture: supply ramp and hub clock

.include $ROOT/benches/hub_fixture.spice

* supply ramp, and the hub clock held low until clock_delay
vsup sup 0 pwl(0 0 {ramp_time} {vdd})
.include $ROOT/benches/clock_wave.spice
xclocksource clkd hub_clock delay={clock_delay}
xhub sup clkd vdd clk outp outn smp vcm holdp holdn hub_channel

* bench temperature as a node
btemp tk 0 v=temper
