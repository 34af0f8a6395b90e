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
| spice/nosval_d2s.spice | differential-to-single converter, gain 4 |
| spice/nosval_det.spice | super-diode peak detector, R_att, release sink, hold capacitor, hold-state switches and the seek sink |
| spice/nosval_diff.spice | hold buffer and inverting difference amplifier (A = 60), output stages held off in power-down |
| spice/nosval_divider.spice | res_high_po string of 200 units, VCM tap, 16 target taps, transmission-gate tree, power-down switch at the string's foot |
| spice/nosval_opamp_p.spice, spice/nosval_opamp_n.spice | two-stage Miller op-amps with indirect compensation, PMOS and NMOS input; the PMOS one as a core (drawn inside the converters) and a wrapper with wire estimates (VCM buffer) |
| spice/nosval_bias.spice | IBIAS mirrors for every block, power-down shunt and pull-ups, wake timer current |
| spice/nosval_mode.spice | hold-state line from PD and HOLD, wake timer |
| rtl/nosval_trim_reg.sv | trim register, reset to 1000 |
| layout/nosval_core.tcl | Magic entry script; draws one block from layout/BLOCK.tcl |

## Results

The figures below come from the CI run of `signoff run signoff/nosval.toml` on commit f66280c
(2026-12-24), which ended SIGNOFF PASS, and are read from its build/signoff/nosval/spec/values.csv and
bench logs. doc/datasheet.md carries the table of the CI run of 90732c5 with every plot. The level column says what was
simulated: "extracted core" means that the VGA, the converters and the divider ran from their extracted
layouts (capacitance only) and the other blocks from the schematic, with junction areas and estimated
wire loads; "extracted" that every cell of the bench is drawn; "schematic" a bench without the drawn
blocks; "model" the Verilog-A model, with its parameters from block benches on the extracted core.
Rows with mismatch give the worst seed at each corner. The CI run of 610d743 read the same figure on
every row, ended SIGNOFF PASS for both configurations as well, and wrote doc/datasheet.md.

| Row | Bench | Limit | tt | slow | fast | Level | Status |
|---|---|---|---|---|---|---|---|
| regulation_typical | main | ≤ 4 % | 1.89 % | | | extracted core | met |
| regulation | regulate | ≤ 10 % | 1.60 % | 1.64 % | 1.53 % | extracted core | met |
| amplitude_trimmed | trimcheck | ≤ 4 % | 0.31 % | 0.19 % | 0.51 % | extracted core | met |
| amplitude_trimmed_mismatch | trimmodel, 20 seeds | ≤ 4 % | 1.07 % | 0.99 % | 0.93 % | model | met |
| trim_range | trimrange, 8 seeds | ≥ 0 % | 11.0 % | 11.0 % | 11.1 % | extracted core | met |
| trim_step | trimstep | ≤ 2 % | 1.85 % | 1.94 % | 1.80 % | extracted core | met |
| compression | comp | ≤ 1 dB | 0.23 dB | 0.20 dB | 0.20 dB | extracted core | met |
| compression_mismatch (own row) | comp, 8 seeds | ≤ 1 dB | 0.45 dB | 0.74 dB | 0.28 dB | extracted core | met |
| attack | step | ≤ 10 ms | 1.73 ms | 2.74 ms | 1.73 ms | extracted core | met |
| release | model, 0 and 70 C | 20 to 100 ms | 41.8 / 43.8 ms | 45.8 / 48.8 ms | 38.8 / 38.8 ms | model | met |
| startup | startup | ≤ 20 ms | 1.73 ms | 2.73 ms | 1.73 ms | extracted core | met |
| stability | stab | ≥ 55 deg | 65.2 deg | 66.8 deg | 62.4 deg | extracted core | met |
| detector_closed_na (own row) | stab | ≥ 10 nA | 60 nA | 10 nA | 110 nA | extracted core | met |
| release_sink_spread (own row) | irel, 8 seeds | σ/mean ≤ 0.03 | 0.018 | 0.020 | 0.017 | schematic | met |
| supply_current | idd | ≤ 150 µA | 70.1 µA | | | extracted core | met |
| gain_low | vga | ≤ 1.25 | 1.10 | 1.08 | 1.00 | extracted | met |
| gain_high | vga | ≥ 5 | 5.95 | 6.27 | 5.46 | extracted | met |
| gain_rail (own row) | vga | ≥ 0.5 | 1.10 | 1.08 | 0.98 | extracted | met |
| loop_gain | loop | ≥ 6 | 35.7 | 45.4 | 28.1 | extracted core | met |
| model_agreement | agree | ≤ 2 % | 0.13 % | 0.13 % | 0.11 % | model against the extracted core | met |
| untrimmed (stretch) | trimrange, 8 seeds | ≤ 5 % | 3.23 % | 3.17 % | 3.20 % | extracted core | met |
| thd (stretch) | thd | ≤ 1 % | 0.35 % | 0.29 % | 0.54 % | extracted core | met |
| output_noise (stretch, no bound) | noise | none | 378 µV rms | 378 µV rms | 32.5 mV rms | extracted core | reported; the fast figure came from a failed operating point, which the bench now rejects (see below) |
| logic_bench, logic_reset | rtl | 0 | 0, 0 | | | logic | met |
| flow_violations | flow | 0 | 0 | | | logic | met |
| flow_setup_slow, flow_hold_slow | flow | ≥ 0 ns | 14.1, 3.29 ns | | | logic | met |
| flow_setup_fast, flow_hold_fast | flow | ≥ 0 ns | 15.4, 3.79 ns | | | logic | met |

The logic and flow rows run once, with no corner, and time slow and fast themselves. The drawn core has
its own configuration, and `signoff run signoff/nosval_core.toml` ended SIGNOFF PASS in the same CI
run: DRC clean in the KLayout deck and Magic's rules and LVS matched for the four blocks, and every row
met on the extraction.

| Row | Block | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| vga_span | nosval_vga | vgaspan | ≥ 4 | 5.93 | 5.84 | 6.59 |
| divider_step | nosval_divider | dividerstep | ≤ 2 % | 1.764 % | 1.764 % | 1.764 % |
| s2d_stability | nosval_s2d | s2dstab | ≥ 55 deg | 86.1 deg | 86.7 deg | 85.1 deg |
| d2s_stability | nosval_d2s | d2sstab | ≥ 55 deg | 65.9 deg | 65.0 deg | 66.9 deg |

The divider was redrawn after that run, with 200 units, 6 mV taps and a power-down switch, so the
divider_step row above and the trim rows of the first table describe the old 9 mV string. The rows
that the new string bears on read as follows in `signoff sim` on the extracted core, on commit 938710d
for divider_step and on e8f40c4 (which adds only the own row) for the others:

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| divider_step | dividerstep | ≤ 2 % | 1.200 % | 1.200 % | 1.200 % |
| trim_step | trimstep | ≤ 2 % | 1.26 % | 1.32 % | 1.22 % |
| trim_step_fine (own row) | trimstep | ≤ 1.4 % | 1.26 % | 1.32 % | 1.22 % |
| trim_range | trimrange, 8 seeds | ≥ 0 % | 7.26 % | 7.29 % | 7.33 % |
| untrimmed (stretch) | trimrange, 8 seeds | ≤ 5 % | 2.46 % | 2.44 % | 2.39 % |
| model_agreement | agree | ≤ 2 % | 0.13 % | | |

The CI run of 90732c5 on a fresh clone ran every row with the 6 mV string and the modes, with a
detector whose drive sense was gated by the seek window (since reverted, design notes). It met every
row except amplitude_trimmed_mismatch and release, whose model runs stopped on that detector (README,
Sign-off). Among its figures at tt, slow and fast: regulation 1.75, 1.80 and 1.68 %; amplitude_trimmed
0.67, 0.66 and 0.46 %; trim_step and trim_step_fine 1.26, 1.30 and 1.22 %; trim_range at least 7.44,
7.47 and 7.51 % over 8 seeds; compression_mismatch at most 0.24, 0.21 and 0.23 dB; model_agreement
0.13, 0.13 and 0.12 %; output_noise 378.2, 378.0 and 387.9 µV from checked operating points; and
regulation_typical 2.03 % at tt. The model runs of c66a649 (`signoff sim` of the model bench at every
corner) read a release of 41.75 and 43.75 ms at tt (0 and 70 C), 45.75 and 48.75 ms at slow and 38.75
ms at fast, and `signoff sim` of trimmodel and agree with 4 seeds at every corner read
amplitude_trimmed_mismatch at most 0.63, 0.74 and 0.65 % and model_agreement 0.13, 0.13 and 0.11 %;
the row's 20 seeds were not run on that commit. `signoff sim` of trimstep and noise at every corner on c66a649 read
trim_step_fine 1.26, 1.30 and 1.22 % and output_noise 378.2, 378.0 and 387.9 µV, each noise run from a
checked operating point.

The schematic's own bench (benches/divider.sp, not part of sign-off) read every step within 6.00 ±
0.01 mV, 2.32 µA from VREF at tt, the switch at 0.018 to 0.020 % of the string at tt, ss and ff, and
at most 0.3 nA through VREF in power-down, with VTGT at VREF.

The main bench (make sim) read 505.1 mV on the first 180 mV plateau, 509.4 mV at 300 mV and 505.1 mV
after the return to 180 mV, with an attack of 1.73 ms and a release of 42.8 ms. The release row is
judged on the model, and `make release-check` runs the main bench at every corner at 0 and 70 C for
comparison (doc/release_transistors.csv, commit 61dc9a0, drawn core extracted). The two agree within
2 ms at every point:

| Corner | Model, 0 C | Transistors, 0 C | Model, 70 C | Transistors, 70 C |
|---|---|---|---|---|
| tt | 41.8 ms | 41.8 ms | 43.8 ms | 42.8 ms |
| slow | 45.8 ms | 45.8 ms | 48.8 ms | 48.8 ms |
| fast | 38.8 ms | 37.8 ms | 38.8 ms | 36.8 ms |

Outside CI, in a fresh clone of c66a649 with an empty HOME, each on the schematic of every block
except make sim, which runs the drawn core extracted:

- `make trim CORNER=ss SEED=3` found code 0111 (0.76 % at code 1000, 0.46 % after trim), and
  `make trim-check CORNER=ss SEED=3` read at most 0.46 % over supply and temperature with that code.
- `make sim` read 505.78, 510.14 and 505.78 mV on the plateaus, an attack of 1.73 ms and a release of
  42.75 ms.
- `make model CORNER=ss` read a release of 44.75 ms at 0 C and 48.75 ms at 70 C and a settled peak of
  508.28 and 509.66 mV at 250 mV.

`make datasheet` ran at the end of the CI run of 90732c5 in its clone, and doc/datasheet.md and its plots
are the ones it generated. They give amplitude_trimmed_mismatch and release as not run, since that run
had no value for them, and the figures of that run's detector, whose drive sense has been reverted since.

The stab bench sweeps the detector's conduction from 200 pA to 110 nA at codes 1000 and 1111 and
prints every margin. A case without a crossover passes only with the op-amp output shown at its rail.
At slow the detector closes up to 10 nA at code 1111 and saturates from 30 nA at 1.708 V, and at tt it
saturates at 110 nA. The smallest margins are those of the hold buffer (65.2 deg at tt, 62.4 deg at
fast) and of the detector at 10 nA at slow (66.8 deg). The converters' op-amps are judged on their own
extraction in the core's configuration, so stab covers the VCM buffer, the detector, the hold buffer
and the inverting stage, and fails on any other set.

The noise bench regulates a DC input 0.2 V above VCM and takes the operating point of its .noise runs
from 5 ms of transient (design notes), since under the sparse solver that .noise needs the stepping
methods failed at fast and the default transient fallback left VOUT near the rail. Its post script
voids the run unless VOUT lies within 20 mV of VTGT and VC inside the corner's span for gains 1.25
to 5 (vga bench). `signoff sim signoff/nosval.toml noise` on commit 41651b0 (drawn core extracted)
read these rms output noise figures from checked operating points, in 33, 30 and 26 s of CPU time:

| Corner | 1 Hz to 10 kHz | ECG band, 0.5 to 150 Hz | EMG band, 20 to 500 Hz | Flicker share | VOUT − VTGT | VC |
|---|---|---|---|---|---|---|
| tt | 378.1 µV | 41.5 µV | 48.3 µV | 53 % | 3.6 mV | 0.887 V |
| slow | 377.9 µV | 40.8 µV | 50.0 µV | 56 % | 3.0 mV | 0.914 V |
| fast | 387.6 µV | 43.3 µV | 47.8 µV | 49 % | 3.7 mV | 0.881 V |

The post script also prints each block's share of the noise from ngspice's device contributions, and
the five largest devices. At every corner the S2D gives 74 to 81 % of the power, and the load bottoms
(XM3A, XM4A) of its two op-amps give 53 to 56 %, followed by the VGA and the D2S. The design notes
explain why tt and slow read nearly the same figure.

The offset bench (tt only, row offset_amplitude, which binds nothing) holds VIN 20 mV below, at and
20 mV above VCM at 100 and 250 mV peak input, from a preset hold state, and took 169 s of CPU time
(`signoff sim signoff/nosval.toml offset --corner tt`, commit 01368e0, drawn core extracted). The loop
regulates the positive peak, which moves by at most 2.1 mV, so the offset moves the amplitude (half
the peak-to-peak) by about the path gain times the offset:

| Input peak | VIN − VCM | Settled peak | Settled trough | Amplitude | Change, % of 500 mV |
|---|---|---|---|---|---|
| 100 mV | −20 mV | 497.7 mV | 598.3 mV | 548.0 mV | +10.0 % |
| 100 mV | 0 | 498.9 mV | 497.1 mV | 498.0 mV | |
| 100 mV | +20 mV | 499.8 mV | 332.6 mV | 416.2 mV | −16.4 % |
| 250 mV | −20 mV | 508.9 mV | 593.7 mV | 551.3 mV | +8.6 % |
| 250 mV | 0 | 508.3 mV | 508.5 mV | 508.4 mV | |
| 250 mV | +20 mV | 508.4 mV | 435.2 mV | 471.8 mV | −7.3 % |

At 100 mV and −20 mV the output clips at ground, so the amplitude stays near 548 mV where the path
gain would give about 625 mV. The 100 mV peaks still fell by up to 0.6 mV per millisecond at the end
of their 12 ms plateaus. The rows that judge the amplitude read the positive peak, which the offset
does not move. The negative half of the output takes the whole change instead, so a 20 mV difference
between VIN's DC level and VCM changes the swing at the ADC by 7 to 17 % of 500 mV.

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
arrives before the detector has charged H on the artefact. On a step from 250 to 400 mV peak with
HOLD raised 20 µs after VOUT first passed its regulated crest, the held gain was 2.5 % below the
regulated one (holdreturn bench at tt, 793.9 mV against 1.6 times 509.1 mV, commit 556e8b4 with the
hold benches' reset held low). HOLD must therefore rise before the artefact reaches VIN, or within
20 µs of VOUT first passing its regulated crest. That suits a pacemaker-pulse or stimulation-artefact signal from the chip's own
logic. Lead-off and motion detectors take milliseconds and are too slow.

While PD is high every bias current is zero: IBIAS is shunted to VSS (the chip's bias source may stay
on, and its current is then the source's, not the macro's), the PMOS reference lines are tied to VDD,
the output stages of the difference amplifier's op-amps are held off, and the divider's bottom switch
opens, so the string floats up to VREF. VOUT and VCM are not driven while PD is high and must not be
relied on. In the pdcurrent bench they settled within 3 mV of VSS at every corner. For about 9 µs
after PD falls, while the converters' op-amps restart, VOUT swings towards VDD (restart_us in the
pdretention bench), and the ADC must ignore it until the hold state ends. The trim register keeps its code (only RST_N resets it), and the charge on CH, which is the
held gain, is kept except for leakage. PD forces the hold state directly from the pin, ahead of the
bias and divider switches, and the hold state stays for about 0.3 ms after PD falls (16.7 nA into
6.4 pF) while the bias lines, VCM, VTGT and the hold loop settle. PD overrides HOLD. RST_N is
independent of both.

A held gain that leaked to its low end during a long power-down would come back at the release rate
(37 ms at tt in the first wake run). After every hold state the detector therefore seeks: a second
sink of five times the release current runs until the detector op-amp first drives its output stage,
sensed on a fifth-size copy of that stage, or for at most about 15 ms. A held gain that was right
ends the seek at the first crest.

The mode rows are the project's own, in signoff/nosval.toml, at every corner. pd_retention,
pd_retention_crest, wake, hold_drift and hold_return below are from `signoff sim signoff/nosval.toml
pdretention wake holddrift holdreturn --corner tt,slow,fast` on commit c66a649, and pd_current and
hold_leak from `signoff sim` of pdcurrent and holdleak at the same corners on the same commit. Every block
ran from its schematic.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| pd_current | pdcurrent | ≤ 1000 nA | 1.49 nA | 0.89 nA | 38.3 nA |
| pd_retention | pdretention | ≤ 4 % | 1.19 % | 1.23 % | 1.58 % |
| pd_retention_crest | pdretention | ≤ 10 % | 2.73 % | 3.15 % | 4.31 % |
| wake | wake | ≤ 20 ms | 7.25 ms | 10.25 ms | 5.25 ms |
| hold_leak | holdleak | ≤ 2.5 pA | 0.067 pA | 0.0067 pA | 1.35 pA |
| hold_drift | holddrift | ≤ 2 % | 0.49 % | 0.48 % | 1.16 % |
| hold_return | holdreturn | ≤ 4 % | 0.21 % | 0.27 % | 0.35 % |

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
make test           # layout, Tcl tests, then signoff run on both configurations in signoff/ at once
make layout         # the four drawn blocks into build/layout/
make lvs            # DRC and LVS of the drawn blocks
make pex            # the regulate bench at tt on the extracted core
make crossings      # each block's shortest bench at the crossings of the ranges
make release-check  # the main bench at every corner at 0 and 70 C into doc/release_transistors.csv
make datasheet RUN="CI run of 1a471e4"  # doc/datasheet.md from build/signoff/
```

`make sim` prints the settled peak of each plateau and the attack and release times. The tester's trim
runs as `make trim CORNER=ss SEED=3` (CORNER is tt, ss or ff; SEED a mismatch seed), which prints the
code and the error before and after trim and saves the code in build/trim/. `make trim-check CORNER=ss
SEED=3` then sweeps that code over VDD 1.71 and 1.89 V and 0 and 70 C.

The trim search sets the bits from the MSB down at 250 mV peak and 1 kHz, keeps a bit while the settled
peak stays below 500 mV, and returns the nearer of the last two codes. A settled peak is the mean
positive peak over the last 3 cycles of a 12 ms run. The search and the settled peak are in
trim/tester.tcl, which the trim testbenches, the model's trim and the transient post-processing share.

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
(design notes). Three command benches use it:

| Testbench | Row | What it runs |
|---|---|---|
| model | release | parameters at the corner's supply and the row's temperature (0 and 70 C), then the model with the input stepping 180, 300 and 180 mV peak |
| agree | model_agreement | the model's settled peak at 250 mV and code 1000 against the same on transistors (the trim deck with the drawn core extracted) |
| trimmodel | amplitude_trimmed_mismatch | parameters at 1.8 V and 27 C and at VDD 1.71 and 1.89 V by 0 and 70 C for one mismatch sample, the tester's search on the model at 1.8 V and 27 C, then that code at the four other conditions |

`make model CORNER=ss` runs the same outside sign-off, on the schematic of every block, at the
corner's own temperature and at 0 and 70 C, and prints the parameters that set the release with the
release and the settled peak at 250 mV.

## Trim register

rtl/nosval_trim_reg.sv holds TRIM_D on the rising edge of TRIM_LD and resets asynchronously to 1000
while RST_N is low. Yosys maps it to sky130_fd_sc_hd cells for the analog testbenches (make netlist).
`make rtl` runs its self-checking Icarus testbench and its reset test and prints failures and
unknown_after_reset. `make flow` places and routes it with the stock OpenROAD flow on sky130hd at a
20 ns TRIM_LD period into build/flow, and prints the routing violations and the setup and hold slack
at the slow and fast corners with a 5 % derate. The kit has no Liberty at 1.71 V and 0 C or at 1.89 V
and 70 C, so slow is timed with ss_100C_1v60 and fast with ff_n40C_1v95, which are slower and faster than those corners.

## Layout

layout/nosval_core.tcl runs in Magic once for each block and sources layout/BLOCK.tcl, which places
the kit's generated devices and wires them explicitly. Areas are signoff's figures from the CI run,
except the divider's, which comes from `signoff run signoff/nosval_core.toml --only drc,lvs` (clean) on
commit 938710d.

| Block | Area | Matching |
|---|---|---|
| nosval_vga | 22,167 µm² | quad common-centroid in a 2 by 2 well cross with dummies at the row ends, pair and bleeders interleaved with dummies, loads and degeneration side by side with end dummies |
| nosval_divider | 22,962 µm² | one row of 200 units plus an end dummy each side, mirrored about the centre so that the VCM tap and the odd codes' taps are common-centroid (the even codes' taps, 1000 among them, one unit off); switch and inverter left of the tree |
| nosval_s2d | 9,127 µm² | each op-amp pair interdigitated ABBA with dummies, resistor units interleaved common-centroid with end dummies |
| nosval_d2s | 14,947 µm² | as the S2D |

The four blocks take 69,203 µm². doc/core.png shows them, drawn from the GDS by doc/core_plot.py
(`$PYTHON_EXE doc/core_plot.py` after `make layout`).

## Sign-off

`signoff run signoff/nosval.toml` runs every testbench at the corners tt (1.8 V, 27 C), slow (ss,
1.71 V, 0 C, high resistors and capacitors) and fast (ff, 1.89 V, 70 C, low), with 8 fixed mismatch
seeds where matching matters (20 for the model's trimmed amplitude), and holds each figure to the
specification. `signoff run signoff/nosval_core.toml` checks DRC and LVS of the drawn blocks and
judges one row on each block alone, on its extraction. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints. That list holds every row not met, with its best figure and the reason, and every item not
finished.

Five planted faults are in place, each a patch that signoff applies to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/hold_loop_default_cc.patch | the hold loop's inverting stage left on the op-amp's default Miller capacitor | stability |
| tests/faults/release_sink_one_unit.patch | the release sink's output stack cut to one unit, a 1:10 mirror in place of 1:100 | release, on the model |
| tests/faults/layout_pair_drain.patch | one finger of the converters' op-amp pair drawn with its drain on the wrong net | LVS |
| tests/faults/trim_reg_reset_code.patch | the trim register reset to 0000 in place of 1000 | logic_bench |
| tests/faults/hold_sink_running.patch | the release sink's cascode gate taken straight from the reference, so the sink runs in the hold state | hold_leak |

Time of each testbench, summed over its runs, from the CI run of 90732c5 on a fresh clone
(`tclsh scripts/bench_times.tcl build/signoff/nosval`, which takes each run's time from the times of its
files), beside the CI run of f66280c. Every run is one single-threaded ngspice job or Tcl command, and CI
ran up to 8 at once on the 8 cores, so a run's time is at least its CPU time. signoff can write a run's
command file before the run starts, so a run that waited for a core may count its wait too.

| Testbench | Runs | CI of 90732c5 (s) | CI of f66280c (s) |
|---|---|---|---|
| trimmodel | 60 | 12234 | 3443 |
| comp | 27 | 7978 | 3524 |
| trimrange | 24 | 5625 | 1630 |
| trimcheck | 3 | 3274 | 985 |
| trimstep | 3 | 2176 | 637 |
| stab | 3 | 1618 | 486 |
| pdretention | 3 | 1599 | not built |
| holdreturn | 3 | 1502 | not built |
| main | 1 | 1140 | 310 |
| holddrift | 3 | 1092 | not built |
| wake | 3 | 780 | not built |
| loop | 3 | 764 | 338 |
| offset | 1 | 755 | not built |
| step | 3 | 709 | 445 |
| agree | 3 | 559 | 152 |
| noise | 3 | 519 | 35 |
| startup | 3 | 469 | 259 |
| thd | 3 | 434 | 151 |
| regulate | 3 | 357 | 160 |
| model | 6 | 305 | 87 |
| pdcurrent | 3 | 161 | not built |
| flow | 1 | 142 | 57 |
| vga | 3 | 112 | 44 |
| idd | 1 | 108 | 28 |
| irel | 24 | 27 | 10 |
| holdleak | 3 | 6 | not built |
| rtl | 1 | 0 | 0 |

The testbenches add up to 44445 s (741 CPU-minutes), and the sign-off's spec check took 5840 s of wall
time, so about 7.6 cores were busy on average. The faults check then took 717 s, most of it the stab
bench again at every corner for the hold-loop fault. `make test` took 6603 s and the whole of .ci/run
110 minutes (45498 s of user CPU time), against the 30 minutes that CI aims at. That run ended SIGNOFF
FAIL for signoff/nosval.toml: the detector then had a sense gated by the seek window, and the model's
detector deck stopped on a failed gmin stepping in 23 trimmodel runs and one model run (design notes),
so trimmodel's time above lacks the model runs of those 23;
the detector is back to its earlier sense since. signoff/nosval_core.toml ended SIGNOFF PASS.

The per-run times are about three times those of the f66280c run, on benches that changed little (main,
180 ms of the whole AGC with the drawn core extracted: 1140 s against 310 s). Two causes were measured.
The machine: the comp bench of 6aca4ef took 179 s at tt here, where the table of that commit gave 82 s.
The circuit: with the modes, a Newton iteration of the comp deck cost 4.6 ms against 3.6 ms without them
(two runs side by side), and the detector's drive sense switches at every crest in regulation, so that
12 ms of the deck took 20004 iterations against 13518 without the modes (design notes). At 1140 s the main bench simulates 9.5 ms per CPU-minute, below the 30 of the
plan, under a full machine.

The sign-off starts its runs in the order of the rows that use them, the locked rows first, whatever
the order of the [[bench]] entries; the mode rows, which are the project's own, start last. The model's
dc deck and the stab decks now start from an operating point given as a nodeset (design notes), which
took the model's dc deck from 135 to 74 s at tt (both beside other simulations), and left true gmin
stepping in 15 of the 39 operating points of the stab bench's code 1000 deck at tt instead of all 39.
The trimmodel runs still spend most of their time in the dc deck's gmin stepping and in the detector's
12 ms transients at five conditions.

## Documents

doc/design_review.rst holds the review findings of the architecture with their failing cases and the
runs that cover them, and doc/design_notes.rst the design failures met on the way, each with its cause
and fix, the release at the corner ends and the table of corner crossings.

doc/datasheet.md is generated by `make datasheet` from the results of the last sign-off run in
build/signoff/ (spec/values.csv, report.json and the bench captures of both configurations). RUN must
name that run, since the datasheet quotes it under every table and plot, and the target refuses to run
without it. The plots need gnuplot, from the Debian package gnuplot-nox, which the machine image does not
carry and .ci/run installs. CI writes the datasheet of its own run at the end.
