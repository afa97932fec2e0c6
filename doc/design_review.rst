Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and simulated nothing. The table keeps each fault they showed, the fix that was built into the plan, and the bench or row that covers it. A second reading of the plan added faults 13 and 14, and a review of the change that judges zampt_core whole added faults 15 to 18. Faults 19 to 29 come from a review of the first cut's netlists and runs and of the plan changed after it, 30 to 36 from a review of the second step's first landing, and 37 from runs of the drawn core's extraction. Where a fix or a cover is not built yet, or a row is still missed, its row stands in the pending list of the sign-off with its best figure. The figures in the fix column of findings 19 to 36 are schematic figures from the clean-clone CI run of 2026-12-23 at commit 3b0962e, unless the line names another run; the failing cases quote the reviews' own runs.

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
   * - 19
     - Every transient cost about 15 CPU-seconds a clock edge, so the settled channel took 14 min 33 s against 90 s and CI 52 to 60 minutes against 30. With 5 ns edges and a larger maximum step the run stopped at node vdd with 'timestep too small'.
     - Misses the CI time
     - RC ramp delays in the clock generator instead of two chains of nine delay cells, a 10 mohm supply, the hub clock written out edge by edge, reltol 2e-4 and a 1 us maximum step. The channel prints its count of time points.
     - channel ``timepoints``; the README's run table
   * - 20
     - The linearity bench read each temperature after 8 cycles, where the output at fast_hot is still 3.2 mV low and moves 1.75 mV over the cycle.
     - Misses linearity at fast_hot
     - The channel, linearity and restart benches read after 20 cycles, and every settled bench prints settle_c, its output's movement over the last cycle in degrees.
     - Rows channel_settling and linearity_settling; ``settle_c`` of the gain, offset and restart benches
   * - 21
     - At fast_hot the output common mode settles to 52.6 mV low at about 30 % a cycle, so the low output nears vss and the gain error is 4.47 %.
     - Misses gain_error, linearity, output_common_mode
     - The CMFB's refresh capacitors raised to 150 fF, one unit like the sense capacitors, and minimum switches onto cmfb, whose channel charge had set the settled error. The common mode is within 14 mV of vcm after the fifth cycle and 2.9 mV settled at every corner.
     - Rows gain_error, linearity, output_common_mode and common_mode_power_up at fast_hot; rows restart_*_common_mode
   * - 22
     - The core pair at 1.5/0.3 um gives 66 uV of flicker noise in 0.1 to 50 Hz, against 12 uV budgeted for the core.
     - Misses the noise row
     - A 36/1 um pair on a lifted common source, with 33 um2 mirror units. The core's part of the estimate is 10.9 uV. The whole estimate is still over its row, set by the phase-1 term (finding 23).
     - Row noise, with the pair's and the mirror's parts printed
   * - 23
     - The OTA's noise frozen on the capacitors when p1e opens gives 33 uV, set by Cc and not by the total summing-node capacitance.
     - Misses the noise row
     - The phase-1 term budgeted at 10 uV, from a narrower phase-1 bandwidth or a larger Cc. Not built yet: the term is 32.4 uV and the row is pending.
     - Row noise, with the phase-1 part printed
   * - 24
     - Only 100 to 250 Mohm triode devices set the OTA's first-stage common mode, so gmin stepping folds and the loop benches need nodesets on 29 nets inside zampt_core.
     - Blocks the extracted loop benches
     - A path for that node that converges from the ports, and nodesets on zampt_core's ports only. Not built yet: with nodesets on the ports alone the phase-1 operating point still failed at slow_cold in a signoff sim run of ota_loop on a working branch on 2026-12-23.
     - ota_loop and noise, row loop_operating_point
   * - 25
     - The sampling kick is 117 uV against 10 uV, the bandwidth 0.75 MHz at slow_cold against 0.8 MHz, and the loop bench's operating point 2.69 mV off at fast_hot against 2 mV.
     - Degrades accuracy and settling
     - Met, or three recorded attempts with the best figure pending. The kick is read by its own bench with a 0.1 fC charge tolerance.
     - Rows sampling_kick, ota_bandwidth and loop_operating_point
   * - 26
     - M1 runs at one eighth of M2's density, and a long pair with its source at vss cannot stay above its own current at VGS = 0 at fast_hot.
     - Blocks the channel at fast_hot
     - A 36/1 um pair with its common source about 0.25 V above vss, set through a loop on d1, and vlo set by a diode. vlo stays 263 mV or more above vss and the drains 7.6 UT or more above the source at every corner.
     - startup ``vds_min_ut`` and ``vlo_min_mv`` at every corner; rows linearity and output_ptat
   * - 27
     - Thirty times the pair's area alone fills the core's 12 uV line, and the 0.49 pF decoupling and 4 um2 mirror units bring the core to 16.9 uV.
     - Misses the noise row
     - The pair's flicker at 7.8 uV (36 um2 a device, in a noise run of the design-notes entry on the sampling kick), 33 um2 mirror units, and 6 pF across the core with 2 pF on vbp.
     - Row noise, with the pair's and the mirror's parts printed
   * - 28
     - A larger Cc with a wider pair lowers the feedback factor and cannot bring the phase-1 term under about 13 uV, while the OTA draws twice its line.
     - Misses noise and phase-2 settling
     - Compensation added in phase 1 alone, or gm1 from a shorter, wider pair that keeps its gate area, with the feedback factor carried through.
     - Row noise (phase-1 part), rows phase_margin, phase_margin_autozero and gain_error, ota_loop ``ugb_mhz``
   * - 29
     - The four restart cases ran in one deck on one core, 28 to 39 CPU-minutes, the critical path of CI.
     - Misses the CI time
     - One deck a case beside its own normal start, run in parallel on the fast bench setting.
     - The README's run table and the CI time
   * - 30
     - The drawn core's configuration refuses LVS on the leaves' cparasitic wire loads, and its gain row fails because the deck instantiates undrawn listed cells.
     - Blocks the extracted core
     - The drawn core's configuration lists only its own leaves, and its gain deck takes the undrawn neighbours as netlists of its fixture. The leaves' wire loads go when the core is redrawn, which is not done yet.
     - lvs, pex and spec checks and the layout fault of the drawn core's configuration
   * - 31
     - The summing nodes' tracks run on to their spines through five channels, about 180 fF each to vss, which lowers the feedback factor by about 13 %.
     - Misses noise, slows phase-2 settling
     - The summing nodes' tracks end at their last pin and join on a short spine beside the unit array. Not built yet.
     - noise ``beta`` and phase-1 part, ota_loop ``ugb_mhz`` on the extracted core
   * - 32
     - The loop fixture sets nodesets on 29 nets inside zampt_core by schematic path, which a flat extraction does not keep.
     - Blocks the margin rows on the extracted core
     - Finding 24's DC path, and nodesets on zampt_core's ports alone. Not built yet.
     - ota_loop and noise on the extracted core, row loop_operating_point
   * - 33
     - With the clock held low for 1 ms the held nodes leak only a few mV at typical, so the late case meets its first phase 1 as a normal start does and two rows cannot fail.
     - Two rows cannot fail
     - The late case prints its start state, its distance from the nearer rail, at every corner, and row restart_late_start judges it at fast_hot. With the repaired OTA the held nodes settle inside the range after 1, 3 and 8 ms holds (runs named in the design notes), because the OTA stays powered in phase 2, so the row stays unmet and starts at the rails are judged by the high and low cases.
     - restart_late ``start_off_mv``, row restart_late_start
   * - 34
     - The fast bench setting was not shown to keep the small figures, whose limits sit near 2e-4 of the node voltages.
     - Degrades accuracy
     - Every figure of the channel, gain, offset and restart benches was run with both settings at typical. Only the kick moved by more than a tenth of its limit, and it keeps a 0.1 fC charge tolerance on its own bench.
     - The comparison table in the design notes
   * - 35
     - From a start at vdd at slow_cold the channel latches with both outputs near 96 mV and the output drivers off.
     - Blocks the channel
     - The repaired CMFB (finding 21) and the new core's bias. From vdd at slow_cold the case now settles within 0.0006 mV of its normal start. The restart rows run at all three corners in CI and read after 20 cycles.
     - Rows restart_late_*, restart_high_* and restart_low_* at typical, slow_cold and fast_hot
   * - 36
     - At ff, 1.08 V and 85 C the loop bench solves phase 2 36 mV off the settled transient and judges a wrong state.
     - Wrong circuit judged
     - Finding 24's DC path and the common-mode repairs of finding 21.
     - ota_loop ``op_error_mv`` at every corner, and the crossings in doc/crossings.md
   * - 37
     - The drawn core's loads on op, on, outp and outn slow phase-1 settling and lower the output pole.
     - Misses linearity and phase_margin_autozero
     - Not built: the redraw cuts these loads.
     - Rows linearity and phase_margin_autozero once zampt_core has its layout key
