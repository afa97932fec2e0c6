* Zampt sampling kick on the core

.param clock_delay=20u ramp_time=10u
.include $ROOT/benches/channel_fixture.spice
* The kick is a charge of a few fC against the core's decoupling, so the charge tolerance is held at 0.1 fC;
* the default of 10 fC moved the kick by 5 uV.
.option method=gear reltol=2e-4 chgtol=1e-16 rshunt=1e12

.control
save vdd clk xhub.xdut.vhi xhub.xdut.vlo xhub.xdut.p1e xhub.xdut.p1eb
tran 10n 300u 0 1u

* cost of the run
let timepoints = length(time)
echo "timepoints = $&timepoints"
rusage all
meas tran vsupply find v(vdd) at=250u
let half = vsupply/2

* cycle 5 starts at 270 us, its phase 1 ends at 295 us
let tstart = 268u
meas tran t_p1e_fall when v(xhub.xdut.p1e)=half fall=1 td=tstart
meas tran t_p1eb_rise when v(xhub.xdut.p1eb)=half rise=1 td=tstart
let t_open = (t_p1e_fall + t_p1eb_rise + abs(t_p1e_fall - t_p1eb_rise))/2

* kick on vhi - vlo when p1e opens, against late phase 2 before it
let core_dv = v(xhub.xdut.vhi) - v(xhub.xdut.vlo)
meas tran dv_open find core_dv at=t_open
meas tran dv_late find core_dv at=tstart
let kick = abs(dv_open - dv_late)*1e6
echo "kick_uv = $&kick"
let dvmv = dv_late*1e3
echo "core_dv_mv = $&dvmv"
.endc
.end
