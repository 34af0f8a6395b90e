# Nosval

Nosval is an automatic gain control hard macro for the ECG and EMG channel of a wearable chip on
SKY130. It takes 100 to 400 mV peak at 1 kHz from the notch filter and delivers 500 mV peak around VCM
to the ADC. The ADC reference (VREF, 1.2 V) feeds the macro's res_high_po divider, so the output common
mode (VREF/2) and the regulated peak are ratiometric to the ADC's full scale. A 4-bit trim register
sets the target in steps of 6 mV (1.2 % of 500 mV), and the Tcl procedure in trim/ finds the code on a
tester.

The loop is proportional. A peak detector charges the hold node H, a difference amplifier compares H
with the trimmed target VTGT and drives the control input VC of a Gilbert-cell VGA. The 40 pF hold
capacitor sits between H and VC across the inverting difference amplifier (a Miller hold), so the
200 pA release sink moves VC at 5 V/s and the release takes tens of milliseconds while the loop gain
stays that of a proportional loop with A = 60.

Every block is a hand-written SPICE subcircuit on the kit's 1.8 V devices, and the trim register is
synthesised from SystemVerilog to sky130_fd_sc_hd cells and simulated as transistors in every
whole-circuit testbench. The core of the signal path (the VGA, both converters and the divider) is
drawn in Magic from the kit's device generators, and every whole-circuit testbench simulates its
extraction.

## Block diagram

```
 VREF --> divider (res_high_po string, 16-tap TG tree) --> VTGT -----------------+
              | VCM tap                  ^ TRIM[3:0]                            |
              v                          |                                      v
          VCM buffer --> VCM pin    trim register <-- TRIM_D, TRIM_LD, RST_N   difference
                                                                               amplifier --> VC
 VIN --> S2D --> VGA (Gilbert cell) --> D2S --> VOUT                            ^       |
                      ^ VC                       |                             | H     |
                      |                          v                             |       |
                      |                    peak detector --> H ----------------+       |
                      |                                      |                         |
                      |                               CH 40 pF (Miller hold)           |
                      |                                      +-------------------------+
                      +----------------------------------------------------------------+
```

| File | Block |
|---|---|
| spice/nosval_agc.spice | macro top level |
| spice/nosval_s2d.spice | single-to-differential converter, gain 0.25 per side |
| spice/nosval_vga.spice | Gilbert multiplier (PMOS quad) with its bias mirror |
| spice/nosval_d2s.spice | differential-to-single converter, gain 5 |
| spice/nosval_det.spice | super-diode peak detector, R_att, release sink, hold capacitor, hold-state switches, the seek sink with its timer, and the drive sense with the replica timer that gates it |
| spice/nosval_diff.spice | hold buffer and inverting difference amplifier (A = 60), output stages held off in power-down |
| spice/nosval_divider.spice | res_high_po string of 200 units, VCM tap, 16 target taps, transmission-gate tree, power-down switch at the string's foot |
| spice/nosval_opamp_p.spice, spice/nosval_opamp_n.spice | two-stage Miller op-amps with indirect compensation, PMOS and NMOS input; the PMOS one as a core (drawn inside the converters) and a wrapper with wire estimates (VCM buffer) |
| spice/nosval_bias.spice | IBIAS mirrors for every block, power-down shunt and pull-ups, wake timer current |
| spice/nosval_mode.spice | hold-state line from PD and HOLD, wake timer |
| rtl/nosval_trim_reg.sv | trim register, reset to 1000 |
| layout/nosval_core.tcl | Magic entry script; draws one block from layout/BLOCK.tcl |

## Results

Every figure in this section comes from one run unless it names another: the CI run of 8337819, which is
`.ci/run` on a fresh clone with an empty HOME on 2026-12-26, on a machine of 8 cores. In that run
signoff/nosval.toml and signoff/nosval_core.toml ended SIGNOFF PASS, and signoff/nosval_crossing.toml
ended SIGNOFF OPEN, with gain_rail missed and on the pending list. The figures are read from the
spec/values.csv of each configuration under build/signoff/ and from the bench logs, and doc/datasheet.md
and its plots are the ones that `make datasheet` wrote from that run's results, with signoff/pending as
committed after it (the reasons name that run).
The output level of every row is its amplitude, half the peak-to-peak of VOUT.
The level column says what was simulated: "extracted core" means that the VGA, the converters and the
divider ran from their extracted layouts (capacitance only) and the other blocks from the schematic,
with junction areas and estimated wire loads; "extracted" that every cell of the bench is drawn;
"schematic" a bench without the drawn blocks; "model" the Verilog-A model, with its parameters from
block benches on the extracted core. Rows with mismatch give the worst seed at each corner, and a row
marked "own row" is the project's own, beyond the specification's. Every bench of signoff/nosval.toml
runs at reltol=1e-3, and the decks that load a trim code at trtol=0.7 as well; the core's configuration
keeps reltol=1e-4 (design notes, "Solver tolerance").

| Row | Bench | Limit | tt | slow | fast | Level | Status |
|---|---|---|---|---|---|---|---|
| regulation_typical | main | ≤ 4 % | 1.35 % |  |  | extracted core | met |
| regulation | regulate | ≤ 10 % | 0.835 % | 0.801 % | 0.790 % | extracted core | met |
| amplitude_trimmed | trimcheck | ≤ 4 % | 0.677 % | 0.776 % | 0.451 % | extracted core | met |
| amplitude_trimmed_mismatch | trimmodel, worst of 20 seeds | ≤ 4 % | 0.766 % | 0.820 % | 0.835 % | model | met |
| trim_range | trimrange, worst of 8 seeds | ≥ 0 % | 3.34 % | 3.07 % | 3.63 % | extracted core | met |
| trim_step | trimstep | ≤ 2 % | 1.22 % | 1.22 % | 1.21 % | extracted core | met |
| compression | comp | ≤ 1 dB | 0.205 dB | 0.177 dB | 0.259 dB | extracted core | met |
| attack | step | ≤ 10 ms | 1.74 ms | 1.73 ms | 1.74 ms | extracted core | met |
| release | model | 20 to 100 ms | 34.8 ms (0 C) | 37.8 ms (0 C) | 31.8 ms (0 C) | model | met |
| stability | stab | ≥ 55 deg | 65.3 deg | 66.7 deg | 62.4 deg | extracted core | met |
| startup | startup | ≤ 20 ms | 1.74 ms | 2.74 ms | 1.74 ms | extracted core | met |
| supply_current | idd | ≤ 150 µA | 73.4 µA |  |  | extracted core | met |
| gain_low | vga | ≤ 1.25 | 1.03 | 1.03 | 0.949 | extracted | met |
| gain_high | vga | ≥ 5 | 7.08 | 7.49 | 6.41 | extracted | met |
| loop_gain | loop | ≥ 6 | 43.2 | 49.5 | 35.8 | extracted core | met |
| model_agreement | agree | ≤ 2 % | 0.137 % | 0.150 % | 0.0787 % | model against the extracted core | met |
| untrimmed | trimrange, worst of 8 seeds | ≤ 5 % | 5.04 % | 5.36 % | 4.64 % | extracted core | stretch, missed |
| thd | thd | ≤ 1 % | 0.665 % | 0.608 % | 0.745 % | extracted core | stretch, met |
| logic_bench | rtl | ≤ 0 | 0 |  |  | logic | met |
| logic_reset | rtl | ≤ 0 | 0 |  |  | logic | met |
| flow_violations | flow | ≤ 0 | 0 |  |  | logic | met |
| flow_setup_slow | flow | ≥ 0 ns | 14.1 ns |  |  | logic | met |
| flow_hold_slow | flow | ≥ 0 ns | 3.29 ns |  |  | logic | met |
| flow_setup_fast | flow | ≥ 0 ns | 15.4 ns |  |  | logic | met |
| flow_hold_fast | flow | ≥ 0 ns | 3.79 ns |  |  | logic | met |
| output_noise | noise | none | 247 µV | 254 µV | 239 µV | extracted core | stretch, reported |
| offset_amplitude (own row) | offset | none | -16.0 % |  |  | extracted core | stretch, reported |
| amplitude_trimmed_transistors (own row) | trimsample, worst of 2 seeds | ≤ 4 % | 0.459 % | 0.569 % | 0.940 % | extracted core | met |
| trim_range_wide (own row) | trimrange, worst of 16 seeds | ≥ 0 % | 2.95 % |  |  | extracted core | met |
| trim_step_fine (own row) | trimstep | ≤ 1.4 % | 1.22 % | 1.22 % | 1.21 % | extracted core | met |
| compression_mismatch (own row) | comp, worst of 8 seeds | ≤ 1 dB | 0.688 dB | 0.681 dB | 0.730 dB | extracted core | met |
| compression_cold_fast (own row) | comp | ≤ 1 dB |  |  | 0.211 dB (0 C, 1.71 V) | extracted core | met |
| gain_rail (own row) | vga | ≥ 0.5 | 1.03 | 1.03 | 0.935 | extracted | met |
| release_sink_spread (own row) | irel, σ/mean of 8 samples | σ/mean ≤ 0.03 | 0.00921 | 0.00993 | 0.00754 | schematic | met |
| detector_closed_na (own row) | stab | ≥ 10 nA | 60.0 nA | 10.0 nA | 110 nA | extracted core | met |
| pd_current (own row) | pdcurrent | ≤ 1000 nA | 2.19 nA | 1.27 nA | 38.9 nA | extracted core | met |
| pd_retention (own row) | pdretention | ≤ 4 % | 1.27 % | 1.65 % | 1.49 % | extracted core | met |
| pd_retention_crest (own row) | pdretention | ≤ 10 % | 3.66 % | 4.38 % | 5.42 % | extracted core | met |
| wake (own row) | wake | ≤ 20 ms | 8.26 ms | 11.3 ms | 6.26 ms | extracted core | met |
| hold_leak (own row) | holdleak | ≤ 2.5 pA | 0.0670 pA | 0.00670 pA | 1.35 pA | schematic | met |
| hold_drift (own row) | holddrift | ≤ 2 % | 0.575 % | 0.578 % | 1.32 % | extracted core | met |
| hold_return (own row) | holdreturn | ≤ 4 % | 0.303 % | 0.369 % | 0.406 % | extracted core | met |
| sense_edges (own row) | regulate | ≤ 0 | 0 | 0 | 0 | extracted core | met |

The logic and flow rows run once, with no corner, and time slow and fast themselves. The drawn core has
its own configuration, which checks DRC (the KLayout deck and Magic's rules) and LVS of the four drawn
blocks and judges one row on each block alone, on its extraction:

| Row | Bench | Limit | tt | slow | fast | Level | Status |
|---|---|---|---|---|---|---|---|
| vga_span | vgaspan | ≥ 4 | 7.44 | 7.26 | 7.88 | extracted | met |
| divider_step | dividerstep | ≤ 2 % | 1.20 % | 1.20 % | 1.20 % | extracted | met |
| s2d_stability | s2dstab | ≥ 55 deg | 66.7 deg | 66.8 deg | 66.5 deg | extracted | met |
| d2s_stability | d2sstab | ≥ 55 deg | 71.5 deg | 70.9 deg | 72.1 deg | extracted | met |

signoff/nosval_crossing.toml judges the gain span, the lowest gain over VC, the loop gain and the
compression at ff transistors with high resistors and capacitors, 70 C, at 1.71 and 1.89 V (the worst
of the two supplies is given):

| Row | Bench | Limit | fast_high_rc | Level | Status |
|---|---|---|---|---|---|
| gain_low (own row) | vga | ≤ 1.25 | 0.477 (1.71 V) | extracted | met |
| gain_high (own row) | vga | ≥ 5 | 5.53 (1.71 V) | extracted | met |
| gain_rail (own row) | vga | ≥ 0.5 | 0.414 (1.89 V) | extracted | missed, pending |
| loop_gain (own row) | loop | ≥ 6 | 26.7 (1.71 V) | extracted core | met |
| compression (own row) | comp | ≤ 1 dB | 0.282 dB (1.89 V) | extracted core | met |

The loop regulates the positive peak, so the output's DC offset from mismatch moves the amplitude
(half the peak-to-peak) one for one. The S2D now attenuates after its op-amps, and the VGA quad and the
op-amps' boost sources and load bottoms are four times the area they had in the CI run of 7c3ac6d.
Over the 16 seeds of trim_range_wide at tt the code 1000 amplitude has a standard deviation of 14.0 mV,
against 24.3 mV on 71fdbb8 (`signoff sim` of trimrange with 16 samples; design
notes, "Trim span against the signal path's offset"). amplitude_trimmed_mismatch and
compression_mismatch, which that run missed at 7.48 to 8.53 % and 1.46 to 1.49 dB, are now met. The
model's trim found codes between 0011 and 1101 for every seed. The worst seed of compression_mismatch
(sample 5 at every corner) reads about 448 mV at 100 mV input, where the gain and
with it the converters' and the VGA's offset at VOUT are largest. The stretch row untrimmed misses for
3 of the 24 samples (5.36 % at most), and the mean of the code 1000 amplitude sits 1.7 % below 500 mV
over the 16 seeds of trim_range_wide, so the samples nearest to code 1111 set both trim_range (3.07 %
at slow, sample 7) and trim_range_wide (2.95 % at tt, sample 16).

compression_cold_fast, the project's own row, is the compression row at ff with low R and C and 0 C
at both ends of the supply, where the VGA's pair once turned half of its quad off at 400 mV (1.06 dB at
1.71 V on 92048c6; design notes, "VGA quad turning off at 400 mV at ff and 0 C"). The rows of
signoff/nosval_crossing.toml hold ff with high R and C at 70 C, where the pair once left saturation at
full control (gain_high 3.62 at 1.71 V and no regulation at 100 mV on 8f5af94; design notes, "VGA pair
out of saturation at ff with high R and C, hot"). The project's own gain_rail misses there, with the
gain positive (0.459 and 0.414), and is on the pending list; make crossings, in the CI run's clone,
found no other miss at the nine crossings (design notes, "Corner crossings").

The main bench (the regulation_typical row, which `make sim` also runs) read a settled amplitude of
493.2 mV on the first 180 mV plateau, 497.2 mV at 300 mV and 493.2 mV after the return to 180 mV (crests
493.7, 497.3 and 493.7 mV), with an attack of 1.74 ms and a release of 34.8 ms. The release row is
judged on the model, and `make release-check` runs the main bench at every corner at 0 and 70 C for
comparison (doc/release_transistors.csv, written by that target in the clone of 8337819 that the CI run
used, drawn core extracted). The two agree within 2.0 ms at every point:

| Corner | Model, 0 C | Transistors, 0 C | Model, 70 C | Transistors, 70 C |
|---|---|---|---|---|
| tt | 34.8 ms | 33.8 ms | 35.8 ms | 34.8 ms |
| slow | 37.8 ms | 36.8 ms | 39.8 ms | 39.8 ms |
| fast | 31.8 ms | 29.8 ms | 31.8 ms | 30.8 ms |

The trimcheck bench found code 1001 at tt and fast and 1000 at slow (the search at 1.8 V and 27 C), and
read at most 0.68, 0.78 and 0.45 % over VDD 1.71 and 1.89 V by 0 and 70 C with that code. The
trimsample bench runs the same search on the whole circuit with 2 mismatch samples and reads the
amplitude of the code found at 1.8 V and 27 C and at the corner's own supply and temperature. It found
1000 for both samples at tt, 1000 and 0111 at slow and 1001 and 1000 at fast, and read at most 0.46,
0.57 and 0.94 %. With the search on the positive peak the samples of an earlier circuit had read 5.09
to 6.43 % (design notes, "Trim on the positive peak with mismatch"). The model's trim with 20 samples
found codes 0011 to 1100, 0011 to 1101 and 0011 to 1100 at tt, slow and fast, for an untrimmed
amplitude at most 5.99, 6.46 and 5.53 % off.

The wake bench powers down with the gain held at either end of its range and wakes at 1 ms. From the
low end, the seek ended 9.23, 12.22 and 7.23 ms after PD fell at tt, slow and fast, each within a
cycle of the first crest at which the detector's op-amp drove (9.26, 12.25 and 7.25 ms), and the
output was within 10 % of 500 mV from 8.26, 11.26 and 6.26 ms on. From the high end every seek ended
within 0.3 ms. The regulate bench counted no edge of the drive sense in 12 ms at any corner
(sense_edges).

The stab bench sweeps the detector's conduction from 200 pA to 110 nA at codes 1000 and 1111 and prints
every margin. A case without a crossover passes only with the op-amp output shown at its rail. At slow
the detector closes up to 10 nA at code 1111 and saturates from 30 nA at 1.708 V, and at tt it saturates
at 110 nA (1.798 V). The smallest margins are those of the hold buffer (65.3 deg at tt, 62.4 deg at
fast) and of the detector at 10 nA at slow (66.7 deg at code 1000, 66.8 deg at 1111). The converters'
op-amps are judged on their own extraction in the core's configuration, so stab covers the VCM buffer,
the detector, the hold buffer and the inverting stage, and fails on any other set.

The noise bench regulates a DC input 0.2 V above VCM and takes the operating point of its .noise runs
from 2 ms of transient from a preset hold state (design notes), since under the sparse solver that
.noise needs the stepping methods failed at fast and the default transient fallback left VOUT near
the rail. Its post script voids the run unless VOUT lies within 20 mV of VTGT and VC inside the
corner's span for gains 1.25 to 5 (vga bench), and unless the operating point has settled (it moved by
at most 3 µV). It read 247, 254 and 239 µV rms from 1 Hz to 10 kHz at tt, slow and fast, and
doc/datasheet.md gives the ECG and EMG bands and each block's share. The VGA gives 160, 171 and 143 µV
of that (36 to 46 % of the power), followed by the D2S (113, 109 and 120 µV) and the S2D (101, 98 and
107 µV). The S2D gave 334 µV at tt in the CI run of 7c3ac6d, when it attenuated ahead of its op-amps. The design notes explain why tt and slow read nearly the same figure.

The offset bench (tt only, row offset_amplitude, which binds nothing) holds VIN 20 mV below, at and
20 mV above VCM at 100 and 250 mV peak input, from a preset hold state. The loop regulates the positive
peak, which moves by at most 1.4 mV, so the offset moves the amplitude (half the peak-to-peak) by about
the path gain times the offset:

| Input peak | VIN − VCM | Settled peak | Settled trough | Amplitude | Change, % of 500 mV |
|---|---|---|---|---|---|
| 100 mV | −20 mV | 487.9 mV | 598.4 mV | 543.2 mV | +11.1 % |
| 100 mV | 0 | 488.4 mV | 486.9 mV | 487.7 mV | |
| 100 mV | +20 mV | 489.3 mV | 325.9 mV | 407.6 mV | −16.0 % |
| 250 mV | −20 mV | 496.3 mV | 578.3 mV | 537.3 mV | +8.3 % |
| 250 mV | 0 | 496.2 mV | 495.6 mV | 495.9 mV | |
| 250 mV | +20 mV | 496.3 mV | 424.5 mV | 460.4 mV | −7.1 % |

At 100 mV and −20 mV the output clips at ground, so the amplitude stays near 543 mV where the path
gain would give about 590 mV. The negative half of the output takes the whole change, so a 20 mV
difference between VIN's DC level and VCM changes the swing at the ADC by 7 to 16 % of 500 mV. The
trim search reads the amplitude, so it takes out the macro's own output offset at 250 mV input, but
not a difference between VIN and VCM that the front end brings after trim.

The make targets below ran outside CI in the clone of 8337819 that the CI run used, after it, every
block from its schematic except in make release-check, which runs the drawn core extracted:

- `make trim CORNER=ss SEED=3` read 486.98 mV at code 1000 (2.60 %) and found code 1010 at 499.21 mV
  (0.16 %), and `make trim-check CORNER=ss SEED=3` read at most 0.54 % over supply and temperature
  with that code.
- `make sim` was not run on its own: it runs the main bench at tt, whose figures in the CI run are
  those above.
- `make model CORNER=ss` read a release of 37.75 ms at 0 C and 39.75 ms at 70 C and a settled amplitude
  of 496.99 and 498.67 mV at 250 mV.
- `make release-check` wrote the table above.

The divider's own bench (benches/divider.sp, not part of sign-off, run with `ngspice -b` at tt in a
clone of d54c3fc) read every step within 5.992 to 6.004 mV, 2.32 µA from VREF, the power-down switch at
0.018 % of the string, and 0.24 nA from VREF in power-down, with VTGT at VREF.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog supply and ground |
| VIN | input | VCM ± 0.4 V | signal from the notch filter, DC level equal to VCM |
| VOUT | output | VCM ± 0.5 V regulated | signal to the ADC; at most 5 pF and no DC load |
| VCM | output | VREF/2 = 0.6 V | buffered common mode for the front end; at most 20 pF and ±1 µA, must not be decoupled |
| VREF | input | 1.2 V | ADC reference, loads the divider with at most 5 µA |
| IBIAS | input | 1 µA into the pin | bias current, sunk by a diode-connected NMOS |
| TRIM_D[3:0] | digital input | 0 / VDD | trim code |
| TRIM_LD | digital input | 0 / VDD | loads TRIM_D on its rising edge |
| RST_N | digital input | 0 / VDD | asserted low, resets the code to 1000; hold it low during the supply ramp |
| PD (net pwrdn) | digital input | 0 / VDD | power-down while high; the trim code and the held gain are kept |
| HOLD (net gain_hold) | digital input | 0 / VDD | gain hold while high; raise it before an artefact reaches VIN or within 20 µs of VOUT first passing its regulated crest |

The VCM and VOUT load limits are the range over which the stability row is run (stab testbench, VCM
at 0 and 20 pF, sourcing and sinking 1 µA, VOUT at 0 and 5 pF). A decoupled VCM puts the buffer's
output pole below its unity-gain frequency.

## Power-down and gain hold

Both modes rest on one hold state, in which nothing charges or discharges H. The detector op-amp's
bias is cut, its output-stage gate is pulled to VDD and its output is parked on the hold buffer's
output through a transmission gate, so the MOS diode sees only the buffer's offset. The release
sink's cascode gate is pulled to VSS. spice/nosval_mode.spice makes the hold-state line from both
pins, and each block buffers the pins it uses with its own inverters.

While HOLD is high the macro is in the hold state, and the hold buffer, the inverting stage and the
signal path keep running, so VOUT follows VIN at the held gain. HOLD protects the gain only if it
arrives before the detector has charged H on the artefact. On a step from 250 to 400 mV peak with HOLD
raised 20 µs after VOUT first passed its regulated crest, the artefact's crest was 2.8 % below 1.6
times the regulated one (holdreturn bench at tt in the CI run of 8337819, 771.8 mV against 1.6 times
496.2 mV). HOLD must
therefore rise before the artefact reaches VIN, or within 20 µs of VOUT first passing its regulated
crest. That suits a pacemaker-pulse or stimulation-artefact signal from the chip's own logic. Lead-off
and motion detectors take milliseconds and are too slow.

While PD is high every bias current is zero: IBIAS is shunted to VSS (the chip's bias source may stay
on, and its current is then the source's, not the macro's), the PMOS reference lines are tied to VDD,
the output stages of the difference amplifier's op-amps are held off, and the divider's bottom switch
opens, so the string floats up to VREF. VOUT and VCM are not driven while PD is high and must not be
relied on. In the pdcurrent bench of the same run they settled within 0.29 mV (VOUT) and 5.8 mV (VCM) of
VSS at every corner. For 64 to 72 µs after PD falls, while the converters' op-amps restart, VOUT
swings towards VDD (restart_us in the pdretention bench of that run; 8.0 to 9.3 µs in the CI run of
7c3ac6d, before the changes of the signal path; which of them lengthened it was not examined), and the ADC must ignore it until
the hold state ends. The trim register keeps its code (only RST_N resets it), and the charge on CH,
which is the held gain, is kept except for leakage. PD forces the hold state directly from the pin,
ahead of the bias and divider switches, and the hold state stays for about 0.3 ms after PD falls (16.7
nA into 6.4 pF) while the bias lines, VCM, VTGT and the hold loop settle. PD overrides HOLD. RST_N is
independent of both.

A held gain that leaked to its low end during a long power-down would come back at the release rate
(tens of milliseconds). After every hold state the detector therefore seeks: a second sink of five times
the release current runs until the detector op-amp first drives its output stage, sensed on a fifth-size
copy of that stage, or until the seek timer (6.4 pF) has run down. A held gain that was right ends the
seek at the first crest. The sense itself only works while a replica of the seek timer (7.2 pF, charged
in the same hold state and run down by a copy of the same sink) holds its window open; afterwards the
sense load is off and a pull-up holds the sense high, so the sense does not switch in regulation (row
sense_edges) and nothing that the sense does acts back on the replica. In a low-gain wake deck on the
schematic the window closed 21.6, 23.5 and 19.4 ms after the hold state at tt, slow and fast, an eighth
longer than the seek timer by the ratio of the capacitors (design notes, "Drive sense gated by a replica
of the seek timer"). The wake bench fails unless the seek ends within a cycle of the first crest at
which the detector's op-amp drives.

The mode rows (pd_current, pd_retention, pd_retention_crest, wake, hold_leak, hold_drift and
hold_return) are the project's own, in signoff/nosval.toml, judged at every corner; their figures are
in the results table above.

A HOLD raised during start-up freezes the uncharged high-gain state, and the output clips until HOLD
falls. Power-up with PD or HOLD high is an ordinary attack once they fall.

## Using it

The tools come with the machine image: ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with its
stock flow, Magic, netgen, KLayout, Tcl with tcllib, GNU make and `signoff`. The project needs
`signoff`, the sign-off command, and the kit under `PDK_ROOT`. The datasheet's plots need gnuplot
(Debian package gnuplot-nox), which .ci/run installs.

```
make sim            # the whole AGC at tt, 1.8 V, 27 C, input 180, 300, 180 mV peak
make trim CORNER=ss SEED=3   # the tester's search on transistors
make trim-check CORNER=ss SEED=3   # that code over supply and temperature
make model CORNER=ss         # the Verilog-A model from block benches at that corner
make rtl            # the trim register's Icarus testbench and reset test
make flow           # the trim register through the stock OpenROAD flow
make test           # layout, Tcl tests, then signoff run on every configuration in signoff/ at once
make layout         # the four drawn blocks into build/layout/
make lvs            # DRC and LVS of the drawn blocks
make pex            # the regulate bench at tt on the extracted core
make crossings      # each block's shortest bench, the compression and the loop gain at nine crossings of the ranges
make release-check  # the main bench at every corner at 0 and 70 C into doc/release_transistors.csv
make datasheet RUN="CI run of 1a471e4"  # doc/datasheet.md from build/signoff/
```

`make sim` prints the settled amplitude and crest of each plateau and the attack and release times.
The tester's trim runs as `make trim CORNER=ss SEED=3` (CORNER is tt, ss or ff; SEED a mismatch seed),
which prints the code and the error before and after trim and saves the code in build/trim/. `make
trim-check CORNER=ss SEED=3` then sweeps that code over VDD 1.71 and 1.89 V and 0 and 70 C.

The trim search sets the bits from the MSB down at 250 mV peak and 1 kHz, keeps a bit while the settled
amplitude stays below 500 mV, and returns the nearer of the last two codes. The settled amplitude is
the mean of half the peak-to-peak of VOUT over the last 3 whole cycles of an 8 ms run of that code
alone, which starts from a preset hold state (H and VC moved 6 mV a code, with VC less H above its
settled level so that the loop settles by attack), with the register checked to hold the code over
the capture. The loop regulates the positive peak against VTGT, so the output's DC offset from
mismatch moves the amplitude one for one, and the search on the amplitude trims it out at 250 mV. The
search and the settled amplitude are in trim/tester.tcl, which the trim testbenches, the model's trim
and the transient post-processing share.

## Model

model/nosval_agc.va is the Verilog-A model of the loop, compiled by OpenVAF and run in ngspice. It
holds the loop's equations in continuous time:

| Part | Equation | Parameters from |
|---|---|---|
| signal path | VOUT = VCM + OS(VC) + G(VC) (VIN − VCM), inside the output swing | DC sweep of S2D, VGA and D2S over VC from 0.3 to 1.7 V, G as the gain over the first 100 mV of input (degree-6 polynomial), OS as a cubic |
| detector | current (min(VOUT − e, D_max) − H)/R_att into H while positive | 1 kHz transient of the detector with H held at 1.1 V: the crest above H at which its charge balances the sink, less an ideal rectifier's share, gives e; the peak of D on a 1.45 V input gives D_max |
| hold | sink I_rel out of H, CH from H to VC | DC current out of H (sink and leakage) and AC of CH at the run's temperature |
| difference amplifier | VC = VTGT + vc_os + A (VTGT − H), between its rails | DC sweep of H around the code 1000 tap |
| divider | VTGT = tap of the loaded code, VCM | DC over the 16 codes |

model/model.tcl writes two transistor decks (the divider, path and difference amplifier at DC, and the
detector alone), reads their figures, fits the parameters and runs the model. The transistor decks
include the sign-off's header and netlist, so the drawn blocks run from their extraction and a
mismatch sample carries its draws into the model. They run with a start-up file of their own
(design notes). The dc deck walks one chain of points a temperature, coldest first, through every
supply, and the detector deck runs one cycle at each of five crests above H (6, 12, 20, 35 and 70 mV,
the last for a sink far stronger than the design's) and one saturating cycle (design notes, "Model dc
deck as one chain" and "Release fault without a value"). Three command benches use it:

| Testbench | Row | What it runs |
|---|---|---|
| model | release | parameters at the corner's supply and the row's temperature (0 and 70 C), then the model with the input stepping 180, 300 and 180 mV peak |
| agree | model_agreement | the model's settled amplitude at 250 mV and code 1000 against the same on transistors (the trim deck with the drawn core extracted) |
| trimmodel | amplitude_trimmed_mismatch | parameters at 1.8 V and 27 C and at VDD 1.71 and 1.89 V by 0 and 70 C for one mismatch sample, the tester's search on the model at 1.8 V and 27 C, then that code at the four other conditions |

`make model CORNER=ss` runs the same outside sign-off, on the schematic of every block, at the
corner's own temperature and at 0 and 70 C, and prints the parameters that set the release with the
release and the settled amplitude at 250 mV.

## Trim register

rtl/nosval_trim_reg.sv holds TRIM_D on the rising edge of TRIM_LD and resets asynchronously to 1000
while RST_N is low. Yosys maps it to sky130_fd_sc_hd cells for the analog testbenches (make netlist).
`make rtl` runs its self-checking Icarus testbench and its reset test and prints failures and
unknown_after_reset. `make flow` places and routes it with the stock OpenROAD flow on sky130hd at a 20
ns TRIM_LD period into build/flow, and prints the routing violations and the setup and hold slack at the
slow and fast corners with a 5 % derate. The kit has no Liberty at 1.71 V and 0 C or at 1.89 V and 70 C,
so slow is timed with ss_100C_1v60 and fast with ff_n40C_1v95, which are slower and faster than those
corners.

## Layout

layout/nosval_core.tcl runs in Magic once for each block and sources layout/BLOCK.tcl, which places
the kit's generated devices and wires them explicitly. Areas are signoff's figures from the CI run of
8337819.

| Block | Area | Matching |
|---|---|---|
| nosval_vga | 41,341 µm² | quad common-centroid in four wells in a column, x1 in the outer two and x2 in the inner two, each side's B and C order mirrored between its wells, dummies at the row ends; pair and bleeders interleaved with dummies, loads and degeneration side by side with end dummies |
| nosval_divider | 23,423 µm² | one row of 200 units plus an end dummy each side, mirrored about the centre so that the VCM tap and the odd codes' taps are common-centroid (the even codes' taps, 1000 among them, one unit off); switch and inverter left of the tree |
| nosval_s2d | 21,524 µm² | each op-amp pair interdigitated ABBA with dummies, its four boost devices on one centroid across two rows; resistor units interleaved common-centroid with end dummies |
| nosval_d2s | 17,697 µm² | as the S2D |

The four blocks take 103,985 µm². doc/core.png shows them, drawn from the GDS by doc/core_plot.py
(`$PYTHON_EXE doc/core_plot.py` after `make layout`).

The detector is not drawn yet. Its two timers are MIM capacitors on the schematic
(sky130_fd_pr__cap_mim_m3_1): the seek timer 2 × 40 × 40 µm (3,200 µm², 6.4 pF) and the replica that
gates the drive sense 2 × 40 × 40 plus 20 × 20 µm (3,600 µm², 7.2 pF), 6,800 µm² of MIM together,
beside the hold capacitor's 22 × 30 × 30 µm (19,800 µm²). The charging PMOS of each timer (l = 4 µm)
and the seek's discharge switch (l = 1 µm) are long so that their off leakage at fast and 70 C stays
below the 380 pA run-down, and each timer's first inverter (l = 4 µm) so that the slow ramp draws
little crossbar current; spice/nosval_det.spice gives the reason beside each device.

## Sign-off

`signoff run signoff/nosval.toml` runs every testbench at the corners tt (1.8 V, 27 C), slow (ss,
1.71 V, 0 C, high resistors and capacitors) and fast (ff, 1.89 V, 70 C, low), with 8 fixed mismatch
seeds where matching matters (20 for the model's trimmed amplitude, 2 for the trimmed amplitude on
transistors, and 16 at tt for the trim range in the project's row trim_range_wide), and holds each figure to the specification. `signoff run signoff/nosval_core.toml`
checks DRC and LVS of the drawn blocks and judges one row on each block alone, on its extraction.
`signoff run signoff/nosval_crossing.toml` judges gain_low, gain_high, gain_rail, loop_gain and
compression at ff transistors with high resistors and capacitors, 70 C, 1.71 and 1.89 V, a crossing of
the specification's ranges that the three corners do not hold; it has its own configuration because a
corner in signoff/nosval.toml would run every row there. Both transistor configurations take their
cells and benches from signoff/nosval.parts.toml. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints. That list holds every row not met, with its best figure and
the reason, and every item not finished.

Five planted faults are in place, each a patch that signoff applies to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/hold_loop_default_cc.patch | the hold loop's inverting stage left on the op-amp's default Miller capacitor | stability |
| tests/faults/release_sink_one_unit.patch | the release sink's output stack cut to one unit, a 1:10 mirror in place of 1:100 | release, on the model |
| tests/faults/layout_pair_drain.patch | one finger of the converters' op-amp pair drawn with its drain on the wrong net | LVS |
| tests/faults/trim_reg_reset_code.patch | the trim register reset to 0000 in place of 1000 | logic_bench |
| tests/faults/hold_sink_running.patch | the release sink's cascode gate taken straight from the reference, so the sink runs in the hold state | hold_leak |

Time of each testbench, summed over its runs, from the CI run of 8337819 (`tclsh scripts/bench_times.tcl
build/signoff/nosval`, which takes each run's time from the times of its files), beside its budget in
the architecture plan (Nosval architecture, Verification, Simulation budget). Every run is one
single-threaded ngspice job or Tcl command, and CI ran up to 8 at once on the 8 cores, so a run's time
is at least its CPU time. signoff can write a run's command file before the run starts, so a run that
waited for a core may count its wait too. The budget holds on a machine as fast as the one that reviewed
the plan, where the regulate bench of a0822fd at tt, run alone, took 36 s. On the machine of this run
the same bench (`signoff sim signoff/nosval.toml regulate --corner tt` in a clone of a0822fd, nothing
else running) took 75.2 s of wall time just before the CI run, so this machine ran 2.1 times slower
than the plan's. The last column scales each time by 36 s over 75.2 s; it is an estimate, since the
bench times of the CI run of 7c3ac6d did not follow that machine's yardstick either. trimsample came
after the plan and has no budget in it.

| Testbench | Runs | CI of 8337819 (s) | Budget (s) | Scaled to the plan's machine (s) |
|---|---|---|---|---|
| trimmodel | 60 | 3684 | 1200 | 1764 |
| comp | 29 | 3846 | 1600 | 1841 |
| trimrange | 32 | 7242 | 1200 | 3467 |
| trimcheck | 3 | 2763 | 600 | 1323 |
| trimsample | 6 | 1836 | none | 879 |
| trimstep | 3 | 2764 | 450 | 1323 |
| stab | 3 | 1133 | 450 | 542 |
| pdretention, holdreturn, holddrift, wake, pdcurrent | 15 | 3562 (1367, 936, 649, 513, 97) | 1000 | 1705 |
| main | 1 | 937 | 400 | 449 |
| loop, step, startup, thd, regulate, offset | 16 | 3104 (926, 652, 368, 247, 456, 455) | 1300 | 1486 |
| agree, model, noise | 12 | 673 (236, 134, 303) | 500 | 322 |
| flow, vga, idd, irel, holdleak, rtl | 33 | 262 (71, 113, 58, 17, 3, 0) | 200 | 125 |
| all | | 31806 (530 CPU-min) | 8900 (148 CPU-min) | 15226 (254 CPU-min) |

signoff/nosval_crossing.toml, which ran beside the others, adds comp 526 s, loop 1140 s and vga 337 s
(2 runs each, 2003 s together, 959 s scaled); it came after the plan and has no budget in it.

The testbenches add up to 31806 s (530 CPU-minutes), an estimated 254 CPU-minutes on the plan's machine
against its 148, so the budget is exceeded. The sign-off's spec check took 4107 s of wall time and its
faults check 486 s (four of four faults caught); the checks of signoff/nosval_core.toml took 86 s
and the spec check of signoff/nosval_crossing.toml 589 s, both beside it. `make test` took 4637 s,
with the 371 Tcl tests, the layout and the three configurations, and the whole of .ci/run 4642 s of
wall time (77.4 minutes) and 32233 s of user CPU time (537 CPU-minutes). That is over the plan's 30
minutes on this machine, and by the yardstick about 37 minutes on the plan's machine, so CI is over its
30 minutes there too. CI's cut-off is 120 minutes.

Against the CI run of 7c3ac6d (25282 s of testbenches, 67.7 minutes of wall time) the run has 8 more
trimrange runs (the 16 seeds of trim_range_wide at tt), a comp plateau at 400 mV 3 ms longer, and a
larger circuit: side by side on this machine, with other runs beside them, one trimrange run at tt
without mismatch took 258 s of wall time and 162 s of user time on 8337819 against 227 and 151 s on
71fdbb8. The other budgets were not timed side by side. No row, corner, seed or figure's definition
was cut to meet a budget. trimrange holds codes 1111, 1000 and 0000 for 8, 10 and 6 ms, which its
captures need on the amplitude at slow (design notes, "Trim on the positive peak with mismatch" and
"Trim register flipping in a quiet stretch at trtol=2").

- trimstep, trimrange, trimcheck, trimsample and pdretention load a trim code, and their decks keep
  steps of at most 2 us with a truncation tolerance of 0.7. At 4 and 8 us the register check stopped
  trimstep runs on a flipped flop (design notes, "Trim register flipping at 4 and 8 us steps"), at
  the default truncation tolerance the flops flip at data edges (design notes, "Trim register held
  by the truncation tolerance"), at 2 one trimrange run lost a code in a quiet stretch (design
  notes, "Trim register flipping in a quiet stretch at trtol=2"), and at 1 one pdretention run lost
  it where the wake timer ended a power-down (design notes, "Trim register flipping where the wake
  timer ends a power-down"). trimstep holds each of its 16 codes for 7 cycles, which the
  tenth-of-margin check of its captures needs at slow (0.9 mV left to settle after a code step
  against 0.07 mV allowed), so each of its 3 runs simulates 117 ms: a 12 ms lead, then 15 codes of
  7 ms.
- The mode benches simulate 110 ms (holdreturn, a 100 ms artefact), 116 ms (holddrift, a 100 ms hold)
  and 60 ms (pdretention, two 20 ms power-downs) at each corner, at steps of at most 5, 10 and 2 us.
  The return run took 13 % longer at 10 us steps (design notes).
- trimmodel runs 20 seeds at every corner, each with the dc chain and the detector deck at five
  conditions; the detector deck has had its 70 mV segment back since the release fault went without
  a value (design notes, "Release fault without a value").
- stab runs two codes at seven detector currents at every corner, with operating points that still
  fall back to gmin stepping in part (design notes, "Stab decks in gmin stepping").

The sign-off starts its runs in the order of the rows that use them, the locked rows first, whatever
the order of the [[bench]] entries; the mode rows, which are the project's own, start last.

## Documents

doc/design_review.rst holds the review findings of the architecture with their failing cases and the
runs that cover them, and doc/design_notes.rst the design failures met on the way, each with its cause
and fix, the release at the corner ends, the table of corner crossings and the side-by-side table of
the solver tolerance. scripts/tolerance.tcl prints that table from two runs' spec/values.csv
(`tclsh -encoding utf-8 scripts/tolerance.tcl signoff/nosval.toml REFERENCE CANDIDATE`): every figure of
the reference beside the candidate's at the same place, and the tenth of the row's margin that it may
move by.

doc/datasheet.md is generated by `make datasheet` from the results of the last sign-off run in
build/signoff/ (spec/values.csv, report.json and the bench captures of both configurations). RUN must
name that run, since the datasheet quotes it under every table and plot, and the target refuses to run
without it. The plots need gnuplot, from the Debian package gnuplot-nox, which the machine image does not
carry and .ci/run installs. CI writes the datasheet of its own run at the end.
