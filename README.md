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

## Results

RESULTS_TABLE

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

CPU_TABLE

## Documents

doc/design_review.rst holds the review findings of the architecture with their failing cases and the
runs that cover them, and doc/design_notes.rst the design failures met on the way, each with its cause
and fix.
