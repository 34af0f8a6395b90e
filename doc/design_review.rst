Design review
=============

The architecture was reviewed before design against the specification alone. Each finding below came
with a failing case, was fixed in the architecture, and is covered by the bench or run named in the last
column. A second reading of the architecture and the specification added findings 9 and 10, and the
first transistor runs added finding 11. A review of the detector's headroom and of the drawn core,
made on the plan, the circuits and their first results, added findings 12 to 16. A review of the
power-down and gain-hold modes and of the finer trim step, made on the plan and the circuits, added
findings 17 to 19. A review of the simulation budget (a looser solver tolerance, a drive sense quiet
outside the seek window, preset hold states with short captures and a mismatch model from DC
benches), made on the plan, the benches and their post-processing, added findings 20 to 23. No limit
of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The detector charges H directly while H carries the Miller-multiplied hold capacitance (about
       2.4 nF). The diode and hold pole then falls to tens of hertz, and with an integrating op-amp in
       series the phase margin is 2 to 23 degrees.
     - fatal
     - The detector op-amp closes its loop at node D, between the MOS diode and R_att (3 Mohm
       res_high_po). D charges H through R_att, so the op-amp always sees a resistive load.
     - stab bench, detector loop at 200 pA, 10 nA and 110 nA of conduction, every corner
   * - 2
     - H follows VC through 40 pF, so the inverting stage sees unity feedback through the hold buffer.
       Two equal op-amps in that loop have 0 to 26 degrees of margin.
     - fatal
     - The inverting stage is compensated for unity gain with a larger Miller capacitor, so its
       unity-gain frequency is at most a fifth of the hold buffer's.
     - stab bench, hold loop broken at VC with CH in place, every corner
   * - 3
     - Release with every tolerance stacked spans 17 to 127 ms against the 20 to 100 ms window.
     - serious
     - The release sink is a cascoded 1:60 and 1:100 mirror whose drain tracks its reference, each
       ratio drawn as unit devices in series against unit devices in parallel, so its spread from
       mismatch is 2 % (sigma over mean). The slope g is centred at 3.7 /V within 30 %, and the H
       leakage is held under 30 pA at 70 C.
     - irel bench with 8 seeds at every corner (row release_sink_spread); release row, judged on the
       model at 0 and 70 C at every corner; main bench release at the four corner and temperature
       ends, recorded in the design notes, and make release-check on transistors
   * - 4
     - At 100 mV input at the slow corner the loop gain is 4.2 to 6 with A = 30, and the compression
       reaches 1.2 dB.
     - serious
     - A = 60. The slope is at least 2 /V at G = 5 and at least 2.9 /V on average over G = 1.25 to 5.
     - loop and comp benches, every corner; vga bench prints the slopes
   * - 5
     - With small input devices the offsets at VOUT spread by 28 to 49 mV over 8 seeds, beyond a trim
       span of -48/+42 mV.
     - serious
     - One LSB is 1.8 % of 500 mV and the span is -72/+63 mV. Input pairs of the converters and the
       VGA are at least 250 um2, and the PMOS pairs are pfet_01v8_lvt.
     - trimrange bench with 8 mismatch seeds at every corner
   * - 6
     - The detector op-amp recovers from its low rail at each peak and H sits below the peak by the
       charge the sink removes. Together they move the amplitude by 0.5 to 6 % with corner and
       temperature, against the 2 % model agreement.
     - serious
     - A 1 kHz transient of the detector measures the peak-to-H error at each corner, and the model
       carries it.
     - agree bench at every corner (row model_agreement)
   * - 7
     - With TRIM[3:0] driven from bench sources, a wrong reset value or a lost load edge would pass.
     - serious
     - The trim register's gate netlist on sky130_fd_sc_hd cells runs as transistors in every
       whole-circuit bench. RST_N is asserted during the supply ramp and codes are loaded on
       TRIM_LD.
     - startup, main, trimcheck, trimrange and trimstep benches
   * - 8
     - Benches that start from power-up need about 180 CPU-minutes, which overruns a 30 minute CI.
     - serious
     - Benches other than main, startup and step start from a preset hold state, step through their
       codes in one run and take the settled peak from 3 cycles.
     - CI run time, recorded in the README
   * - 9
     - The offsets of the converter and the VGA reach VOUT scaled by the gain, so the amplitude
       changes between G = 1.25 and G = 5 by about 25 mV (one sigma) with 1 mV op-amp offsets. A
       2 sigma part then misses the 1 dB compression limit, while the comp bench runs without
       mismatch.
     - serious
     - The comp bench also runs with 8 mismatch seeds as the project's row compression_mismatch.
       The input pairs are sized for the offset budget.
     - comp bench with 8 seeds at every corner (row compression_mismatch)
   * - 10
     - The ports named no load for VCM and VOUT, so the stability row could pass with a lighter load
       than the chip's. A decoupled VCM (10 nF) puts the buffer's output pole below its unity-gain
       frequency.
     - serious
     - The port table limits VCM to 20 pF and 1 uA, not decoupled, and VOUT to 5 pF with no DC load.
     - stab bench with VCM at 0 and 20 pF and VOUT at 0 and 5 pF, every corner
   * - 11
     - On an attack D must reach about 1.45 V (VOUT's overshoot plus 0.33 V across R_att at 110 nA),
       and the op-amp output a diode drop above that. At 1.71 V and 0 C the 0.42 V drop of a
       pfet_01v8_lvt diode puts the output on its rail from about 50 nA, so the detector loop cannot
       conduct 110 nA closed. A diode with a 0.2 V drop leaks about as much as the 200 pA sink when it
       is reversed, and a short one leaks 1.4 nA at ff and 70 C.
     - serious
     - The diode stays 2 by 2 um so that its reverse current stays near 14 pA at ff and 70 C. On an
       attack the op-amp saturates at its upper rail and charges H as an open-loop follower, which has
       no margin to lose. The stab bench sweeps the conduction from 200 pA to 110 nA at codes 1000
       and 1111, judges every case with a crossover, and accepts a case without one only where the
       op-amp output is shown within 50 mV of VDD. The largest closed current at code 1111 is the
       project's row detector_closed_na, at least 10 nA.
     - stab bench at every corner (rows stability and detector_closed_na)
   * - 12
     - A sweep that stops where the detector op-amp output is 0.1 V below VDD ends near 12 nA at slow,
       yet the output stage keeps gain to about 20 mV from VDD (near 28 nA). Most of the attack
       conduction would then be closed-loop and unjudged, and a later loss of headroom would shrink
       the sweep and pass.
     - serious
     - The sweep runs at 200 pA, 1, 3, 10, 30, 60 and 110 nA at every corner. A case without a
       crossover passes only with the op-amp output printed at its rail, and any other fails the
       bench.
     - stab bench at every corner
   * - 13
     - At slow with code 1111 (VTGT 1.183 V) H sits near 1.18 V and the crest current is about 4 nA,
       so the op-amp output is 70 to 110 mV from VDD in normal regulation, while a bench held at code
       1000 reports a wider range.
     - serious
     - The detector cases also run at code 1111. The operating point is solved with the reset
       released and the flops' storage nodes pulled to 1111, and the bench prints the four trim
       outputs of every case and fails on another code. Row detector_closed_na at every corner.
     - stab bench at codes 1000 and 1111; trimrange at slow with 8 seeds includes code 1111
   * - 14
     - The converters' op-amp carries six ideal wire-load capacitors. Kept inside a drawn block they
       fail LVS, and stripped from the shared cell they leave the schematic VCM buffer without wire
       loads.
     - minor
     - The op-amp's devices sit in nosval_opamp_p_core, which brings out the nets that carry wire
       estimates. The drawn converters use the core, and nosval_opamp_p wraps it with the estimates
       for the VCM buffer.
     - LVS of nosval_s2d and nosval_d2s; stab bench (VCM buffer) at every corner
   * - 15
     - In the S2D the first op-amp's output carries two resistor terminals, so "the feedback resistor
       on the output net" is not unique. The D2S row named 5 pF only. Once the converters are listed
       cells, the whole-circuit stab bench silently covers 4 of 7 op-amps.
     - minor
     - The converter benches follow the resistor string from the op-amp output to the far-end net
       (sum1, sum2, neg) and fail unless exactly one resistor leads there. The D2S bench runs VOUT at
       0 and 5 pF. The stab bench prints the op-amps that it covers and fails on any other set.
     - s2dstab and d2sstab (rows s2d_stability and d2s_stability); stab bench
   * - 16
     - A ratio of gain magnitudes passes a VGA gain that crosses zero inside the sweep, which is the
       sign flip that would latch the loop at full gain.
     - minor
     - The vga_span figure is the ratio of signed gains and is 0 if any gain of the sweep is at or
       below zero. The absolute gains stay judged on the whole path.
     - vgaspan (row vga_span); vga bench (rows gain_low, gain_high, gain_rail)
   * - 17
     - HOLD for 100 ms at fast and 70 C with the detector's drive held at VSS. The diode-connected
       PMOS then has Vgs = 0 with 1.1 V across it, and its subthreshold current (near 10 pA) is drawn
       from H through R_att, so the output peak rises 5 to 7 % against a 2 % row.
     - serious
     - In the hold state the detector op-amp's bias is cut, its output-stage gate is pulled to VDD,
       and drive is tied to hbuf through a transmission gate, so the diode sees only the hold
       buffer's offset. The release sink's cascode gate goes to VSS. The net current into H is held
       to 2.5 pA at every corner.
     - holdleak bench (row hold_leak) and holddrift bench (row hold_drift), every corner; fault
       hold_sink_running
   * - 18
     - HOLD raised after the artefact has started: 40 us after VOUT passes its old crest on a 250 to
       400 mV step, the gain is already 5 % low, and at the first artefact peak 37 % low. A bench
       that raises HOLD before the artefact passes a macro that only works with a leading HOLD.
     - serious
     - The port table states the timing: HOLD rises before the artefact reaches VIN or within 20 us
       of VOUT first passing its regulated crest. Lead-off and motion detection are too slow to raise
       it and are not claimed.
     - holdreturn bench (row hold_return), HOLD 20 us after VOUT passes its crest, every corner; the
       bench fails when the edge is more than 3 us away from that time
   * - 19
     - Power-down for 50 ms, then wake. A wake that loses the held gain to the high-gain state is an
       ordinary start-up and passes a 20 ms wake row; a detector that wakes first at its current
       limit costs 25 % of gain in 35 to 135 us; and entering power-down moves VCM, VTGT and VOUT
       while the detector and the hold loop still run.
     - serious
     - PD forces the hold state from the pin through the mode block, ahead of the bias and divider
       switches, and keeps it for about 0.3 ms after PD falls (16.7 nA into 6.4 pF). A retention row
       compares the crests from 2 ms after PD falls with the peak before PD rose, at code 0011, over
       two cycles with edges at and between crests; the wake row starts from either end of the held
       range.
     - pdretention bench (rows pd_retention and pd_retention_crest) and wake bench (row wake), every
       corner
   * - 20
     - The attack and start-up figures judge each crest against the mean of the same run's last 3
       crests, and startup stops at 15 ms against a 20 ms row. A design whose output still rises at
       the release rate at 15 ms (25 % low) settles against its own level and reads 5.8 ms against a
       true 31 ms; an attack that decays with a 7.9 ms constant reads 6.4 ms against a true 15 ms.
     - serious
     - Both rows judge the crests against the 500 mV target, as the specification words them.
       startup runs past its 20 ms bound, and every settling bench fails unless its last 3 crests
       agree within 1 %.
     - startup (row startup), step (row attack) and main, every corner
   * - 21
     - A preset bench with short plateaus reads high while unsettled, and a failing design settles
       slowest. At the loop_gain limit (6) the 100 mV plateau at slow settles with a time constant
       near 16 ms, so a 1.3 dB compression can read under 1 dB at a 6 ms capture. A 3 ms lead before
       HOLD or PD leaves the reference about 6 mV high and hides half of hold_drift's margin.
     - serious
     - Every bench that starts from a preset fails unless the crests of each capture and of each
       reference agree within a tenth of the row's margin. Plateaus and leads are sized from the
       settling at the row's limit.
     - comp, loop, regulate, thd, offset, idd, noise, trimrange, trimstep, trimcheck, agree and the
       mode benches, every corner
   * - 22
     - The looser tolerance with a released trim register. The register once missed its load edge at
       reltol=1e-3 and flipped without an edge at 5 us steps, and a flip to 0000 in step or startup
       at slow lowers H by 48 mV while both rows judge against their own settled peak.
     - serious
     - Every whole-circuit deck saves the register's four outputs, and its post fails unless they
       hold the intended code (reset or loaded) over every capture. The tolerance was chosen from a
       table of every row at all three corners at reltol=1e-4 and 1e-3, on decks with RST_N released
       and held (design notes).
     - every whole-circuit bench; stab checks the code of every case
   * - 23
     - A sense enabled by a fixed delayed copy of the hold-state line cannot both end every seek and
       stay quiet. If it expires before the first driving crest (about 12 ms after a wake from the
       low end at slow), the boost sink keeps drawing from H while the detector regulates; if it
       outlasts the timer, the sense switches at every crest for 15 ms after every hold state.
     - serious
     - The sense's enable is a replica of the seek timer, with the same run-down, a larger
       capacitor (7.2 against 6.4 pF), charged in the same hold state and cut by nothing, so it
       outlasts every seek, and no loop closes at DC.
     - wake bench, which fails unless the seek ends within a cycle of the first driving crest;
       regulate bench (row sense_edges, none in regulation), every corner
   * - 24
     - With mismatch the output offset left the trimmed amplitude up to 6 % off, while every
       output-level row read the positive peak.
     - serious
     - The trim search and those rows read the amplitude.
     - trimsample (row amplitude_trimmed_transistors) and trimmodel, every corner
   * - 25
     - At 400 mV, ff, 0 C, low R and C, the VGA pair's signal current outgrew the quad's standing
       current: 1.06 dB compression.
     - serious
     - Quad at 7 uA a side, twice as wide; followers lift its gates.
     - comp, row compression_cold_fast
   * - 26
     - At ff, high R and C, 70 C, the VGA pair kept 0.1 V from source to drain at full control: gain
       3.62, no regulation at 100 mV.
     - serious
     - D2S gain 5 on 78 kohm loads; followers lower the quad gates.
     - signoff/nosval_crossing.toml (gain, loop gain, compression)
   * - 27
     - Untrimmed amplitude spread 24 mV sigma against a trim span of 43 mV up, 48 mV down; S2D
       op-amp offsets counted five and four times at VIN.
     - serious
     - S2D attenuates after its op-amps; larger quad and op-amp devices.
     - trimrange, 16 seeds at tt; trimmodel
