* Zampt channel restart from outputs and summing nodes at vdd

.param case_clock=5u case_high=1 case_low=0
.csparam case_clock=5u
.csparam case_high=1
.csparam case_low=0
.include $ROOT/benches/restart_fixture.spice
.end
