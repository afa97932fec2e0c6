* Zampt channel restart after a clock held off for 1 ms

.param case_clock=1005u case_high=0 case_low=0
.csparam case_clock=1005u
.csparam case_high=0
.csparam case_low=0
.include $ROOT/benches/restart_fixture.spice
.end
