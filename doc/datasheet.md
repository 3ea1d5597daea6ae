# easbridge datasheet

easbridge converts the imbalance of an off-chip piezoresistive Wheatstone bridge into a
digital ratio for a low-power microcontroller on IHP SG13G2. It powers the bridge for one
488 ns clock period in every 64, samples the bridge outputs and the excitation voltage on
capacitors during that pulse, and converts their ratio with a second-order incremental
delta-sigma modulator. A synthesisable SystemVerilog controller sequences the phases and
decimates the bit stream into an unsigned code. Because the reference capacitors sample the
same excitation voltage as the input capacitors, the code is a ratio and you need no
reference voltage or reference buffer.

The IP runs from the host chip's 1.2 V rail (1.08 to 1.32 V, 0 to 85 C) and uses sg13_lv
MOS devices, cap_cmim capacitors and rhigh resistors only.

| Feature | Value |
|---|---|
| Input spans | +/-10 mV/V and +/-40 mV/V, selected by a pin |
| Conversion | 32 or 256 cycles of 31.25 us (1 ms or 8 ms), after four warm-up cycles |
| Resolution | 16-bit unsigned code, 32768 steps over full scale at 256 cycles |
| Clock | 2.048 MHz |
| Bridge | 5 to 10 kOhm arms, excited for 488 ns in every 31.25 us |

## Block diagram

```
 vdd -[eb_excite]- exp ---------+------- off-chip bridge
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

During the excitation pulse the input capacitors' bottom plates take the bridge outputs
while their top plates are cut off from the integrator and shorted together, so they follow
the bridge common mode and keep only the differential charge. The reference capacitors
sample the voltage across exp and exn. Once the bridge is off its outputs fall to ground
and the first integrator takes the charge. The second integrator and the comparator follow
in the same cycle, and the decision sets the polarity of the reference charge of the next
cycle. eb_sampler and eb_int1 together form eb_frontend, the drawn block.

## Pins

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

The phase outputs of the controller (hold1, az1, reset, share, purge, excite, transfer1,
sample2, integrate2, strobe, dac_p, dac_n, span_q, init) and the comparator input comp connect
the controller to the analog top cell easbridge inside the IP. They are not pins of the IP.

## Timing

A cycle is 64 clock periods. Edges are counted in periods from the start of the cycle, so
5.5 is the falling edge in period 5.

| Phase | On | Off | Action |
|---|---|---|---|
| hold1 | 0 | 5.5 | Cf1 output plates open |
| az1 | 0.5 | 5 | OTA1 autozero |
| reset | 1 | 4 | first cycle of a conversion and warm-up only: Cf1 and Cf2 cleared |
| init | 1 | 4 | every warm-up cycle but the last: both integrators' outputs tied to VCM and their common-mode feedback set to its operating point |
| share | 0.5 | 7 | sampling top plates shorted together |
| purge | 0.5 | 4.5 | shorted top plates tied to VCM |
| excite | 6 | 7 | bridge powered, input and reference capacitors sample |
| transfer1 | 8 | 24 | charge into integrator 1, exp tied to exn |
| sample2 | 25 | 41 | integrator 2 samples y1 |
| integrate2 | 42 | 58 | integrator 2 integrates |
| strobe | 59 | 60 | comparator decides sign(y1 + y2) |
| dac_p, dac_n | 61 | | reference polarity of the next cycle |

While rst_n is low and while the converter is idle, hold1, az1, reset, init, share, purge and
sample2 are high and the other phases low. Every large node of the integrators and the sampling
top plates then sits on VCM, so a conversion start takes no charge from it. A cycle that starts
from idle keeps those ties closed through period 0, and opens sample2 at its start.

A conversion is 32 or 256 cycles. Valid is high for the whole of period 63 of the last
cycle, and code, code_span and code_short change at its start and hold until the next
valid. The enable, span and short_mode pins pass a two-stage synchroniser and are taken on
the rising edge that starts a conversion, so a change made in response to valid applies to
the conversion after the next one. Read code_span and code_short with each code rather than
assuming the pins. When enable falls the running conversion completes and gives its code.
After reset, and whenever enable rises from idle, the converter runs four warm-up cycles
before cycle 0, with every phase, integrator reset and no reference charge, so that
autozero and common-mode feedback have recovered from idle. The common modes of both
integrators are initialised only in warm-up, so the feedback loops are never opened between
back-to-back conversions, and a conversion start clears the integrating capacitors alone. The first code therefore comes
36 cycles (1.125 ms) or 260 cycles (8.125 ms) after enable.

## Code to ratio

With N cycles the code runs from N/2 to N/2 + N(N-1)/2, and mid-scale is N(N+1)/4. The
ratio is

    ratio = FS (code - N(N+1)/4) / (N(N+1)/4)

with FS = 15.625 mV/V in the narrow span and 62.5 mV/V in the wide span (the capacitor
ratio Cref/Cs). The input span uses 64% of FS, where the loop is stable. Inputs beyond FS
clamp at 16 and 512 (32 cycles) or 128 and 32768 (256 cycles). One code is 0.059 mV/V in
a 32-cycle narrow-span conversion and 0.95 uV/V in a 256-cycle one.

## Electrical characteristics

<!-- characteristics: generated by scripts/datasheet_tables.py, do not edit by hand -->
Min, Typ and Max are taken over the tt, slow and fast corners (and mismatch samples where the row has them) of the CI run on revision 3549d3d. Typ is the worst figure at tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Input-referred noise | +/-10 mV/V span, 256 cycles, 1.2 V, 27 C | 8.633 | 8.633 | 8.633 | uV rms | at most 15 | model estimate |
| Input-referred noise, against the stretch goal | as noise | 8.633 | 8.633 | 8.633 | uV rms | at most 8, not met | model estimate |
| Integral nonlinearity | +/-10 mV/V span, 256 cycles, endpoint fit | 0.00712 | 0.00874 | 0.01836 | % of span | at most 0.05 | model |
| Offset before trim, magnitude | worse span, 8 mismatch samples a corner | 0.00282 | 0.02852 | 0.03806 | mV/V | at most 0.25 | front end extracted |
| Offset before trim, against the stretch goal | as offset | 0.00282 | 0.02852 | 0.03806 | mV/V | at most 0.1 | front end extracted |
| Gain error before trim, magnitude | worse span, against the capacitor ratio | 0.4641 | 0.5013 | 0.5567 | % | at most 1 | front end extracted |
| Ratio change with supply | +5 mV/V, 1.08 V to 1.32 V, worse span | 0.00085 | 0.00118 | 0.00118 | mV/V | at most 0.05 | front end extracted |
| Ratio, 10 kOhm against 5 kOhm arms | +10 mV/V, +/-10 mV/V span | 0.00261 | 0.00261 | 0.00802 | % of the input charge | at most 0.01 | front end extracted |
| First-integrator settling error | full-scale step, 10 kOhm arms | 4.7e-05 | 4.7e-05 | 0.002438 | % of step | at most 0.01 | front end extracted |
| OTA1 DC gain |  | 62.58 | 63.62 | 64.03 | dB | at least 54 | schematic |
| Integrator 1 phase margin | worst phase configuration | 70.5 | 76.66 | 79.33 | deg | at least 60 | front end extracted |
| Integrator 2 phase margin | worst phase configuration | 68.95 | 76.75 | 80.19 | deg | at least 60 | schematic |
| Common-mode loop phase margin | worst OTA and phase | 71.46 | 75.34 | 77.47 | deg | at least 45 | front end extracted, schematic |
| Bias start-up after the supply ramp | 1 us and 1 ms ramps | 0.3902 | 0.5294 | 0.794 | us | at most 31.25 | schematic |
| Transistor against model code | 32 cycles, +5, 0, -7 mV/V, both spans | 0 | 0 | 0 | codes | at most 2 | front end extracted, model |
| Transistor against model code | 32 cycles, +5 mV/V, +/-10 mV/V span | 0 | 0 | 0 | codes | at most 2 | front end extracted, model |
| Transistor against model code from power-up | 32 cycles, +5 mV/V, discharged capacitors | 0 | 0 | 0 | codes | at most 2 | front end extracted, model |
| Comparator decisions against the sign of its input | 32 cycles, +5, 0, -7 mV/V, both spans | 0 | 0 | 0 | decisions | at most 0 | front end extracted |
| Comparator decisions against the sign of its input | 32 cycles, +5 mV/V, +/-10 mV/V span | 0 | 0 | 0 | decisions | at most 0 | front end extracted |
| Integrator output common mode against VCM, at the strobes | 32 cycles, +5 mV/V, +/-10 mV/V span | 0.244 | 0.244 | 1.984 | mV | at most 5 | front end extracted |
| VCM distance from its settled value | 32 cycles and warm-up, +5 mV/V, +/-10 mV/V span | 14.1 | 38.63 | 38.63 | mV | at most 20, not met | front end extracted |
| Supply power, analog blocks and bridge | continuous conversion, 1.2 V, 27 C | 18.51 | 18.51 | 18.51 | uW | part of power_uw, at most 30 | front end extracted |
| Supply power, routed controller | 2.048 MHz, typical Liberty | 3.486 | 3.486 | 3.486 | uW | part of power_uw, at most 30 | routed netlist |
| Controller bench, failed checks | port-level reference checks, RTL and gate netlist | 0 | 0 | 0 | failures | at most 0 | RTL, synthesised netlist |
| Controller outputs unknown after reset | every output | 0 | 0 | 0 | outputs | at most 0 | RTL, synthesised netlist |
| Controller setup slack | slow Liberty, 5% derate | 145.7 | 145.7 | 145.7 | ns | at least 0 | routed netlist |
| Controller hold slack | fast Liberty, 5% derate | 0.099 | 0.099 | 0.099 | ns | at least 0 | routed netlist |
| Controller routing and antenna violations |  | 0 | 0 | 0 | violations | at most 0 | routed netlist |
<!-- end of characteristics -->

"Front end extracted" means that eb_sampler and eb_int1 are simulated from their drawn and
extracted layout with capacitance parasitics and every other block from its schematic with
estimated wire loads; "model" means the real-number model with every parameter from block
runs of that netlist at the same corner.

## Offset and gain before trim

The block has no trim, so the figures above are what you get. The offset at zero input, after
autozero, is the ratio that a conversion of a balanced bridge reads: the whole cycle's change of
integrator 1 at zero input, including what it takes between transfers, over its reference step.
With the kit's mismatch models at eight fixed seeds a corner, in the CI run on revision 3549d3d,
the worse span gave at most 0.029 mV/V at tt, 0.034 mV/V at slow and 0.038 mV/V at fast, against
the specification's 0.25 mV/V. Over 30 fixed seeds a corner (the offset sweep outside CI on
revision 52ed9f8) the worse span stayed within 0.1 mV/V in all 90 samples, with a worst of
0.070, 0.068 and 0.091 mV/V at tt, slow and fast, and a sigma of 0.027, 0.026 and 0.036 mV/V in
the wide span. The same eight seeds at tt, ss and ff with 1.08 and 1.32 V and 0 and 85 C gave
at most 0.041 mV/V.

The gain is the slope of the ratio that the loop sees against the bridge ratio, taken at
the edges of each span, against the capacitor ratio Cref/Cs. In the CI run on revision 3549d3d it
was 0.501% high at tt (narrow span +0.501%, wide span +0.250%), 0.464% at slow and 0.557% at
fast, against 1%. One Cref unit mismatches by 0.16% rms in the kit's model, so part-to-part
gain spreads by a few tenths of a percent around that; a two-point calibration of the bridge
removes both.

## Noise and linearity

The noise is a model estimate: the real-number model adds, at every transfer, a seeded
Gaussian charge whose rms is the kT/C of the drawn input and reference capacitors and the OTA1
.noise integrated over the transfer and autozero bandwidths, and the rms of 512 conversions of
256 cycles at 0 mV/V, referred to the input, is 8.66 uV rms at tt in the CI run on revision 3be45b1. The closed-form sum of
the same parts through the decimation gives 8.74 uV rms. Both meet 15 uV and miss the stretch
goal of 8 uV. One cycle's parts, in uV referred to the input: sampling 45.5, transfer path
45.5, OTA in transfer 80.2, autozero 64.1, 121.2 in all. At 1.2 V of excitation 8.66 uV is
about 7.2 uV/V of ratio, 0.046% of the narrow span's full scale of 15.625 mV/V.

The INL is the largest deviation of the converted ratio from the line through the end points
of a 201-point model sweep over each span at 256 cycles, in % of the span, with the model's
front end from the transistor table of that corner. In the CI run on revision 3be45b1: narrow span 0.0056% (tt), 0.0212%
(slow) and 0.0070% (fast); wide span 0.0061%, 0.0061% and 0.0071%, against 0.05%. The same
sweep with the table replaced by the straight line through two of its points gives 0.0038%,
0.0065% and 0.0056% in the narrow span, so at slow most of the INL comes from the front end's
bend. The dense grid of 1001 codes a span at tt (Model sweeps) has no falling code. 32-cycle
codes are not monotonic: the 32-cycle transfer curve falls by one code at about a hundred of
its 4001 steps, so use 256-cycle conversions where monotonic codes matter.

## Power

Power from the 1.2 V rail at 27 C in continuous conversion, in the CI run on revision 0539d10:

| Part | Power | Source |
|---|---|---|
| Bridge, 5 kOhm arms, through the excitation switch | 4.59 uW | power bench: exp pin current times the rail |
| OTA1 | 3.45 uW | ota bench, schematic OTA biased by eb_bias: 2.871 uA at 1.2 V |
| OTA2 | 2.26 uW | ota bench, the same: 1.883 uA at 1.2 V |
| Bias, VCM, comparator, phase drivers and switched charge | 8.22 uW | power bench less the three parts above |
| Analog blocks and bridge | 18.52 uW | power bench, transistors with the extracted front end |
| Controller, routed, 2.048 MHz | 3.49 uW | stock flow, typical Liberty, switching activity of the controller bench run on the routed netlist |
| Total | 22.01 uW | against the specification's 30 uW |

The VCM follower in eb_bias runs at 4 uA, where it ran at 0.5 uA in the CI run on revision
3be45b1, in which the bias, VCM, comparator, drivers and switched charge drew 1.58 uW; the
follower and its own bias diode account for most of the 6.6 uW added (Design notes, VCM dip from
the floating top plates). The bridge share scales with 1/R of the arms: 10 kOhm arms halve it.
The OTA currents scale with eb_bias's reference current, which is about 0.5 uA at tt, 0.29 uA at
slow and 1.1 uA at fast.

## Area

The front end (eb_sampler and eb_int1) is drawn: 213.3 um by 590.7 um, 125,986 um2 as the
sign-off counts it, with zero DRC errors in the kit's deck and an LVS match. The controller is
routed by the kit's stock OpenROAD flow: a core of 14,230 um2 with 640 cells and 85 flip-flops. The other blocks are not drawn, and
their area below is an estimate from their subcircuits, not a layout:

<!-- area: generated by scripts/area_estimate.py, do not edit by hand -->
Footprints in um2 from the subcircuits in cells/: each MOS finger's gate plus 0.6 um of contacted diffusion and 0.6 um of end caps, each capacitor plus 0.6 um of spacing, each resistor leg plus 0.8 um, and the sum times 2.0 for wells, guard rings and wiring. The same estimate of the drawn front end stands beside its measured area, and the last line scales the undrawn blocks by the ratio of the two.

| Block | MOS | Capacitors | Resistors | Estimate with wiring | Drawn |
|---|---|---|---|---|---|
| eb_int2 | 542 | 2,346 | 143 | 6,062 | not drawn |
| eb_comparator | 30 | 0 | 0 | 60 | not drawn |
| eb_bias | 620 | 6,783 | 292 | 15,391 | not drawn |
| eb_excite | 273 | 49 | 0 | 645 | not drawn |
| eb_drivers | 61 | 0 | 0 | 123 | not drawn |
| eb_frontend | 930 | 17,738 | 143 | 37,623 | 125,986 |
| blocks not drawn | | | | 22,280 | |
| blocks not drawn, times the front end's drawn to estimated ratio of 3.35 | | | | 74,609 | |
<!-- end of area -->

![Layout of eb_frontend](eb_frontend_layout.png)

## Plots

Made by scripts/datasheet_plots.py: the waveforms and the noise histogram from the CI run on revision 3be45b1, the
transfer curve and INL from the dense model grid of `make model-dense` (Model sweeps), whose
revision the plot names.

![y1 and y2 of a +5 mV/V conversion](figures/conversion_waveforms.png)

![Model transfer curve and INL at 256 cycles](figures/model_transfer_inl.png)

![Model noise of 512 conversions](figures/model_noise_histogram.png)

## Integration

Place the IP next to four analog pads for exp, exn, inp and inn. The benches load each of
these pins with 0.3 pF, the loading of the kit's analog pad cell sg13g2_IOPadAnalog that the
pad bench measures (0.26 pF and under 1.2 nA at the pin at every corner), and keep the
kit's 2 um rppd secondary-protection resistor in series with inp and inn. The pad cell
itself was not simulated with the converter, because its separate clamp fingers made the
operating point of the whole converter fail. Bond wires and package were taken as 0.1 Ohm,
1 nH and 0.5 pF per pin. The return exn must reach the bridge on its own trace, because
the reference capacitors sense the voltage between exp and exn.

The converter draws its supply from the host chip's 1.2 V rail, which the benches model
with 0.5 Ohm of source resistance and 1 nF of decoupling. The bridge current flows from vdd
through the excitation switch for 488 ns in every cycle (about 240 uA with 5 kOhm arms), so
keep the decoupling close to the IP.

Bridge arms from 5 to 10 kOhm were simulated. Lower arms raise the excitation current and
the drop across the excitation switch, which the ratiometric reference cancels; higher arms
slow the bridge's outputs while the input capacitors sample: with 10 kOhm arms the ratio that
the loop sees lies at most 0.00802% from the one with 5 kOhm arms (fast corner, the CI run on
revision 3549d3d), within the 0.01% of the project's sampling_settling row. The specified input range is
+/-10 or +/-40 mV/V, 64% of FS. Codes beyond it are not specified, and beyond FS the code
clamps.

The controller runs from the 2.048 MHz clock, whose edges only reach the logic. Keep enable,
span and short_mode steady for three clock periods around the end of a conversion, or
accept that a change lands on either side of it; code_span and code_short tell you which.
