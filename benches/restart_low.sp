* Zampt channel restart from outputs and summing nodes at vss

.param case_clock=5u case_high=0 case_low=1
.csparam case_clock=5u
.csparam case_high=0
.csparam case_low=1
.include $ROOT/benches/restart_fixture.spice
.end
