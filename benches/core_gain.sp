* Zampt drawn core closed-loop gain

* The drawn core's configuration lists only the core's own leaves, so the undrawn
* neighbours come in as netlists of the deck's fixture.
.include $ROOT/build/xschem/zampt_ptat.spice
.include $ROOT/build/xschem/zampt_bias.spice
.include $ROOT/build/xschem/zampt_clkgen.spice

.include $ROOT/benches/gain_body.spice
.end
