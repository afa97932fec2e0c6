* Zampt loop settling and phase 2 operating point

.control
* clock eight cycles, keeping every net of the starting point
save fbp fbn vdd vhi vlo vprp#branch $start_nets
tran 10n 401u
set settled = $curplot

* take the settled values 20 us into each phase of the eighth cycle
* A failed meas keeps the value it had, so each starts from 1e30 and is checked.
let supply = 1e30
meas tran supply find v(vdd) at=4u
foreach net outp outn sump sumn cmfb
  let op1_$net = 1e30
  meas tran op1_$net find v($net) at=375u
  let op2_$net = 1e30
  meas tran op2_$net find v($net) at=400u
end
foreach name supply op1_outp op1_outn op1_sump op1_sumn op1_cmfb op2_outp op2_outn op2_sump op2_sumn op2_cmfb
  if $name ge 1e30
    echo "Error: no settled value $name in the transient"
    quit 1
  end
end
set supply = "$&supply"

* switch off the transient fallback of op
* Turn it off so that an operating point that does not converge fails. After gmin and source stepping fail, ngspice
* otherwise runs 10 us of transient and reports its end state as the operating point.
optran 1 1 1 0 0 0

* start phase 2 from its settled state, at the last step before 400 us
setplot $settled
let sample = length(time) - 1 - mean(pos(time - 400u))*length(time)
let index = 0
foreach net $start_nets
  let index = index + 1
  let start = v($net)[sample]
  alterparam start$&index = $&start
end
alterparam start_on = 1
reset

* phase 2: dc paths at the settled values, then the operating point against them
alter rdsp=1
alter rdsn=1
alter rdcp=1
alter rdcn=1
alter ldsp=1e12
alter ldsn=1e12
alter ldcp=1e12
alter ldcn=1e12
* Pass the levels as vectors, not through $&, because rounding a level to six digits moves the output common mode by
* up to 0.1 mV.
let level = {$settled}.op2_sump - {$settled}.op2_outn
alter vdsp dc = level
let level = {$settled}.op2_sumn - {$settled}.op2_outp
alter vdsn dc = level
let level = {$settled}.op2_cmfb - {$settled}.op2_outp
alter vdcp dc = level
let level = {$settled}.op2_cmfb - {$settled}.op2_outn
alter vdcn dc = level
op

* fail unless op found a solution
let valid = 0
let valid = length(v(outp))
if valid ne 1
  echo "Error: the phase-2 operating point did not converge"
  quit 1
end

* compare it with the settled transient
let op2_error = 0
foreach net outp outn sump sumn cmfb
  let error = abs(v($net) - {$settled}.op2_$net)*1e3
  if error gt op2_error
    let op2_error = error
  end
end
set op2_error = "$&op2_error"
echo "op2_error_mv = $op2_error"
.endc
