* Zampt channel fixture: supply ramp and hub clock

.include $ROOT/benches/hub_fixture.spice

* supply ramp, and the hub clock held low until clock_delay
vsup sup 0 pwl(0 0 {ramp_time} {vdd})
vclk clkd 0 pulse(0 {vdd} {clock_delay} 5n 5n 24.995u 50u)
xhub sup clkd vdd clk outp outn smp vcm holdp holdn hub_channel

* bench temperature as a node
btemp tk 0 v=temper
