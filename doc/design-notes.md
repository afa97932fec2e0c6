# Design notes

Each entry gives a failure met while building the channel, its cause and its fix. Every figure here comes from the schematic unless its entry says extracted; no figure comes from the model, which does not exist yet. Where an entry names no run, the run that made its figures was not recorded.

## xschem wrote the leaf cells without a .subckt line

The known-issues list of this machine gives `--tcl 'set top_subckt 1'` for netlisting a schematic with pins as a subcircuit. xschem 3.4.7 ignores that variable and writes a flat deck. The variable it reads is `top_is_subckt`, so the Makefile passes `set top_is_subckt 1` and stops when a netlist has no `.subckt` line for its cell.

## The loop bench's operating point missed the settled transient by 100 mV and more

The 1 Tohm paths that close the capacitor-only nodes at dc are weaker than the leakage into those nodes. The subthreshold current of an off switch, a few picoamperes, moved a summing node or cmfb by volts at dc, and the operating point fell into a state with both outputs at vss. The paths are now 1e12 H inductors in series with the settled voltage, which hold each difference exactly at dc, are above 6 Tohm from 1 Hz up and make no noise. They are left open during the settling transient (a series resistor of 1e16 ohm and 1 nH) and altered to 1 ohm and 1e12 H before the operating point. The first run with the OTA cut gave an operating-point error under 0.1 mV in both phases.

## The loop bench's static phases left the common mode unset

A transient that only held phase 1 and then phase 2 never refreshed the CMFB capacitors, so cmfb kept whatever charge the first operating point gave it. The loop and noise benches now clock the core with zampt_clkgen for eight cycles and take the settled values 20 us into the last phase 1 and phase 2. The ac states hold the clock input high or low.

## ngspice measurements that silently went missing

`meas ... find v(a,b)` is refused, so differences are first made vectors with `let`. ngspice has no two-argument `min` or `max`, and the channel bench writes them as `(a + b ± abs(a - b))/2`. Plot names count up across analysis types (ac4 and ac5 follow op1 to op4), so the loop bench keeps `$curplot` in a variable and reads the voltage-injection run as `{$voltage_plot}.tv`. A `save` list also stops `noise` from keeping its spectra, so the noise deck clears it with `delete all` first.

## The OTA stopped near 69 dB with a plain PMOS pair on NMOS loads

The sg13_lv NMOS has an Early voltage of only 1 to 4 V at a few hundred nanoamperes, against 30 to 80 V for the PMOS. The first stage is therefore a folded cascode into PMOS loads, followed by a PMOS common-source stage, which gave 82 dB at typical on the schematic in the OTA's development bench, a scratch deck that is not part of the project. The project's ota_loop bench gave 81.6 dB.

## The OTA's folding sinks sat in triode

The cascode-bias diode had the size of the sink diode, so the sinks saw 87 mV. A cascode device stacked on a sink diode now sets the cascode gate, which holds the sinks at VDS equal to their own gate voltage.

## Phase-1 margin of 46 degrees in the OTA's first cut

The output pole sat near 1.7 MHz with no nulling resistor. A rhigh nulling resistor (85 um), a Miller capacitor cut from 434 to 340 fF and a re-sized output stage raised it to 60 degrees or more at every corner on the schematic in the OTA's development bench (not part of the project). The project's ota_loop bench gives 84.6 degrees at typical and 73.3 at fast_hot in the CI run of 2026-12-22.

## Restart pull-downs leaked toward a false restart at fast_hot

One NMOS of the restart inverter leaked 12.7 nA against a 25 nA pull-up. Two stacked devices now leak 4.1 nA. The pull-downs were also cut to 2 x 2u/0.5u, because their gate charged too slowly through 12 nA and the outputs undershot.

## Both PTAT loops were unstable in the first cut

The path through the 8x mirror into d2 is positive at high frequency, and loop A had three high-impedance nodes. A Miller capacitor across M2, a diode at the sink gate and a Miller capacitor across M1 fixed both. MA and MB were made 0.15/40 um to take loop B's gain margin from 3 dB to over 4.7 dB.

## The PTAT drains drifted apart over temperature

d2 - d1 moved by 20 to 50 mV from -20 to 85 C, which bent vhi - vlo by up to 2 C, because MA sat in triode on a low gate node while MB did not. A cascode that holds MB's drain at MA's, long 1/8 um cascodes and six sink units fixed it.

## The PTAT start-up failed in three ways

A detector on vlo was fooled by a runaway state, a latch flipped during the fast ramp, and hysteresis caused a relaxation oscillation. At slow_cold, leakage held the core in a dead state with its gates at 0.2 V. The start-up is now a diode-stack detector driving a 3/1 um PMOS injector with its well on vbp, which is reverse-biased once the core runs and leaves 0.02 nA at fast_hot.

## iota came out at 256 nA

A weak-inversion NMOS mirror followed its drain voltage. The iota mirror is now 0.3/20 um in strong inversion, giving 212 nA on the schematic in the startup bench at typical.

## Dummy switches leaked into the summing nodes

Half-size dummies on p1eb beside the auto-zero switches leaked 177 pA through their gates into the summing nodes during phase 2 at fast_hot, on the schematic in the switched network's development bench (not part of the project). The auto-zero switch is now a transmission gate whose two devices inject equal charge at typical, and the dummies are gone.

## Clock edges stalled the transient

Gear stopped with 'timestep too small' on clock edges, at vdd and at core nodes, and the clock generator's operating point did not converge with the full supply at slow_cold. The -20 C point of the linearity run still stalled after the tolerances were tightened. The transient benches now ramp the supply through 1 ohm onto 10 pF of decoupling, load the clock input with 100 fF of wiring and run with abstol=1e-12, vntol=1e-6, chgtol=1e-16 and a 1 Tohm shunt on every node (rshunt). The shunt moves a summing node by about 10 uV over a phase, on both sides alike.

## Timing from absolute edge times lost its digits

ngspice keeps seven digits of an absolute time, 0.1 ns at 1 ms, which made every gap read as a whole number of nanoseconds. The channel bench times each phase edge from its clock edge with trig and targ.

## The linearity run hit signoff's 30-minute limit

Seven 8-cycle channel transients at one corner took about 45 minutes with the other CI runs sharing the cores, and signoff stops a run after 30 minutes unless the bench sets more. The linearity bench now allows 60 minutes. The lasting fix is a faster transient, because the tolerances that carry gear past the clock edges cost most of the time.

## The restart deck's operating point does not converge

With the supply already up, the operating point of four channels, each with its clock generator, fails at typical with gmin stepping, source stepping, raised iteration limits and nodesets on the core and bias. A start with `uic` fails too, because the clock generator does not survive a supply step and each cap_cmim hides a small series resistor to an internal node that `uic` starts at 0 V, which loses a rail start within a picosecond. The deck now ramps each supply like the other benches and sets the rails once the supply is up. Kit devices (10u/0.13u PMOS, 5u/0.13u NMOS) hold the outputs at a rail from 2 to 25 us, inside the first phase 1, while the auto-zero switches join the summing nodes to them. At release the outputs and summing nodes are within 6.2 mV of their rail. Every case carries the same devices, and their gates sit 0.4 V beyond the rails when off. A first run stalled at a late clock edge because the deck's clocks lacked the 100 fF wire load of the other benches, and a second stopped at signoff's 30-minute limit, so the bench now allows 60 minutes. In the signoff sim run of 2026-12-23 at typical (27 min 45 s, with the clean-clone CI run sharing the cores for most of it) every case settles to the normal start within 0.009 mV, and the common mode ends 20 to 48 mV below vcm after six cycles, the normal start 22 mV, because the CMFB settles slowly from power-up (see the gain error at fast_hot).

## The loop bench's phase-1 operating point failed at slow_cold

Gmin stepping folded near 1e-8 S, where gmin outweighs the 100 to 250 Mohm devices that set the OTA's first-stage common mode and the restart detector holds the outputs low. Source stepping folded at 11 % of the supply. ngspice then reported the end of a 10 us transient as the operating point, so the phase-1 figures at slow_cold came from a wrong state. The loop and noise benches now switch that fallback off (`optran 1 1 1 0 0 0`), so a failed operating point fails the run, and start each operating point from a nodeset of every named net taken from the settled transient. The nodesets are off during the transient, whose settled values did not change. With them, `signoff sim` of ota_loop on 2026-12-23 gave figures at all three corners, and the same figures as before at typical and fast_hot. The nets inside zampt_core go by their schematic names, so a drawn core must label them.

## Gain error of 4.5 % at fast_hot

The gain bench reads the core after its fourth and seventh cycles from power-up. At fast_hot the output common mode starts 150 mV below vcm and recovers by only about 15 % a cycle, because the switched-capacitor CMFB moves cmfb by the refresh-to-sense capacitance ratio each cycle. At the two reads it is still 100 and 68 mV low, so the low output sits near 0.1 V at the larger input, where the output stage's sinks leave saturation and the differential output falls short (465 to 470 mV against 480 mV). The summing nodes follow the output common mode through the auto-zero switches, 0.17 to 0.33 V against vcm at 0.43 V. These figures come from a probe of the gain bench at fast_hot on the schematic (signoff sim, 2026-12-23), which saved the outputs and summing nodes at the end of each phase 2. Even settled, the channel bench leaves the common mode 51.5 mV low at fast_hot, so the cmref replica also misses the cmfb level that the output stage needs there. Not fixed yet: the CMFB must settle faster from power-up and cmref must track the output stage at fast_hot.

## The split restart deck probed the summing nodes inside the core instance

The first run of restart_high stopped with 'no such vector' for xcase.xdut.xcore.sump. zampt_channel brings the summing nodes out of zampt_core onto nets of its own, so the deck now probes them as xcase.xdut.sump.

## ngspice read a device name after a loop variable as part of the variable

In the noise deck, `onoise_n.xptat.$device.nsg13_lv_nmos` inside a foreach loop stopped with 'device.nsg13_lv_nmos: no such variable', because ngspice takes the dots into the variable's name. The deck writes the variable as `{$device}`.

## The drawn core's first DRC runs

These came from `signoff run signoff/zampt_core.toml --only drc` on the first output of layout/zampt_core.py, and each is mended in the script.

| Rule | Cause | Fix |
|---|---|---|
| NBL.a | The deck grows a buried layer inside every n-well wider than 3 um, and its union with the ntap1 PCell's own buried layer left strips under 1 um. | The n-well tie is drawn as n+ active with contacts in the well, without the ntap1 PCell. |
| Gat.d, Gat.f, Act.c | Under 0.3 um of width the MOS PCell centres a narrower channel in 0.3 um contact pads and moves its gate, so the gate extension drawn from fixed offsets cut into the active area. | The script reads each PCell's strips, gate and active area and draws from them. |
| M1.d, M4.d | Via pads of 0.29 um on Metal1, and a spine of one track on Metal4, fell under the minimum areas of 0.09 and 0.144 um². | Metal1 pads of 0.31 um, and every spine and track at least 0.8 um long. |
| TM1.b | The cmim PCell's TopMetal1 plate is not a fixed 0.565 um inside the MIM (it is 0.06 um outside at 15 um), so the next tab came within 1.51 um. | The tab and the pitch are taken from the plate that the PCell drew. |

## The first drawn core coupled its high-impedance nodes to the outputs

The first drawing gave every net one Metal3 track a channel in name order at a 0.5 um pitch, with the spines side by side. Its extraction (`signoff extract signoff/zampt_core.toml zampt_core`) coupled cmref to fbn and outn by 56 fF, the load gate g to on by 43 fF against 3 fF to op, and sump to sumn by 95 fF. The gain bench on that extraction at typical gave a gain of 6.26 and 4.3 % of error, and once the summing nodes alone were shielded the output common mode ran to vdd from the third cycle on. Every track now lies between vss shield tracks, the spines between vss shield spines, at a 0.7 um pitch. The coupling between any two signal nets fell under 3.5 fF, and the gain bench on the extracted core gave 0.22 % at typical (`signoff sim signoff/zampt_core.toml gain --corner typical`, 2026-12-23). The shields put about 180 fF from each summing node to vss, which lowers the feedback factor.

## The clock generator's delay chains set the cost of every transient

Two chains of nine sg13g2_dlygate4sd3_1 cells rippled through 72 stages at every clock edge. Each gap now comes from a tied sg13g2_nor4_1 charging a 12 um cap_cmim through its four series PMOS, squared by a tied sg13g2_nand4_1 that switches near the top of the ramp, and each phase turns on only after the other has been off for one delay. A first try with an inv_1 squarer and 15 um of cmim drew 52 nA against the 50 nA budget and skewed the complements by 60 to 85 ps, because a mid-rail squarer needs more capacitance and draws crossbar current.

## The transient stalled at node vdd at a clock edge

With a maximum step of 200 ns or more the channel stopped with 'timestep too small' at node vdd. In scratch decks outside the project this was a Newton failure, not a collapse of the truncation error: after a rejected step across a switching event every smaller retry failed, while a fresh short step at the same instant converged, and neither itl4, trtol, the decoupling model nor the solver changed it. A 10 mohm or 1 mohm supply resistor let the retries recover, while 0.1 to 10 ohm did not. The new clock generator still stalled exactly at period boundaries of any repeating clock source, which points at how ngspice places the repeated breakpoints, and a clock written out cycle by cycle ran through at all three corners. The benches now run with a 10 mohm supply, the clock written out by scripts/clock_wave.tcl, reltol=2e-4 and a 1 us maximum step (next note).

## The layout script stopped without a word

With the reworked switched network, which no longer uses p1b, `make layout` wrote no GDS and ended with status 0. KLayout ends a script quietly on `sys.exit`, so the script's own message about a port with no device was lost. The script now writes its message and ends the process with status 1, and a port that no device uses gets a labelled Metal4 stub.

## The faster bench setting against the tight one

The tight setting was reltol=1e-4, abstol=1e-12, vntol=1e-6 and chgtol=1e-16 with a 1 ohm supply, a pulse clock and the default maximum step. The fast setting is reltol=2e-4 with the default abstol, vntol and chgtol, a 10 mohm supply, the written-out clock and a 1 us maximum step. Each bench ran once with each setting at typical on the schematic (`signoff sim signoff/zampt.toml BENCH --corner typical`, 2026-12-23), and a figure that moved by more than a tenth of its limit had to keep a tighter setting.

| Bench | Figure | Tight | Fast | Difference | Tenth of the limit |
|---|---|---|---|---|---|
| channel | vout_mv | 445.555 | 445.562 | 0.007 mV | 12 mV of the range |
| channel | ptat_uv_per_k | 1484.44 | 1484.46 | 0.02 uV/K | 50 uV/K of the range |
| channel | vocm_error_mv | 4.579 | 4.294 | 0.29 mV | 3 mV |
| channel | idd_ua | 3.7666 | 3.7705 | 0.004 uA | 1 uA |
| channel | gap_ns | 4.165 | 4.145 | 0.020 ns | 0.2 ns |
| channel | smp_lead_ns | 4.229 | 4.221 | 0.008 ns | 0.2 ns |
| channel | settle_c | 6e-14 | 0.0011 | 0.0011 C | 0.005 C |
| channel | kick_uv | 117.76 | 112.86 | 4.9 uV | 1 uV |
| kick | kick_uv | 121.83 | 122.57 with chgtol=1e-16 | 0.74 uV | 1 uV |
| gain | error_pct | 0.00009 | 0.00091 | 0.0008 % | 0.1 % |
| offset | residual_mv, largest of 20 samples | 0.0647 | 0.0649 (19 samples) | 0.0002 mV | 0.03 mV |
| restart_high | output_error_mv | 0.0088 | 0.0091 | 0.0003 mV | 0.014 mV |
| restart_high | vocm_error_mv | 47.69 | 47.23 | 0.46 mV | 3 mV |
| restart_high | start_off_mv | 6.142 | 6.087 | 0.055 mV | 5 mV |
| restart_low | output_error_mv | 0.0002 | 0.0000 | 0.0002 mV | 0.014 mV |
| restart_low | vocm_error_mv | 19.91 | 19.61 | 0.30 mV | 3 mV |
| restart_late | output_error_mv | 0.0005 | 0.0001 | 0.0004 mV | 0.014 mV |
| restart_late | vocm_error_mv | 24.11 | 23.90 | 0.21 mV | 3 mV |

Only the kick moved by more than a tenth of its limit. It is a charge of a few fC against the core's decoupling, the size of the default charge tolerance of 10 fC. The kick is now read by a bench of its own (benches/kick.sp, six cycles, read at the fifth), which keeps chgtol=1e-16 with the rest of the fast setting and agrees with the tight setting within 0.74 uV; the kick read at the fifth cycle is 4 uV above the channel's at the 19th with the same setting, because the core voltage still drifts by that much over the 27 us it compares. The restart figures above were read after the sixth cycle, before the restart decks read after the 20th.

The costs at typical, with other runs on the machine: the channel fell from 16 min 40 s of CPU time to 70.9 s (7704 time points, 2426 rejected), the gain bench from 6 min 22 s to 1 min 7 s, the kick bench from 118 s (37072 time points) to 39 s (6622), and the 20 offset samples from about 91 CPU-minutes to about 9.

## The written-out clock first had repeated times

The first clock_wave.tcl wrote the PWL times with `%.6g`, which rounds 1.000005e-3 and 1.00001e-3 to the same value. ngspice then took points out of order late in the wave, and the channel bench's smp fall time came out negative. Times are written with `%.12g`, and a test checks that they rise strictly.

## A resistive source lift made the PTAT loop follow its own current

The pair at 36/1 um needs its common source about 0.25 V above vss, so that M1 can sit below its source at fast_hot while vlo stays above vss. A triode NMOS under the common source gives that level, but its voltage is nine times the unit current times its resistance, so the whole core (src, vhi and vlo) moved with the current level. In scratch decks outside the project the vbp loop then had no phase margin at any Miller value. A diode-connected NMOS in its place held src firmly but rose to 0.31 V at slow_cold, which took the overdrive from MR and halved the core current there. The level now comes from a diode MD that sets vlo, and the loop on d1 drives src through ML, ten fingers of MB's geometry. The vlo sink, its diode and MA are gone. The core_loop bench gave 68.9, 66.9 and 71.5 degrees at typical, slow_cold and fast_hot (`signoff sim signoff/zampt.toml core_loop`, schematic, 2026-12-23).

## The core drains split with the half units

With PK and PD at half a unit and ML drawn as one wide device, d1 and d2 differed by up to 54 mV at slow_cold, because the narrow half units and the 0.15 um MB did not scale with ML. PK and PD are now whole units, so ML carries exactly ten of MB's current at MB's finger width, and the drains match within 5 mV at every corner.

## The sampling kick came from the p1e edge

With 2 pF across the core the channel bench gave 44.5 uV of kick at typical, while vhi - vlo had recovered from the phase-1 kick to within 1.5 uV before p1e began to fall. The rest is the p1e edge itself: the auto-zero switches move the summing nodes by about 14 mV in common and 1.3 mV apart for a fraction of a nanosecond, and Cs carries this onto vhi and vlo, where vhi's extra 29 fF to ground (through CC0 and d2) turns the common part into a difference. More capacitance across the core lowers both parts, but R_MR times that capacitance must stay short for the phase-1 kick to recover: 8 pF left 16 uV unrecovered at fast_hot. The core now has 6 pF across vhi and vlo and a 29 fF cap from vlo to vss that balances the two nodes, and ML and MB are 38 um long for drain headroom. The channel bench, which then still read the kick with the default charge tolerance, gave 9.25 uV at typical and 0.95 uV at fast_hot (`signoff sim` on a working branch, schematic, 2026-12-23). The kick bench with its 0.1 fC tolerance gives 4.8 uV at typical, 40.5 uV at slow_cold and under 10 uV at fast_hot in the clean-clone CI run of 2026-12-23 at commit 3b0962e, because at slow_cold the phase-1 kick has not settled when p1e opens. That corner is still open after this one attempt.

## The supply ramp stalled in some mismatch samples

With the fast setting, 5 of the 40 offset samples at slow_cold and fast_hot stopped with 'timestep too small' at node vdd 3 to 5 us into the supply ramp (`signoff sim signoff/zampt.toml offset --corner slow_cold,fast_hot --samples 20`, 2026-12-23, on the first PTAT core), and after the new PTAT core the linearity bench stopped the same way at -20 C, 0.5 us into its 1 us ramp. Probed on copies of the failing decks outside the project, reltol=1e-4, a 1 mohm supply resistor, a breakpoint every 0.5 us of the ramp, maxord=2 and itl4=100 each mended some samples and not others. Driving vdd straight from the supply source mended every ramp stall, and a 0.1 fC charge tolerance mended every case, including four samples that then stalled at node xptat.d1 with the new core. With chgtol=1e-16 one sample still stalled at xptat.d1 108 us into the run, in the middle of phase 2, where a probe with a 100 ns step showed the core steady. A 250 ns maximum step carried it and three more failing samples, and 500 ns did not. The hub fixture, the gain deck and the offset deck now drive vdd straight, and the offset deck keeps chgtol=1e-16 with a 250 ns maximum step. Its samples take about 35 CPU-seconds each.

## Halving the Miller capacitors leaves the phase margin above its row

With CCp and CCn at half their area (10.6 um squares instead of 15 um) the ota_loop bench on the first OTA gave phase margins of 77.8 to 80.6 degrees against the 55 degree row, and 52.6 to 61.8 degrees in phase 1 against 45 (`signoff sim signoff/zampt.toml ota_loop --corner typical,slow_cold,fast_hot` on a copy, 2026-12-23). The nulling resistor's zero keeps the margin high while the bandwidth rises to 1.06 to 1.53 MHz, so the fault is caught by ota_bandwidth and not by phase_margin. The planted fault halves the area of the Miller capacitors as they are now (14.55 um squares, next note).

## The output common mode settled 52 mV low at fast_hot

The refresh capacitors of the switched-capacitor CMFB arrived on cmfb with cmref − vcm and left with cmfb minus the output common mode, and at fast_hot the two differed by 53 mV in the settled state. The difference was charge on the cmfb node, about 4 fC a cycle on each side, left by the 0.3/0.25 um NMOS of each switch between a refresh capacitor and cmfb. With ideal switches in its place the common mode settled 6 mV high, with a 0.15/0.13 um NMOS 1 mV high (a 0.3/0.13 um device gave 3 mV low and a 0.15/0.25 um one 12 mV low, so the error grows with the channel length). The switches onto cmfb are now minimum NMOS devices. The refresh capacitors were also raised from 75 to 150 fF, one unit like the sense capacitors, so the error halves each cycle instead of falling by a third. In a scratch deck on the gain bench's fixture (80 mV input, schematic) the common mode in phase 1 is within 16 mV of vcm after the fourth cycle at every corner. The channel bench (signoff sim on a working branch, schematic, 2026-12-23) gave 0.016, 0.93 and 3.52 mV at fast_hot, typical and slow_cold, with the low output at 170 mV at fast_hot.

## The channel stalled at slow_cold after a small change in the switched network

With the CMFB repair above, the channel bench stopped with 'timestep too small' at node vdd at its first clock edge at slow_cold, and two scratch variants that each carried only half of the change stopped at 5.2 us and at 370 us. The stall comes and goes with small changes, so no circuit detail causes it. The channel bench now runs at reltol 1e-4 instead of 2e-4, which ran through in 69 CPU-seconds at slow_cold (62 s before at 2e-4) and gives the same vout_mv within 0.02 mV at fast_hot. Adding chgtol=1e-16 at 2e-4 also ran through, but took 127 s.

## The late clock leaves the held nodes inside the range

With the clock held low the channel sits in phase 2 with its OTA powered, so the outputs are driven, and leakage only moves the summing nodes and, through Cf, the outputs until the OTA holds them. At fast_hot the late case started 450 mV from the nearer rail after a 1 ms hold (`signoff run signoff/zampt.toml`, 2026-12-23). On copies of the deck with 3 and 8 ms holds at fast_hot the outputs sat at 181 and 167 mV above vss and the summing nodes at 498 and 428 mV, so the held state settles inside the range and a longer hold does not reach a rail. Row restart_late_start stays unmet after these three holds. Starts at the rails are judged by restart_high and restart_low, whose forcing devices put every output and summing node within 50 mV of its rail.

## The linearity bench stalled at a clock edge at slow_cold

With reltol=2e-4 the linearity bench stopped with 'timestep too small' at node clk 180 us into its run at slow_cold, in the whole run of 2026-12-23. At reltol=1e-4, as the channel bench already runs, all seven temperatures ran through and gave 0.460 C (`signoff sim signoff/zampt.toml linearity --corner slow_cold`).

## The OTA bandwidth sat under its band at slow_cold

With the repaired CMFB and the new core the ota_loop bench gave 0.781 MHz at slow_cold and 1.119 MHz at the other corners, a spread of 1.43 against the band's 1.5. Smaller Miller capacitors move the whole spread up: 14.65 um squares (from 15 um) gave 0.801 to 1.153 MHz, and 14.55 um squares gave 0.807 to 1.163 MHz with the phase margins at 84.9 and 66.6 degrees or more and gain_error at 0.364 % (`signoff sim signoff/zampt.toml ota_loop gain --corner typical,slow_cold,fast_hot`, 2026-12-23, schematic).

## Two more stalls at the core's drain d1

In the clean-clone CI run of 2026-12-23, after the Miller capacitors were trimmed, offset sample 17 at typical stopped with 'timestep too small' at xptat.d1 17.7 us into its run, with chgtol=1e-16 and a 250 ns step, and restart_high at slow_cold stopped at xcase.xdut.xptat.d1 239 us into its run. d1 is the gate of the 15/38 um source device ML, a high-impedance node inside the core's source loop. On copies of the two decks reltol=1e-4 carried both (offset residual 0.031 mV, restart output error 0.0006 mV), and so did a 10 Gohm shunt on every node, which was not kept because it moved the offset sample from 0.031 to 0.014 mV. The offset and restart decks now run at reltol 1e-4, like the channel and linearity benches. An offset sample then takes about 52 CPU-seconds and a restart deck about 3.6 CPU-minutes.

## Linearity missed at typical once read after 20 cycles

Read after 20 cycles instead of 8, the first PTAT core gave 0.581 C at typical against 0.5 C (`signoff sim signoff/zampt.toml linearity --corner typical`, schematic, 2026-12-23), so the earlier 0.549 C was not an effect of reading early. The cause was the core's curvature, with M2 at 1.5/0.3 um partly out of weak inversion. The 36/1 um pair on its lifted source brought linearity to 0.353 to 0.440 C over the three corners in the clean-clone CI run at commit 3b0962e.

## The drawn core fails linearity at fast corners and the auto-zero margin

With zampt_core taken from its extraction (capacitance only) and the other blocks as schematics, zampt_channel fails linearity at fast_hot and at ff with 1.08 V, and the auto-zero loop fails phase_margin_autozero, where the schematic core meets both. No bench of the project runs these cases on the drawing yet, because zampt_core has no layout key in signoff/zampt.toml, so no figure of them is given here. At the start of phase 1 the sampling capacitors kick vhi − vlo on both views. The schematic core has recovered when p1e opens; the drawn one has not, by an amount that changes with temperature, so the sampled difference bends. The slow part is the drawn OTA's common-mode settling in phase 1: the summing nodes' common mode still swings through phase 1 and reaches vhi, vlo and vcm through Cs. The extracted loads on the switched network, each added alone to the schematic, left the residue nearly unchanged, so the cause lies in the drawing's loads on the first-stage outputs op and on and on outp and outn, many times the schematics' wire loads. The same loads move the output pole toward the crossover, which takes the auto-zero margin under its row. Not mended yet: the redraw must cut these loads, and the two rows judge the drawing once zampt_core has its layout key.

## The core-loop figure at slow_cold_high is not the loop's margin

In the crossings run of 2026-12-23 (`make crossings`, schematic, doc/crossings.md) the core_loop bench gave -43.9 degrees at slow_cold_high (ss, 1.32 V, -20 C). Its AC analysis ran at an operating point with the core's difference at 93.1 mV (dv_op_mv), while the startup bench at the same corner settles at 54.5 mV (dv_end), so the bench linearised a state that the core does not reach, and the figure is withdrawn from the pending list. Not mended yet: the core_loop bench needs its operating point at the settled state before its figure at that corner counts.
