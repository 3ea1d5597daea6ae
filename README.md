# easbridge

easbridge is a ratiometric converter for piezoresistive Wheatstone bridges, built as an
IP block for low-power microcontrollers on IHP SG13G2. It powers an off-chip bridge for one
488 ns clock period in every 64, samples the bridge outputs and the excitation voltage on
capacitors during that pulse, and converts their ratio with a second-order incremental
delta-sigma modulator. A SystemVerilog controller sequences the phases and decimates the
bit stream into an unsigned code. Everything runs from the chip's 1.2 V rail (1.08 to
1.32 V, 0 to 85 C) with sg13_lv MOS devices, cap_cmim capacitors and rhigh resistors.

The input capacitors sample the bridge with their top plates cut off from the integrator
and shorted together, so the top plates follow the bridge common mode and only the
differential charge is kept. The reference capacitors sample the voltage across the
excitation pins in the same pulse. After the bridge is switched off its outputs fall to
ground, and the first integrator takes the charge. The code is therefore a ratio, and the
converter needs no reference buffer.

## Block diagram

```
 vdd -[eb_excite]- exp ---------+------- off-chip bridge, 5 kOhm arms
                                |
 inp, inn <---------------------+
 exn (bridge return) -----------'
   |
   v
 [eb_sampler] input and reference capacitors, span switches, top-plate short and purge
   | topp, topn
   v
 [eb_int1] OTA1, autozero, Cf1, SC CMFB --- y1 ---> [eb_int2] OTA2, Cs2 = Cf2, SC CMFB
   |                                        |              | y2
   |                                        '--> [eb_comparator] <--'
   |                                            StrongARM, sign(y1 + y2)
   v                                                 | d
 [eb_bias] beta multiplier, start-up, VCM     [eb_controller] phases, warm-up, decimation
 [eb_drivers] phase buffers                   <-----'          -> code, valid
```

eb_sampler and eb_int1 together form eb_frontend. The top-level subcircuit easbridge holds
every analog block. The controller is RTL and is simulated with the transistors through
ngspice's d_cosim and Icarus Verilog.

## Results

Every figure below comes from one run of .ci/run on a clean clone of this revision, that
is `signoff run signoff/easbridge.toml` at the three corners of the specification (tt at
1.2 V and 27 C, ss at 1.08 V and 0 C, ff at 1.32 V and 85 C). The circuits are the first
transistor-level cut, simulated as schematics with estimated wire loads; no block is drawn
yet. Noise and linearity are model figures whose parameters come from transistor runs at
the same corner. Rows that are not met yet, or whose part is not built, stand in
signoff/pending.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| ota_gain | at least 54 dB | 63.6 dB | 63.9 dB | 58.2 dB | schematic |
| stability_int1 | at least 60 deg | 89.9 deg | 97.6 deg | 87.9 deg | schematic |
| stability_int2 | at least 60 deg | 81.8 deg | 87.0 deg | 81.3 deg | schematic |
| stability_cm | at least 45 deg | 61.8 deg | 60.3 deg | 65.7 deg | schematic |
| startup, 1 us ramp (1 ms ramp) | at most 31.25 us | 0.34 us (0) | 0.54 us (0) | 0.19 us (0) | schematic |
| settling, 10 kOhm arms | at most 0.01% | 0.00086% | 0.00028% | 0.00008% | schematic |
| offset, worse span, 8 mismatch samples | at most 0.25 mV/V | 0.068 mV/V | 0.172 mV/V | 0.051 mV/V | schematic |
| supply_ratio, worse span | at most 0.05 mV/V | 0.020 mV/V | 0.029 mV/V | 0.002 mV/V | schematic |
| noise, 256 cycles | at most 15 uV rms | 8.74 uV rms | | | model estimate |
| inl, 256 cycles | at most 0.05% of span | 0.0045% | 0.0060% | 0.0034% | model |
| power_analog | part of 30 uW | 11.8 uW | | | schematic |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | RTL |

The conversions of 32 cycles agree with the model to the code in that run:

| Input | Span | Corner | Transistor code | Model code | Ratio from the transistor code |
|---|---|---|---|---|---|
| +5 mV/V | +/-10 mV/V | tt | 348 | 348 | 4.972 mV/V |
| 0 | +/-10 mV/V | tt | 264 | 264 | 0.000 mV/V |
| -7 mV/V | +/-10 mV/V | tt | 146 | 146 | -6.984 mV/V |
| +5 mV/V | +/-40 mV/V | tt | 285 | 285 | 4.972 mV/V |
| 0 | +/-40 mV/V | tt | 264 | 264 | 0.000 mV/V |
| -7 mV/V | +/-40 mV/V | tt | 234 | 234 | -7.102 mV/V |
| +5 mV/V | +/-10 mV/V | slow | 349 | 349 | 5.031 mV/V |
| +5 mV/V | +/-10 mV/V | fast | 348 | 348 | 4.972 mV/V |

Each transistor conversion, four warm-up cycles and 32 conversion cycles, took 190 to
236 s of wall time on one core, with the other runs of the sign-off sharing the eight cores
of the development machine. The whole of .ci/run took 14 minutes there. The noise estimate
adds the sampling and transfer kT/C of the input capacitors to the OTA noise of the transfer
and autozero phases from .noise (8.7 uV rms against a stretch goal of 8 uV).

## Sign-off

The project's sign-off is the `signoff` command, which this project needs installed beside
ngspice, Icarus Verilog and Yosys. `signoff run signoff/easbridge.toml` runs every bench at
the corners of the specification and judges each row. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which
CI prints at the end of every run.

## Using the converter

### Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V rail of the host chip |
| exp | analog out | bridge excitation, high for one period of each cycle |
| exn | analog in | bridge return, sensed by the reference capacitors |
| inp, inn | analog in | bridge outputs |
| clk | in | 2.048 MHz |
| rst_n | in | asynchronous reset, released on a clock edge |
| enable | in | converts continuously while high |
| span | in | 0 for +/-10 mV/V, 1 for +/-40 mV/V |
| short_mode | in | 1 for 32 cycles, 0 for 256 cycles |
| code[15:0] | out | unsigned result |
| code_span, code_short | out | span and length that produced code |
| valid | out | high for one clock when code is new |

### Timing

A cycle is 64 clock periods (31.25 us) and a conversion is 32 or 256 cycles. Valid is high
for the whole of period 63 of the last cycle, and code, code_span and code_short change at
its start and hold until the next valid. The enable, span and short_mode pins pass a
two-stage synchroniser and are taken on the rising edge that starts a conversion, so a
change made in response to valid applies to the conversion after the next one. Read
code_span and code_short with each code rather than assuming the pins. When enable falls
the running conversion completes and gives its code. After reset, and whenever enable
rises from idle, the converter runs four warm-up cycles before cycle 0 so that autozero and
common-mode feedback have recovered.

### Code to ratio

With N cycles, the code runs from N/2 to N/2 + N(N-1)/2 and mid-scale is N(N+1)/4. The ratio
is

    ratio = FS (code - N(N+1)/4) / (N(N+1)/4)

with FS = 15.625 mV/V in the narrow span and 62.5 mV/V in the wide span. A 32-cycle
conversion resolves 0.059 mV/V a code in the narrow span. The input range is 64% of FS.

## Building and testing

Two commands do all the set-up on a fresh machine with the tools above:

    make convert        # one 32-cycle conversion at tt; RATIO=5 SPAN=10 by default
    make test           # unit tests of the measurement scripts and the controller benches

`make convert` prints the transistor code, the model code and the converted ratio.
`make signoff` runs the whole sign-off, which takes about a quarter of an hour on eight
cores.
.ci/run installs the packages, runs `make test`, runs `signoff run` on each configuration
in signoff/ and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, easbridge at the top |
| rtl/ | eb_controller.sv |
| model/ | eb_model.sv, the real-number model of the modulator |
| benches/ | ngspice decks, the bench board and the controller testbenches |
| scripts/ | measurement and bench scripts, in Python |
| tests/ | pytest tests of the scripts on signals of known answer |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |

## Bench conditions

The bench bridge has four 5 kOhm arms and reaches the chip through 0.1 Ohm, 1 nH and 0.5 pF
of package per pin. Each pin is loaded with 0.3 pF, the loading of the kit's analog pad
cell sg13g2_IOPadAnalog that the pad bench measures (`signoff sim signoff/easbridge.toml pad
--corner CORNER` gave 0.26 pF at each corner and a leakage of 0.13, 0.05 and -1.1 nA at tt,
slow and fast), and the two sense pins keep the kit's 2 um rppd secondary-protection
resistor. The
pad cell itself is not simulated in the converter benches, because its separate clamp
fingers made the operating point fail and the transient seven times slower. The converter
is fed from a rail with 0.5 Ohm of source resistance and 1 nF of decoupling.
