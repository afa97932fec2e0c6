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

The channel is not built yet. The project holds its sign-off configuration with the locked rows, the channel netlist, the channel and linearity benches with the Tcl fit of the linearity run and its tests, the CI script and the design review. No leaf cell exists, so no row has a figure. The table lists the binding rows and their state in the last sign-off run (`signoff run signoff/zampt.toml`, SIGNOFF OPEN).

| Row | Limit | Figure | Source |
|---|---|---|---|
| supply_current | at most 10 µA at 1.2 V, 27 °C | none, cells not built | pending |
| output_typical | 380 to 500 mV at 27 °C | none, cells not built | pending |
| linearity | at most 0.5 °C | none, cells not built | pending |
| offset | at most 0.3 mV, 20 samples | none, cells not built | pending |
| gain_error | at most 1 % | none, cells not built | pending |
| phase_margin | at least 55° | none, cells not built | pending |
| noise | at most 20 µV rms, estimate | none, cells not built | pending |

Every open item, with its reason, is in signoff/pending, which CI prints.

## Getting started

On a fresh machine with the kit, ngspice, xschem and `signoff` installed, run the main job (the channel bench at the typical corner), then the tests:

```
make channel
make test
```

`make channel` fails until the leaf cells exist. `make test` runs every Tcl test suite under tests/ and closes with a line 'N passed, N failed'. `make signoff` runs `signoff run` on each configuration in signoff/, and `.ci/run` does all of it from a clean checkout, as CI does.

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The other tools are ngspice, xschem with the IHP SG13G2 kit under $PDK_ROOT, GNU make, and Tcl 8.6 with tcllib, which `.ci/run` installs.

## Run times

| Run | Budget | Measured |
|---|---|---|
| Settled 20-cycle channel transient, one core | 90 s | not measured, cells not built |
| Whole CI, 8 cores | 30 min | see the elapsed time that `.ci/run` prints; the channel rows do not run yet |

## Files

| Path | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells (none yet) |
| netlist/ | SPICE of zampt_channel (zampt_core not yet) |
| benches/ | ngspice decks of the benches |
| scripts/ | Tcl measurement scripts (linearity fit) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | Tcl test runner and suites, inputs in tests/cases/ |
| doc/ | design review and design notes |
