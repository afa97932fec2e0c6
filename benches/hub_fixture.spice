* Zampt channel on the hub: supply, clock wiring and ADC

.include $ROOT/netlist/zampt_channel.spice
.include $ROOT/benches/adc_fixture.spice

* supply onto 10 pF, clock through 1 kohm onto 100 fF of wiring
* The supply drives vdd straight, because a 10 mohm series resistor still stalled gear in the supply ramp
* (timestep too small at node vdd) in the linearity bench at -20 C.
.subckt hub_channel sup clkd vdd clk outp outn smp vcm holdp holdn
vsense sup vdd 0
xdecouple vdd 0 cap_cmim w=81.6e-6 l=81.6e-6
rclk clkd clk 1k
xclkwire clk 0 cparasitic C=100f
xdut vdd 0 clk outp outn smp vcm zampt_channel
xadc outp outn smp holdp holdn hub_adc
.ends hub_channel
