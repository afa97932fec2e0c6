* Zampt noise of the core in both phases and of the PTAT core

.include $ROOT/benches/loop_fixture.spice
* Tight tolerances and a 1 Tohm shunt on every node keep gear from stalling on the clock edges (timestep too small).
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e12

xdut vdd 0 vhi vlo vcm iota outp fbp outn fbn sump sumn cmfb p1 p1b p1e p1eb p2 p2b zampt_core

* settle, then solve phase 2 from its settled state
.include $ROOT/benches/loop_phase2.spice

.control
* phase 2 feedback factor at 1 kHz
* A failed analysis leaves the last plot current, so each run checks that it made a new one.
alter vprp acmag=1
alter @vprn[acmag]=1
alter @vprn[acphase]=180
set before = $curplot
ac lin 1 1k 1k
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the phase-2 feedback factor did not run"
  quit 1
end
let beta = abs((v(sumn) - v(sump))/(v(fbp) - v(fbn)))
echo "beta = $&beta"
alter vprp acmag=0
alter vprn acmag=0

* phase 2 output noise, PTAT core noise, with the save list cleared so that noise keeps its spectra
delete all
set before = $curplot
noise v(outp,outn) vprp dec 20 0.1 1g
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the phase-2 noise run did not run"
  quit 1
end
setplot previous
wrdata phase2.txt onoise_spectrum
set before = $curplot
noise v(vhi,vlo) vsup dec 20 0.01 1g 1
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the core noise run did not run"
  quit 1
end
setplot previous
wrdata core.txt onoise_spectrum

* shares of the core pair and of its mirror units
let pair = 0*onoise_spectrum
foreach device xm1 xm2
  let pair = pair + onoise_n.xptat.{$device}.nsg13_lv_nmos^2
end
let pair = sqrt(pair)
wrdata pair.txt pair
let mirror = 0*onoise_spectrum
foreach device xp1 xp2a xp2b xp2c xp2d xp2e xp2f xp2g xp2h
  let mirror = mirror + onoise_n.xptat.{$device}.nsg13_lv_pmos^2
end
let mirror = sqrt(mirror)
wrdata mirror.txt mirror
.endc

* solve phase 1 from its settled state
.include $ROOT/benches/loop_phase1.spice

.control
* phase 1 summing-node noise, frozen when p1e opens
set before = $curplot
noise v(sump,sumn) vprp dec 20 1 1g
strcmp unchanged $before $curplot
if $unchanged = 0
  echo "Error: the phase-1 noise run did not run"
  quit 1
end
setplot previous
wrdata phase1.txt onoise_spectrum
.endc
.end
