* Zampt channel restart beside a normal start

* The deck that includes this file sets case_clock (the case's first clock edge), case_high and
* case_low (1 to start the case's outputs and summing nodes at that rail), each also as a .csparam.
.include $ROOT/benches/hub_fixture.spice
* Gear and a 1 Tohm shunt on every node carry the clock edges with a 1 us maximum step. Keep reltol at 1e-4,
* because 2e-4 stalled restart_high at slow_cold (timestep too small at xcase.xdut.xptat.d1).
.option method=gear reltol=1e-4 rshunt=1e12

* output forcing devices
* They stand in for the charge that leakage leaves on the outputs before the clock runs. Both
* channels carry them, and when off their gates sit 0.4 V beyond the rails, so they leak nothing.
.subckt hub_forcing vdd outp outn pullup pulldown
xupp outp pullup vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xupn outn pullup vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xdnp outp pulldown 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xdnn outn pulldown 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends hub_forcing

* supplies from a 1 us ramp, one per channel
vnormal supnormal 0 pwl(0 0 1u {vdd})
vcase supcase 0 pwl(0 0 1u {vdd})

* hub clocks, the normal one from 5 us
.include $ROOT/benches/clock_wave.spice
xclocknormal clknormald hub_clock delay=5u
xclockcase clkcased hub_clock delay={case_clock}

xnormal supnormal clknormald vddnormal clknormal outpnormal outnnormal smpnormal vcmnormal
+ holdpnormal holdnnormal hub_channel
xcase supcase clkcased vddcase clkcase outpcase outncase smpcase vcmcase
+ holdpcase holdncase hub_channel

* forcing gates through 1 kohm, on from 2 us to 25 us in the case's first phase 1
* The outputs are held at a rail while the auto-zero switches join them to the summing nodes,
* so both sit at that rail when the forcing devices let go. A supply ramp would lose a start at
* vdd through the output junctions, so the rails are set once the supply is up.
vupoff upoffd 0 {vdd+0.4}
vdnoff dnoffd 0 -0.4
vupcase upcased 0 pwl(0 {vdd+0.4} 2u {vdd+0.4} 2.005u {(1-case_high)*(vdd+0.4)}
+ 25u {(1-case_high)*(vdd+0.4)} 25.005u {vdd+0.4})
vdncase dncased 0 pwl(0 -0.4 2u -0.4 2.005u {case_low*(vdd+0.4)-0.4}
+ 25u {case_low*(vdd+0.4)-0.4} 25.005u -0.4)
rupnormal upoffd upnormal 1k
rdnnormal dnoffd dnnormal 1k
rupcase upcased upcase 1k
rdncase dncased dncase 1k
xfnormal vddnormal outpnormal outnnormal upnormal dnnormal hub_forcing
xfcase vddcase outpcase outncase upcase dncase hub_forcing

* A 1 us maximum step between edges; every clock edge is a breakpoint.
.tran 10n {case_clock+1010u} 0 1u

.control
save holdpnormal holdnnormal holdpcase holdncase vcmnormal vcmcase smpnormal smpcase vddnormal
+ outpcase outncase xcase.xdut.sump xcase.xdut.sumn
run

* A failed meas keeps the value it had, so each starts from 1e30 and is checked.
let supply = 1e30
let start_outp = 1e30
let start_outn = 1e30
let start_sump = 1e30
let start_sumn = 1e30
let t_normal = 1e30
let t_normal_early = 1e30
let t_case = 1e30
let t_case_early = 1e30
let out_normal = 1e30
let early_normal = 1e30
let out_case = 1e30
let early_case = 1e30
let vocm_normal = 1e30
let vocm_case = 1e30

* start state as the forcing devices let go, or as the late clock starts
meas tran supply find v(vddnormal) at=24.9u
if supply > 1e29
  echo "Error: no supply read"
  quit 1
end
let t_start = 24.9u
if case_high + case_low = 0
  let t_start = case_clock - 0.1u
end
meas tran start_outp find v(outpcase) at=t_start
meas tran start_outn find v(outncase) at=t_start
meas tran start_sump find v(xcase.xdut.sump) at=t_start
meas tran start_sumn find v(xcase.xdut.sumn) at=t_start
let starts = vector(4)
let starts[0] = start_outp
let starts[1] = start_outn
let starts[2] = start_sump
let starts[3] = start_sumn
if vecmax(starts) > 1e29
  echo "Error: no start state read"
  quit 1
end

* distance of each node from its forced rail, or from the nearer rail for the late clock
if case_high > 0
  let starts = supply - starts
end
if case_high + case_low = 0
  let starts = (supply - abs(2*starts - supply))/2
end
let start_off = vecmax(abs(starts))*1e3
echo "start_off_mv = $&start_off"
if case_high + case_low > 0
  if start_off > 50
    echo "Error: the case starts $&start_off mV off its rail"
    quit 1
  end
end

* sampling edges after the 19th and 20th cycle of each channel
let half = supply/2
let case_read = case_clock + 975u
let case_early = case_clock + 925u
meas tran t_normal when v(smpnormal)=half fall=1 td=980u
meas tran t_normal_early when v(smpnormal)=half fall=1 td=930u
meas tran t_case when v(smpcase)=half fall=1 td=case_read
meas tran t_case_early when v(smpcase)=half fall=1 td=case_early
let times = vector(4)
let times[0] = t_normal
let times[1] = t_normal_early
let times[2] = t_case
let times[3] = t_case_early
if vecmax(times) > 1e29
  echo "Error: a sampling edge was not found"
  quit 1
end

* held outputs just after each edge
let t_normal = t_normal + 200n
let t_normal_early = t_normal_early + 200n
let t_case = t_case + 200n
let t_case_early = t_case_early + 200n
let normal = v(holdpnormal) - v(holdnnormal)
let held = v(holdpcase) - v(holdncase)
let cm_normal = (v(holdpnormal) + v(holdnnormal))/2 - v(vcmnormal)
let cm_case = (v(holdpcase) + v(holdncase))/2 - v(vcmcase)
meas tran out_normal find normal at=t_normal
meas tran early_normal find normal at=t_normal_early
meas tran out_case find held at=t_case
meas tran early_case find held at=t_case_early
meas tran vocm_normal find cm_normal at=t_normal
meas tran vocm_case find cm_case at=t_case
let reads = vector(6)
let reads[0] = out_normal
let reads[1] = early_normal
let reads[2] = out_case
let reads[3] = early_case
let reads[4] = vocm_normal
let reads[5] = vocm_case
if vecmax(abs(reads)) > 1e29
  echo "Error: an output read failed"
  quit 1
end

* errors against the normal start, settling in C at 1.4 mV a degree
let normal_mv = out_normal*1e3
let normal_vocm = vocm_normal*1e3
let output_error = abs(out_case - out_normal)*1e3
let vocm_error = abs(vocm_case)*1e3
let drifts = vector(2)
let drifts[0] = abs(out_normal - early_normal)
let drifts[1] = abs(out_case - early_case)
let settle = vecmax(drifts)/1.4e-3
echo "normal_mv = $&normal_mv"
echo "normal_vocm_mv = $&normal_vocm"
echo "output_error_mv = $&output_error"
echo "vocm_error_mv = $&vocm_error"
echo "settle_c = $&settle"
.endc
