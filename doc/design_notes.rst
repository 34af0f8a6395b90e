Design notes
============

Each entry is a design failure met while building the schematic, with its cause and its fix.

Detector diode well
-------------------

With the well of the pfet_01v8_lvt diode tied to the op-amp output, H fell from 1.0 V to 0.55 V within
a few milliseconds of a 1 kHz input (detector block transient at tt). When the op-amp output swings to
its low rail, node D sits near 1.1 V and forward-biases the drain junction into the well, so H drains
through R_att. The well is now tied to vdd. The body effect of the 0.3 V between source and well is
small at the nanoampere currents of the diode.

Detector input pair loading node D
----------------------------------

With the detector op-amp built on the 250 um2 input pair of the converters, the stab bench read 31
degrees of phase margin for the detector conducting 10 nA (schematic, tt). The pair's gate
capacitance sits on node D, whose only drive is the MOS diode at a few nanoamperes, so it made a low
pole inside the loop. The detector's offset counts once in the amplitude, not times the gain, so it
does not need the large pair: it now has a 10 by 2 um pair, and the same case reads 69 degrees.

Hold loop through the hold capacitor
------------------------------------

CH couples VC to H, so the hold buffer and the inverting amplifier form one loop at unity feedback.
With both on the same compensation the stab bench read 11 degrees for the hold loop broken at VC
(schematic, tt). The inverting amplifier's Miller capacitor now has a 250 um length (cc_l=250), which
puts its unity-gain frequency well below the buffer's, and the case reads 87 degrees.

Stab bench input on the wrong side of VCM
-----------------------------------------

The stab bench regulates a DC input as if it were a peak. With the input 0.2 V below VCM the output
sat below its target, the loop drove VC to the rail and every margin of the loop was read at a false
operating point. The input now sits 0.2 V above VCM, and VC settles inside its span (0.88 V at slow).
The noise bench had the same sign and has the same fix.

Trim register latches at long time steps
----------------------------------------

At a 10 us largest time step the flip-flops of the trim register's gate netlist changed state with no
load edge, for example code 1000 turning into 1010 some milliseconds into a run, and the trim benches
read peaks of the wrong code. Between the steps the simulator did not resolve the cells' internal
feedback nodes. Every transient bench and the trim procedure now limit the step to 2 us, with which no
code changed in a 6 ms run; it costs about a quarter more CPU time.

VGA bench names taken by the simulator
--------------------------------------

The VGA bench first named its results gmin and gmax. ngspice reads gmin as its own option, so the
bench changed the simulator's conductance floor instead of storing a gain. The results are now
gainlow and gainhigh.

Detector headroom at the slow corner
------------------------------------

At slow (1.71 V, 0 C) the stab bench cannot close the detector loop at 110 nA. To conduct 110 nA, D
must sit 0.33 V above H (about 1.43 V) and the op-amp output a diode drop above that; the diode drop
of the pfet_01v8_lvt device is 0.42 V at 50 nA, so the op-amp output reaches its rail at about 50 nA
(1.67 V read at 50 nA). In the transient this limits the detector's charging current on the first
overshoot at slow.

A wide diode (pfet_01v8_lvt, 40 by 0.35 um, well on D) closes the loop at 110 nA at slow, and the stab
bench then read at least 62 degrees at tt, slow and fast. The same diode let the regulate bench at tt
read an 802 mV peak (60 % error). When the op-amp output falls, the diode sits at zero gate-source
voltage with 1.1 V across it, and its subthreshold current drains H against the 200 pA sink. For any
diode-connected device that reverse current is about the forward current times exp(-Vsg/nVt), so a
drop small enough for 1.45 V at D on a 1.71 V supply (about 0.2 V) leaks as much as the sink. The
diode went back to 2 by 0.5 um with its well on vdd.

Detector diode leakage at fast and hot
--------------------------------------

With the 2 by 0.5 um diode the trimcheck bench at fast read 527.9 mV at 70 C against 498.7 mV at 0 C
(5.6 % trimmed error), and the regulate bench at fast read 4.65 %. A device sweep (ff, 70 C, 1.1 V
reversed, zero gate-source voltage) gave 1.4 nA of reverse current for 2 by 0.5 um against 14 pA for 2 by 2 um, which points to
drain-induced barrier lowering in the short channel. The diode is now 2 by
2 um. Trimcheck at fast then read 498.8 to 499.1 mV over supply and temperature, and regulate 1.57 %
at fast and 1.54 % at tt. The longer diode drops 0.44 V at 110 nA at tt (0.31 V before), so the
detector loop now reaches the rail below 110 nA at tt as well as at slow, and the stability row is
listed as unmet at both. The choice favours the amplitude over temperature, which the chip uses on
every cycle, over the margin at the crest of the first attack cycles, where the op-amp saturates.

Noise total read as a power
---------------------------

The noise bench first took the square root of onoise_total and read about 20 mV rms at the output.
ngspice already gives onoise_total as an rms voltage, so the figure was the square root of a voltage.
The bench now reads onoise_total directly (about 0.4 mV rms from 1 Hz to 10 kHz at slow), and a test
runs two 100 kohm resistors, whose 2.879 uV rms is known, through the same expression.

Compression bench settling by release
-------------------------------------

The comp bench with mismatch read 1.80 dB at fast (sample 8), with 415 mV at 100 mV input. The output
was still rising by about 2 mV per millisecond at the end of the 15 ms plateau. The preset hold state
(H at 1.09 V, VC at 1.35 V) charged CH for less gain than that part needs, so the loop approached its
state by release at 5 V/s. Started with VC at 1.6 V, the same sample settles by attack to 500.2 mV
within 13 ms. The comp and loop benches now start from 1.6 V, above the 1.30 V at which that sample
settles.

Trim benches reading an unsettled first code
--------------------------------------------

The trimstep bench first read a largest step of 4.49 % at tt. Every step was 8.9 mV except the first,
because code 1111 read 584.1 mV, and its per-cycle peaks were still falling (597, 580, 574 mV) at the
end of its 4 ms hold. The first code starts from the preset hold state, so it settles from further
away than the codes after it. The trimstep and trimrange benches now hold their first code for 10 ms,
and the search's single-code runs take the settled peak from the last 3 cycles of 12 ms. Trimstep then
read 1.84 % at tt.

Release sink spread from mismatch
---------------------------------

The irel bench (tt, 8 mismatch seeds, schematic) read 160 to 244 pA out of the hold node, 11 % sigma
over mean. The sink's output device was a single 0.5 by 4 um nfet in weak inversion, and the 1:50
stage above it ended in one 1 by 20 um pfet, so both ratios rested on one small device. Each ratio is
now drawn from unit devices: the 1:100 sink as ten 5 by 4 um units in series against ten in parallel,
and the source stage as two 1 by 20 um units in series against 30 in parallel (1:60). The same bench
reads 2.3 % at tt and 2.0 % at slow and fast. The ratio of the source stage was moved from 1:50 to
1:60 to centre the release, because the series sink gives about 15 % more current than the short
device did.

VGA distortion at the input pair
--------------------------------

The thd bench read 1.56 % at tt with the loop closed, and the same with VC fixed, so the distortion
came from the signal path and not from the ripple on VC. The VGA pair sees 125 mV peak differential at
250 mV input, and its signal current reached 0.8 of the 8 uA tail. With the loads held at 0.6 V that
ratio is the path gain times the input over 1.2 V, whatever the tail or the degeneration, so two
attempts that kept the loads at 0.6 V did not help: a 12 uA tail with 100 kohm loads read 0.84 % but
lost a fifth of the gain (gain_max 4.84 at tt), and more degeneration with 188 kohm loads read 1.89 %,
because the quad then runs short of drain headroom. The pair now runs at 16 uA, and two 4 uA nfet
bleeders take half of each side's current before the quad, so the loads still carry 4 uA. With
16.7 kohm degeneration the signal current is 0.4 of the tail and the thd bench reads 0.35 % at tt
(drawn core extracted). The supply current rises by about 8 uA. The entry "VGA quad turning off at
400 mV at ff and 0 C" below changed these sizes again.

Gain span at low resistors after the VGA change
-----------------------------------------------

With 15.7 kohm degeneration the vga bench read gain_min 1.240 at ss with low resistors, 1.89 V and
70 C, against 1.19 before the change and a limit of 1.25. The degeneration now sets most of the pair's
transconductance, so the gain follows the resistor corner more than before. At 16.7 kohm the same
crossing reads 1.192, and gain_max at ff, 1.71 V and 70 C reads 5.34 (5.19 before).

Stab bench at code 1111
-----------------------

The first stab bench at code 1111 released the reset and set the flops' storage nodes with .nodeset,
yet every case read code 0000. The operating point of the whole macro needs gmin stepping, which
drops the nodesets, and the released flops settle to zero under the large conductances of its first
steps. The code 1111 cases now run in a deck of their own on a copy of the register whose storage
nodes are pulled to 1111 through 10 kohm. The resistors carry no current once the nodes sit at the
rails, and the bench prints the four trim outputs of every case and fails on any other code.

Layout drawn over its last save
-------------------------------

Rebuilding a block drew it on top of the previous run's .mag file in build/layout, because
load BLOCK -force read the saved cell. The resistors were rotated a second time and LVS reported
false shorts. The entry script now deletes the saved cell before it draws.

Release at the corner and temperature ends
------------------------------------------

The release sink's ratios were set so that the release sits well inside the 20 to 100 ms window at
every corner. Before the change the main bench read 23.8 ms at fast and 0 C, under 4 ms from the
minimum. The main bench on transistors, with the drawn core extracted, now reads (commit a63acb4):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 70 C
     - Command
   * - fast (ff, 1.89 V, low R and C)
     - 37.8 ms
     - 36.8 ms
     - ``signoff sim signoff/nosval.toml main --corner fast --at temp=0,70``
   * - slow (ss, 1.71 V, high R and C)
     - 45.8 ms
     - 48.8 ms
     - ``signoff sim signoff/nosval.toml main --corner slow --at temp=0,70``

The release is read from per-cycle peaks, so it resolves 1 ms. The spread over corners shrank with
the new sink (23.8 to 53.8 ms before), because the short output device carried most of the corner
and temperature dependence of the current.

Corner crossings
----------------

Each block's shortest bench, the compression bench and the loop bench were run once at the crossings
that the supply, temperature and process ranges allow, with ``make crossings`` (scripts/crossings.tcl,
results in build/crossings) in the clone of 8337819 that its CI run used; make stopped on the miss
below before the last column, which ``tclsh scripts/crossings.tcl fast_cold_high_vdd`` ran in the same
clone. The figures are read from build/crossings/*.log. The drawn blocks are simulated from their
extraction and the rest from the schematic. The compression bench runs without its mismatch seeds
there. The columns at ff with low R and C and 0 C are the cases of the compression_cold_fast row
(design notes, "VGA quad turning off at 400 mV at ff and 0 C"), and those at ff with high R and C and
70 C the cases of signoff/nosval_crossing.toml (design notes, "VGA pair out of saturation at ff with
high R and C, hot"). Every figure met its row except gain_rail, the project's own bound of 0.5 on the
lowest gain over VC, at ff with high R and C and 70 C: 0.459 and 0.414, which is on the pending list
and a row of signoff/nosval_crossing.toml. The closest specified margins are those of gain_high, 5.53
against 5 at ff with high R and C, 1.71 V and 70 C, and gain_low, 1.122 against 1.25 at ss with low R
and C, 1.89 V and 0 C. vga_span reads 12.3 and 15.9 at ff with high R and C and 70 C, where the gain at
the low end of VC is lowest.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - slow and cold (ss, 1.71 V, 0 C, high R and C)
     - fast and hot at low supply (ff, 1.71 V, 70 C, low R and C)
     - ss with low R and C (1.89 V, 70 C)
     - ss with low R and C (1.89 V, 0 C)
     - ff with high R and C (1.71 V, 0 C)
     - ff with high R and C (1.71 V, 70 C)
     - ff with high R and C (1.89 V, 70 C)
     - fast and cold at low supply (ff, 1.71 V, 0 C, low R and C)
     - fast and cold at high supply (ff, 1.89 V, 0 C, low R and C)
   * - stability (stab), deg
     - 66.70
     - 62.53
     - 63.67
     - 64.00
     - 65.31
     - 68.34
     - 68.32
     - 61.28
     - 61.11
   * - detector_closed_na (stab), nA
     - 10
     - 110
     - 110
     - 60
     - 60
     - 60
     - 110
     - 60
     - 110
   * - s2d_stability (s2dstab), deg
     - 66.79
     - 66.18
     - 67.38
     - 66.61
     - 65.84
     - 66.89
     - 67.24
     - 65.30
     - 65.65
   * - d2s_stability (d2sstab), deg
     - 70.93
     - 71.95
     - 72.80
     - 72.29
     - 70.11
     - 70.90
     - 71.05
     - 71.32
     - 71.47
   * - divider_step (dividerstep), %
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - 1.200
     - 1.200
   * - gain_low (vga)
     - 1.034
     - 0.948
     - 1.096
     - 1.122
     - 0.959
     - 0.477
     - 0.431
     - 1.026
     - 1.039
   * - gain_high (vga)
     - 7.49
     - 6.27
     - 6.73
     - 7.55
     - 6.95
     - 5.53
     - 5.91
     - 7.18
     - 7.31
   * - gain_rail (vga)
     - 1.034
     - 0.935
     - 1.091
     - 1.122
     - 0.958
     - 0.459 (missed)
     - 0.414 (missed)
     - 1.024
     - 1.037
   * - vga_span (vgaspan)
     - 7.26
     - 6.94
     - 6.79
     - 7.22
     - 7.29
     - 12.25
     - 15.86
     - 7.04
     - 7.68
   * - release_sink_spread (irel, 8 seeds)
     - 0.010
     - 0.008
     - 0.008
     - 0.010
     - 0.010
     - 0.008
     - 0.008
     - 0.010
     - 0.010
   * - regulation (regulate), %
     - 0.80
     - 0.79
     - 0.83
     - 1.12
     - 0.81
     - 0.17
     - 0.14
     - 1.19
     - 1.14
   * - compression (comp), dB
     - 0.177
     - 0.257
     - 0.230
     - 0.199
     - 0.184
     - 0.236
     - 0.282
     - 0.211
     - 0.210
   * - loop_gain (loop)
     - 49.5
     - 34.1
     - 37.9
     - 45.3
     - 44.8
     - 26.6
     - 33.7
     - 42.7
     - 43.5

At slow and cold the detector loop closes at 10 nA at code 1111 and saturates from 30 nA, exactly
at the row's limit, with the op-amp output at 1.708 V (2 mV from VDD) from 30 nA up in the stab log
of that run.

Trim register missing its load edge in make trim
------------------------------------------------

After the drawn core and the new sink, `make trim CORNER=ss SEED=3` read 462.9 mV at code 0111 and
507.6 mV at code 1000, a step of five codes. Saving the register's outputs showed that the flops had
not taken TRIM_D on the TRIM_LD edge (0111 was held as 0000 without mismatch), while the same deck
with the register alone loaded correctly. The tester's decks ran at ngspice's default relative
tolerance, and the flops' internal nodes were not resolved at the clock edge in the larger circuit.
The decks of make trim and make trim-check now use the sign-off benches' reltol of 1e-4, and the
same command finds code 0111 (1.51 % before trim, 0.27 % after).

Converter offset at full gain
-----------------------------

With the drawn core and the new sink in place, the comp bench with 8 seeds read 4.79 dB at tt and
5.45 dB at fast (compression_mismatch): on the 100 mV plateau samples 1 to 3 reached only 298 to
440 mV. The sink's added unit devices renumber every mismatch draw, so these seeds met the row
before only by their draws. With VC forced on sample 3, the path's offset referred to VIN was 53 to
57 mV at every VC from 0.4 to 1.8 V, and 50 mV of it came from the S2D. Its inverting stage gains the
signal by 0.25 but its op-amp's offset by 1.25, and the unity inverter doubles its own, so the S2D
multiplies the first op-amp's offset by five and the second's by four at the input. The regulated
positive peak is the gain times the input peak less that offset, so at 100 mV the loop needed a gain
of 10.7 against 7.15 at the rail, and VC crept up by release.

A unity buffer of the PMOS op-amp read 4.28 mV sigma over 16 seeds. Enlarging one device pair at a
time with the same W/L (the draws stay the same) gave 2.31 mV for the boost sources at four times the
area, and 4.16 to 4.31 mV for the input pair, the load bottoms and the cascodes. The boost sources
carry four times the pair's current, so their mismatch, divided by the pair's small
transconductance, set the offset. They are now 18 by 12 um (nine times the area, 1.84 mV sigma), and
the comp bench with the converters on the schematic reads at most 0.27 dB at tt and 0.29 dB at fast
over the same 8 seeds, and 0.45 dB at tt with the drawn core extracted. An S2D that attenuates after its op-amps, not before, would lower the offset
further but changes the converters' ratios and layout.

Trim register flipping back to its reset code
---------------------------------------------

A CI run of the trimstep bench read 508.1 mV for its first code, 1111, which is the level of code
1000, and so a largest step of 10.8 % at tt. Saving the register's outputs in the same deck with the
sign-off start-up file showed code 1111 loaded at 60 us and all three reset flops falling back to 0
at 340 us, with no edge on any input. Under the trapezoidal rule the flops' storage nodes rang at a
long time step and the keepers settled the wrong way. The same deck held its codes with gear
integration, and also with 20 ns load edges. The trim decks (trimstep, trimrange, trimcheck, make
trim and make trim-check) now integrate with gear, and trimstep then read 1.85 % at tt.

Model decks under the sign-off's start-up file
----------------------------------------------

The model's first DC deck took 440 s for one condition when signoff ran it, against 24 s by hand.
Every point of its sweeps had fallen back to dynamic gmin stepping. The command bench's ngspice
inherits the sign-off's start-up file, which sets ngbehavior=hsa. Run by hand with that file, one
condition's path sweep of 135 points had fallen back 77 times when it was stopped after 100 s, and
with only the ngbehavior line removed the same sweep fell back at 11 points. The model's
transistor decks now run with a start-up file of their own (one thread, no model check) in each
run folder, and a trimmodel sample, whose two decks cover five supplies and temperatures, took
57 s on average in the CI run of f66280c. The trim decks still run under the sign-off's file, because
they are transients.

Gain curve of the signal path
-----------------------------

The model first took G(VC) as the gain to a 500 mV crest, found on a DC sweep of the input from 0
to 400 mV. On a mismatch sample at tt the degree-6 polynomial then missed the point at VC = 0.6 V by
more than 3 %. Below a gain of about 1.4 the path compresses before its output reaches 500 mV (at
slow and 1.71 V it gave 467 mV at 350 mV in and 498 mV at 400 mV), and above a gain of 7 every input
beyond 100 mV clips, so the curve had a kink at each end. G(VC) is now the gain over the first
100 mV of input, which stays below the output swing at every VC, and the swing is taken from its own
two points with the path driven hard both ways. Only VC at the settled state depends on G, and H
moves by 1/A of that, so the trimmed amplitude does not depend on the difference.

A parameter that the model does not know
----------------------------------------

ngspice accepts an unknown parameter on a .model line with a warning and keeps the default, so a
misspelt name would have left the model on its built-in value. The model runner now fails on that
warning, and a test passes it a parameter that the module lacks.

Main bench CPU time
-------------------

With the drawn core extracted the main bench simulated 180 ms in 420 s of CPU time (25.7 ms per
CPU-minute), short of the plan's 30. Its time step was held to 2 us because the trim register's flops
had flipped at 10 us steps under the trapezoidal rule. Under gear integration the register holds its
code at long steps (see the trim register note above), so the main bench now runs gear with steps of
up to 5 us. Side by side on a loaded machine the old settings took 566.8 s and the new ones 370.9 s,
and the new run read the same plateaus (505.1, 509.4 and 505.1 mV), attack (1.73 ms) and release
(42.75 ms) as the CI run of 1a471e4.

Noise bench on a transient operating point
------------------------------------------

At fast the noise bench read 32.5 mV rms in the CI run of 1a471e4. The sparse solver that .noise
needs (KLU breaks .noise) failed gmin and source stepping on the operating point of the noise run,
and ngspice then fell back to its default 10 us transient, which ended with VOUT at 1.758 V against
VTGT at 1.084 V. A plain op in the same deck converged and regulated, but .noise solves its own
operating point and failed again. The deck now skips the stepping methods and takes the operating
point of every analysis from 5 ms of transient with 10 us steps, by which the loop has settled from
power-up at every corner, and it holds the reset asserted so that the register keeps code 1000. At
fast that state agrees with the converged op within 2 uV on VOUT and VC.

The post script fails the run unless VOUT lies within 20 mV of VTGT and VC lies inside the corner's
span for gains 1.25 to 5, as the vga bench measures it (0.511 to 1.334 V at tt, 0.571 to 1.304 V at
slow, 0.498 to 1.405 V at fast). Put back on the 10 us fallback, the run at fast is voided with VOUT
674 mV from VTGT. On commit 41651b0 (signoff sim, drawn core extracted) every corner regulates, with
VOUT 3.0 to 3.7 mV above VTGT and VC at 0.887 V (tt), 0.914 V (slow) and 0.881 V (fast).

Each of the three noise runs and the op took that transient again, four in all, and most of their
time went into its first half millisecond from an empty circuit. The transient now starts from a
preset hold state and lasts 2 ms. It is run and saved once, and the post script reads the operating
point from its end (the noise runs repeat the same transient) and prints the output's spread over
its last half millisecond. The output noise moved by at most 0.24 uV (slow, commit 1741634).

Output noise at typical and slow
--------------------------------

The noise bench read nearly the same output noise at tt (27 C) and at slow (0 C). The same bench with
the temperatures swapped (``signoff sim signoff/nosval.toml noise --corner tt --at temp=0`` and
``--corner slow --at temp=27``, commit 41651b0, drawn core extracted) separates the two effects. The
flicker part is the share of the power that ngspice gives to the 1/f sources, and the thermal part
the rest (channel thermal noise, resistor noise and gate currents).

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Total, 1 Hz to 10 kHz
     - Flicker part
     - Thermal part
   * - tt, 27 C
     - 378.1 uV rms
     - 275.6 uV rms
     - 258.9 uV rms
   * - tt, 0 C
     - 361.0 uV rms
     - 268.0 uV rms
     - 241.9 uV rms
   * - slow, 27 C
     - 392.8 uV rms
     - 289.3 uV rms
     - 265.7 uV rms
   * - slow, 0 C
     - 377.9 uV rms
     - 283.6 uV rms
     - 249.7 uV rms

The S2D gives 79 % of the output noise power at tt, and the load bottoms of its two op-amps (XM3A
and XM4A, 2 by 16 um nfet, extracted as x19 and x72 in the inverting stage and x7 and x83 in the
unity inverter) give 56 % on their own. The op-amp's pair runs at 0.375 uA a side, so its transconductance divides
the current noise of the loads and boost sources only a little. The converter also attenuates the
signal by 4 ahead of its op-amps. Referred to VIN, the inverting stage's op-amp noise is therefore
five times its own (a noise gain of 1.25 against a signal gain of 0.25) and the unity
inverter's four times, which matches the 17 % and 11 % shares of each of their load devices.

About half of the power is flicker noise (53 % at tt), which has no temperature term, so only the
other half scales with kT. Temperature does reach the thermal sources: from 27 to 0 C at tt the
thermal part falls by 6.6 % (kT alone accounts for 4.6 %) and the total by 4.5 %.
At equal temperature the slow process and supply raise the total by 3.9 %, with the flicker part up
5.0 % and the thermal part 2.6 %. The two effects are of nearly equal size and opposite sign, and
their sum happens to be close to zero.

No resistor and no bandwidth sets the figure. Every resistor of the macro together carries under
0.1 % of the power (6.8 uV rms from each half of R_att), and the 10 kohm source 3.1 uV rms. With a DC
input the detector conducts all the time, so the loop holds the output noise down up to about 1 kHz,
and 93 % of the power lies between 1 and 10 kHz. There the spectrum stays between 3.4 and 4.2 uV
per root hertz at both corners, and the gain from the source at 10 kHz is 2.60 at tt and 2.59 at
slow. The 10 kHz limit is the bench's own. The ECG and EMG band figures are those of this DC state,
in which the loop suppresses the path's own noise below about 1 kHz.

Wake from the low end of the held range
---------------------------------------

With the held gain preset where 400 mV regulates (VC 0.56 V) and 250 mV applied, the output came
back after power-down at the release rate and took 37.3 ms to reach 10 % of target (wake bench, tt,
schematic), against 2.2 ms from the high end. The state is the same as after a 300 to 180 mV step,
which the release row requires to take at least 20 ms, so no change of the sink alone could meet
both. The detector now seeks after every hold state: a 1:20 sink (five times the release current)
joins the release sink until the detector op-amp first drives its output stage, sensed on a
fifth-size copy of that stage, or for at most about 15 ms. The same case reads 7.25 ms, and a held
gain that was right ends the seek at its first crest.

Detector op-amp restart
-----------------------

The first seek ended within a microsecond of the hold state: as the op-amp's bias returned, its
second-stage gate o1 dipped to 0.7 V for about 4 us before the loads came up, so the output stage
drove for a moment, the sense copy fired and the seek was cut short (wake bench, tt). The clamp on
o1 now lets go about 10 us after the bias, through a long pull-up on its gate and 2 pF, and o1 no
longer falls below 1.62 V in that run.

Trim register across the wake timer
-----------------------------------

At a 5 us largest step the trim register's four flops turned from 1000 to 1111 without a load edge
at the moment the mode block's timer switched the hold state off, 0.26 ms after PD fell (wake
bench, tt), and VTGT rose by 62 mV. At 2 us the same run kept 1000. A hold run at fast then read a
peak of 460 mV before the artefact, 48 mV below the other hold runs, which is eight codes of the
new string (the code itself was not printed). The mode benches that keep the reset code
now hold RST_N low for the whole run and take 5 us steps, and the retention bench, which loads 0011,
takes 2 us.

Bias source current in the power-down current
---------------------------------------------

The trim decks fed IBIAS from VDD, so the pdcurrent bench first counted the 1 uA that the shunt
takes from the chip's bias source (IDD 1020 nA at tt). That current belongs to the source, not to
the macro, and the decks now feed IBIAS from a supply of its own. IDD then reads 2 nA at tt and 109
nA at fast.

Output restart after power-down
-------------------------------

The retention bench first took the largest sample of the output after PD fell and read 157 % above
the peak before power-down at tt. For about 6 us after PD falls the converters' op-amps restart and
VOUT swings to 1.79 V before it settles, which is not a crest of the signal. Letting the bias shunt
go over a few microseconds instead of nanoseconds left the swing unchanged. The bench now judges the
crests of whole cycles after PD falls and reports the time that the output spends above 1.1 times
the earlier peak before them (restart_us); the port table says that VOUT is not valid until then.

Inverter leakage in power-down
------------------------------

With the mode buffers drawn at the minimum length, the pdcurrent bench read 144 nA at fast, against
the plan's goal of 100 nA (the row allows 1 uA). A run with every device current saved showed about
18 nA through the off device of each of the eight inverters at ff and 70 C. The buffers of the bias,
mode, detector and difference amplifier blocks now use l=0.5, and the same bench reads 38 nA, about half of
it the divider's own inverter, which is drawn at l=0.15.

Clamp pull-up outside the kit's bins under mismatch
---------------------------------------------------

`make trim CORNER=ss SEED=3` stopped at its first run: with mismatch, the 0.42 by 20 um pfet that
releases the detector op-amp's clamp got a negative Pclm and ngspice refused the model. The pull-up
is now two 1 by 20 um units in series, the size of the release reference's units. Trim decks of
every corner with seeds 1 to 20 then passed the parameter check (a 20 us run each).

Trim register flipping at 5 us steps under gear
-----------------------------------------------

To shorten CI, the trim decks were tried with gear integration at steps of up to 5 us, as in the
main bench. In a trimstep run at tt, code 0101 read 481.3 and 481.2 mV for two cycles after its load
and then 526.0 mV, the level of code 1010, with no edge on any input, and the largest step read
7.77 %. The main bench only holds the reset code, which the flops kept at 5 us, but a loaded code can
flip. The trim decks keep their 2 us limit. Under the KLU solver with that limit every code held, and
trimstep read 1.85 % at tt.

Seek window held open by leakage at fast and hot
------------------------------------------------

The first CI run with the seek read a model release of 7.75 ms at fast and 70 C, with the release
current measured at 1121 pA against 188 pA at 0 C. The minimum-length pfet that charges the seek
timer leaked about 18 nA when off, far more than the 380 pA that runs the timer down, so the seek
stayed open and the boost sink ran all the time. That pfet is now 4 um long and the discharge nfet
1 um, and the same corner reads 38.75 ms with 208.8 pA. The mode block's timer reset switch went to
0.5 um for the same reason, since the timer is charged by 16.7 nA.

Drive sense switching at every crest
------------------------------------

A compression run at tt took 353 s of CPU for 37 ms on an otherwise idle machine, twice the 179 s
of the same bench before the modes were added (both at tt on one machine). Twelve milliseconds of
the same deck at tt needed 20004 Newton iterations over 5745 time points; with the sense
inverter's input tied, 15340, and with the sense device off as well, 13876, as many as the deck
without the modes (13518). The detector's drive sense and the caught inverters switch at every
crest in regulation, and ngspice resolves each edge with short steps.

A sense load switched on only in the seek window, with a pull-up holding sense high once the window
had closed, took the 12 ms to 13686 iterations, with the hold node and the output peaks within 3 uV
of the earlier run, and every mode row stayed met at every corner. It closed a loop at DC, though,
from sense through caught and the seek timer back to sense. In the CI run of 90732c5 the model's
detector deck, whose runner fails on any failed stepping method, then stopped on "Dynamic gmin
stepping failed" in 24 of its 69 runs, so amplitude_trimmed_mismatch and release had no value and
the release fault could not be judged. The detector went back to the sense of 15bef83. A sense
that stays quiet outside the seek window needs a way to it without that loop.

Drive sense gated by a replica of the seek timer
------------------------------------------------

The sense load is now switched by a window of its own. A replica of the seek timer is charged in
the hold state through its own 4 um pfet and runs down through a 1:50 copy of the sink on the
seek's cascode gate, into 7.2 pF against the seek timer's 6.4 pF. While the window is open the
sense works as before. When it closes, the load is switched off and a pull-up holds sense high,
which also ends a seek that is still open. Only the hold state and the reference act on the
replica, so no loop closes at DC. At the operating point with the hold state off, the replica sits
below 0.3 mV, sense at VDD and the seek low, at tt, slow and fast. In a low-gain wake deck
(schematic, reltol 1e-3) the window closed 21.6 ms after the hold state at tt, 23.5 ms at slow and
19.4 ms at fast, about an eighth longer than the seek's own time-out by the ratio of the two
capacitors.

`signoff sim signoff/nosval.toml model --corner tt,slow,fast` on c1058dc (drawn core extracted)
ran the detector deck at both temperatures of every corner without a failed stepping method, and
its operating points took dynamic gmin stepping as often as on 8d695a4. The same deck with the
model's five supply and temperature conditions and mismatch, run by hand at reltol 1e-3, passed
seeds 1 to 20 at tt and 1 to 5 at ss and ff. With the sense of fae77b4, seeds 6 and 8 of the first
12 at tt failed dynamic gmin stepping.

The regulate bench counts the sense's crossings of VDD/2 (sense_edges). `signoff sim
signoff/nosval.toml regulate --corner tt,slow,fast` on 3a6615e read none at every corner, with the
settled peak at 508.66, 508.92 and 508.32 mV. The wake bench now fails unless the seek ends within
a cycle of the first crest at which the op-amp drives its output stage, and reports the first crest
at which the detector conducts into H beside it. The table gives `signoff sim signoff/nosval.toml
wake --corner tt`, then slow and fast, on 7016036 (drawn core extracted), in ms after PD falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seek end, high / low
     - First driving crest, high / low
     - First conducting crest, low
     - wake_ms
   * - tt
     - 0.268 / 9.207
     - 0.274 / 9.228
     - 9.234
     - 7.25
   * - slow
     - 0.291 / 11.248
     - 0.297 / 11.267
     - 13.270
     - 10.25
   * - fast
     - 0.244 / 7.214
     - 0.250 / 7.235
     - 7.243
     - 5.25

At slow from the low end, the op-amp drives at two crests before the detector first conducts. In the
schematic deck, drive rises to 0.36 V and then 1.30 V before the crest passes, short of the 1.57 V
that it reaches once the diode conducts. The seek ends at the first of them, 2 ms before the
detector conducts, as it did on 8d695a4 (schematic deck at ss, seek end 11.243 ms after PD falls on
both). The wake row is met with 10.25 ms. Every mode row stayed met at tt, slow and fast (`signoff
sim` of pdretention, holddrift, holdreturn, pdcurrent and holdleak on c1058dc), the largest figures
all at fast: pd_retention 1.58 %, pd_retention_crest 4.31 %, hold_drift 1.16 %, hold_return 0.36 %,
pd_current 38.3 nA and hold_leak 1.35 pA.

At the sign-off's reltol=1e-3 the saving is small. Run by hand with rusage, the regulate deck at tt
took 11306 transient iterations and 20.3 s of CPU, against 11399 and 20.7 s on 8d695a4. At
reltol=1e-4 the same pair took 13412 and 20327 iterations (23.5 and 31.7 s), so the looser
tolerance had already removed most of the cost of the sense's edges. Where a seek opens, the window
stays open for the whole startup run and for both wake runs, and those benches cannot gain. Side by
side with 8d695a4 at tt (`signoff sim`, both at once, on a machine shared with other runs), startup
took 35.1 and 38.4 s against 33.3 and 29.6 s in two pairs (19233 against 18746 iterations by hand),
and wake 54.8 s against 53.4 s (31741 against 34374 iterations for its two runs). Every figure of
both benches read the same on both commits.

Model dc deck in gmin stepping
------------------------------

The model's dc deck (five supply and temperature conditions, each with the path, swing and
difference amplifier sweeps) took 135 s of a trimmodel run's 220 s at tt: the first points of
each sweep fell back to dynamic gmin stepping, 23000 Newton iterations in all. The model now runs
an operating point at the first condition and gives the dc deck its cell nets as a nodeset; the
deck took 74 s, and its outputs moved by at most 2 uV (75 uV on one railed swing point). The
points that still step gmin are the first ones at 0 C and 1.71 V and on the railed swing and
difference sweeps; a nodeset for each condition would need a deck per condition, whose parsing
costs about as much as it saves.

Stab decks in gmin stepping
---------------------------

In a stab run at tt on 15bef83's bench, each of the 39 operating points of the code 1000 deck (an op
and two ac analyses per case) and each of the 21 of the code 1111 deck failed dynamic gmin stepping
and took true gmin stepping; the run took 562 s alone on the machine. The bench now solves the
nominal operating point of each code first and gives the runs its cell nets as a nodeset. On c66a649
the decks then took true gmin stepping in 15 of 39 and 12 of 21 operating points, and at tt every
margin read as without the nodeset within 0.01 deg.

Trim register flipping at the sign-off's tolerance
--------------------------------------------------

With every deck at reltol=1e-3 (8d695a4) and the trim register's outputs saved in the trim decks
(397e0ed, signoff sim, drawn core extracted), a trimstep staircase at slow read code 0010 as 1010
from 60.319 ms, 2.26 ms after its load and about 70 us after a crest, with no edge on any input:
trim3 rose to VDD within one 2 us step. The trimstep bench then read 4.82 % at slow, because the
capture of code 0010 held a crest of 1010. A trimrange deck at tt (mismatch sample 2) lost trim2
within a nanosecond of the data edge 20 us before its next load, with the clock low, under either
start-up file. The register also missed bits of a load edge: in the
trimrange bench of 397e0ed at fast (samples 1 and 2) code 1111 was held as 1100 and 1110, and at
slow (sample 1) code 1000 as 1100, so trim_range read 6.71 % in place of 7.80 % and untrimmed
6.77 % in place of 1.83 % with no error, and trimcheck at fast held 0111 as 0000 at 1.71 V and
70 C and read 8.07 %. The same decks held every code at reltol=1e-4, and at the data edge the
outputs did not move by 1 mV. Three other settings were tried on the same decks: a
charge tolerance of 1e-16 at 1e-3 flipped twice in the staircase; a start-up file without
ngbehavior=hsa held the staircase but flipped at the data edge; and 1e-4 with the truncation error
kept at that of 1e-3 (trtol=70, chgtol=1e-15) flipped a single-code deck at 1.89 V and 0 C twice.
The decks that load a code (trimstep, trimrange, trimcheck, the transistor run of agree, make trim
and make trim-check) now run at reltol=1e-4 on their own, and each run fails unless the register
holds its code over its captures. The trimrange deck of 19 ms took 62.7 s at 1e-4 against 45.5 s
at 1e-3, side by side.

Trim captures against a tenth of the margin
-------------------------------------------

Each trim bench now fails unless the 3 crests of every capture agree within a tenth of the distance
of its figure from the row's bound. The trimstep bench of 397e0ed (first code 10 ms, then 4 ms a
code) read 1.2559 % at tt, which allows 0.072 mV, and its first capture spread over 0.136 mV
(551.49, 551.40 and 551.36 mV). A code step moves H and VC together through the hold capacitor, so
the crest lands off its new level by (g VIN - 1) times the tap step: up to 0.37 mV at tt and
0.93 mV at slow, falling by about half a cycle. Holds of 7 cycles meet the guard at slow (0.041 mV
against 0.083 mV allowed); 6 would leave 0.089 mV. Trimstep now holds its first code 12 ms and
each next one 7 ms.

The search's runs of 7 ms from the preset passed trimcheck's guard at tt with 1.600 mV of 1.672 mV
allowed, and 8 ms runs now leave at most 1.075 mV of 1.723 mV (slow). At tt codes 0110 and 0111 lie
3.50 and 2.59 mV from 500 mV when settled (12 ms), and 3.02 and 3.06 mV in the 8 ms captures, which
still read about 0.47 mV high, so the search now keeps 0110 where it kept 0111. The worst trimmed
error moved from 0.6725 % to 0.7460 %, within a tenth of the row's margin.

Model dc deck as one chain
--------------------------

A trimmodel run took 63 s at tt on 397e0ed, 37 s of it in the dc deck, whose 15 sweeps (path, swing
and difference amplifier at five supplies and temperatures) each started cold and fell back to gmin
stepping at their first point. At 0 C and 1.71 V even a point repeated with the same inputs fell
back. The deck now sweeps one chain of points per temperature: from rest the control, the input
and the hold level move in steps of at most 0.1 V, 0.1 V and 1 mV, the output is walked onto each
rail and back, and every supply at that temperature follows in turn. The coldest temperature goes
first and the operating point that gives the nodeset is taken there, since from a nodeset at 27 C
the first points at 0 C still fell back. In 2 mV steps of the hold level the points took about 30
Newton iterations each, in 1 mV steps 11. The deck of five conditions then took 9.5 s with one
fallback, and the model's parameters moved by at most 0.05 % in gain, 0.1 mV in offset and 0.3 mV
in vc_os (tt, mismatch sample 1). The detector deck now runs its segments (6, 12, 20 and 35 mV
above H, then the saturating one) for one cycle each at 10 us steps in place of two cycles at 2 us,
which moved the balance by at most 0.03 mV. Side by side at every corner with 2 samples (signoff
sim), a trimmodel run took 22 s against 72 s for the bench of 397e0ed, and amplitude_trimmed_mismatch
moved by at most 0.002 %.

Trim register held by the truncation tolerance
----------------------------------------------

Two decks that flip at reltol=1e-3 were kept to find the cause. They were written by trim::deck with
the sign-off's header and cells (drawn core extracted) and run by hand with `ngspice -b`. The first
is the trimrange schedule of 397e0ed (codes 1111, 1000 and 0000 held 9, 6 and 6 ms from the default
preset) at tt with mismatch sample 2 on 0b8285b, stopped at 9.05 ms. It loses trim0 at the data
edge 20 us before the second load, with the clock low. The second is the trimstep staircase of
397e0ed (10 ms, then 4 ms a code) at slow with that commit's detector, stopped at 60.5 ms, and it
reads 0010 as 1010 from 60.3189 ms, as before. With the detector of 0b8285b the same staircase held
every code, and so did the trimstep bench itself at slow, so a flip depends on the exact sequence
of time steps.

In the first deck the slave storage node of trim0's flop (a_1108_47# in sky130_fd_sc_hd__dfrtp_1)
fell from 1.80 to 0.18 V in a single time point 0.86 ns into the 2 ns data edge, while the master
node a_543_47# had not yet moved, and trim1 dipped by 47 mV in the same point. Run one time point at
a time (stop and step, with rusage after each), ngspice rejected two tries at that point on their
truncation error and accepted the third at a step of 0.26 ns, after 31 Newton iterations in all. In the second
deck the slave node a_1032_413# of trim3's dfstp_1 rose from 0 to 1.70 V within one step of 18 ns,
following steps of 2 us, while the master and clock nodes stayed put. Over a step that is long
against the latch's own time constants its capacitors barely tie the new point to the last one, so
the implicit integration formula has a solution with the latch on either side. Newton settled on
the flipped one, and the truncation error test, at ngspice's default trtol=7, accepted it. At
reltol=1e-4 the same test rejected one try at every point across the data edge, the steps fell to
between 0.03 and 0.22 ns, and the slave held. More Newton iterations a point (itl4=50) left the
flip of the first deck as it was. The charge tolerance tried before only enters through a term that
stays far below abstol at these steps, which explains why chgtol=1e-16 did not help.

The truncation error tolerance scales with reltol times trtol, so trtol=0.7 at 1e-3 gives the step
control of 1e-4 with the looser Newton test. The decks that load a code now run at the sign-off's
reltol=1e-3 with trtol=2, and both kept decks then held their codes. A stress deck at tt with
sample 2 repeats 50 cycles of 100 to 149 us, in which the data rise to 1111, the load edge follows
20 us later and the data fall 60 to 89 us into the cycle with the clock low. At trtol=7 trim0 was
lost 1.1 ns into the falling data edge in all 50 cycles (32369 Newton iterations), and at trtol=6
and 2 in none (28487 and 38063). The same deck with equal cycles of 100 us lost trim0 in all 50 at
trtol=7 and in none at trtol 2, 3, 4 and 6 or at reltol=1e-4 (35368 iterations at trtol=2 against
51220). The flip at a data edge therefore needs the default tolerance or close to it, and trtol=2
leaves a factor of three. The quiet flip of the second deck was tried at trtol=2 only. A trtol
between 2 and 6 would save more CPU time but was not run on the benches.

The table compares the benches of a6b27ab (reltol 1e-3, trtol 2) with those of 0b8285b (reltol
1e-4), both by `signoff sim signoff/nosval.toml BENCH` with the drawn core extracted. Every run held
its register over its captures, and every figure moved by less than a tenth of its row's margin.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Corner
     - reltol 1e-4, %
     - trtol 2, %
     - Tenth of margin, %
   * - trimstep, step_max_pct
     - slow
     - 1.2338
     - 1.2351
     - 0.017
   * - trimstep, step_max_pct
     - tt
     - 1.2248
     - 1.2245
     - 0.018
   * - trimstep, step_max_pct
     - fast
     - 1.2194
     - 1.2193
     - 0.018
   * - trimrange, margin_pct
     - tt, sample 2
     - 8.8671
     - 8.8712
     - 0.887
   * - trimrange, margin_pct
     - slow, sample 1
     - 8.2390
     - 8.2375
     - 0.824
   * - trimrange, margin_pct
     - fast, sample 1
     - 8.1396
     - 8.1361
     - 0.814
   * - trimrange, margin_pct
     - fast, sample 2
     - 8.7062
     - 8.7101
     - 0.871
   * - trimrange, untrimmed_err_pct
     - tt, sample 2
     - 0.1552
     - 0.1596
     - 0.484
   * - trimrange, untrimmed_err_pct
     - slow, sample 1
     - 1.5233
     - 1.5257
     - 0.348
   * - trimrange, untrimmed_err_pct
     - fast, sample 1
     - 1.4734
     - 1.4773
     - 0.353
   * - trimrange, untrimmed_err_pct
     - fast, sample 2
     - 0.1032
     - 0.1069
     - 0.490
   * - trimcheck, amp_err_pct (code 0111 in both)
     - fast
     - 0.5076
     - 0.5119
     - 0.349

Trimrange's other two runs (tt sample 1 and slow sample 2) held their codes as well. The saving is
small, because near the crests and edges trtol=2 keeps most of the step control of 1e-4. In user
CPU seconds of `time signoff sim` on a machine shared with other runs, trimstep at slow took 506 s
against 530 s and trimcheck at fast 281 s against 323 s, each pair side by side. Trimstep at tt and
fast (-j 2) took 796 s against 884 s, and the six trimrange runs (-j 1) 435 s against 492 s, each
pair one after the other. That is 5 to 13 % less than at 1e-4, where plain 1e-3 saved 27 % on the
trimrange deck.

Trim register flipping at the looser tolerance
----------------------------------------------

With the sign-off at reltol=1e-3, the pdretention bench at tt read a retention error of 10.15 % and
a crest excess of 10.67 % (``signoff sim signoff/nosval.toml pdretention --corner tt``, commit
397e0ed, schematic with the drawn core extracted). The register outputs that its deck saves showed
code 0011 turning into 1011 at 53.26 ms, 0.26 ms after PD fell for the second time, as the mode
block's timer switched, with no edge on any input and steps of at most 2 us. At slow and fast the
code held, and the same deck at reltol=1e-4 held 0011 and read 1.19 %. Every whole-circuit bench
now saves the register's four outputs and fails unless they hold the intended code over the whole
run, so a flip fails the run instead of reading as a figure. With the second cycle moved to 36 ms
(next note) the bench kept 0011 at every corner, which only shows that the flip depends on the edge
times. A loaded code is not yet safe at reltol=1e-3.

Unsettled captures in the preset benches
----------------------------------------

Every bench that starts from a preset hold state now fails unless the crests of each 3-cycle
capture, and of each reference before HOLD or PD, agree within a tenth of the figure's margin (its
distance from the limit of the tightest row that the figure feeds), converted into the figure's
unit. A figure without a bound prints the spread as a figure of its own (crest_spread_pct of the
offset bench, op_settle_mv of the noise bench, artefact_spread_pct of holdreturn). On commit 397e0ed
at reltol=1e-3 three benches failed that check:

- loop: at the end of the 20 ms plateau the 100 mV crests still fell by 14 to 28 uV a cycle. The
  2 % step moves the output by only about 0.3 mV, so a loop gain near 40 moves by 4 for 20 uV, and
  the bench read 46.4 at slow. At 5 us steps the crests also scattered by about 30 uV from cycle to
  cycle. The first plateau is now 24 ms and the steps at most 2 us, and the bench reads 37.8 at slow,
  32.6 at tt and 26.8 at fast (commit 1741634).
- pdretention: the second cycle's reference was taken 4.75 ms after the first cycle ended, while the
  output still fell from 2.6 % above its level as the detector restarted. Its crests spread over 1 %,
  and the high reference hid part of the error: slow read 1.23 % against 1.56 % once settled. The
  second cycle now starts 7.75 ms after the first ends.
- holddrift: at fast the reference 8 ms after the preset spread over 0.09 %, against a tenth of the
  0.84 % margin.

Near its settled state the loop approaches with a time constant CH/(g_d·g·Vin), where g_d is the
detector's incremental conductance at its crest current. At the loop_gain limit (6) that is about
16 ms at 100 mV and slow, and it falls as 1/T, to about 10 ms at 250 mV. Over the 2 ms of a capture
the crests of such a loop move by 12 % of its remaining error, so a capture that passes the check
lies within 0.85 of the margin of its settled value, and an unsettled capture cannot make a failing
figure pass while the time constant stays under about 19 ms. Each plateau and lead was sized so that
a loop at the limit, started the same way, would pass the check with today's margin. Where that did
not fit the simulation budget, the length is the one that today's slowest corner needs, and a slower
loop fails the bench instead of reading an unsettled figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Plateau or lead
     - A loop at the limit
     - Sized from
   * - comp
     - 10 ms at 100 mV, then 7 and 8 ms at 250 and 400 mV from a second preset
     - starts at most 8 % high on either run, inside 0.85 of the 0.8 dB margin
     - the slowest seeds (slow, seeds 4, 8 and 1)
   * - loop
     - 24 ms, then 20 ms after the step
     - would need over 40 ms
     - slow
   * - regulate
     - 12 ms
     - starts 3.5 % high, inside the 8.3 % margin
     - unchanged
   * - thd
     - 12 ms
     - would need about 22 ms
     - regulate's lead
   * - holddrift
     - 16 ms
     - starts 2.5 % high and needs 16 ms for the 0.84 % margin at fast
     - the limit
   * - holdreturn
     - 8 ms
     - inside the 3.6 % margin from the start
     - slow
   * - pdretention
     - 8.25 ms, then 7.75 ms after the first cycle
     - needs 2 ms
     - slow and fast
   * - noise
     - 2 ms
     - a DC input, settled to 5 uV at every corner
     - every corner

The settling benches (step, startup, the attack of main, wake) judge their crests against 500 mV
and fail unless their last 3 crests agree within 1 %, and startup runs to 22 ms, past its 20 ms
bound. With every bench as last changed (commits 1741634 to c1777f8, ``signoff sim`` at tt, slow
and fast, comp with its 8 seeds) they read the same figures as on 397e0ed, and every other figure
moved by less than a tenth of its margin, except the two unsettled readings above (loop at tt and
slow, pdretention at slow).

The drift run of the hold benches takes steps of up to 10 us. With the detector held most of its
steps sit on the step limit, and at fast with the old lead it read 1.1641 % against 1.1639 % at
5 us, with the code held. The return run, whose 400 mV artefact needs shorter steps, took 13 %
longer at 10 us and stays at 5 us.

Trim register flipping at 4 and 8 us steps
------------------------------------------

The decks that load a code were tried with longer largest steps at reltol=1e-3 and trtol=2
(``signoff sim signoff/nosval.toml trimstep``, commit dd5642a with the step changed in
trim/trim.tcl, drawn core extracted, three runs side by side). At 8 us the register check stopped
the run at tt: trim3 read 0.006 V at 41.31 ms, where code 1010 needs a one. At 4 us tt held every
code and read 1.2238 % against 1.2245 % at 2 us, in 312 s of user CPU time against 376 s, and
slow held and read 1.2335 %, but at fast the check stopped the run again: trim2 read 0.006 V at
15.31 ms, where code 1110 needs a one. The pdretention deck at 4 us held 0011 at tt and read
1.1658 % against 1.1621 %, in 132 s against 193 s. A step limit that holds at two corners and
flips at the third leaves no factor of safety, so the decks that load a code keep steps of at most
2 us, and the trim and retention benches stay above their simulation budgets (README, Sign-off).

Release fault without a value
-----------------------------

In the CI run of d54c3fc the faults check failed on tests/faults/release_sink_one_unit.patch: every
model run of the faulted copy stopped with "the detector's charge never balances the sink between
0.006 and 0.035 V above h", so the release row had no value instead of a failing one. The sink of
the fault is 1.64 nA at tt and 0 C against 187 pA, and the detector deck, shortened to one cycle a
segment, had also lost its segment at 70 mV above H; at 35 mV the detector still gave only half of
that sink. The deck has its 70 mV segment back (one more cycle of 1 ms in each detector run), and
a test of the fit feeds it a sink of 1.64 nA. ``signoff sim signoff/nosval.toml model --corner tt``
on the faulted copy then read a release of 5.74 and 5.75 ms at 0 and 70 C, with the crest 56.4 mV
above H, and the row failed as the fault intends.

Solver tolerance
----------------

Every bench of signoff/nosval.toml runs at reltol=1e-3 (its [spice] options), and the decks that load
a trim code (trimstep, trimrange, trimcheck, the transistor side of agree, and pdretention) at trtol=2
besides ("Trim register held by the truncation tolerance"). The drawn core's configuration keeps
reltol=1e-4. The decks with RST_N released are those of main, startup and step (from 200 us) and the
trim decks above (from 20 us, then a load edge); comp, loop, regulate, thd, idd, noise, offset and the
mode benches other than pdretention hold RST_N low for the whole run.

The table below sets every figure of the reference beside the same figure at the same place in the
CI run of 083b88d. The reference is `signoff sim` on 1970f9f in a scratch clone with reltol=1e-4 in
signoff/nosval.toml and, in trim/trim.tcl, register_reltol 1e-4 and no register_trtol (ngspice's
default of 7), drawn core extracted, in four runs: every bench without mismatch rows at tt, slow and
fast with ``--samples 0``; comp, trimrange and trimmodel at the three corners with ``--samples 2``
(seeds 1 and 2, so the CI run's seeds 3 to 8 and 3 to 20 have no reference); irel with ``--samples 8``,
since its row is the spread of the 8 seeds; and main, idd and offset at tt. `signoff sim --samples N`
also runs each listed bench that has no mismatch row with N samples, which CI does not, so those
benches ran with ``--samples 0``. The spread row of the irel run with 2 samples was left out, and the
four values files were joined into one. The logic and flow rows do not use ngspice and have no
reference. scripts/tolerance.tcl printed the table, taking the margin from the reference figure (or,
for a row with no limit, a tenth of the figure itself).

==========================  =============================  =========  =========  ==========  ===============  ======
Row                         Place                          Reference  Candidate  Move        Tenth of margin  Within
==========================  =============================  =========  =========  ==========  ===============  ======
regulation                  tt                             1.747      1.731      0.01565     0.8253           yes
regulation                  slow                           1.801      1.783      0.01764     0.8199           yes
regulation                  fast                           1.678      1.663      0.01467     0.8322           yes
amplitude_trimmed           tt                             0.7462     0.7429     0.003300    0.3254           yes
amplitude_trimmed           slow                           0.5534     0.5516     0.001800    0.3447           yes
amplitude_trimmed           fast                           0.5076     0.5119     0.004300    0.3492           yes
trim_step                   tt                             1.225      1.224      0.0003000   0.07752          yes
trim_step                   slow                           1.234      1.235      0.001300    0.07662          yes
trim_step                   fast                           1.219      1.219      0.00010000  0.07806          yes
attack                      tt                             1.730      1.730      0.00001000  0.8270           yes
attack                      slow                           2.737      2.737      0.00001000  0.7263           yes
attack                      fast                           1.730      1.730      0.00004000  0.8270           yes
release                     tt temp=0                      41.75      41.75      0           2.175            yes
release                     tt temp=70                     43.75      43.75      0           2.375            yes
release                     slow temp=0                    45.75      45.75      0           2.575            yes
release                     slow temp=70                   48.75      48.75      0           2.875            yes
release                     fast temp=0                    38.75      38.75      0           1.875            yes
release                     fast temp=70                   38.75      38.75      0           1.875            yes
stability                   tt                             65.22      65.22      0           1.022            yes
stability                   slow                           66.69      66.69      0           1.169            yes
stability                   fast                           62.41      62.41      0           0.7410           yes
startup                     tt                             1.728      1.728      0.00003000  1.827            yes
startup                     slow                           2.734      2.734      0.00001000  1.727            yes
startup                     fast                           1.728      1.728      0.00004000  1.827            yes
gain_low                    tt                             1.098      1.098      0           0.01516          yes
gain_low                    slow                           1.077      1.077      0           0.01734          yes
gain_low                    fast                           1.004      1.004      0           0.02459          yes
gain_high                   tt                             5.950      5.950      0           0.09499          yes
gain_high                   slow                           6.268      6.268      0           0.1268           yes
gain_high                   fast                           5.459      5.459      0           0.04589          yes
loop_gain                   tt                             32.46      32.41      0.04590     2.646            yes
loop_gain                   slow                           37.75      37.62      0.1248      3.175            yes
loop_gain                   fast                           26.77      26.79      0.01550     2.077            yes
model_agreement             tt                             0.2121     0.2227     0.01060     0.1788           yes
model_agreement             slow                           0.2225     0.2329     0.01040     0.1778           yes
model_agreement             fast                           0.1559     0.1715     0.01558     0.1844           yes
thd                         tt                             0.3497     0.3500     0.0002580   0.06503          yes
thd                         slow                           0.2910     0.2913     0.0002760   0.07090          yes
thd                         fast                           0.5393     0.5397     0.0003780   0.04607          yes
output_noise                tt                             378.2      378.3      0.04600     37.82            yes
output_noise                slow                           378.1      378.9      0.7990      37.81            yes
output_noise                fast                           387.9      387.8      0.09700     38.79            yes
trim_step_fine              tt                             1.225      1.224      0.0003000   0.01752          yes
trim_step_fine              slow                           1.234      1.235      0.001300    0.01662          yes
trim_step_fine              fast                           1.219      1.219      0.00010000  0.01806          yes
gain_rail                   tt                             1.095      1.095      0           0.05953          yes
gain_rail                   slow                           1.076      1.076      0           0.05760          yes
gain_rail                   fast                           0.9848     0.9848     0           0.04848          yes
detector_closed_na          tt                             60.00      60.00      0           5.000            yes
detector_closed_na          slow                           10.00      10.00      0           0                yes
detector_closed_na          fast                           110.0      110.0      0           10.00            yes
pd_current                  tt                             1.495      1.496      0.001320    99.85            yes
pd_current                  slow                           0.8974     0.9029     0.005497    99.91            yes
pd_current                  fast                           38.32      38.33      0.005000    96.17            yes
pd_retention                tt                             1.164      1.162      0.001470    0.2836           yes
pd_retention                slow                           1.557      1.557      0.00008000  0.2443           yes
pd_retention                fast                           1.563      1.561      0.002270    0.2437           yes
pd_retention_crest          tt                             2.702      2.700      0.001790    0.7298           yes
pd_retention_crest          slow                           3.429      3.428      0.0004800   0.6571           yes
pd_retention_crest          fast                           4.294      4.292      0.002530    0.5706           yes
wake                        tt                             7.253      7.253      0           1.275            yes
wake                        slow                           10.25      10.25      0           0.9747           yes
wake                        fast                           5.254      5.254      0           1.475            yes
hold_leak                   tt                             0.06701    0.06701    0           0.2433           yes
hold_leak                   slow                           0.006697   0.006697   0           0.2493           yes
hold_leak                   fast                           1.350      1.350      0           0.1150           yes
hold_drift                  tt                             0.5304     0.5341     0.003714    0.1470           yes
hold_drift                  slow                           0.5251     0.5265     0.001374    0.1475           yes
hold_drift                  fast                           1.180      1.180      0.0002600   0.08203          yes
hold_return                 tt                             0.1916     0.1930     0.001353    0.3808           yes
hold_return                 slow                           0.2842     0.2759     0.008279    0.3716           yes
hold_return                 fast                           0.3369     0.3448     0.007845    0.3663           yes
sense_edges                 tt                             0          0          0           0                yes
sense_edges                 slow                           0          0          0           0                yes
sense_edges                 fast                           0          0          0           0                yes
amplitude_trimmed_mismatch  tt sample 1                    0.2539     0.2410     0.01297     0.3746           yes
amplitude_trimmed_mismatch  tt sample 2                    0.5391     0.5309     0.008240    0.3461           yes
amplitude_trimmed_mismatch  slow sample 1                  0.4671     0.4587     0.008373    0.3533           yes
amplitude_trimmed_mismatch  slow sample 2                  0.7518     0.7454     0.006334    0.3248           yes
amplitude_trimmed_mismatch  fast sample 1                  0.3437     0.3574     0.01373     0.3656           yes
amplitude_trimmed_mismatch  fast sample 2                  0.3080     0.2984     0.009656    0.3692           yes
trim_range                  tt sample 1                    8.082      8.078      0.004100    0.8082           yes
trim_range                  tt sample 2                    8.867      8.871      0.004100    0.8867           yes
trim_range                  slow sample 1                  8.239      8.238      0.001500    0.8239           yes
trim_range                  slow sample 2                  8.943      8.946      0.002900    0.8943           yes
trim_range                  fast sample 1                  8.140      8.136      0.003500    0.8140           yes
trim_range                  fast sample 2                  8.706      8.710      0.003900    0.8706           yes
compression                 tt                             0.2129     0.2131     0.0002130   0.07871          yes
compression                 slow                           0.1965     0.1967     0.0002100   0.08035          yes
compression                 fast                           0.1851     0.1848     0.0003040   0.08149          yes
untrimmed                   tt sample 1                    1.540      1.545      0.004500    0.3460           yes
untrimmed                   tt sample 2                    0.1552     0.1596     0.004400    0.4845           yes
untrimmed                   slow sample 1                  1.523      1.526      0.002400    0.3477           yes
untrimmed                   slow sample 2                  0.1076     0.1093     0.001700    0.4892           yes
untrimmed                   fast sample 1                  1.473      1.477      0.003900    0.3527           yes
untrimmed                   fast sample 2                  0.1032     0.1069     0.003700    0.4897           yes
compression_mismatch        tt sample 1                    0.2150     0.2153     0.0002930   0.07850          yes
compression_mismatch        tt sample 2                    0.2018     0.2021     0.0003260   0.07982          yes
compression_mismatch        slow sample 1                  0.2175     0.2181     0.0006010   0.07825          yes
compression_mismatch        slow sample 2                  0.1925     0.1929     0.0004690   0.08075          yes
compression_mismatch        fast sample 1                  0.1686     0.1682     0.0003900   0.08314          yes
compression_mismatch        fast sample 2                  0.1648     0.1643     0.0005100   0.08352          yes
regulation_typical          tt                             2.028      2.012      0.01650     0.1972           yes
supply_current              tt                             70.12      70.12      0.0002000   7.988            yes
offset_amplitude            tt                             -16.39     -16.39     0.0006000   1.639            yes
release_sink_spread         tt, sigma/mean of 8 samples    0.009213   0.009213   0           0.002079         yes
release_sink_spread         slow, sigma/mean of 8 samples  0.009934   0.009934   0           0.002007         yes
release_sink_spread         fast, sigma/mean of 8 samples  0.007545   0.007545   0           0.002246         yes
==========================  =============================  =========  =========  ==========  ===============  ======

The table was printed by scripts/tolerance.tcl: 108 figures, 0 moved by more than a tenth of their margin.

The largest move is 8.4 % of its tenth of the margin (model_agreement at fast, 0.1559 against
0.1715 %), followed by regulation_typical at tt (2.028 against 2.012 %) and trim_step_fine at slow
(1.2338 against 1.2351 %, 7.8 % of a tenth of its 0.166 % margin). Every register held its code
in both runs. reltol=1e-3 therefore stands for every row at every corner, on decks with RST_N released
and held.

In a check of the model benches (`signoff sim` of model, trimmodel and agree with ``--samples 2`` on
d54c3fc with the detector deck of 1970f9f), signoff sim also ran agree with mismatch samples, which the
sign-off does not, and its transistor capture at 250 mV then failed the tenth-of-margin check at
tt and slow in both seeds and at fast in one (at tt sample 1 the crests read 508.75, 508.24 and
508.00 mV against 0.62 mV allowed, still falling). The agree row has no seeds, so no sign-off figure
comes from such a capture; a longer lead for a mismatch agreement run was not tried.

Trim on the positive peak with mismatch
---------------------------------------

The loop holds the positive peak of VOUT against VTGT, and the tester's search kept a bit while the
settled positive peak stayed below 500 mV. The signal path's output offset from mismatch moves the
amplitude (half the peak-to-peak) one for one and the positive peak not at all, so the code found
left the amplitude off by that offset. The rows that judged the output level read the positive peak,
and so did the model's trim, whose offset term does not move it either. The trimsample bench (the
tester's search on the whole circuit at 1.8 V and 27 C with 2 mismatch samples, then the amplitude of
the code found there and at the corner's own supply and temperature, drawn core extracted) read on
commit 9d13688 with the search still on the peak:

========  ========  =====  ==========
Corner    Sample    Code   Worst error
========  ========  =====  ==========
tt        1         0111   5.10 %
tt        2         1000   5.58 %
slow      1         0110   6.43 %
slow      2         1000   5.73 %
fast      1         0111   5.09 %
fast      2         1000   5.72 %
========  ========  =====  ==========

The search, the trim benches, make trim and make trim-check, the model's trim and agree, and the
posts of main, regulate and comp now read the amplitude. On commit 3ef4a47 the same bench found 1011
and 1101 at every corner and read at most 0.50 % at tt, 0.68 % at slow and 0.54 % at fast. Attack,
release, start-up and the mode rows still follow the crests.

The offset itself is unchanged. The S2D attenuates the input by four, so its op-amps' offsets count
four to five times at VIN and reach VOUT multiplied by the gain. The trim takes the offset out at
250 mV input (a gain near 2). At 100 mV (a gain near 5) and 400 mV (near 1.25) the amplitude moves by
3.75 times the input-referred offset, so compression_mismatch, which now reads the amplitude, misses
1 dB: ``signoff sim signoff/nosval.toml comp --corner tt --samples 8`` on 3ef4a47 read 1.07 and 1.32 dB
for samples 1 and 2, which read 0.22 and 0.20 dB on the positive peak in the CI run of 083b88d. The
row is on the pending list.
The model's trim with 20 samples on 3ef4a47 found codes 0000 and 1111 for the samples whose untrimmed
amplitude is more than about 9 % off, and read at most 3.13, 3.52 and 2.81 % at tt, slow and fast,
so the trim range, sized for the positive peak's spread, has little to spare on the amplitude.

On the amplitude the trimrange captures come within about 2 % of trim_range's bound, and at slow two
samples failed the tenth-of-margin check after the 6 and 4 ms holds of codes 1000 and 0000 (0.346 mV
against 0.343 mV, and 1.113 mV against 1.082 mV). Those holds are now 8 and 6 ms.

The solver tolerance table above was made on the positive peak and has not been rerun on the
amplitude.

VGA quad turning off at 400 mV at ff and 0 C
--------------------------------------------

The comp bench at ff with low R and C and 0 C (row compression_cold_fast, ``signoff sim`` on
92048c6, drawn blocks extracted) read 1.06 dB at 1.71 V, with 562.1 mV at 400 mV input against
497.5 mV at 100 mV. At 1.89 V it read 0.93 dB with the 100 mV cycles not settled to a tenth of the
margin, so it gave no value. The comp bench ran only at tt, slow and fast, and fast is at 70 C, where
the same input read 0.41 dB.

At 400 mV the S2D puts 200 mV peak differential on the VGA pair. A block run of the S2D, VGA and D2S
on the schematic with VC held (ff, low R and C, 0 C, 1.71 V) showed each side of the pair swinging
between 3.72 and 11.2 uA against its bleeder's 4.24 uA, so at each crest the bleeder took all of that
side's current and x1 or x2 fell to 0.11 V, and half of the quad turned off. The quad was at the edge
at every corner: at tt the side's lowest current was 4.28 uA against 4.37 uA. With the loads setting
the output level, the ratio of the pair's signal current to the quad's standing current is the
full-scale gain times the input over twice the load voltage, times (1 + R_load / 600 kohm) for the
D2S inputs. Fewer bleeders with lower loads gain only through that last term, so the mend needs a
higher output level, a quad that reaches more of its full scale at the high end of VC, or both.

Figures below are from the same block run at 400 mV and ff, 0 C, 1.71 V (the side's lowest current
less the bleeder's, VC set for about 500 mV out), the vga bench on the schematic at ff, 1.71 V, 70 C
(gain_high) and at ss with low R and C, 1.89 V, 70 C (gain_low), and the same block run at 250 mV at
ff, 1.89 V, 70 C for the distortion. Before the change they read -0.52 uA, 5.43, 1.189 and 0.51 %.

1. A 20 uA tail, 3 uA bleeders, 98 kohm loads (0.6 V at 6 uA) and 11.2 kohm degeneration, quad
   unchanged: +0.99 uA, but 4.40 and 1.251. At twice the current the quad is further into moderate
   inversion and steers less of its current at both ends of VC.
2. The quad twice as wide (w/l 16) and 10 kohm degeneration: +0.65 uA, 5.61 and 1.154, but 1.47 %
   (the thd bench on the schematic read 1.28 % at fast, against 0.54 % before). The outputs now sit
   at 0.55 V at ff and 70 C, 0.21 V below x1 (0.31 V before), and near weak inversion the split
   between A and B, C follows the drain voltages once they come within a few thermal voltages.
   Loads of 85 kohm read 0.69 % but +0.27 uA.
3. The VC and VCM followers at w/l 20 (20 by 1 um) in place of 2.5 (10 by 4 um). Both lift by the
   same amount, so the quad gates qb and tap and with them x1 rise, by 37 to 52 mV at the
   operating points of ss and 0 C and of ff and 70 C, while tap − qb against VC stays. With 10 kohm degeneration: +0.48 uA, 5.42, 1.087 and 0.66 %. The pair keeps
   0.17 V from source to drain at ss, 0 C, 1.71 V and VC 1.5 V (0.20 V before).

The tail keeps its 8 by 8 um fingers; the reference diode and the level shift are 3.2 um wide, so the
tail is twenty times the diode. The quad is drawn as four wells in a column, x1 in the outer two and
x2 in the inner two, with each side's order of B and C mirrored between its wells.

``signoff sim signoff/nosval.toml comp --corner tt,slow,fast --samples 8`` on c356a05 (drawn blocks
extracted) read compression 0.251, 0.212 and 0.381 dB (0.254, 0.218 and 0.414 dB before) and
compression_cold_fast 0.230 dB at 1.71 V and 0.232 dB at 1.89 V. compression_mismatch read at most
1.08, 1.05 and 1.23 dB (sample 6 at each corner), still a miss, against 1.32, 1.31 and 1.54 dB before.
The vga bench read gain_low at most 1.034, gain_high at least 5.51 and gain_rail 0.696, and the thd
bench 0.448, 0.354 and 0.683 %.

The CI run of f8f39b6 (this VGA) gave the same figures, and amplitude_trimmed_mismatch, met before
at 3.13, 3.52 and 2.81 %, missed at every corner on sample 9: 4.90, 5.33 and 4.54 %, with the
untrimmed amplitude 11.8 to 12.5 % low and the search at 1111. The extracted VGA now has 127 devices
against 99, and ngspice draws mismatch in netlist order, so the draws of the D2S and the difference
amplifier, which follow the VGA, moved to other seeds; the detector's and the divider's parameters
are the same seed by seed. Three runs separate the VGA's share from the draws:

- The VGA alone on the schematic with its inputs at VCM and the D2S's 600 kohm inputs as loads, 40
  seeds at tt: the differential output offset times the D2S gain had a sigma of 13.0, 14.0 and
  15.1 mV at VC 0.5, 0.9 and 1.3 V, against 12.8, 13.5 and 14.7 mV before.
- ``signoff sim signoff/nosval.toml trimmodel --corner tt --samples 60`` on this VGA and on 71df82d:
  the untrimmed amplitude's RMS error over the 60 seeds was 5.54 % against 5.56 %, and 3 seeds
  against 1 missed 4 % after trim (seed 58 in both, and seeds 9 and 23 now). The first 20 seeds had
  all passed before, at 3.13 % at most.
- The same bench at slow on 71df82d reproduced the CI figure of e6e6851 (3.52 %, sample 8).

The spread is therefore the same, and the row held before by its draws: the trim span reaches about
9 % each way, and a seed whose untrimmed amplitude is more than about 10 % off can end outside 4 %.
The row is on the pending list with compression_mismatch, which has the same cause.

Trim register flipping in a quiet stretch at trtol=2
----------------------------------------------------

In the CI run of f8f39b6, with the VGA above, trimrange at tt and at slow failed sample 7 on its
register check: trim2 and trim1 fell from 1.80 V to 8 mV within one time step at 340.59 us, 270 us
after code 1111 was loaded and with no edge on any input. The same deck, run by hand with the
sign-off's start-up file, flipped at the same point at trtol=2 and held its three codes over the
whole run at trtol=1.5, at trtol=1 and at reltol=1e-4. A deck stopped at 0.6 ms held at trtol=2 as
well, so the flip follows the exact sequence of steps, which the VGA change had moved. The decks that
load a code now run at trtol=1. ``signoff sim signoff/nosval.toml trimrange --corner tt`` (8 samples)
took 521 s of user time at trtol=1 against 489 s at trtol=2, the two side by side from clones of the
same commit; at trtol=1 every sample held its codes, and at trtol=2 sample 7 flipped as in CI.

Held, sample 7 then failed the tenth-of-margin check in the CI run of cd404da at slow: code 1111
read 520.48, 519.09 and 518.43 mV over its last three cycles, 2.05 mV apart against 1.93 mV
allowed, after its 7 ms hold from the preset. With an 8 ms hold the same sample's code 1000 failed
next: it reads 4.92 % off, just inside the stretch row untrimmed's 5 %, so its capture must agree
within 0.043 mV, and its cycles read 475.379, 475.436 and 475.464 mV, rising by half as much each
cycle. Trimrange now holds 1111, 1000 and 0000 for 8, 10 and 6 ms, and
``signoff sim signoff/nosval.toml trimrange --corner tt,slow,fast`` on that change read every one of
the 24 samples settled, trim_range at least 2.96 % (fast, sample 4).

VGA pair out of saturation at ff with high R and C, hot
-------------------------------------------------------

At ff transistors with high resistors and capacitors and 70 C, a crossing that the three corners do
not hold, the rows of signoff/nosval_crossing.toml failed (``signoff sim`` on 8f5af94, drawn blocks
extracted): gain_high 3.62 at 1.71 V and 4.23 at 1.89 V, the loop gain at 100 mV 0.06 and -0.09 and
the compression 3.39 and 1.84 dB, the last two refused by their posts with no margin left. With VC at
the rail, 100 mV gave 362 mV at 1.71 V and 434 mV at 1.89 V. The earlier crossing runs took ff with
high R and C at 0 C only, where the gain was 6.09.

A block sweep of the S2D, VGA and D2S on the schematic with VC driven (ff, high R and C, 70 C,
1.71 V) showed the cause. At VC 1.5 V the pair kept 102 mV from source to drain (s1 1.128 V, x1
1.025 V) and the gain flattened at 3.96 from there to the rail. x1 sits one quad vsg above the
A gates at qb, which is VCM less the follower's vgs plus 1 uA through the 320 kohm R_q: it is
highest where the vgs is small (ff, hot) and the resistor high, while the pair's source, VCM plus its
own vsg, is lowest at ff and hot. The room between s1 and the outputs, which the pair and the quad
share, was 0.44 V there at VC 1.5 V against 0.61 to 0.72 V at the other corners, since the outputs
(7 uA into 98 kohm) rise with the resistors too. Lowering qb alone gives the pair its headroom but
takes it from the quad at low gain, where the 400 mV input sits, so the fix must also lower the
outputs.

1. qb lower with the map kept: 80 kohm of R_q moved into the VC follower's source (R_q 240 kohm,
   80 kohm from XFA's source to na). The block sweep read 5.35 at VC 1.5 V at the crossing, but the
   quad's drain headroom at the gain of 1.25 fell from 0.209 to 0.165 V at fast, and
   ``signoff sim signoff/nosval.toml thd --corner fast --schematic`` gave no value (about 1.25 %,
   refused with no margin left) against 0.61 %. At the crossing the comp bench read 339 mV at 250 mV:
   with the quad starved at mid VC, its 250 mV preset sat below the settled gain.
2. A 3 uA sink (12 by 8 um) on each output under its load, which lowers the outputs by 0.25 to
   0.3 V. Block sweeps only: 5.53 at VC 1.5 V at the crossing, with 0.35 V of quad headroom. But a
   sink's mismatch reaches VOUT times the D2S gain at every gain, about 10 mV sigma for that size
   (from the kit's matching, not simulated), beside 13 to 15 mV for the whole VGA, so it was not
   drawn.
3. Kept: the D2S at a gain of 5 (3 Mohm arms) and 78 kohm loads, which keep the path gain and lower
   the outputs by 0.12 to 0.14 V; the VC and VCM followers at w/l 2 (8 by 4 um, from 20 by 1 um),
   which lower both quad gates by 43 to 64 mV while tap - qb against VC stays; and six 1 Mohm units
   above the tap and four below (three before), a map slope of 0.4 in place of 1/3, which keeps the
   gain with the follower off at VC 0.3 V (gain_low) where it was: the lower qb alone raised it from
   1.09 to 1.24 at ss with low R and C, 1.89 V, 70 C (block sweep, with output sinks). The block sweep
   read 0.152 V of pair headroom and a gain of 5.76 at VC 1.5 V at the crossing, and 0.24 V of quad
   headroom at the gain of 1.25 at fast (0.209 V before).

The loop bench then read a loop gain of 34.2 at the crossing at 1.71 V, refused as unsettled: its
100 mV capture spread over 6.0 against the 2.8 allowed. There the loop settles with a time constant
near 3.1 ms, against 1.7 ms at tt (the crest's excess over its settled value falling by a factor of
1.38 a millisecond), and 24 ms from the preset left a creep of 0.05 mV a millisecond against the
0.29 mV that the 2 % step moves. The 100 mV plateau is now 30 ms, the run 50 ms; the 100 mV capture
there spreads over 1.56.

``signoff sim`` of the changed circuits (drawn blocks extracted) read at the crossing gain_high 5.64
and 5.97 at 1.71 and 1.89 V, gain_low 0.41 and 0.37, loop_gain 27.5 and 34.1 and compression 0.251
and 0.283 dB. ``signoff run signoff/nosval.toml`` on the same circuits read gain_low at most 1.031
(slow), gain_high at least 6.42 (fast; 5.51 before), gain_rail 0.874, thd 0.430, 0.362 and 0.541 %
(0.683 % at fast before), compression 0.255 dB at most, compression_cold_fast 0.192 dB (0.232 dB
before), loop_gain at least 35.6 and stability unchanged at 62.4 deg at fast; the core's rows read
vga_span 7.27 to 8.58 and d2s_stability at least 68.2 deg. The control map is steeper (VC for a gain
of 5 at 1.21 to 1.28 V at the three corners, against 1.39 V at fast before). The VGA takes 28,388 um²
in its layout (25,796 before), for the fourth unit of the string's lower arm, and the D2S 15,008 um²
(14,894), for its two more units in each arm. At the crossing gain_rail, the project's own bound of
0.5 on the lowest gain over VC, reads 0.397 and 0.361 (0.156 and 0.142 before), with the gain
positive; it is a row of signoff/nosval_crossing.toml and on the pending list.

Trim register flipping where the wake timer ends a power-down
-------------------------------------------------------------

In the ``signoff run signoff/nosval.toml`` of the VGA and D2S above, pdretention at tt gave no value:
its crests after the first power-down read 533 mV against 478 mV before it (13.1 %, refused with no
margin left), because the register had turned code 0011 into 1100 in one time step at 28.512 ms,
262 us after PD fell, with no edge on any of its pins and VDD moving by 0.35 mV. A copy of the deck
that saved the hold-state line showed the wake timer ending the hold state at that point. The deck
run by hand with the sign-off's start-up file flipped at the same point at trtol=1 and held its code
at trtol=0.7, in 5 min 5 s and 5 min 6 s of wall time side by side; without the start-up file, or
stopped at 28.56 ms, it held at trtol=1 as well, so the flip again follows the exact sequence of
steps. The decks that load a code now run at trtol=0.7. ``signoff sim signoff/nosval.toml trimcheck
--corner tt`` took 505 s of user time at trtol=0.7 against 490 s at trtol=1, side by side from clones
of the same tree, and read 0.850 against 0.8497 %.

Trim span against the signal path's offset
------------------------------------------

``signoff sim signoff/nosval.toml trimrange --corner tt --samples 16`` on 71fdbb8 (drawn core
extracted) found seed 9 beyond the trim span: its amplitude read 491.9 mV at code 1111. The settled
amplitude at code 1000 had a mean of 506.5 mV and a standard deviation of 24.3 mV over the 16 seeds,
against a span of about 43 mV up and 48 mV down in 6 mV steps. The loop holds the positive peak, so
the path's output offset moves the amplitude one for one, and a seed whose output sits far below VCM
also clips its trough at ground, so that each code moves its amplitude by half a step.

A DC deck of the S2D, VGA and D2S (schematic, tt, VIN at VCM through 10 kohm, VC at 0.78 V for a path
gain of 2.0, 40 seeds) split the output offset. The op-amp figures are from a unity buffer over 120
seeds:

========================================================  ==================
Part                                                      Sigma
========================================================  ==================
whole path, VOUT                                          32.3 mV
S2D attenuating after its op-amps, VOUT                   19.5 mV
VGA (inputs at VCM) and D2S, VOUT                         18.1 mV
D2S alone on 78 kohm from 0.47 V, VOUT                    9.3 mV
VGA differential output                                   2.76 mV
the same, quad at four times the area                     1.72 mV
the same, loads, bleeders, pair or degeneration at four   2.62 to 2.77 mV
times the area (one group at a time)
op-amp input offset                                       1.61 mV
the same, load bottoms or boost sources at four times     1.38 and 1.44 mV
the area, both                                            1.20 mV
========================================================  ==================

The S2D attenuated by four in its first stage, so the first op-amp's offset counted five times at VIN
and the second's four times. It now inverts at a gain of 1, the unity inverter follows, and 3:1
attenuators to VCM give its outputs, so the offsets count two and one times. The first cut, with
400 kohm attenuators and 200 kohm inverter arms, clipped the first stage at 400 mV input, because the
op-amp's output stage sources only 3.5 uA: comp at tt read 458 mV at 400 mV and 0.91 dB. With an
800 kohm inverter and 1.6 Mohm attenuators a block run of the S2D into the VGA holds the differential
output within 0.5 % of its ideal up to about 0.47 V input at ss with low R and C, 0 C, 1.71 V. The
S2D uses 28 units of 200 kohm and takes 21,524 um² (9,127 before).

Three more changes came after it, each run with ``signoff sim signoff/nosval.toml trimrange`` (16
seeds at tt, drawn core extracted); the figures are the code 1000 amplitude's mean and standard
deviation and the smallest margin of trim_range:

1. S2D alone: 508.2 and 18.6 mV, 3.14 % at least.
2. The VGA quad at four times the area (w/l 16 at l = 10): 514.0 and 17.0 mV, and seed 2 read 504.8 mV
   at code 0000, beyond the span. With the mismatch draws moved, the mean sat 2.4 to 2.9 % high in the
   model's 20 seeds and here, against 1.7 % without mismatch.
3. Taps s171 to s186, so that code 1000 selects s179 (1.074 V), two units lower, with the presets of H
   lowered by the same 12 mV: 501.9 and 17.2 mV, 1.37 % at least at tt; at slow, seed 2 ended near
   497 mV at code 0000 and was refused as unsettled (0.57 % margin).
4. The op-amp's boost sources and load bottoms as series pairs at four times the area (1.21 mV over
   120 seeds). Stacking the load bottoms put four times the gate capacitance on d1 and took the VCM
   buffer to 53.4 deg at fast, so the Miller capacitor grew from 25 by 25 to 30 by 27 um (62.4 deg).
   The op-amp is 170 um wide (96 before); the S2D and D2S place it and their arrays accordingly.

With all four, ``signoff sim`` of trimrange at tt, slow and fast (16 seeds at each corner) read a
mean of 491.3, 491.5 and 491.5 mV and a standard deviation of 14.0, 15.1 and 12.7 mV, and trim_range at
least 2.95, 2.90 and 3.12 %. The mean now sits 1.7 % low; the tap was not moved back. The CI run of
8337819 read trim_range at least 3.34, 3.07 and 3.63 % on its 8 seeds and trim_range_wide 2.95 %,
amplitude_trimmed_mismatch at most 0.77, 0.82 and 0.83 % (codes 0011 to 1101) and compression_mismatch
at most 0.69, 0.68 and 0.73 dB, all met, and output_noise 247 uV rms at tt against 390 uV before.

The quad at four times the area doubles the VGA's distortion, which is not understood: a block run
of the S2D, VGA and D2S at 250 mV and about 500 mV out read 0.47 % at tt and 0.55 % at fast before,
0.98 and 0.97 % after, and 0.61 and 0.66 % with the quad at twice the area (w/l 16 at l = 7.07).
Four times the area at w/l 32 or 64 read the same as at w/l 16. The thd bench in the CI run of
8337819 read 0.665, 0.608 and 0.745 % at tt, slow and fast (0.430, 0.362 and 0.541 % in the CI run of
7c3ac6d), inside the stretch row's 1 %.

Four benches changed with the circuit. The S2D's extra lag (about 6 us against 2 us at tt) moved the
holdreturn bench's hold edge out of its 3 us window, and its placement now assumes 6 us. comp at slow
left seed 5 still settling 8 ms after the step to 400 mV (cycle spread 0.034 dB against 0.029 dB
allowed), so that plateau is now 11 ms. trimrange refused slow seed 3 because its code 1000 capture,
which feeds only the stretch row untrimmed, sat 0.02 % inside that row's bound; that capture is now
held to the larger of its own tenth and trim_range's. The converter stability bench finds both of
the S2D's loops on the netlist as extracted before it moves either output end: with the attenuators,
a string from stage2 reached sum2 through stage1 once stage1 had lost its probe end.
