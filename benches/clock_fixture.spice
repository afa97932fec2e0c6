* Zampt hub clock and phase generator

* 20 kHz hub clock through 1 kohm, high in phase 1
.include $ROOT/benches/clock_wave.spice
xclocksource clkd hub_clock delay={clock_delay}
rclk clkd clk 1k
xclkwire clk 0 cparasitic C=100f
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb smp zampt_clkgen
