# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix
that the design or its benches carry now.

## OTA gain short of 54 dB

The first OTA gave 53.8 dB at tt and 50.6 dB at the fast corner. The NMOS devices of the
kit have an intrinsic gain of only 30 to 40 at any length, and the folding sinks were close
to triode when hot. The sinks now have L = 8 um and the NMOS cascodes L = 6 um, the output
branch runs at 0.25 uA, and about 0.2 V is kept across the sinks.

## Integrator 1 phase margin with transfer open

With transfer1 open the feedback factor of integrator 1 is near one and its load is light,
which gave 56 degrees at tt. A 0.5 pF capacitor on each side of y1 brings it to 73 degrees.

## Common-mode recovery of the integrators

From an arbitrary charge on the common-mode feedback capacitors the outputs sat near a rail
and took about eight cycles to recover. During reset both integrators now tie their
common-mode control to the OTA's own nominal bias, and integrator 2 also ties its outputs
to VCM, so each conversion starts from the operating point.

## Autozero spoiled in the first cycle of a conversion

Integrator 1 first tied its outputs to VCM during reset as well. Reset overlaps autozero,
so C_AZ saw the outputs held instead of the OTA in unity gain, and only one period was left
after reset to store the offset. With mismatch the summing node of the first cycle sat
about 1 mV off, which the first cycle, the one with the largest weight in the code,
integrated. Integrator 1 now leaves its outputs free during reset. In the mismatch sample
that showed it, the wide-span offset fell from 0.65 to 0.24 mV/V.

## Bias sinks out of saturation

The first cascode bias left only 0.10 to 0.13 V across the output sinks. The cascode bias
diode is now W/L = 1/100, which gives about 0.2 V.

## Bias start-up at the slow corner

The start-up pull-up, biased at a quarter of the supply, gave only 4 pA at the slow corner,
too little to lift its node. It is biased at 3/8 of the supply now.

## Excitation switch leakage

At L = 0.13 um the excitation switch leaked 663 nA at ff and 85 C, about 18% of the average
bridge current. It is now 256 um / 0.2 um, with 15 Ohm at the slow corner and 202 nA of
leakage hot.

## Controller pins sampled by several flip-flops

When enable rose close to a clock edge, the state register and the phase registers could
see different values, and the first cycle after enable ran with its phases half a period
apart. The controller now passes enable, span and short_mode through two-stage
synchronisers, and releases its reset on a clock edge.

## Analog pad cell in the bench

With the kit's sg13g2_IOPadAnalog on the four bridge pins, the operating point of the whole
converter failed and each transient step took seven times longer, because every clamp
finger is a separate high-voltage device. The pad bench measures the cell at each corner
(0.26 pF and under 1.2 nA at the pin). The bench board loads each pin with 0.3 pF and keeps
the kit's secondary-protection resistor on the two sense pins.

## Time steps of the whole converter

Three causes made the transistor conversion slow. The 2 nH supply bond wire rang against
the chip with every switching edge, so the bench added 1 nF of rail decoupling. XSPICE
parts reduce the time-step tolerance trtol to 1, so the decks set xtrtol back to 7. The
bond wire on the supply then stopped Gear integration with a vanishing time step, so the
converter is fed from the host chip's rail without one. Together this took a cycle from
about 75 s to about 6 s of CPU time at tt. A few mismatch samples still stop on a
vanishing time step at a switching edge, so the bench scripts repeat such a run with half
the largest step, then with trapezoidal integration, and the run's log says which settings
gave the result.

## VCM dip at the start of each cycle

When the top plates are purged and the summing nodes tied during autozero, VCM drops by
about 55 mV and recovers in about 5 us, before autozero ends. The common-mode charge of the
sampling network flows into the 10 pF VCM decoupling. The disturbance is common mode, so it
cancels to first order. It is not fixed yet.

## Start-up circuit not proven by the start-up row

With the start-up transistor removed, the bias still settled within 5 us at every corner,
because the supply ramp coupled the core out of its zero-current state. The start-up bench
now shorts both diodes of the core with two switch transistors through the ramp and
releases them when it ends, so the core starts from zero current. It reads the drain
current of the kick device inside the kit's model, and a start-up counts as finished only
once that current is below 1% of an output current. With the kick device connected to
nothing (its source on vbp), the core still leaks into operation 7.3 us after the ramp at
tt and 1.1 us at fast, which the row cannot see, and only after 91 us at the slow corner.
The planted start-up fault, the kick device's gate on vcn instead of x, fails the row at
every corner.

## Common-mode sense capacitors

The gates of the two folding sinks put about 1.1 pF on cmfb in OTA1 and 0.55 pF in OTA2,
so the 250 fF sense capacitors pass about 0.3 and 0.5 of the output common mode. Eight
units a side were tried in both integrators against the four of the first cut, with the
stability bench and with a copy of the integrators bench that recorded the output common
mode from power-up.

| Sense capacitors | Common-mode margin, tt and fast | Differential margin at fast, integrator 1 and 2 | Common-mode error left after each cycle |
|---|---|---|---|
| 4 units | 60.9 and 57.2 deg | 63.4 and 61.6 deg | 0.44 to 0.53 |
| 8 units | 60.2 and 56.4 deg | 68.7 and 72.3 deg | 0.65 to 0.68 |

The extra differential margin of eight units comes only from the load they add to the
outputs. Four units stay, equal to the refresh capacitors, so that each cycle halves a
common-mode error.

## Wide-span offset and supply sensitivity

After the autozero fix the narrow span held its offset under 0.09 mV/V in all 24 mismatch
samples, but the wide span reached 1.96 mV/V at the slow corner and its +5 mV/V ratio moved
by 0.10 mV/V across the supply range. The 48 parked input units had their bottom plates on
the bridge and their top plates held at VCM by a 0.5 um switch, so each excitation edge
pushed their charge through that switch and swung their top plates by up to 0.6 V, below
ground at the falling edge. The span switch between those plates and the floating
sampling plate was then most likely no longer fully off, and leaked part of the sampled
charge.

Three attempts were recorded. Transmission gates of 2/4 um in series with the parked
bottom plates, which ground them in the wide span, brought the offset to 0.16 mV/V worst,
but in the narrow span these gates pass the bridge common mode at mid-supply, and at the
slow corner and 1.08 V they did not settle 3 pF in the sampling window (the narrow-span
ratio read 4.76 instead of 5.02 mV/V). Keeping the bottom plates on the bridge and widening
the park switches to 6 um fixed tt and fast but left 1.6 mV/V at the slow corner. The gates
are now 12/24 um, which meets both rows at every corner: offset 0.17 mV/V worst (slow) and
supply change 0.029 mV/V worst (slow).

## Comparator decisions stepped over

At reltol=1e-3 the conversion bench took only a handful of time steps across the
comparator's 1 ns regeneration, and in the +5 mV/V narrow-span conversion at tt three of
36 decisions went against the sign of y1 + y2 (by +15.2, +30.2 and +3.0 mV), while the
codes still agreed with the model because the loop shapes such errors. The conversion
bench now forces a time point every 40 ps from 0.5 ns before to 2.6 ns after each strobe
edge with a dummy PWL source, and counts the decisions against the sign of y1 + y2 read
1 ns before the strobe. The same conversion then made no wrong decision, in 139 s of
transistor run instead of 100 s (`signoff sim signoff/easbridge.toml conversion --corner
tt`, ratio 5, narrow span).

## Sampled input overshoot from the time step

The first sampling-settling comparison read the input term 1.19% higher with 10 kOhm arms
than with 5 kOhm arms. The bridge outputs appeared to overshoot their final value by up to
1.5% while the input capacitors sampled, and the overshoot did not change when the share
switch, the span switches or the reference capacitors were changed or the pad capacitance
was removed. The same deck with a 2 ns time step showed a plain exponential settling, so
the overshoot was an error of the integration at the run's usual steps. The front-end and
conversion benches now force a time point every 2 ns from the start of the excitation to
20 ns after the share switch opens, in every cycle.

## Sampling too short for 10 kOhm arms

With the time step held, the input term with 10 kOhm arms was still 0.066% below the one
with 5 kOhm arms at tt, because the sampling window was only the first half of the 488 ns
excitation pulse, about 7 time constants of the differential sampling loop with 10 kOhm
arms. The share switch now opens on the clock edge that ends the excitation, and eb_excite
delays both edges of the bridge switch by a few nanoseconds with a long-channel inverter
and one capacitor unit, so the top plates are isolated before the bridge outputs start to
fall. The input capacitors now sample for nearly the whole pulse, and the difference fell to
0.0014% at tt (`signoff sim signoff/easbridge.toml gain --corner tt`). The excitation pulse
stays one period long.

## Vanishing time steps

Runs of the whole converter stop now and then with a vanishing time step at node vdd, at
times that are neither clock nor phase edges. Identical decks with only the saved vectors
or the supply source written differently stopped in one case and ran in the other, so the
stop was not traced to one device. The bench scripts repeat such a run with reltol=1e-4,
then with half the largest step, then with trapezoidal integration, and the log names the
settings that gave the result.

## Estimated wire loads in the drawn OTA

The LVS check of the drawn front end refused the schematic, because eb_ota carried its four
estimated wire capacitors as ideal elements. The transistors now stand in eb_ota_core,
which integrator 1 instantiates, since the extracted layout gives OTA1 its real wiring.
eb_ota wraps the core with the estimates for integrator 2 and the OTA benches, which are
still simulated as schematics.

## Integrator gain lost to the drawn OTA inputs

The first drawn front end settled with y1 steps about 9% smaller than the schematic's.
Columns of C_AZ and Cf1 alternated in the integrator array, so the Metal5 bottom plates of
the OTA inputs and of Cf1 ran side by side 0.4 um apart, and 61 fF joined each OTA input to
its Cf1 plate. That capacitance feeds the output straight back to the OTA input around
C_AZ. The C_AZ columns now stand together next to the axis with a grounded Metal5 strip
in a wider gap before the Cf1 columns, and the OTA input buses and spines run beside ground
and the summing node. The coupling fell to 2.6 fF, and the step at tt to 1.9% below the
schematic's, which is what the remaining wiring across Cf1 accounts for.

## Integrator leak read as offset on the drawn front end

Without mismatch the two-cycle offset bench gave 0.085 mV/V in the narrow span and 0.27 mV/V
in the wide span at tt on the extracted front end, against 0.005 and -0.010 mV/V on the
schematic. Averaging every wire capacitance with its p/n mirror left the figure nearly as
it was, and removing the couplings of y1 removed it. Capacitance from y1 to the summing
node or to the OTA input is not held with Cf1 through autozero, so the integrator loses
part of its charge each cycle, and the bench reads the leak as offset. The 7.5 fF from the
output loads to the summing node now sits behind a grounded TopMetal1 strip, and the
runs of the OTA inputs keep two free tracks from their neighbours. The figure at tt is
0.054 and 0.133 mV/V. About 4 fF still joins each OTA input to its output, of which the
OTA and integrator output cells hold about 2.4 fF.

## Leakage read as a settling tail

On the extracted front end at the fast corner the settling figure read 0.0114% of the step.
The three samples at the end of transfer fell by 0.25 and 0.26 uV a period, a steady droop
from junction leakage at 85 C, and the three-sample estimate took the nearly equal steps
for a tail with a ratio close to one. The bench now takes four samples and finds the tail
from the changes of the steps, which a steady drift does not move; where those changes do
not shrink geometrically it still reports the last two steps whole. The integrator's loss
of state between cycles is measured apart, as the model's leak1.

## Integrator leakage read as offset and gain

On the extracted front end integrator 1 keeps 99.3% of its state from one cycle to the next
at tt, where the schematic keeps all of it, because wiring capacitance from y1 to the summing
node and the OTA inputs is not held with Cf1 through autozero. The front-end bench took each
step from one cycle's integrator value to the next, so this loss entered the input and
reference terms. With the reference charge of the forced cycles on the integrator, it read as
an offset of up to 0.41 mV/V in the wide span at the slow corner and as a gain 1.2 to 1.9%
below the capacitor ratio (the sign-off run that preceded the fix, on the drawn block). The
bench now takes each step across its transfer alone, from the value held just before it, and
the loss stays in the model's own leak1, which it always carried. The same run at the slow
corner then gave 0.090 mV/V worst of eight samples, and the gain at the fast corner was 0.68%
from the capacitor ratio (`signoff sim signoff/easbridge.toml offset --corner slow` and `gain
--corner fast`). That reading left out the constant that integrator 1 takes between transfers
(Offset taken across the transfer alone).

## Reference unit wiring

The reference units' bottom plates left the input array on Metal3 under the top-plate spines,
which added 0.12 fF from each reference bottom plate to each side's two top-plate nets. They
now leave on Metal2 under a grounded Metal3 strip. What remains between a reference unit's
plates and its own top-plate net, 0.68 fF, is the unit's own plate edge, which every input unit
carries as well, so it follows the capacitor ratio.

## Excitation turning off before the share switch had opened

On the drawn front end at the fast corner the gain against the capacitor ratio read 0.68%
low. The share switch opens on the same clock edge that ends the excitation, and the
bridge switch's gate turned off only 2.4 ns after that edge at the fast corner, so the bridge
outputs and the excitation had started to fall, with different time constants, while the
top plates were still joined. The long-channel stage of eb_excite now has L = 2 um, which
delays the switch's turn-off by 4.2 ns at the fast corner and 7.5 ns at the slow one (excite
bench), and the gain error at the fast corner fell to 0.25% (`signoff sim
signoff/easbridge.toml gain --corner fast`).

## Model stopped in the wide span

Once the model stopped on a missing parameter, every wide-span conversion stopped with
"missing plusargs +gain_narrow": the reset value of transfer1 makes a falling edge at time 0,
before the controller registers the span, and the model took it for a narrow-span transfer.
Earlier the model had run that step on its ideal defaults and cleared it at the integrator
reset. The model now counts a transfer only after its rising edge.

## First cycle and transfer loss in the front-end table

The model's front-end table comes from one run a span that steps the bridge ratio between
excitation pulses. Its first version took the input term at zero from the first cycle of the
conversion, which has no reference charge, and the reference term from the next. At tt that
read the narrow-span input at zero 0.20% of full scale below the two-cycle front-end run
(`signoff sim signoff/easbridge.toml inl --corner tt --at table_check_mvv=10`). The step of
that first cycle differs from the input term of the cycles with reference by 0.03% of full
scale, so it now only leads into the forced cycles.

The same runs showed that a transfer loses a fraction of the state that integrator 1 starts it
from, 0.0034 at tt on the extracted front end, on top of what the integrator loses between
transfers. With that fraction as an unknown, the steps of that stepped run and of the runs at
0 and +10 mV/V fitted one set of input and reference terms within 0.0011% of full scale, so
the table run now solves for it. The stepped run still differed from the run at +10 mV/V by
0.015% of full scale at tt (Model sweeps, Front-end table against separate runs), which the
next note takes up. The front-end benches still take the input term from two
forced cycles without it, and the two cycles at zero input start from 0 and -36.6 mV, so the
loss reads as an offset of 0.026 mV/V in the narrow span where the table gives -0.0004 mV/V.
The offset, supply and gain figures carry that part.

## Stepped front-end table bent at the fast corner

The inl row missed at fast in a CI run: 0.052% of span at +7.2 mV/V against 0.05%, while tt
gave 0.014%. The model's narrow-span table at fast had its +/-5 mV/V points 0.027% and
0.036% of span above the line through its ends, and the polynomial through the five points
carried that bow into the sweep. Runs of each ratio alone at fast (`signoff sim
signoff/easbridge.toml inl --corner fast --at table_check_mvv=R` for R = -10, -5, 5 and 10)
put the stepped run's input terms 0.050% of full scale below at -10 mV/V and 0.022%, 0.069%
and 0.032% above at -5, +5 and +10 mV/V, while the runs alone, with the stepped run's
reference term and transfer loss, lay within 0.0034% of span of their own line. The stepped
run's input terms carry the ratios of the cycles before them, by an amount that grows at the
hot fast corner; the mechanism is not traced. A conversion holds one ratio, as the runs alone
do, so the model now takes each input term from a run of its ratio alone (four runs a span
beside the stepped run, zero read from the stepped run's first three cycles, which are that
run) and keeps the stepped run for the reference term, the transfer loss and the leakage. The
inl bench at fast then reads 0.0070% in the narrow span and 0.0071% in the wide one (`signoff
sim signoff/easbridge.toml inl --corner fast` on revision 9a41db7). The characterisation costs
twice the processor time in the same wall time. The gain bench still reads the stepped run's
end points, which lie within 0.05% of full scale of the runs alone.

## Comparator decision against a 3 mV input at slow

The model-agreement sweep outside CI (`make agreement_sweep JOBS=8` on revision 9a41db7, Long
sweeps) ran 27 conversions of 32 cycles over both spans at every corner. Every code lay within
one of the model's, but the -20 mV/V wide-span conversion at slow made one decision against
the sign of y1 + y2 = -3.17 mV, with y1 at +17.2 mV and y2 at -20.4 mV. While the comparator
regenerated, its kickback moved y2 by up to 1.7 mV and y1 + y2 to -0.95 mV. A rerun of that
conversion's deck with the common modes of y1 and y2 written as well showed y1's at 0.383 V
and y2's at 0.403 V from the second cycle to the end, with VCM at 0.4015 V. The comparator's
two input pairs share one tail, so the pair on the lower common mode takes more of its
current and y1 weighs more than y2: with +17.2 mV on y1 and -20.4 mV on y2 a weight ratio of
1.19 already decides high. Integrator 1's common-mode feedback sits 19 mV below VCM at slow,
the same loop that lets one mismatch sample's common mode run 0.13 to 0.2 V high in the offset
sweep. Not repaired yet: either integrator 1's common mode held to VCM or a comparator that
weighs its pairs apart from their common mode would do; both stand in signoff/pending.

## Bridge current lost in the power bench's output

The power bench first wrote `wrdata power.txt -i(vsupply) v(transfer1_i) -i(lexp_pkg)` to
split the bridge's share from the analog power, and the file came out with two vectors, not
three: ngspice read the second leading minus as a subtraction and merged the last two
vectors into one. The bench now writes the inductor's branch current `lexp_pkg#branch`
without a sign and the script negates it. The table reader stops on a wrong column count,
which is how the slip showed.
At tt the rail sends 4.59 of the 11.88 uW into the bridge (`signoff sim signoff/easbridge.toml
power --corner tt`).

## Corner crossings

Each block's shortest bench and one +5 mV/V narrow-span conversion ran at the five crossings
of doc/crossings.md. Every block worked there and every row that its bench carries was met,
but the comparator bench made one wrong decision of its ten cases at ss with bcs passives,
1.2 V and 85 C, where the conversion made none. The case was +6.9 mV with y1 at -46.9 mV and
y2 at +53.8 mV, and y1's common mode sat 73 mV below y2's (0.370 V against 0.443 V), so the
y1 pair had more overdrive and outweighed the y2 pair. The bench fed integrator 1 from two
capacitors whose top plates floated between transfers, and at 85 C they drifted. With the
sampler's own share and purge switches on those plates, y1's common mode stayed within
1 mV of y2's and the comparator decided every case right at all five crossings and at tt.
The weakest case is the one the review expected: at the fast process, 85 C and 1.08 V the
NMOS output cascodes of the OTAs keep little drain voltage at the edge of the output swing,
and OTA1's gain falls from 55.1 dB at zero output to 46.4 dB at 0.1 V and 43.3 dB at 0.2 V
differential. OTA1 swings less than 0.06 V differential in a conversion, the settling row
holds there on the drawn front end (0.0013%), and the conversion on the schematic front end
agreed with the model to the code, so the cascode bias was left as it is. The first settling
run at that crossing read 0.30%, on a revision whose forced time points were written with
too few digits; later runs there gave 0.0012% on the schematic front end and 0.0013% on the
drawn one.

## Controller bench that could not see its own netlist

The controller testbench read the state, period and cycle registers of the RTL, so it could
not run on a gate netlist, and it judged 256-cycle codes only against the ideal code within
two codes, which a wrong code base passes. The bench now sees the controller through its
ports and follows a reference schedule of its own, written from the cycle table, that checks
every output in every half period and each code exactly. Two mistakes of that rewrite are
worth knowing. The bench first changed a pin half a period before the edge that starts a
conversion, where the synchroniser still hands the controller the old value, so the bench
now changes pins only a few periods after a valid. On the gate netlist the code settles a
few simulation events after valid rises, so the bench reads the code 1 ns after valid.

## Clocked power of the controller

With every register on the free-running clock the routed controller drew more than its
budget. comp is now registered once at the end of the strobe period, and only two period
bits, the reset synchroniser and the three falling-edge phase registers see every clock
edge. Six of the kit's clock-gating cells (sg13g2_lgcp_1 under synthesis, a latch and an
AND gate in simulation) clock the rest: the state, cycle and pin registers once a cycle,
the decimator three times a cycle, the code registers twice a conversion, the pin
synchronisers in idle and in periods 61 and 62, the phase registers only on the edges
where a phase changes, and the upper period bits on the carry of the lower two.

## Sampling with 10 kOhm arms read from two runs

The sampling row compared the input term of two separate runs, with 5 and 10 kOhm arms, and
missed at slow (0.016%) and fast (0.075%). Two things were wrong with the measurement. Two
separate runs of the same front end differ by up to 0.03% in y1 from their start-up alone
(a run whose operating point skipped gmin and source stepping moved y1 by 10 uV in 37 mV),
and the input term moved with the excitation, which the longer arms load less: at fast the
reference term moved with it, and the ratio of the two runs changed by only 0.002%. The
sampling bench now steps the arms between excitation pulses of one run, solves each arm's
input and reference terms together with the transfer loss, and judges the ratio that the
loop sees. It reads 0.0046% at slow and 0.021% at fast (`signoff sim signoff/easbridge.toml
sampling --corner slow`, and `--corner fast`), so the fast corner is still open.

## Front-end gain from the table run

The gain row took each span's slope from two separate runs at the span's edges, each read
from two forced cycles without the transfer loss, and gave 0.21% at tt. The table run of
each span solves the transfer loss with the input terms and gives 0.48% at tt (+0.48% narrow,
+0.22% wide), closer to the +0.6% that the +5 mV/V transistor conversion reads. Both spans
now run side by side, so the planted span fault reruns the row in about two minutes a
corner; it still fails the row (302% at tt).

## Integrator common modes away from VCM

Integrator 1's reset tied cmfb to vbcm with y1 free at every conversion start and in warm-up,
so its sense and refresh capacitors stored whatever common mode the loop had drifted to. A
controller phase, init, now ties both integrators' outputs to VCM and their cmfb pins to vbcm
in periods 1 to 4 of every warm-up cycle but the last. Reset only clears Cf1 and Cf2, and no
cmfb pin is forced while its outputs are free. Both refresh capacitors grew from 250 to 500 fF
a side, twice the sense capacitor.

The common mode still drifted between refreshes. The folding sinks' gates leak about 57 pA
each at fast (one OTA1 sink, ff, 85 C, 0.19 V on the gate, an operating-point run) and 1.6 pA
at slow, and the loop answers the lost charge on cmfb by moving y1. Integrator 1 connected
its refresh capacitors in autozero, 54 periods before the strobe, so at fast y1's common mode
rose 7 mV from autozero to the strobe. Its refresh capacitors are now connected during
integrate2, in the configuration that the strobe sees. Where they are refreshed mattered as
well. Refreshed during autozero, they took the purge's dip of VCM in warm-up, and y1 started
its first conversion up to 38 mV off VCM. Refreshed during transfer1, they kicked OTA1's vbcm
while the transfer settled and moved the sampling row at slow from 0.0083% to 0.0137%
(schematic). They are refreshed during sample2.

Scratch runs of the converter with the controller in co-simulation, 4 warm-up and 8
conversion cycles at +5 mV/V in the narrow span from the operating point, schematic front
end, gave these common-mode errors of y1 and y2 3 ns before the strobes of the conversion
cycles (worst of each run, in mV). Revision 005922e is the design of a96aaec with the init
ports in place and unused.

| Netlist | tt y1 | tt y2 | slow y1 | slow y2 | fast y1 | fast y2 |
|---|---|---|---|---|---|---|
| 005922e | +68.3 | -2.2 | +7.0 | +1.4 | +20.9 | -12.9 |
| refresh in autozero | +37.5 | +8.5 | -11.1 | -2.1 | +12.4 | +5.0 |
| same, third conversion on | +4.0 | +1.0 | +2.4 | +1.4 | +0.9 | -1.3 |
| refresh in transfer1 (ddd5226) | +1.5 | +3.9 | +1.3 | +1.3 | +1.2 | -1.3 |

The same run with a charge of 10 fC put on integrator 1's cmfb pin, and 5 fC on integrator
2's, read the fraction of a common-mode error that one refresh removes: 50% for both
integrators at 005922e and 66% to 67% (integrator 1) and 65% to 71% (integrator 2) with the
500 fF refresh capacitors.

On the drawn front end the repair is only partial. The conversion bench (`signoff sim
signoff/easbridge.toml conversion --corner tt,slow,fast --at ratio_mvv=5 --at span_mvv=10`,
front end extracted) read these common-mode errors at the strobes after warm-up.

| Revision | tt y1 | tt y2 | slow y1 | slow y2 | fast y1 | fast y2 |
|---|---|---|---|---|---|---|
| 3fff81a, before | 30.1 | 6.2 | 18.5 | 2.4 | 20.1 | 14.9 |
| 5bca881 | 9.7 | 1.4 | 6.3 | 1.4 | 12.2 | 1.0 |

On 5bca881 y2 settles within two conversion cycles, and y1 sits a steady 9.4, 6.3 and 12.2 mV
below VCM from the fourth conversion cycle to the last, the same at every strobe. A loop that
drifted would not hold one value. It was read then as the offset between the gate voltage
that the drawn OTA1's folding sinks need and vbcm, but the schematic does not show it, and
its cause was a wire of the drawn switch cell (Refresh capacitors kicked by the sample2_b
track). None of the conversions made a decision against y1 + y2.

## VCM at the first resets of warm-up

The common-mode rows read VCM through a 32-cycle +5 mV/V conversion in the +/-10 mV/V span
from the operating point (`signoff sim signoff/easbridge.toml conversion --corner tt,slow,fast
--at ratio_mvv=5 --at span_mvv=10`, front end extracted, revision 3fff81a). VCM's largest
distance from its settled value was 158, 165 and 194 mV at tt, slow and fast, and it falls at
the reset edge of the first warm-up cycle within one time step, far faster than any buffer
current could take it. The charge comes from the integrators' reset ties to VCM, whose nodes
start far from VCM, and it shrinks in each later reset cycle (tt: 158, 61, 26, 13 and 8 mV).
Between resets VCM stays within 1.1 to 1.9 mV. After the end of purge VCM took 11.4, 12.4 and
12.4 us to come back within 2 mV in the first warm-up cycle, and 1.7, 1.5 and 2.0 us in the
conversion's first cycle, so a common-mode tie that ends in period 4 takes a VCM that has not
recovered.

A 4 uA tail raised during purge (sixteen more units of the beta multiplier's PMOS behind a
switch on purge_b) was tried in the same conversion run. It cut the first dip only to 138,
141 and 166 mV, since the buffer cannot act within the switch's edge, and its switching
kicked VCM by 10 to 24 mV in every cycle through the tail edge and the pair's offset at the
raised current. The buffer was left as it was. With the ties moved into init, the same
conversion on revision 5bca881 read 154, 162 and 230 mV, all in the first warm-up cycle, as
the summing nodes and outputs are tied to VCM from their power-up voltages. The charge is
shared within a switch's edge, so the dip has to be cut where the charge comes from, by ties
that start their nodes near VCM or charge them from a source of their own. The row vcm_dip
stays open, and the conversion bench prints the dip over the conversion's own cycles beside
it (vcm_dip_converting_mv).

## Excitation pin tied through the transfer

exp floated after the excitation pulse, and the switch's off leakage (about 190 nA at ff and
85 C) held it at about 1 mV across the bridge's 5 kOhm through the transfer, twice as much
with 10 kOhm arms, which the sampling row reads as a ratio difference. An NMOS in eb_excite
(W/L 20/0.13 um, four fingers) now shorts exp to exn while transfer1 is high, from one period
after the pulse ends to the end of the transfer, so it never conducts together with the
excitation switch.

The tie does not close the sampling row. The leakage had moved the input and the reference
terms together, so the ratio hardly saw it (`signoff sim signoff/easbridge.toml sampling`,
front end extracted, fast).

| Run at fast | Input difference | Reference difference | Ratio difference |
|---|---|---|---|
| no tie (revision 3fff81a) | -0.0242% | -0.0448% | 0.0206% |
| tie W/L 20/0.13 um | +0.0600% | +0.0338% | 0.0262% |
| tie W/L 5/0.13 um | +0.0597% | +0.0339% | 0.0258% |

With the tie, tt reads 0.0069% and slow 0.0059%. With the repaired common-mode loops
(revision 5bca881) the row reads 0.0050%, 0.0004% and 0.0159% at tt, slow and fast, with the
input term 0.031% and the reference term 0.015% higher with 10 kOhm arms at fast. The input
capacitors see about 5 kOhm of source and 5 pF a pin, 25 ns against about 480 ns of sampling,
so plain exponential settling leaves nothing, and the cause of the rest is not found.

## Integrator 2 margin in reset

With the common-mode ties gone from reset, integrator 2 runs its reset in unity feedback
with Cf2 shorted and only the comparator and wire load on y2, and the stability bench read
52.7 deg at fast in that configuration against the limit of 60. Each output now carries a
375 fF cap_cmim to vss. 250 fF gave 65.3 deg, and 375 fF gives 68.9 deg at fast in reset and
80 deg or more at tt and slow (`signoff sim signoff/easbridge.toml stability --corner
tt,slow,fast`, revision 0ca9e30). The common-mode margin rose from 57.2 to 71.5 deg with it.

## Settling estimator reading jitter as a tail

The settling row took the tail left at the end of transfer from four samples one period
apart, from the changes of the steps, so that a steady leakage ramp drops out. On the drawn
front end at fast, after the repair of the common-mode loops, the steps of the last periods
were a ramp of about -0.2 uV a period with changes of 0.01 uV, the simulator's jitter, and
their ratio near 1 was extrapolated into a slow tail of 13 uV, 0.0197% of the step. The steps
over the whole transfer show no such tail: they hold near -0.17 uV a period from the sixth
period on, and the same ramp continues after the transfer. The estimator now takes five
samples and requires the two ratios of the three changes to agree within 0.2, as they do for
a geometric tail with or without a ramp, and otherwise reports the last two steps whole. The
same waveforms then read 0.0014% at fast and 0.0021% at slow (`signoff sim
signoff/eb_frontend.toml settling --corner slow,fast`, revision 0ca9e30). The tests keep a
slow tail (ten periods of time constant) that is still extrapolated.

## Front-end schematic included after its extraction

The converter benches included cells/eb_int1.spice and cells/eb_frontend.spice after the
netlist that signoff hands them, which brings the drawn eb_frontend. ngspice warned of the
redefinition and kept the extraction only because it came first. The netlist brings the
front end in both cases, drawn or with `--schematic`, so the benches no longer include it.

## Integrators bench at the fast, hot, low-supply crossing

At fast_hot_low the integrators bench read a transfer settling of 0.026% and the drawn
block's settling bench 0.0013%. Neither was a settling tail. Both read a steady ramp of y1 at
the end of transfer (0.67 uV a period in the integrators bench, 0.34 uV in the settling bench),
and the integrators bench took four periods of its ramp against a 10.3 mV step, where the
settling bench took two periods of its ramp against 54 mV. The integrators bench starts cold
with phases of its own and no warm-up, and its third cycle still carries y1's common mode
recovering (-45 to -20 mV from VCM in cycles 1 to 4), which steepens the ramp. The bench now
reads transfer_settle_pct with the four-sample estimator that the settling bench used then, and prints the raw change and the
ramp beside it (0.0129%, 0.0256% and 1.354 uV/us at fast_hot_low on revision c6aa60f). Its y1
step, 4.6% short of twice the sampled input, is judged against an absolute input where the
converter works on the ratio, and is not explained further.


## Benches past their time-outs in CI

The CI run on revision e43993b stopped the supply bench at slow after 30 minutes, the inl bench
at all three corners after 20 and the flow after 15, and failed. None of them hung. signoff
hands each command bench one core and runs eight at once, but a conversion starts six ngspice
runs side by side (its transistor run and five front-end runs), so the machine carried three to
four simulators a core, and the benches with one run at a time fell behind. Of the sixteen
front-end tables that a sign-off run characterised, ten repeated a table of another bench at
the same corner and span. Two changes: the front-end runs of a table are simulated once in a
sign-off run and shared between the conversions, the inl bench and the gain bench (the README's
Front-end table), and every ngspice run of the command benches holds one of the machine's cores
while it runs, so the benches together never start more simulators than there are cores. On a
quiet machine one 32-cycle transistor conversion at tt takes 948 s and one span's table 264 s
of wall time (`signoff sim signoff/easbridge.toml conversion --corner tt`, revision e43993b).

## Refresh capacitors kicked by the sample2_b track

The steady offset of y1's common mode on the drawn front end did not come from vbcm. An
operating-point run of the front end held in autozero, with cmfb servoed until y1's common
mode sat on VCM, needed cmfb 0.26 mV below vbcm at tt and 3.3 mV below it at fast, the same
on the schematic and on the extraction of revision e43993b. The folding sinks' gates drew
18 pA at tt and 108 pA at fast from cmfb (extraction). Neither explains 9 mV at tt, nor why
the schematic did not show it.

The extraction did. In the switch cell of the common-mode loop the Metal3 track of
sample2_b ran beside the track of cmfbp, and on the other side of cmfbn, for 13.5 um. That
gave 4.8 fF from sample2_b to each refresh capacitor's cmfb plate, against 0.43 fF from
sample2. When sample2 opens, sample2_b rises and puts charge on each of those plates,
integrate2 hands it to cmfb, and the loop returns it by holding y1 below VCM. The 9.4 mV at
tt is about 4.7 fC a side over the 500 fF refresh capacitor.

Seven-cycle transient runs of the converter without its controller (the integrators
bench's phases at +5 mV/V with the DACs idle, started from 0 V) read y1's common mode
against VCM half a period before the seventh strobe, within about 0.2 mV of its settled
value by then.

| Extracted front end | tt | slow | fast |
|---|---|---|---|
| e43993b, 4.8 fF from sample2_b to each cmfb plate | -9.48 mV | not run | not run |
| e43993b with that coupling set to 0.43 fF in the netlist | -0.51 mV | not run | -1.42 mV |
| 59803ca, phase tracks kept one track away | -0.76 mV | +1.28 mV | -1.62 mV |

The router of the drawn switch cells now keeps the tracks of quiet nets (cmsp, cmsn, cmfbp,
cmfbn and cmfb) one track away from those of the phases that switch them (sample2,
integrate2, init and their complements), and vdd takes the free track between cmfbp and
sample2_b. The cell keeps its size, and the extraction gives 0.70 fF from sample2_b to each
cmfb plate. No device changed, so the OTA bench, power and the schematic runs stand.
`signoff run signoff/eb_frontend.toml` on revision 59803ca passed DRC, LVS, extraction, the
settling rows (worst 0.0016%) and the planted fault, with the area unchanged at 128,440 um2.
The stability bench on that extraction (`signoff sim signoff/easbridge.toml stability
--corner tt,slow,fast`) read worst margins of 76.7, 79.4 and 70.6 deg for integrator 1,
76.7, 80.2 and 68.9 deg for integrator 2 and 75.3, 77.5 and 71.5 deg for the common-mode
loops at tt, slow and fast, as before.

The conversion bench's transistor run alone (its deck and measurement, a 32-cycle
+5 mV/V conversion in the +/-10 mV/V span from the operating point, front end extracted at
revision 59803ca, run at each corner by a scratch driver instead of `signoff sim`) read
these errors at the strobes after warm-up. At the last strobes y1 holds -0.22, +1.72 and
-1.23 mV against VCM (tt, slow, fast), and at tt the worst is the conversion's first strobe,
still settling from warm-up.

| Revision | tt y1 | tt y2 | slow y1 | slow y2 | fast y1 | fast y2 |
|---|---|---|---|---|---|---|
| 5bca881, before | 9.7 | 1.4 | 6.3 | 1.4 | 12.2 | 1.0 |
| 59803ca | 0.74 | 1.22 | 1.73 | 1.46 | 1.30 | 1.15 |

Each conversion gave code 349 with no decision against y1 + y2. The whole bench at tt
(`signoff sim signoff/easbridge.toml conversion --corner tt --at ratio_mvv=5 --at
span_mvv=10`, revision 0a7bf3d, the same circuit and layout) read the same 0.739 and
1.222 mV, code 349 against the model's 349, and a VCM dip of 154 mV, which stays open.

## VCM dip from the floating top plates

The conversion bench read a VCM dip of 154.09 mV at tt (`signoff sim signoff/easbridge.toml
conversion --corner tt --at ratio_mvv=5 --at span_mvv=10`, front end extracted, revision
e43993b), with vcm_dip_converting 3.66 mV, y2's common-mode error 1.37 mV, no decision error
and transistor and model codes of 349. A copy of its transistor deck that records the nodes of
both integrators and the sampling network over the first 72 us found the cause. In reset and
idle every phase was low, so the sampling top plates floated. Their bottom plates sit on the
unpowered bridge, and the top plates had drifted to 0.057 V, against VCM at 0.4435 V. The first
purge, at period 0.5 of the first warm-up cycle, tied them to VCM: about 4.3 pF a side from
0.39 V below it, 3.3 pC in one edge into VCM's 10 pF. Every other large node sat within 15 mV
of VCM at that edge (summing nodes 0.453 V, y1 0.48 V). A second dip of 40 to 45 mV came in
each later init, since a tied OTA output draws a steady current from VCM (0.26 uA from
integrator 2 with VCM at 0.31 V), which the 0.5 uA follower answered with a time constant of
about 1.4 us.

The controller now holds hold1, az1, reset, init, share, purge and sample2 high while rst_n is
low and while it is idle, and a cycle that starts from idle keeps reset and init closed through
period 0. The top plates, summing nodes, integrator outputs and both integrators' common-mode
capacitors then sit on VCM whenever no conversion runs, so a start draws no charge from it.
The operating-point bench cannot show all of this, because the co-simulated controller reports
its reset values only after the operating point. The ties close about 1 ns into the run, VCM
falls by about 145 mV, and it has until the release of reset at 2 us to recover.

The VCM follower in eb_bias therefore runs at 4 uA instead of 0.5 uA (tail of sixteen units,
input pair 16/2 um in four fingers, mirror 4/4 um in two fingers), fed from a PMOS diode of
its own. With the tail on vbp, VCM's kicks reached the core through the tail's gate, and the
start-up bench read ib1 and ib2 moving by 1.8% in the last cycle. A faster follower also moves
them by itself: VCM recovering from the bench's 8 pF dump pulls a displacement current through
the OTAs' bias pins, 1.6% of ib1 with an 8 uA tail and 0.81% at tt and 0.87% at fast with
4 uA, against the row's 1% band. The start-up row thus bounds the follower near 4 uA.

Scratch runs of the bench's transistor deck, 72 us at tt from the operating point, front end
extracted, read these largest distances of VCM from its settled value after the release of
reset:

| Netlist | Largest distance | When |
|---|---|---|
| e43993b | 153.7 mV | first purge, 4.76 us |
| ties in idle and reset, 0.5 uA follower | 127.7 mV | release of reset, 2.0 us |
| same, 4 uA tail | 73.3 mV | 2.0 us |
| same, 4 uA tail, pair 16/2 um | 53.1 mV | 2.0 us |
| same, 8 uA tail, pair 16/2 um | 32.0 mV | 2.0 us |
| same, 8 uA tail, pair 32/2 um, mirror 8/4 um | 22.6 mV | 2.0 us |
| same, decoupling 5 pF instead of 10 pF | 16.3 mV | 2.0 us |

The 8 uA follower failed the start-up row as above, and the 5 pF decoupling was tried at tt
only. With the 4 uA follower on its own diode the start-up bench settled within 0.43, 0.79 and 0.39 us at tt, slow and fast (`signoff sim signoff/easbridge.toml startup --corner tt,slow,fast`, schematic), and eb_bias drew 6.75, 3.94 and 13.55 uA. The follower adds about 4 uA, about 4.8 uW at tt, which the power bench has not measured yet.

Full 32-cycle runs of the bench's transistor deck at +5 mV/V in the +/-10 mV/V span from the
operating point, front end extracted, read with the bench's own measurement functions, gave
these figures. The netlist is revision e43993b with the idle ties and the follower named in
each row. The model was not rerun for them, and its code was 349 at tt on revision e43993b.

| Follower | Corner | vcm_dip | vcm_dip_converting | y2 common-mode error | Decision errors | Code |
|---|---|---|---|---|---|---|
| 0.5 uA, e43993b without the ties | tt | 154.09 mV | 3.66 mV | 1.37 mV | 0 | 349 |
| 8 uA, tail on vbp | tt | 22.09 mV | 1.49 mV | 0.20 mV | 0 | 349 |
| 8 uA, tail on vbp | slow | 18.30 mV | 1.05 mV | 1.50 mV | 0 | 349 |
| 8 uA, tail on vbp | fast | 12.29 mV | 1.49 mV | 1.48 mV | 0 | 349 |
| 4 uA, own diode | tt | 38.45 mV | 1.56 mV | 0.19 mV | 0 | 349 |
| 4 uA, own diode | slow | 34.58 mV | 1.14 mV | 1.48 mV | 0 | 349 |
| 4 uA, own diode | fast | 16.88 mV | 1.55 mV | 1.60 mV | 0 | 349 |

At tt and slow the largest distance lies at the release of reset, the tail of the recovery from
the ties' first closure. At fast it lies at the start of the first warm-up cycle. The row
vcm_dip stays open at tt and slow.

## Sampling settling met with the idle ties and the 4 uA VCM follower

The row sampling_settling, open at fast after five attempts (Excitation pin tied through the
transfer), was met at every corner in the CI run on revision 0539d10: 0.00294%, 0.00181% and
0.00915% of the input charge at tt, slow and fast, against 0.01%, where the CI run on revision
e43993b read 0.0050%, 0.0004% and 0.0159%. Between the two the front end changed only in its
switch-cell tracks, and the controller's idle ties and the 4 uA VCM follower came in. VCM is the
reference of the sampling top plates, so a stiffer VCM is the likely cause, but the two changes
were not run apart, and the cause is not isolated. The margin at fast is 9%.

## Offset taken across the transfer alone

The offset and supply benches took each step of y1 across the transfer alone, from period 7.5
to period 40.5, so that integrator 1's loss between transfers stayed out of the figure. They
left out the constant that integrator 1 takes between transfers as well, which the loop
integrates exactly like input. The benches now run six forced cycles after a lead-in cycle,
with signs that take y1 through -1, 0 and +1 reference steps, and fit the transfer and the
hold apart. The transfer adds the input term, less the reference term times its sign and a
loss in proportion to y1 before it. The hold adds a constant and a part that follows the next
sign, and loses fractions of y1 after the transfer and, by 0.1 to 0.2% at slow, of y1 before
it. Without that second state the hold fit left 20 to 40 uV of residual, against about 1 uV
with it. The figure is full scale times the two constants over the two reference terms, and
both parts are printed beside it.

On revision e4b0c0b the offset over 30 samples a corner (Long sweeps) reached 0.270 mV/V in the
wide span at slow, with 3 of 30 samples beyond 0.25 mV/V, and 0.218 and 0.181 mV/V at tt and
fast. The hold's part had a sigma of 0.136 mV/V in the wide span at slow against 0.029 mV/V for
the transfer's, and a quarter of that in the narrow span, so it is charge into Cf1. The supply
bench with the same reading gave at most 0.0031 mV/V (`signoff sim signoff/easbridge.toml
supply --corner tt,slow,fast`, revision e4b0c0b). The cause and the fix of the offset are in
the next note (Autozero release kicked by the az1_b track).

## Autozero release kicked by the az1_b track

Probes of the summing nodes, OTA1's gates and its outputs through the end of autozero, in slow
sample 7 on the extraction of revision e4b0c0b, showed where the hold's offset came from.
az1_b rises about a nanosecond before az1 falls, and its track ran beside the summing nodes and
outputs in the two switch rows, 4.0 fF to each summing node and 4.7 fF to each output. Its edge
lifted the common mode of the summing nodes, gates and outputs by about 10 mV while the NMOS
ties and feedback switches were still closing, and the mismatch of the half-open switches left
0.9 mV on the summing nodes differentially and the opposite on the gates, which Cf1 took when it
was reconnected. Autozero cannot remove it, since it is made as autozero ends.

On that extraction the hold's part of the wide-span offset at slow samples 1, 3, 5 and 7 was
+0.087, -0.170, -0.169 and +0.266 mV/V. With the az1_b couplings taken out of the netlist it read
+0.003, -0.009, -0.022 and +0.029 mV/V. With the PMOS gates held off and the couplings kept it
read +0.082, -0.159, -0.153 and +0.248 mV/V, and with both it stayed under 0.013 mV/V in all eight
samples. So the track, not the PMOS's own charge, was the cause. The PMOS of the ties and the
feedback switches, which have only about 0.4 V of gate drive at VCM at 1.08 V, are removed, so
az1_b no longer reaches the integrator, and the router keeps the transfer, autozero, reset and
hold tracks of those two rows one track from the top plates, summing nodes, Cf1 plates, outputs
and gates (transfer1 to each top plate 2.7 to 0.65 fF, az1 to each gate 2.0 to 0.45 fF on the new
route). The first run of the new block at slow read at most 0.034 mV/V over the sign-off's eight
samples (`signoff sim signoff/easbridge.toml offset --corner slow`, revision 1dd1d06).

Over 30 samples a corner on revision 52ed9f8 (Long sweeps) the worst offset was 0.070, 0.068
and 0.091 mV/V at tt, slow and fast, every sample within 0.1 mV/V, and the hold's part in the
wide span at slow had a sigma of 0.010 mV/V against 0.136 mV/V before. Over the sign-off's eight
samples at tt, ss and ff with 1.08 and 1.32 V and 0 and 85 C, with typical passives, the worst
was 0.041 mV/V (Corner crossings, offset).

