* Zampt core loop gain in both phases

.include $ROOT/benches/loop_fixture.spice
* Tight tolerances and a 1 Tohm shunt on every node keep gear from stalling on the clock edges (timestep too small).
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12

xdut vdd 0 vhi vlo vcm iota outp fbp outn fbn sump sumn cmfb p1 p1b p1e p1eb p2 p2b zampt_core

* settle, then solve phase 2 from its settled state
.include $ROOT/benches/loop_phase2.spice

.control
* phase 2 loop gain: voltage then current injection
* A failed analysis leaves the last plot current, so each run checks that it made a new one.
alter vprp acmag=1
alter @vprn[acmag]=1
alter @vprn[acphase]=180
set before = $curplot
ac dec 20 10 100meg
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the phase-2 voltage injection did not run"
  quit 1
end
set voltage_plot = $curplot
let tv = -v(outp)/v(fbp)
let gain2 = (v(outp) - v(outn))/(v(sump) - v(sumn))
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter @iprn[acmag]=1
alter @iprn[acphase]=180
set before = $curplot
ac dec 20 10 100meg
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the phase-2 current injection did not run"
  quit 1
end
let tv = {$voltage_plot}.tv
let ia = vprp#branch
let ti = ia/(1 - ia)
let loop2 = (tv*ti - 1)/(tv + ti + 2)
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
let gain2_db = db({$voltage_plot}.gain2)
* A failed meas keeps the value it had, so each starts from 1e30 and is checked.
let crossing2 = 1e30
meas ac crossing2 when loop2_db=0 fall=1
let phase2 = 1e30
meas ac phase2 find loop2_deg at=crossing2
let ugb = 1e30
meas ac ugb when gain2_db=0 fall=1
let dc_gain = 1e30
meas ac dc_gain find gain2_db at=10
foreach name crossing2 phase2 ugb dc_gain
  if $name ge 1e30
    echo "Error: the phase-2 measure $name found nothing"
    quit 1
  end
end
let pm = 180 + phase2
let ugb_mhz = ugb/1e6
let crossing2_khz = crossing2/1e3
echo "pm_deg = $&pm"
echo "ugb_mhz = $&ugb_mhz"
echo "crossing_khz = $&crossing2_khz"
echo "dc_gain_db = $&dc_gain"
.endc

* solve phase 1 from its settled state
.include $ROOT/benches/loop_phase1.spice

.control
* phase 1 loop gain through the auto-zero switches
alter vprp acmag=1
alter @vprn[acmag]=1
alter @vprn[acphase]=180
set before = $curplot
ac dec 20 10 100meg
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the phase-1 voltage injection did not run"
  quit 1
end
set voltage_plot = $curplot
let tv = -v(outp)/v(fbp)
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter @iprn[acmag]=1
alter @iprn[acphase]=180
set before = $curplot
ac dec 20 10 100meg
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the phase-1 current injection did not run"
  quit 1
end
let tv = {$voltage_plot}.tv
let ia = vprp#branch
let ti = ia/(1 - ia)
let loop1 = (tv*ti - 1)/(tv + ti + 2)
let loop1_db = db(loop1)
let loop1_deg = 180/pi*cph(loop1)
let crossing1 = 1e30
meas ac crossing1 when loop1_db=0 fall=1
let phase1 = 1e30
meas ac phase1 find loop1_deg at=crossing1
foreach name crossing1 phase1
  if $name ge 1e30
    echo "Error: the phase-1 measure $name found nothing"
    quit 1
  end
end
let pm_az = 180 + phase1
let crossing1_khz = crossing1/1e3
echo "pm_az_deg = $&pm_az"
echo "crossing_az_khz = $&crossing1_khz"
.endc
.end
