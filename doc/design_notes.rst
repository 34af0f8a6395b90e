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
(drawn core extracted). The supply current rises by about 8 uA.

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

Each block's shortest bench was run once at the crossings that the supply, temperature and process
ranges allow, with ``make crossings`` (scripts/crossings.tcl, results in build/crossings) on commit
a63acb4. The drawn blocks are simulated from their extraction and the rest from the schematic.
Every figure met its row, so no crossing became a row of its own. The margins of the gain span are
the closest: gain_low 1.19 against 1.25 at ss with low resistors, and gain_high 5.34 against 5 at ff
and 1.71 V.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - slow and cold (ss, 1.71 V, 0 C, high R and C)
     - fast and hot at low supply (ff, 1.71 V, 70 C, low R and C)
     - ss with low R and C (1.89 V, 70 C)
     - ff with high R and C (1.71 V, 0 C)
   * - stability (stab), deg
     - 66.75
     - 62.44
     - 63.53
     - 65.30
   * - detector_closed_na (stab), nA
     - 10
     - 60
     - 110
     - 30
   * - s2d_stability (s2dstab), deg
     - 86.72
     - 84.69
     - 85.94
     - 86.00
   * - d2s_stability (d2sstab), deg
     - 64.99
     - 66.56
     - 67.85
     - 63.95
   * - divider_step (dividerstep), %
     - 1.764
     - 1.764
     - 1.764
     - 1.764
   * - gain_low (vga)
     - 1.077
     - 1.014
     - 1.192
     - 0.986
   * - gain_high (vga)
     - 6.27
     - 5.34
     - 5.75
     - 5.72
   * - gain_rail (vga)
     - 1.076
     - 0.996
     - 1.185
     - 0.984
   * - vga_span (vgaspan)
     - 5.84
     - 5.67
     - 5.44
     - 5.84
   * - release_sink_spread (irel, 8 seeds)
     - 0.020
     - 0.019
     - 0.016
     - 0.020
   * - regulation (regulate), %
     - 1.64
     - 1.54
     - 1.62
     - 1.57

At slow and cold the detector loop closes at 10 nA at code 1111 and saturates from 30 nA, exactly
at the row's limit. The stab log of that run shows the op-amp output at 1.554 V for 1 nA, 1.596 V for
3 nA and 1.657 V for 10 nA, and at 1.708 V (2 mV from VDD) from 30 nA up.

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

Trim register flipping at 5 us steps under gear
-----------------------------------------------

To shorten CI, the trim decks were tried with gear integration at steps of up to 5 us, as in the
main bench. In a trimstep run at tt, code 0101 read 481.3 and 481.2 mV for two cycles after its load
and then 526.0 mV, the level of code 1010, with no edge on any input, and the largest step read
7.77 %. The main bench only holds the reset code, which the flops kept at 5 us, but a loaded code can
flip. The trim decks keep their 2 us limit. Under the KLU solver with that limit every code held, and
trimstep read 1.85 % at tt.
