Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and simulated nothing. The table keeps each fault they showed, the fix that was built into the plan, and the bench or row that covers it. A second reading of the plan added faults 13 and 14, and a review of the change that judges zampt_core whole added faults 15 to 18. Where a cover is not built yet, its row stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain diodes of long NMOS in weak inversion sit at 1 to 2 UT, and the drain factor takes up to 18 mV from the core voltage, about 11 C off the best-fit line.
     - Blocks the channel
     - Drains of M1 and M2 at 7 UT or more at every corner, by gates driven from the loop or a length with a higher threshold.
     - startup ``vds_min_ut`` (row core_drain_headroom); rows linearity and output_ptat
   * - 2
     - With Cf shorted in phase 1, only Cs stores the offset, leaving Vos/6 referred to the core voltage, so all 20 samples pass with probability 0.39.
     - Misses the offset row
     - The output plate of each Cf sits at vcm in phase 1 and moves to its output in phase 2.
     - Row offset, 20 samples
   * - 3
     - In phase 1 a 200 kOhm auto-zero switch with 1.15 pF puts a pole inside the crossover, leaving about 7 degrees of margin.
     - Blocks the channel
     - Auto-zero switches under 40 kOhm at slow_cold, and a phase-1 case in ota_loop.
     - ota_loop ``pm_az_deg`` (row phase_margin_autozero)
   * - 4
     - At 0.5 MHz and a feedback factor of 0.13, settling to 1e-4 takes 22.6 us of a 25 us phase.
     - Degrades margin
     - Unity-gain bandwidth 0.8 to 1.2 MHz with the phase-2 load at every corner.
     - ota_loop ``ugb_mhz`` (row ota_bandwidth); row gain_error
   * - 5
     - Pinning the capacitor-only nodes of the phase-2 loop bench to transient values leaves both loops open at DC, and the outputs drift into triode.
     - Wrong circuit judged
     - Paths from each summing node to its opposite output and from each output to cmfb, each in series with its settled voltage, closed at dc and above 1 TOhm from 1 Hz up, and an operating-point check against the settled transient. They are built as 1e12 H inductors, because switch leakage into a 1 TOhm resistor moved the nodes by volts at dc.
     - ota_loop ``op_error_mv`` (row loop_operating_point); rows phase_margin and phase_margin_autozero
   * - 6
     - The current noise of a 1 TOhm bench resistor on Cf gives 102 uV in 0.1 to 50 Hz.
     - Misses the noise row
     - The dc paths of the noise bench are noiseless inductors, every other bench resistor on such a path has noisy=0, and the noise report lists each contribution.
     - noise contribution table; row noise
   * - 7
     - The phase-1 kick on vlo is gone when p1e opens, so an average-current term in the model adds 0.92 C, and parameters from one temperature miss an m(T) drift.
     - Misses model agreement
     - The kick recovers to 10 uV before p1e opens and the model takes the core voltage alone. Block benches run at each comparison temperature.
     - channel ``kick_uv`` (row sampling_kick); row model_agreement (not built yet)
   * - 8
     - The CI time left out the planted faults, which rerun their rows at every corner.
     - Degrades margin
     - Faults aim at short benches, and the time budget counts faults and stretch rows.
     - Elapsed time printed by CI; fault list (not built yet)
   * - 9
     - The kT/C term used Cs alone instead of the whole summing-node capacitance, 18.5 uV in all at Cu = 100 fF.
     - Degrades the noise margin
     - Cu = 150 fF and the noise estimate uses the whole summing-node capacitance. The 8 uV stretch row is out of reach of capacitors of this size.
     - Row noise; row noise_stretch, printed
   * - 10
     - A 10 um switch carries about 14 fC, and 2.3% mismatch between the pair gives 0.27 mV sigma on Cs.
     - Misses the offset row
     - Auto-zero and CMFB switches at most 2 um long, with the overdrive from the choice of vcm and pair polarity.
     - Row offset, 20 samples
   * - 11
     - An injector held at VGS = 0 leaks about 4 nA at fast_hot into a 119 nA branch, 2.1 C off the best-fit line.
     - Misses linearity at fast_hot
     - Residual start-up current under 0.1 nA at fast_hot, by driving the injector's gate past its source or a series device that is off.
     - startup ``residual_na`` (row startup_residual); row linearity
   * - 12
     - The ADC sampled as phase 1 began, so the Cs bottom plates stepped and coupled about 8 mV onto the outputs.
     - Degrades use in the hub
     - smp falls with p2e, at least 2 ns before p2, and the channel bench reads the outputs through a kit switch on that edge.
     - channel ``smp_lead_ns`` (row sample_lead)
   * - 13
     - With a PMOS pair, a late clock and both outputs left at vdd by leakage, the first phase 1 cuts the pair off and the output drivers off, and nothing pulls the outputs down, so the differential output stays near zero every cycle.
     - Blocks the channel
     - A restart path returns the outputs and summing nodes toward vcm from either rail. Rows for a late clock and for both outputs started at each rail.
     - restart bench, rows restart_output (0.14 mV against a normal start) and restart_common_mode (30 mV)
   * - 14
     - A drawn core that joins outp to fbp and outn to fbn has one net where ota_loop must open the loop, and leaves extracted apart the wiring between the leaves in no netlist (0.5 fF of clock coupling gives 0.39 mV of offset).
     - Wrong circuit judged
     - zampt_core brings outp, fbp, outn and fbn out as separate ports. The channel joins them, and the drawn core is extracted whole.
     - Port list of zampt_core; rows offset, gain_error, phase_margin and phase_margin_autozero on zampt_core; extracted rows (layout not built yet)
   * - 15
     - With the summing nodes and cmfb inside zampt_core, the 1 TOhm dc paths of the loop bench have nowhere to attach, so the phase-2 operating point is set by gmin and the outputs rail.
     - Wrong circuit judged
     - sump, sumn and cmfb are ports of zampt_core, left on nets of their own in zampt_channel.
     - ota_loop ``op_error_mv`` (row loop_operating_point)
   * - 16
     - The loop bench built the loop from zampt_ota and zampt_sc, while the margin rows name zampt_core, which signoff refuses.
     - Misses both margin rows
     - Both states of ota_loop instantiate zampt_core, opened between outp and fbp and between outn and fbn.
     - Rows phase_margin and phase_margin_autozero
   * - 17
     - A restart device still conducting at the read shifts the output by 10 mV, which an output-per-kelvin window accepts, and a supply ramp from 0 V loses a start at vdd through the output junctions.
     - Degrades accuracy
     - The restart deck sets the rails only once the supply is up, through kit forcing devices on the outputs during the first phase 1, and compares each case with a normal start in the same deck.
     - restart bench, rows restart_output and restart_common_mode
   * - 18
     - The only locked file is of kind models, which runs no DRC, LVS or extraction, so a drawn core with a DRC error or an unmatched extraction would pass.
     - Passes a broken layout
     - With the drawing, a locked zampt_core limits file of kind analog and its own configuration, and the core's layout key in the channel configuration.
     - drc, lvs and pex checks of that configuration (not built yet, pending row drawn_core)
