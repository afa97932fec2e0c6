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

The whole channel is built as first-cut schematics on sg13_lv devices: the PTAT core with its start-up, the bias generator, the folded-cascode Miller OTA with its restart path, the switched-capacitor network with its CMFB, and the non-overlap generator from sg13g2_stdcell cells. The table gives each binding row and its figure in the CI run named beside it. Every figure comes from the schematic netlists with estimated wire loads; nothing is drawn or extracted yet, and the model and the logic do not exist yet.

The run is `signoff run signoff/zampt.toml` in the clean-clone CI run of 2026-12-23 (SIGNOFF OPEN: every failure is on the pending list). Each figure is the worst over the corners that the row covers, with the typical figure beside it where they differ.

| Row | Limit | Figure, schematic | State |
|---|---|---|---|
| supply_current | at most 10 µA at 1.2 V, 27 °C | 3.76 µA | met |
| output_typical | 380 to 500 mV at 27 °C | 445.6 mV | met |
| output_ptat | 1250 to 1750 µV/K | 1410 to 1484 µV/K | met |
| output_common_mode | at most 30 mV | 51.5 mV at fast_hot (4.5 mV typical) | pending |
| linearity | at most 0.5 °C | 5.89 °C at fast_hot (0.549 °C typical, 0.410 °C slow_cold) | pending |
| offset | at most 0.3 mV, 20 samples | 0.083 mV | met |
| gain_error | at most 1 % | 4.47 % at fast_hot (0.0001 % typical) | pending |
| phase_margin | at least 55° | 83.4° at fast_hot (87.8° typical) | met |
| phase_margin_autozero | at least 45° | 73.3° at fast_hot (84.6° typical) | met |
| noise | at most 20 µV rms, estimate | 74.4 µV | pending |
| core_loop_margin | at least 45° | 61.7° | met |
| startup_fast_ramp | at most 100 µs | 46.3 µs | met |
| startup_slow_ramp | at most 1100 µs | 984 µs | met |
| core_drain_headroom (project) | at least 7 UT | 16.1 UT | met |
| startup_residual (project) | at most 0.1 nA | 0.018 nA | met |
| sampling_kick (project) | at most 10 µV | 117 µV | pending |
| phase_gap (project) | at least 2 ns | 2.70 ns | met |
| sample_lead (project) | at least 2 ns | 2.73 ns | met |
| ota_bandwidth (project) | 0.8 to 1.2 MHz | 0.750 MHz at slow_cold (1.08 MHz typical) | pending |
| loop_operating_point (project) | at most 2 mV | 2.69 mV at fast_hot (1.50 mV typical) | pending |
| restart_output (project) | at most 0.14 mV, typical | 0.009 mV | met |
| restart_common_mode (project) | at most 30 mV, typical | 47.5 mV | pending |

At fast_hot the output common mode starts far below vcm and settles slowly, which compresses the larger outputs. This one cause sets the gain error, the linearity at fast_hot and the common-mode rows (see doc/design-notes.md).

The model, trim and logic rows have no bench yet.

Since that run the clock generator takes its 2 ns gaps from four RC ramp delays (a tied sg13g2_nor4_1 charging a 12 um cap_cmim, squared by a tied sg13g2_nand4_1) instead of two chains of nine delay cells. In signoff sim runs of the channel bench on the schematic on 2026-12-23, on a working branch whose bench also had the faster step settings of the design notes, it gave gap_ns of 4.15, 7.51 and 2.74 ns and smp_lead_ns of 4.20, 7.57 and 2.83 ns at typical, slow_cold and fast_hot, with vout_mv within 0.001 mV of the earlier generator at typical. The restart bench is now three decks, each a case beside its own normal start (restart_late, restart_high, restart_low), and every settled bench prints settle_c, the output's movement over its last cycle in degrees. The noise estimate prints the core pair's, the mirror's and the phase-1 parts. None of these changes has been through a whole CI run yet.

## Drawn core

layout/zampt_core.py draws zampt_core from its netlists (`make layout`): the input pair as D A B B A D, the sampling and feedback units of both sides in one common-centroid array of two rows inside a ring of dummy units, and the other devices in rows. Each net has a Metal3 track in the channel above each row it uses, between vss shield tracks, and nets that span rows join on Metal4 spines at the right, between vss shield spines. signoff/zampt_core.toml checks it: DRC is clean and extraction runs, and LVS matched once the leaf schematics were netlisted without their cparasitic wire loads, which it refuses while they are there. The gain bench on the extracted core gave 0.22 % at typical in a signoff sim run of signoff/zampt_core.toml on 2026-12-23. zampt_core has no layout key in signoff/zampt.toml yet, so the rows above are on the schematic.

![zampt_core layout](doc/zampt_core_layout.png)

Every unmet row and every part not built yet is in signoff/pending, with its reason, and CI prints that list.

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
| Settled 20-cycle channel transient, one core | 90 s | 14 min 33 s at the typical corner in a signoff sim run of the channel bench on 2026-12-23, with two to four other runs on the machine |
| Whole CI, 8 cores | 30 min | 52 min 24 s in the clean-clone CI run of 2026-12-23, in which the restart run alone took about 28 CPU-minutes |

Both budgets are missed. The tolerances that keep gear past the clock edges (see doc/design-notes.md) cost most of the time. The linearity run (seven 8-cycle transients at each corner) and the restart run (four channels over 1.3 ms) set the length of CI.

## Files

| Path | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, with the reason for each size beside its device |
| layout/ | KLayout script that draws zampt_core (`make layout`, GDS in build/layout), and the script that draws its picture |
| crossings/ | configuration of the crossing corners that `make crossings` runs outside CI |
| netlist/ | SPICE of zampt_core and zampt_channel |
| benches/ | ngspice decks of the benches and their shared fixtures |
| scripts/ | Tcl measurement scripts (linearity fit, noise estimate) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | Tcl test runner and suites, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes, crossing results and the layout picture |
