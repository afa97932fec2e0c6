# Zampt

Zampt is a temperature front end IP for sensor-hub chips on IHP SG13G2. Two identical weak-inversion NMOS transistors carry currents in the ratio 1:8, so their gate-source voltages differ by m·VT·ln 8, about 70 mV at 27 °C and proportional to absolute temperature. An auto-zeroed switched-capacitor stage samples this floating difference on MIM capacitors and passes it to the hub's ADC with a gain of six. The channel runs from one supply of 1.08 to 1.32 V at -20 to 85 °C on sg13_lv devices and is designed to draw a few microamps.

```
             vhi, vlo (floating, 70 mV)      +------------- zampt_core -------------+
 +------------+ ---------------------------> | zampt_sc: Cs = 6 Cu, Cf = Cu,        | --> outp
 | zampt_ptat |                              |  auto-zero, transfer, SC CMFB  <---> | --> outn
 | core and   | vbp        +------------+    |  zampt_ota: two-stage Miller, FD     |
 | start-up   | ---------> | zampt_bias | -> +--------------------------------------+
 +------------+            | iota, vcm  |                              ^ p1 p1e p2
                           +------------+     clk --> zampt_clkgen ----+--> smp
```

## Status and results

The whole channel is built as schematics on sg13_lv devices: the PTAT core with its 36/1 um pair on a lifted common source and its start-up, the bias generator, the folded-cascode Miller OTA with its restart path, the switched-capacitor network with its CMFB, and the non-overlap generator from sg13g2_stdcell cells. The table gives each row, its schematic figure and its margin to the limit. The schematic figures come from the clean-clone CI run of 2026-12-23 at commit 19b9091 (`signoff run signoff/zampt.toml` inside `.ci/run`), except offset and the two restart_high rows, which stalled there in one run each (see doc/design-notes.md, Two more stalls at the core's drain d1) and are given from the whole run of the same day before the Miller capacitors were trimmed. Each figure is the worst over the corners that the row covers. The extracted column gives the drawn core's own row from the same CI run, and marks the two rows that the drawing as it stands fails (see Drawn core); no bench of the project runs those two or the other rows on the drawing yet, and the model and the logic do not exist yet.

| Row | Limit | Schematic | Margin | Extracted |
|---|---|---|---|---|
| supply_current | at most 10 µA at 1.2 V, 27 °C | 3.81 µA | 6.19 µA | not run |
| output_typical | 380 to 500 mV at 27 °C | 390.2 mV | 10.2 mV | not run |
| output_ptat | 1250 to 1750 µV/K | 1287.8 µV/K at slow_cold | 37.8 µV/K | not run |
| output_common_mode | at most 30 mV | 2.93 mV at fast_hot | 27.1 mV | not run |
| linearity | at most 0.5 °C | 0.440 °C at slow_cold | 0.060 °C | fails at fast_hot |
| offset | at most 0.3 mV, 20 samples | 0.078 mV | 0.222 mV | not run |
| gain_error | at most 1 % | 0.364 % at fast_hot | 0.636 % | 0.487 % at fast_hot, before LVS (see Drawn core) |
| phase_margin | at least 55° | 84.9° at fast_hot | 29.9° | not run |
| phase_margin_autozero | at least 45° | 66.6° at fast_hot | 21.6° | fails |
| noise | at most 20 µV rms, estimate | 35.6 µV | missed by 15.6 µV | not run |
| core_loop_margin | at least 45° | 66.9° at slow_cold | 21.9° | not run |
| startup_fast_ramp | at most 100 µs | 59.6 µs at slow_cold | 40.4 µs | not run |
| startup_slow_ramp | at most 1100 µs | 984 µs at slow_cold | 116 µs | not run |
| core_drain_headroom (project) | at least 7 UT | 7.63 UT at fast_hot | 0.63 UT | not run |
| core_gate_headroom (project) | at least 50 mV | 262.6 mV at fast_hot | 212.6 mV | not run |
| startup_residual (project) | at most 0.1 nA | 0.019 nA at fast_hot | 0.081 nA | not run |
| channel_settling (project) | at most 0.05 °C | 0.0009 °C | 0.049 °C | not run |
| linearity_settling (project) | at most 0.05 °C | 0.0018 °C at fast_hot | 0.048 °C | not run |
| common_mode_power_up (project) | at most 30 mV | 14.0 mV at fast_hot | 16.0 mV | not run |
| sampling_kick (project) | at most 10 µV | 40.5 µV at slow_cold | missed by 30.5 µV | not run |
| phase_gap (project) | at least 2 ns | 2.73 ns at fast_hot | 0.73 ns | not run |
| sample_lead (project) | at least 2 ns | 2.83 ns at fast_hot | 0.83 ns | not run |
| ota_bandwidth (project) | 0.8 to 1.2 MHz | 0.807 MHz at slow_cold (1.163 MHz the highest) | 0.007 MHz | not run |
| loop_operating_point (project) | at most 2 mV | 1.44 mV at slow_cold | 0.56 mV | not run |
| restart_late_start (project) | at most 100 mV, fast_hot | 450 mV | missed by 350 mV | not run |
| restart_late_output (project) | at most 0.14 mV | 0.0009 mV | 0.139 mV | not run |
| restart_late_common_mode (project) | at most 30 mV | 2.82 mV | 27.2 mV | not run |
| restart_high_output (project) | at most 0.14 mV | 0.0001 mV | 0.140 mV | not run |
| restart_high_common_mode (project) | at most 30 mV | 2.58 mV | 27.4 mV | not run |
| restart_low_output (project) | at most 0.14 mV | 0.0001 mV | 0.140 mV | not run |
| restart_low_common_mode (project) | at most 30 mV | 2.82 mV | 27.2 mV | not run |

The noise estimate is set by the OTA's noise frozen on the capacitors when p1e opens (32.4 µV of 35.6 µV); the PTAT core gives 10.9 µV (noise deck on the schematic, same CI run). The kick at slow_cold is left because the core has not recovered from the start of phase 1 when p1e opens. With the clock held off, the OTA keeps the held nodes inside the range, so the late start never reaches a rail (see doc/design-notes.md). The model, trim and logic rows have no bench yet. Every unmet row and every part not built yet is in signoff/pending, with its reason, and CI prints that list.

## Drawn core

layout/zampt_core.py draws zampt_core from its netlists (`make layout`): the input pair as D A B B A D, the sampling and feedback units of both sides in one common-centroid array of two rows inside a ring of dummy units, and the other devices in rows. Each net has a Metal3 track in the channel above each row it uses, between vss shield tracks, and nets that span rows join on Metal4 spines at the right, between vss shield spines. signoff/zampt_core.toml judges the drawn core alone: it lists the core's own leaves, and its gain deck (benches/core_gain.sp) takes the PTAT core, the bias generator and the clock generator as netlists of its fixture. In `signoff run signoff/zampt_core.toml` in the same CI run DRC was clean and extraction ran, and the gain row on the extracted core gave 0.208, 0.194 and 0.487 % at typical, slow_cold and fast_hot. LVS refused the schematic, because the leaves still carry their cparasitic wire loads, so that extraction is not yet shown to match. With the drawing as it stands, linearity fails at fast_hot and at ff with 1.08 V, because the core has not recovered from the phase-1 kick when p1e opens, and phase_margin_autozero fails, because the drawing's loads on the OTA's first-stage outputs and on outp and outn move the output pole toward the crossover. The summing nodes' tracks still run on to their spines, and zampt_core has no layout key in signoff/zampt.toml, so the other rows above are on the schematic.

![zampt_core layout](doc/zampt_core_layout.png)

## Ports of zampt_channel

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| clk | input | 20 kHz hub clock, high in phase 1 |
| outp, outn | output | 6·(vhi − vlo), valid at the end of phase 2 and held until at least 2 ns after smp falls |
| smp | output | high during phase 2, falls with p2e, before p2; the hub ADC samples on that edge |
| vcm | output | common-mode reference, about 0.45 V, high impedance |

## Getting started

On a fresh machine with the kit, ngspice, xschem and `signoff` installed, run the main job (the channel bench at the typical corner), then the tests:

```
make channel
make test
```

Both targets install Tcl and tcllib where they are missing and netlist the schematics with xschem. `make channel` prints every figure of the channel bench at the typical corner. `make test` runs every Tcl test suite under tests/ and closes with a line 'N passed, N failed'. `make signoff` runs `signoff run` on each configuration in signoff/, and `.ci/run` does all of it from a clean checkout, as CI does.

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The other tools are ngspice, xschem with the IHP SG13G2 kit under $PDK_ROOT, GNU make, and Tcl 8.6 with tcllib, which `.ci/run` installs.

## Run times

| Run | Budget | Measured |
|---|---|---|
| Settled 20-cycle channel transient, one core | 90 s | 118.1 s of ngspice analysis time and 9536 time points at typical (125.2 s slow_cold, 122.4 s fast_hot) in the clean-clone CI run at commit adaeb14, with every core busy, which misses the budget; device evaluation takes 109.5 s of it, and 3089 of 12625 steps are rejected. 90.6 s in the CI run named above |
| Kick bench, six cycles | | 78.2 s at typical (72.8 s slow_cold, 69.0 s fast_hot) in the run at adaeb14 |
| Whole CI, 8 cores | 30 min | 22 min 41 s in the run at adaeb14, 15 min 33 s in the CI run named above |

The benches run with the hub clock written out edge by edge, vdd driven straight from the supply source and a 1 µs maximum step. Each setting was compared with the earlier tight one on every figure of the channel, gain, offset and restart benches; the table is in doc/design-notes.md (The faster bench setting against the tight one). The kick keeps a 0.1 fC charge tolerance on its own bench, the offset deck a 0.1 fC charge tolerance and a 250 ns step, and the channel and linearity benches reltol 1e-4, each for a reason given there.

## Files

| Path | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, with the reason for each size beside its device |
| layout/ | KLayout script that draws zampt_core (`make layout`, GDS in build/layout), and the script that draws its picture |
| crossings/ | configuration of the crossing corners that `make crossings` runs outside CI |
| netlist/ | SPICE of zampt_core and zampt_channel |
| benches/ | ngspice decks of the benches and their shared fixtures |
| scripts/ | Tcl measurement scripts (linearity fit, noise estimate), the clock wave writer and the crossings runner |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | Tcl test runner and suites, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes, crossing results and the layout picture |
