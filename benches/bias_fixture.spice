* Zampt core fixture: core bias and hub ADC

* PTAT core and bias generator
xptat vdd 0 vhi vlo vbp vbp zampt_ptat
xbias vdd 0 vbp vcm iota zampt_bias

.include $ROOT/benches/adc_fixture.spice
xadc outp outn smp holdp holdn hub_adc
