# Nosval

Nosval is an automatic gain control hard macro for the ECG and EMG channel of a wearable chip on
SKY130. It takes 100 to 400 mV peak at 1 kHz from the notch filter and delivers 500 mV peak around VCM
to the ADC. The ADC reference (VREF, 1.2 V) feeds the macro's res_high_po divider, so the output common
mode (VREF/2) and the regulated peak are ratiometric to the ADC's full scale. A 4-bit trim register
sets the target in steps of 9 mV (1.8 % of 500 mV), and the Tcl procedure in trim/ finds the code on a
tester.

The loop is proportional. A peak detector charges the hold node H, a difference amplifier compares H
with the trimmed target VTGT and drives the control input VC of a Gilbert-cell VGA. The 40 pF hold
capacitor sits between H and VC across the inverting difference amplifier (a Miller hold), so the
200 pA release sink moves VC at 5 V/s and the release takes tens of milliseconds while the loop gain
stays that of a proportional loop with A = 60.

Every block is a hand-written SPICE subcircuit on the kit's 1.8 V devices, and the trim register is
synthesised from SystemVerilog to sky130_fd_sc_hd cells and simulated as transistors in every
whole-circuit testbench.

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
| spice/nosval_det.spice | super-diode peak detector, R_att, release sink, hold capacitor |
| spice/nosval_diff.spice | hold buffer and inverting difference amplifier (A = 60) |
| spice/nosval_divider.spice | res_high_po string, VCM tap, 16 target taps, transmission-gate tree |
| spice/nosval_opamp_p.spice, spice/nosval_opamp_n.spice | two-stage Miller op-amps with indirect compensation, PMOS and NMOS input |
| spice/nosval_bias.spice | IBIAS mirrors for every block |
| rtl/nosval_trim_reg.sv | trim register, reset to 1000 |

## Results

Every figure below comes from the schematic (transistors, with junction areas and estimated wire
loads), in the CI run of `signoff run signoff/nosval.toml` on 2026-12-23, and is read from that run's
build/signoff/nosval/spec/values.csv and bench logs. Rows with mismatch give the worst of 8 fixed seeds
at each corner. No figure comes from the model or an extracted layout yet.

| Row | Bench | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| regulation_typical | main | ≤ 4 % | 1.72 % | | | met |
| regulation | regulate | ≤ 10 % | 1.54 % | 1.35 % | 1.57 % | met |
| amplitude_trimmed | trimcheck | ≤ 4 % | 0.30 % | 0.43 % | 0.24 % | met on the schematic, the row asks for the extracted core |
| trim_range | trimrange, 8 seeds | ≥ 0 % | 10.8 % | 11.1 % | 10.7 % | met |
| trim_step | trimstep | ≤ 2 % | 1.84 % | 1.95 % | 1.79 % | met |
| compression | comp | ≤ 1 dB | 0.18 dB | 0.16 dB | 0.20 dB | met |
| compression_mismatch (own row) | comp, 8 seeds | ≤ 1 dB | 0.21 dB | 0.17 dB | 0.41 dB | met |
| attack | step | ≤ 10 ms | 1.73 ms | 2.74 ms | 1.73 ms | met |
| startup | startup | ≤ 20 ms | 1.73 ms | 2.73 ms | 1.73 ms | met |
| stability | stab | ≥ 55 deg | no value | no value | 62.4 deg | unmet at tt and slow, see below |
| supply_current | idd | ≤ 150 µA | 63.7 µA | | | met |
| gain_low | vga | ≤ 1.25 | 1.14 | 1.18 | 0.93 | met |
| gain_high | vga | ≥ 5 | 6.14 | 6.71 | 5.35 | met |
| gain_rail (own row) | vga | ≥ 0.5 | 1.14 | 1.18 | 0.91 | met |
| loop_gain | loop | ≥ 6 | 36.9 | 51.0 | 27.1 | met |
| untrimmed (stretch) | trimrange, 8 seeds | ≤ 5 % | 3.53 % | 3.07 % | 3.62 % | met |
| thd (stretch) | thd | ≤ 1 % | 1.56 % | 1.38 % | 1.81 % | missed |
| output noise (goal) | noise | none | 398 µV rms | 397 µV rms | 631 µV rms | reported by the stretch row output_noise |
| release | model | 20 to 100 ms | | | | model not built |
| amplitude_trimmed_mismatch, model_agreement | model | | | | | model not built |
| logic_bench, logic_reset, flow_* | trim register | | | | | not built |

The main bench (make sim) read 505.3 mV on the first 180 mV plateau, 508.6 mV at 300 mV and 505.3 mV
after the return to 180 mV, with an attack of 1.73 ms and a release of 36.8 ms. The release row itself
is judged on the model, over temperature, once the model exists.

The stab bench prints the phase margin of every case. Its smallest margins in the CI run were 65.2 deg
at tt (hold buffer), 66.8 deg at slow (detector at 10 nA) and 62.4 deg at fast (hold buffer). The VCM buffer
read 74.5 deg at tt, 80.7 deg at slow and 65.3 deg at fast with 20 pF while sourcing 1 µA. At tt and
slow the detector case at 110 nA has no crossover: its op-amp output is on the rail, because D must
reach about 1.45 V on an attack and the detector diode drops 0.44 V (tt) and 0.54 V (slow) above it.
The row therefore gives no value at those corners and is listed in signoff/pending, with the attempts
made.

Outside CI, in a clean clone of the same commit, `make sim` printed the main bench's figures above, `make
trim CORNER=ss SEED=3` found code 0110 (0.86 % error against 2.72 % at code 1000), and `make trim-check
CORNER=ss SEED=3` read at most 0.86 % over supply and temperature with that code.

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

The VCM and VOUT load limits are the range over which the stability row is run (stab testbench, VCM
at 0 and 20 pF, sourcing and sinking 1 µA, VOUT at 0 and 5 pF). A decoupled VCM puts the buffer's
output pole below its unity-gain frequency.

## Using it

The tools come with the machine image: ngspice, Yosys, Tcl with tcllib, GNU make and `signoff`. The
project needs `signoff`, the sign-off command, and the kit under `PDK_ROOT`. Two commands set it up
and run it:

```
make sim     # the whole AGC at tt, 1.8 V, 27 C, input 180, 300, 180 mV peak
make test    # Tcl tests, then signoff run on each configuration in signoff/
```

`make sim` prints the settled peak of each plateau and the attack and release times. The tester's trim
runs as `make trim CORNER=ss SEED=3` (CORNER is tt, ss or ff; SEED a mismatch seed), which prints the
code and the error before and after trim and saves the code in build/trim/. `make trim-check CORNER=ss
SEED=3` then sweeps that code over VDD 1.71 and 1.89 V and 0 and 70 C.

The trim search sets the bits from the MSB down at 250 mV peak and 1 kHz, keeps a bit while the settled
peak stays below 500 mV, and returns the nearer of the last two codes. A settled peak is the mean
positive peak over the last 3 cycles of a 12 ms run.

## Sign-off

`signoff run signoff/nosval.toml` runs every testbench at the corners tt (1.8 V, 27 C), slow (ss,
1.71 V, 0 C, high resistors and capacitors) and fast (ff, 1.89 V, 70 C, low), with 8 fixed mismatch
seeds where matching matters, and holds each figure to the specification. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints. That list holds every row not met, with its best figure and the
reason, and every part not built yet: the Verilog-A model and the rows it judges, the trim register's
logic bench and OpenROAD flow, the drawn core, and the four planted faults.

CPU time of each testbench in that CI run, summed over its runs (`tclsh scripts/bench_times.tcl
build/signoff/nosval`, which takes each run's time from its files; every run is one single-threaded
ngspice job, so this is its CPU time where it had a core to itself). The machine has 8 cores. The whole
.ci/run took 14.4 minutes of wall time and 108 CPU-minutes, of which `make test` took 864 s.

| Testbench | Runs | CPU seconds |
|---|---|---|
| comp | 27 | 2257 |
| trimrange | 24 | 1362 |
| trimcheck | 3 | 737 |
| trimstep | 3 | 616 |
| step | 3 | 379 |
| main | 1 | 325 |
| loop | 3 | 224 |
| stab | 3 | 189 |
| startup | 3 | 178 |
| regulate | 3 | 103 |
| thd | 3 | 88 |
| noise | 3 | 22 |
| idd | 1 | 20 |
| vga | 3 | 12 |

The main bench simulates 180 ms of the whole AGC in 325 s, which is 33 ms per CPU-minute.

## Documents

doc/design_review.rst holds the review findings of the architecture with their failing cases and the
runs that cover them, and doc/design_notes.rst the design failures met on the way, each with its cause
and fix.
