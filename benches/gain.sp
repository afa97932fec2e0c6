* Zampt core closed-loop gain

.include $ROOT/benches/gain_body.spice
.end
