* Zampt loop phase 1 operating point

.control
* start phase 1 from its settled state, at the last step before 375 us
setplot $settled
let sample = length(time) - 1 - mean(pos(time - 375u))*length(time)
let index = 0
foreach net $start_nets
  let index = index + 1
  let start = v($net)[sample]
  alterparam start$&index = $&start
end
reset

* phase 1: switches of phase 1 on, cmfb paths at the settled values
* leave the summing-node paths open, since the auto-zero switches close those nodes
alter vp1 dc=$supply
alter vp1b dc=0
alter vp1e dc=$supply
alter vp1eb dc=0
alter vp2 dc=0
alter vp2b dc=$supply
alter vsmp dc=0
alter rdcp=1
alter rdcn=1
alter ldcp=1e12
alter ldcn=1e12
let level = {$settled}.op1_cmfb - {$settled}.op1_outp
alter vdcp dc = level
let level = {$settled}.op1_cmfb - {$settled}.op1_outn
alter vdcn dc = level
op

* fail unless op found a solution
let valid = 0
let valid = length(v(outp))
if valid ne 1
  echo "Error: the phase-1 operating point did not converge"
  quit 1
end

* compare it with the settled transient
let op1_error = 0
foreach net outp outn sump sumn cmfb
  let error = abs(v($net) - {$settled}.op1_$net)*1e3
  if error gt op1_error
    let op1_error = error
  end
end
echo "op1_error_mv = $&op1_error"
let op_error = op1_error
if $op2_error gt op_error
  let op_error = $op2_error
end
echo "op_error_mv = $&op_error"
.endc
