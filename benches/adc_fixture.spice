* Zampt hub ADC load

* transmission gate on smp into 1 pF per side, on its own supply
.subckt hub_adc outp outn smp holdp holdn
vadc vadc 0 {vdd}
xinv smpb smp vadc 0 sg13g2_inv_1
xsnp outp smp holdp 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xspp outp smpb holdp vadc sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsnn outn smp holdn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xspn outn smpb holdn vadc sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xchp holdp 0 cap_cmim w=25.82e-6 l=25.82e-6
xchn holdn 0 cap_cmim w=25.82e-6 l=25.82e-6
.ends hub_adc
