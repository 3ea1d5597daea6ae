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

Every figure below comes from one run of .ci/run on a clean clone of revision 3ea6935, that is
`signoff run` on signoff/easbridge.toml and signoff/eb_frontend.toml at the three corners of
the specification (tt at 1.2 V and 27 C, slow: ss at 1.08 V and 0 C, fast: ff at 1.32 V and
85 C). The front end (eb_sampler with eb_int1) is drawn, and its figures are those of the
extracted layout with capacitance parasitics; the other blocks are schematics with estimated
wire loads. Noise and linearity are model figures whose parameters come from transistor
runs at the same corner. Rows that are not met yet, or whose part is not built, stand in
signoff/pending.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| ota_gain | at least 54 dB | 63.6 dB | 64.0 dB | 62.5 dB | schematic |
| stability_int1, worst phase | at least 60 deg | 72.9 deg | 77.5 deg | 63.4 deg | schematic |
| stability_int2, worst phase | at least 60 deg | 70.6 deg | 75.3 deg | 61.6 deg | schematic |
| stability_cm, worst phase | at least 45 deg | 60.9 deg | 63.4 deg | 57.2 deg | schematic |
| startup, 1 us ramp (1 ms ramp) | at most 31.25 us | 0.77 us (0.71) | 1.32 us (0.82) | 0.55 us (0.57) | schematic |
| settling, 10 kOhm arms | at most 0.01% | under 0.000001% | 0.0018% | 0.0007% | extracted |
| frontend_settling, drawn block alone | at most 0.01% | under 0.000001% | 0.0018% | 0.0007% | extracted |
| offset, narrow span, 8 mismatch samples | at most 0.25 mV/V | 0.065 mV/V | 0.080 mV/V | 0.056 mV/V | extracted |
| offset, wide span, 8 mismatch samples | at most 0.25 mV/V | 0.062 mV/V | 0.090 mV/V | 0.066 mV/V | extracted |
| supply_ratio, worse span | at most 0.05 mV/V | 0.0035 mV/V | 0.012 mV/V | 0.016 mV/V | extracted |
| frontend_gain, worse span | at most 1% | 0.21% | 0.83% | 0.25% | extracted |
| sampling_settling, 10 against 5 kOhm arms | at most 0.01% | 0.0009% | 0.015% (not met) | 0.075% (not met) | extracted |
| conversion_typical, six conversions | within 2 codes | 0 to 1 | | | extracted |
| conversion_corners, +5 mV/V narrow | within 2 codes | 0 | 1 | 1 | extracted |
| decision_errors, every conversion | 0 | 0 | 0 | 0 | extracted |
| conversion_from_discharged | within 2 codes | 0 | | | extracted |
| noise, 256 cycles | at most 15 uV rms | 8.74 uV rms | | | model estimate |
| inl, 256 cycles | at most 0.05% of span | 0.0054% | 0.0057% | 0.0036% | model |
| power_analog | part of 30 uW | 11.9 uW | | | transistors |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | RTL |

The noise figure of that run adds the sampling and transfer kT/C of the drawn input capacitors
to the OTA noise of the transfer and autozero phases from .noise (the stretch goal of 8 uV is
missed), and its linearity figure comes from a model that took the front end from two
characterisation points. Both benches now run the model with a front-end table (Model, below),
whose figures at tt differ from these. The conversions of 32 cycles agreed with the model to
within one code:

| Input | Span | Corner | Transistor code | Model code | Ratio from the transistor code |
|---|---|---|---|---|---|
| +5 mV/V | +/-10 mV/V | tt | 349 | 349 | 5.031 mV/V |
| 0 | +/-10 mV/V | tt | 264 | 264 | 0.000 mV/V |
| -7 mV/V | +/-10 mV/V | tt | 146 | 147 | -6.984 mV/V |
| +5 mV/V | +/-40 mV/V | tt | 285 | 285 | 4.972 mV/V |
| 0 | +/-40 mV/V | tt | 264 | 264 | 0.000 mV/V |
| -7 mV/V | +/-40 mV/V | tt | 234 | 235 | -7.102 mV/V |
| +5 mV/V | +/-10 mV/V | slow | 349 | 348 | 5.031 mV/V |
| +5 mV/V | +/-10 mV/V | fast | 349 | 348 | 5.031 mV/V |

The +5 mV/V narrow-span conversion at tt took 473 s of transistor run on one core in
that CI run, with the other runs sharing the eight cores. The comparator decisions are
resolved by forcing a time point every 40 ps around each strobe. Before that change the same
conversion on the schematic front end made 3 decisions of 36 against the sign of y1 + y2 in
100 s; with it, none, in 139 s (`signoff sim signoff/easbridge.toml conversion --corner tt`,
both runs before the front end was drawn). The whole of .ci/run took 48 minutes on eight cores,
against an aim of 30: the eight conversions, the power-up conversion and the planted
faults' reruns now simulate the extracted front end with forced time steps.

The block benches now take their bias and VCM from eb_bias at the corner's supply. At the
fast corner this moved the OTA1 gain from 58.2 to 62.5 dB, the integrator 1 margin from 87.9
to 63.4 deg, the integrator 2 margin from 81.3 to 61.6 deg and the common-mode margin from
65.7 to 57.2 deg, where the new margins are the worst of every phase configuration
(`signoff sim signoff/easbridge.toml ota` and `stability` at `--corner fast`, on the schematic,
before and after the bench change).

### Model

model/eb_model.sv runs the difference equations of the modulator. Every parameter comes from
block runs on the netlist that the bench simulates, at the bench's corner, and a missing one
stops the model:

| Parameter | Block run |
|---|---|
| Input term at -1, -0.5, 0, +0.5 and +1 times the span's limit | a front-end run of each ratio alone, with the transfer loss of the stepped run |
| Reference term and transfer loss | one stepped front-end run of the span |
| leak1, the transfer loss times what integrator 1 keeps between transfers | the stepped run |
| a2 and leak2, the integration loss times what integrator 2 keeps between integrations | the stepped run |
| Gain of OTA1 and of OTA2 against differential output | the .dc sweep of the ota bench, each OTA biased by eb_bias and loaded by the comparator |
| Input-referred noise of one cycle | the noise bench only: kT/C of the drawn capacitors and OTA .noise |

Between table points the model takes the polynomial through all five, because the front end
bends smoothly with the sampled voltage and straight segments would add slope steps of their
own to a linearity sweep. An input outside the table stops the model. The noise enters as one
seeded Gaussian draw a transfer, and every other bench passes zero noise.

The stepped run changes the bench bridge's ratio in period 32 of each cycle, between excitation
pulses, through arm resistors that follow a bench-only control node, and forces the decisions.
After two warm-up cycles and a first cycle without reference charge, seven forced cycles give
the reference term and the transfer loss, and the run's integrator readings give leak1, leak2
and a2. Its input terms away from zero carry what the previous cycles' ratios left: at the fast
corner they lay up to 0.07% of full scale from runs of each ratio alone, with a bow that the
model turned into 0.052% of INL (doc/design_notes.md, Stepped front-end table bent at the fast
corner). A conversion holds one ratio, so each input term comes from a run of its ratio alone,
read with the stepped run's transfer loss; the stepped run's first three cycles are that run at
zero. The four other runs go beside the stepped run, so a span's table takes the stepped run's
wall time at twice its processor time. The conversion bench characterises its own span and the
inl bench both.

MODEL_FIGURES

### Drawn front end

![Layout of eb_frontend](doc/eb_frontend_layout.png)

`make layout` draws eb_frontend with layout/eb_frontend.py, and `make picture` writes the
picture above. The block is 199.7 um by 595.5 um, 118,900 um2 by the sign-off's count, with zero
DRC errors in the kit's deck and an LVS match. The input and reference capacitors form one
common-centroid array of 62.5 fF units with a dummy ring, the reference units at the centre,
and C_AZ, Cf1 and the integrator loads form a second array. The p and n halves and their
top-plate buses are mirror images: in the CI run the offset bench read 205.822 fF and 205.817 fF
of extracted wiring capacitance on the p and n top plates (a difference of 0.0049 fF), and no
coupling from exp.

Corner crossings (fast process at 85 C and 1.08 V, and slow MOS against fast passives and
the reverse at both temperature ends) are run outside CI with `make crossings`; the results
stand in doc/crossings.md.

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

`make test` installs the Python packages that the scripts import (requirements.txt).
`make layout` draws the front end into build/gds/eb_frontend.gds with the Python named by
PYTHON_EXE, which must have the klayout module; `make convert` and `make signoff` draw it
first. `make convert` prints the transistor code, the model code, the converted ratio
and its error against the applied input. `make signoff` runs the converter's sign-off.
`make crossings` runs each block's shortest bench and one conversion at the corner
crossings, which takes about an hour on eight cores. `make flow` routes the controller with
the kit's stock OpenROAD flow into build/flow (the flow bench of the sign-off runs the same
script); the flow's own `make lvs` fails as installed, so the script skips it and the
controller's netlist is checked by the controller bench on the synthesised netlist instead.
The long runs outside CI write their results into doc/: `make model-sweeps` (the model's
transfer curve, dense 256-cycle grid and table check at tt, doc/model_sweeps.md), `make
offset_sweep` and `make agreement_sweep JOBS=8` (offset over 30 mismatch samples and 32-cycle
transistor conversions against the model at every corner, doc/sweeps.md). `make picture`
draws the layout picture, and scripts/datasheet_tables.py, scripts/datasheet_plots.py and
scripts/area_estimate.py write the datasheet's tables and plots from a named run.
.ci/run installs the packages, runs `make test` and `make layout`, runs `signoff run` on
each configuration in signoff/ and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, easbridge at the top |
| layout/ | eb_frontend.py, the klayout.db script that draws the front end, and its picture script |
| rtl/ | eb_controller.sv and eb_clock_gate.sv |
| flow/ | run_flow.py, the stock-flow configuration, the SDC and the report scripts |
| model/ | eb_model.sv, the real-number model of the modulator |
| benches/ | ngspice decks, the bench board and the controller testbenches |
| scripts/ | measurement and bench scripts, in Python |
| tests/ | pytest tests of the scripts on signals of known answer |
| signoff/ | sign-off configurations of the converter and the drawn front end, the locked limits and the pending list |
| crossings/ | the corner-crossing configuration, run outside CI |
| doc/ | the datasheet and its figures, design notes, the design review, the crossing results, the long sweeps and the layout picture |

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
