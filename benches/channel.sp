* Zampt channel from power-up, read by the hub ADC

.param clock_delay=20u ramp_time=10u
.include $ROOT/benches/channel_fixture.spice
* Gear and a 1 Tohm shunt on every node carry the clock edges with a 1 us maximum step. Keep reltol at 1e-4,
* because 2e-4 stalled at a clock edge at slow_cold (timestep too small at vdd).
.option method=gear reltol=1e-4 rshunt=1e12

.control
save holdp holdn outp outn vcm smp clk vdd tk i(vsup) xhub.xdut.vhi xhub.xdut.vlo xhub.xdut.p1 xhub.xdut.p1b xhub.xdut.p1e xhub.xdut.p1eb xhub.xdut.p2 xhub.xdut.p2b
tran 10n 1022u 0 1u

* cost of the run
let timepoints = length(time)
echo "timepoints = $&timepoints"
rusage all
meas tran vsupply find v(vdd) at=900u
let half = vsupply/2

* cycle 19 starts at 970 us: phase 1 to 995 us, phase 2 to 1020 us
let tstart = 968u

* phase edges of the last cycle, each timed from its clock edge so that nanoseconds keep their digits
meas tran t_clk_fall when v(clk)=half fall=1 td=tstart
meas tran t_p1e_fall trig v(clk) val=half fall=1 td=tstart targ v(xhub.xdut.p1e) val=half fall=1 td=tstart
meas tran t_p1eb_rise trig v(clk) val=half fall=1 td=tstart targ v(xhub.xdut.p1eb) val=half rise=1 td=tstart
meas tran t_p1_fall trig v(clk) val=half fall=1 td=tstart targ v(xhub.xdut.p1) val=half fall=1 td=tstart
meas tran t_p1b_rise trig v(clk) val=half fall=1 td=tstart targ v(xhub.xdut.p1b) val=half rise=1 td=tstart
meas tran t_p2_rise trig v(clk) val=half fall=1 td=tstart targ v(xhub.xdut.p2) val=half rise=1 td=tstart
meas tran t_p2b_fall trig v(clk) val=half fall=1 td=tstart targ v(xhub.xdut.p2b) val=half fall=1 td=tstart
meas tran t_smp_fall trig v(clk) val=half rise=1 td=t_clk_fall targ v(smp) val=half fall=1 td=t_clk_fall
meas tran t_p2_fall trig v(clk) val=half rise=1 td=t_clk_fall targ v(xhub.xdut.p2) val=half fall=1 td=t_clk_fall
meas tran t_p2b_rise trig v(clk) val=half rise=1 td=t_clk_fall targ v(xhub.xdut.p2b) val=half rise=1 td=t_clk_fall
meas tran t_p1_next trig v(clk) val=half rise=1 td=t_clk_fall targ v(xhub.xdut.p1) val=half rise=1 td=t_clk_fall
meas tran t_p1b_next trig v(clk) val=half rise=1 td=t_clk_fall targ v(xhub.xdut.p1b) val=half fall=1 td=t_clk_fall
meas tran t_p1e_next trig v(clk) val=half rise=1 td=t_clk_fall targ v(xhub.xdut.p1e) val=half rise=1 td=t_clk_fall
meas tran t_p1eb_next trig v(clk) val=half rise=1 td=t_clk_fall targ v(xhub.xdut.p1eb) val=half fall=1 td=t_clk_fall

* later and earlier of each pair, written out because ngspice has no two-argument max or min
let p1e_off = (t_p1e_fall + t_p1eb_rise + abs(t_p1e_fall - t_p1eb_rise))/2
let p1_off_start = (t_p1_fall + t_p1b_rise - abs(t_p1_fall - t_p1b_rise))/2
let p1_off = (t_p1_fall + t_p1b_rise + abs(t_p1_fall - t_p1b_rise))/2
let p2_on = (t_p2_rise + t_p2b_fall - abs(t_p2_rise - t_p2b_fall))/2
let p2_off = (t_p2_fall + t_p2b_rise + abs(t_p2_fall - t_p2b_rise))/2
let p2_off_start = (t_p2_fall + t_p2b_rise - abs(t_p2_fall - t_p2b_rise))/2
let p1_next = (t_p1_next + t_p1b_next - abs(t_p1_next - t_p1b_next))/2
let p1e_next = (t_p1e_next + t_p1eb_next - abs(t_p1e_next - t_p1eb_next))/2
let p1_on = (p1_next + p1e_next - abs(p1_next - p1e_next))/2
let gap_early = p1_off_start - p1e_off
let gap_12 = p2_on - p1_off
let gap_21 = p1_on - p2_off
let gaps = vector(3)
let gaps[0] = gap_early
let gaps[1] = gap_12
let gaps[2] = gap_21
let gap = vecmin(gaps)*1e9
echo "gap_ns = $&gap"
let lead = (p2_off_start - t_smp_fall)*1e9
echo "smp_lead_ns = $&lead"

* held outputs just after the ADC samples
meas tran t_clk_rise when v(clk)=half rise=1 td=t_clk_fall
let tread = t_clk_rise + t_smp_fall + 200n
meas tran hp find v(holdp) at=tread
meas tran hn find v(holdn) at=tread
meas tran vref find v(vcm) at=tread
let vout = (hp - hn)*1e3
echo "vout_mv = $&vout"

* settling over the last cycle, in C at 1.4 mV a degree
let tprevious = tread - 50u
meas tran hp_previous find v(holdp) at=tprevious
meas tran hn_previous find v(holdn) at=tprevious
let settle = abs(hp - hn - hp_previous + hn_previous)/1.4e-3
echo "settle_c = $&settle"
meas tran tbench find v(tk) at=tread
let vptat = vout*1e3/(tbench + 273.15)
echo "ptat_uv_per_k = $&vptat"
let vocm = abs((hp + hn)/2 - vref)*1e3
echo "vocm_error_mv = $&vocm"

* common mode after the fifth cycle
meas tran t_smp_fifth when v(smp)=half fall=1 td=250u
let tfifth = t_smp_fifth + 200n
meas tran hp_fifth find v(holdp) at=tfifth
meas tran hn_fifth find v(holdn) at=tfifth
meas tran vref_fifth find v(vcm) at=tfifth
let vocm_fifth = abs((hp_fifth + hn_fifth)/2 - vref_fifth)*1e3
echo "vocm_fifth_mv = $&vocm_fifth"

* supply current over ten whole cycles
meas tran isup avg i(vsup) from=520u to=1020u
let idd = -isup*1e6
echo "idd_ua = $&idd"

* core voltage late in phase 2
let core_dv = v(xhub.xdut.vhi) - v(xhub.xdut.vlo)
meas tran dv_late find core_dv at=tstart
let dvmv = dv_late*1e3
echo "core_dv_mv = $&dvmv"
.endc
.end
