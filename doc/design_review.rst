Design review
=============

The architecture was reviewed before design against the specification alone. Each finding below came
with a failing case, was fixed in the architecture, and is covered by the bench or run named in the last
column. A second reading of the architecture and the specification added findings 9 and 10, and the
first transistor runs added finding 11. No limit of the specification was eased.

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
     - The release sink is 200 pA within 10 % from a cascoded 1:50 and 1:100 mirror whose drain tracks
       its reference. The slope g is centred at 3.7 /V within 30 %, and the H leakage is held under
       30 pA at 70 C.
     - release row of the model (not built yet, listed in signoff/pending); main bench prints the
       release on transistors at typical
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
     - agree bench of the model (not built yet, listed in signoff/pending)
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
     - None yet. The diode is 2 by 2 um so that its reverse current stays near 14 pA at ff and 70 C,
       and the stability row is listed as unmet at tt and slow. A pass device that turns fully off
       needs a change of the detector.
     - stab bench (detector_110na) at every corner; trimcheck and regulate benches at fast
