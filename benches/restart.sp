* Zampt channel restart from a late clock and from either rail

.include $ROOT/netlist/zampt_channel.spice
* Tight tolerances and a 1 Tohm shunt on every node keep gear from stalling on the clock edges (timestep too small).
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12

* channel with its supply, the hub ADC and output forcing devices
* The forcing devices stand in for the charge that leakage leaves on the outputs before the clock
* runs. Every case carries them, and when off their gates sit 0.4 V beyond the rails, so they leak
* nothing into the outputs.
.subckt hub_channel sup clk holdp holdn vcm pullup pulldown
rsup sup vdd 1
xdecouple vdd 0 cap_cmim w=81.6e-6 l=81.6e-6
xclkwire clk 0 cparasitic C=100f
xdut vdd 0 clk outp outn smp vcm zampt_channel
xinv smpb smp vdd 0 sg13g2_inv_1
xsnp outp smp holdp 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xspp outp smpb holdp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsnn outn smp holdn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xspn outn smpb holdn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xchp holdp 0 cap_cmim w=25.82e-6 l=25.82e-6
xchn holdn 0 cap_cmim w=25.82e-6 l=25.82e-6
xupp outp pullup vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xupn outn pullup vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xdnp outp pulldown 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xdnn outn pulldown 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends hub_channel

* supplies from a 1 us ramp, one per case
vnormal supnormal 0 pwl(0 0 1u {vdd})
vlate suplate 0 pwl(0 0 1u {vdd})
vhigh suphigh 0 pwl(0 0 1u {vdd})
vlow suplow 0 pwl(0 0 1u {vdd})

* hub clocks through 1 kohm, seven cycles from 5 us, and for the late case from 1005 us
vclk clkd 0 pulse(0 {vdd} 5u 5n 5n 24.995u 50u 7)
vclklate clklated 0 pulse(0 {vdd} 1005u 5n 5n 24.995u 50u 7)
rclknormal clkd clknormal 1k
rclkhigh clkd clkhigh 1k
rclklow clkd clklow 1k
rclklate clklated clklate 1k

* forcing gates through 1 kohm: off beyond the rails, on from 2 us to 25 us in the first phase 1
* The outputs are held at a rail while the auto-zero switches join them to the summing nodes,
* so both sit at that rail when the forcing devices let go. A supply ramp would lose a start at
* vdd through the output junctions, so the rails are set once the supply is up.
vupoff upoffd 0 {vdd+0.4}
vdnoff dnoffd 0 -0.4
vuphigh uphighd 0 pwl(0 {vdd+0.4} 2u {vdd+0.4} 2.005u 0 25u 0 25.005u {vdd+0.4})
vdnlow dnlowd 0 pwl(0 -0.4 2u -0.4 2.005u {vdd} 25u {vdd} 25.005u -0.4)
rupnormal upoffd upnormal 1k
rdnnormal dnoffd dnnormal 1k
ruplate upoffd uplate 1k
rdnlate dnoffd dnlate 1k
ruphigh uphighd uphigh 1k
rdnhigh dnoffd dnhigh 1k
ruplow upoffd uplow 1k
rdnlow dnlowd dnlow 1k

xnormal supnormal clknormal holdpnormal holdnnormal vcmnormal upnormal dnnormal hub_channel
xlate suplate clklate holdplate holdnlate vcmlate uplate dnlate hub_channel
xhigh suphigh clkhigh holdphigh holdnhigh vcmhigh uphigh dnhigh hub_channel
xlow suplow clklow holdplow holdnlow vcmlow uplow dnlow hub_channel

.control
save holdpnormal holdnnormal holdplate holdnlate holdphigh holdnhigh holdplow holdnlow
+ vcmnormal vcmlate vcmhigh vcmlow xnormal.smp xlate.smp xnormal.vdd
+ xhigh.outp xhigh.outn xhigh.xdut.sump xhigh.xdut.sumn xlow.outp xlow.outn xlow.xdut.sump xlow.xdut.sumn
* Idle stretches need no 10 ns steps, and every clock edge is a breakpoint.
tran 10n 1307u 0 100n

* start state as the forcing devices let go
let failed = 0
let starts = vector(8)
let starts[0] = 1e30
let starts[1] = 1e30
let starts[2] = 1e30
let starts[3] = 1e30
let starts[4] = 1e30
let starts[5] = 1e30
let starts[6] = 1e30
let starts[7] = 1e30
let supply = 1e30
meas tran supply find v(xnormal.vdd) at=24.9u
meas tran start_high_outp find v(xhigh.outp) at=24.9u
meas tran start_high_outn find v(xhigh.outn) at=24.9u
meas tran start_high_sump find v(xhigh.xdut.sump) at=24.9u
meas tran start_high_sumn find v(xhigh.xdut.sumn) at=24.9u
meas tran start_low_outp find v(xlow.outp) at=24.9u
meas tran start_low_outn find v(xlow.outn) at=24.9u
meas tran start_low_sump find v(xlow.xdut.sump) at=24.9u
meas tran start_low_sumn find v(xlow.xdut.sumn) at=24.9u
if supply > 1e29
  echo "Error: no supply read"
  let failed = 1
else
  let starts[0] = supply - start_high_outp
  let starts[1] = supply - start_high_outn
  let starts[2] = supply - start_high_sump
  let starts[3] = supply - start_high_sumn
  let starts[4] = start_low_outp
  let starts[5] = start_low_outn
  let starts[6] = start_low_sump
  let starts[7] = start_low_sumn
end
let start_off = vecmax(abs(starts))*1e3
echo "start_off_mv = $&start_off"
if start_off > 50
  echo "Error: a rail case starts $&start_off mV off its rail"
  let failed = 1
end

* held outputs after the sixth cycle, and after the fifth to show they have settled
let half = supply/2
let tread = 1e30
let tlate = 1e30
let tearly = 1e30
let tlateearly = 1e30
meas tran tread when v(xnormal.smp)=half fall=1 td=280u
meas tran tlate when v(xlate.smp)=half fall=1 td=1280u
meas tran tearly when v(xnormal.smp)=half fall=1 td=230u
meas tran tlateearly when v(xlate.smp)=half fall=1 td=1230u
if tread > 1e29 | tlate > 1e29 | tearly > 1e29 | tlateearly > 1e29
  echo "Error: a sampling edge was not found"
  let failed = 1
end
let tread = tread + 200n
let tlate = tlate + 200n
let tearly = tearly + 200n
let tlateearly = tlateearly + 200n

let normal = v(holdpnormal) - v(holdnnormal)
let late = v(holdplate) - v(holdnlate)
let high = v(holdphigh) - v(holdnhigh)
let low = v(holdplow) - v(holdnlow)
let cm_normal = (v(holdpnormal) + v(holdnnormal))/2 - v(vcmnormal)
let cm_late = (v(holdplate) + v(holdnlate))/2 - v(vcmlate)
let cm_high = (v(holdphigh) + v(holdnhigh))/2 - v(vcmhigh)
let cm_low = (v(holdplow) + v(holdnlow))/2 - v(vcmlow)
let reads = vector(12)
let k = 0
while k < 12
  let reads[k] = 1e30
  let k = k + 1
end
meas tran out_normal find normal at=tread
meas tran out_late find late at=tlate
meas tran out_high find high at=tread
meas tran out_low find low at=tread
meas tran vocm_normal find cm_normal at=tread
meas tran vocm_late find cm_late at=tlate
meas tran vocm_high find cm_high at=tread
meas tran vocm_low find cm_low at=tread
meas tran early_normal find normal at=tearly
meas tran early_late find late at=tlateearly
meas tran early_high find high at=tearly
meas tran early_low find low at=tearly
let reads[0] = out_normal
let reads[1] = out_late
let reads[2] = out_high
let reads[3] = out_low
let reads[4] = vocm_normal
let reads[5] = vocm_late
let reads[6] = vocm_high
let reads[7] = vocm_low
let reads[8] = early_normal
let reads[9] = early_late
let reads[10] = early_high
let reads[11] = early_low
if vecmax(abs(reads)) > 1e29
  echo "Error: an output read failed"
  let failed = 1
end

* errors against the normal start
if failed = 0
  let output_errors = vector(3)
  let output_errors[0] = abs(out_late - out_normal)*1e3
  let output_errors[1] = abs(out_high - out_normal)*1e3
  let output_errors[2] = abs(out_low - out_normal)*1e3
  let cm_errors = vector(3)
  let cm_errors[0] = abs(vocm_late)*1e3
  let cm_errors[1] = abs(vocm_high)*1e3
  let cm_errors[2] = abs(vocm_low)*1e3
  let normal_cm = vocm_normal*1e3
  let drifts = vector(4)
  let drifts[0] = abs(out_normal - early_normal)*1e3
  let drifts[1] = abs(out_late - early_late)*1e3
  let drifts[2] = abs(out_high - early_high)*1e3
  let drifts[3] = abs(out_low - early_low)*1e3
  let normal_mv = out_normal*1e3
  let late_error = output_errors[0]
  let high_error = output_errors[1]
  let low_error = output_errors[2]
  let output_error = vecmax(output_errors)
  let cm_error = vecmax(cm_errors)
  let drift = vecmax(drifts)
  echo "normal_mv = $&normal_mv"
  echo "normal_vocm_mv = $&normal_cm"
  echo "late_error_mv = $&late_error"
  echo "high_error_mv = $&high_error"
  echo "low_error_mv = $&low_error"
  echo "drift_mv = $&drift"
  echo "output_error_mv = $&output_error"
  echo "vocm_error_mv = $&cm_error"
end
.endc
.end
