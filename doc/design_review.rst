Design review of the architecture
=================================

The plan was reviewed before any circuit was drawn, by working concrete cases through the
difference equations, the capacitor budget and the phase table. Each case below failed on
the plan as first written. The table gives the fix that the design carries now and the run
that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a first-integrator coefficient of 1/8, y2 swings 0.77 V differential over the
       narrow span at 256 cycles, which drives OTA2 out of its range.
     - serious
     - a1 = 1/32 (Cf1 = 32 units), a2 = 1, comparator weights 1 : 1.
     - The conversion bench prints the peak y1 and y2 of every transistor conversion and
       of the model (``peak_y1_v``, ``peak_y2_v``).
   * - 2
     - A signed code moves in steps of two, and a model without front-end gain and offset
       misses the transistor code by several codes.
     - serious
     - Unsigned code in unit steps. All sampling, reference and integrating capacitors are
       built from one 62.5 fF unit. The model takes front-end gain, offset and leakage
       from block runs on the same netlist at the same corner.
     - ``conversion_typical`` and ``conversion_corners``.
   * - 3
     - In the wide span, unused input units left on the top plate multiply every charge
       error by four.
     - serious
     - The wide span cuts 48 of the 64 units off the top plate and the bridge, and parks
       their top plates at VCM and their bottom plates at ground.
     - ``offset`` and ``supply_ratio`` run both spans and report the worse.
   * - 4
     - A span or length pin that changes mid-conversion changes the running conversion,
       including an edge between periods 6 and 6.5.
     - serious
     - The controller synchronises both pins and registers them only at the start of a
       conversion.
     - Controller testbench (``logic_bench``, on the RTL and on a gate netlist): both pins
       toggled at period 4.125 of cycle 16 of a 32-cycle conversion, and at period 17.5 of
       the third warm-up cycle.
   * - 5
     - Linearity depends on OTA1 gain across the output swing, which one gain number hides.
     - serious
     - Smaller swing from case 1. The model reads OTA gain against differential output from
       the OTA sweep at the same corner.
     - ``inl``: the model reads both OTAs' gain against output from the OTA sweep, and the
       bench prints the INL of both spans with the front-end table and with two of its points.
   * - 6
     - The autozero noise left out the tie switch of the summing node.
     - minor
     - C_AZ = 4 pF per side.
     - ``noise``: the closed form and the model estimate both count the autozero noise.
   * - 7
     - The controller power was under-estimated for 84 flip-flops at 2.048 MHz.
     - minor
     - comp registered once, and the kit's clock-gating cell on every register that
       changes once a cycle or less (row 21 of the second table).
     - ``power_logic`` from the stock flow's routed power, and the goal ``power_uw``.
   * - 8
     - Nine conversions of ten minutes each need two rounds on eight cores.
     - minor
     - The typical +5 mV/V conversion serves both conversion rows.
     - CI wall time, recorded in the README.
   * - 9
     - A forced first decision makes the overload clamps asymmetric.
     - minor
     - The first cycle of a conversion carries no reference charge. Codes clamp at 16 and
       512 (32 cycles) and at 128 and 32768 (256 cycles).
     - Controller testbench: +/-31.25 mV/V in the narrow span over 256 cycles must give
       exactly 32768 and 128.
   * - 10
     - Start-up was judged while the 1 ms supply ramp was still rising.
     - minor
     - The ``startup`` row counts from the end of the ramp, with cascoded bias outputs.
     - ``startup`` at 1 us and 1 ms ramps.
   * - 11
     - After a long idle period at 85 C the switched-capacitor common-mode nodes have
       drifted, and the first cycles of the next conversion, which carry the largest
       weights, lose charge while the code is still flagged valid.
     - serious
     - After reset or enable the controller runs four warm-up cycles, with every phase
       active, integrator reset and no reference charge, before cycle 0. Both integrators
       also re-initialise their common-mode feedback during reset.
     - Controller testbench (warm-up length on enable and on restart), and
       ``conversion_from_discharged``: a transistor conversion after a 1 us supply ramp with
       every capacitor discharged, against the model.
   * - 12
     - After a span or length change the microcontroller cannot tell which span a code was
       taken in, because the plan fixed neither the period of valid nor the edge that
       registers the pins.
     - serious
     - The controller outputs ``code_span`` and ``code_short`` with each code. Valid is high
       for the whole of period 63 of the last cycle. The pins pass a two-stage synchroniser
       and are registered on the rising edge that starts a conversion, so a change made in
       response to valid applies one conversion later.
     - Controller testbench (``code_span`` and ``code_short`` against the pins at each
       conversion start).

Review of the first transistor cut
==================================

The first transistor-level cut was reviewed by reading every cell, bench, measurement
script, the controller and the model, with operating points at the corners and a clean
run of CI. The cases are numbered as in that review. Runs named here are rows of
``signoff run`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The OTA, stability, OTA noise and integrator benches biased the OTAs with an ideal
       0.5 uA and 0.45 V at every corner, while eb_bias gives about 1.1 uA and
       3/8 VDD at the fast corner, and the integrator bench used ideal switches.
     - serious
     - Every block bench takes ibias and VCM from an eb_bias instance at the corner's
       supply, and its phases through eb_drivers with real edges. The integrator and
       stability benches use the real sampler with the bench board's bridge.
     - ``ota_gain``, ``stability_int1``, ``stability_int2``, ``stability_cm``; the noise,
       integrators and comparator benches.
   * - 12
     - At the fast process, 85 C and 1.08 V the OTA1 NMOS output cascodes keep little
       drain voltage at the edge of the output swing.
     - serious
     - Shown, not mended: the crossing runs give 55.1 dB at zero output and 46.4 dB at
       0.1 V differential there, and the settling row and the +5 mV/V conversion are met
       at that crossing. The output swing of OTA1 stays under 0.06 V differential.
     - ``make crossings`` (doc/crossings.md), outside CI.
   * - 13
     - In the wide span each fF of p/n difference on a top plate costs 0.5 mV/V of offset,
       and the decks carried their own copy of the front end, so a layout key alone would
       not have replaced the schematic.
     - serious
     - eb_frontend is drawn with mirrored p and n halves and common-centroid arrays, and is
       the drawn leaf cell that the converter's benches simulate after extraction. The
       offset bench prints the extracted top-plate capacitances of both sides.
     - ``offset`` and ``supply_ratio`` on the extraction; DRC and LVS of eb_frontend.
   * - 14
     - The model takes its gain from the same front end, so a dropped input group or a
       swapped span leaves the code error at 0.
     - serious
     - A project row judges the front-end gain against the capacitor ratio in both spans,
       and the conversion bench prints the ratio error against the applied input.
     - ``frontend_gain``; planted fault span_driver_swapped.
   * - 15
     - The linearity row cannot see the front end.
     - serious
     - The model takes the front end as a table of input terms at -1, -0.5, 0, +0.5 and +1
       times each span's limit, each from a run of that ratio alone on the extracted front
       end, with the reference term, the transfer loss, leak1, leak2 and a2 from a run that
       steps the ratio under forced decisions. OTA1 and OTA2 enter with their own gain
       against output. A missing parameter stops the model. The noise row is the rms of 512
       seeded 256-cycle model conversions with kT/C and OTA noise added at each transfer.
     - ``inl`` (both spans, with the table and with two of its points), ``noise`` (model
       estimate and closed form), ``conversion_typical``, ``conversion_corners``; the long
       sweeps of ``make model-sweeps`` and ``make agreement_sweep`` outside CI.
   * - 16
     - The start-up row could not fail, because the ramp coupled the core out of its
       zero-current state.
     - serious
     - The bench holds both diodes of the core shorted through the ramp, reads the current
       of the kick device, and counts start-up as finished only once that device is off.
     - ``startup``; planted fault startup_kick_open.
   * - 17
     - With 10 kOhm arms the sampling window might leave part of the input charge behind.
     - serious
     - The difference was 0.066% at tt with the first half of the excitation pulse as the
       window. The share switch now opens on the edge that ends the pulse and eb_excite
       delays the bridge switch by a few ns, which gave 0.0014%.
     - ``sampling_settling`` (project row, every corner).
   * - 18
     - The stability rows judged only some phase configurations.
     - serious
     - Each row takes the worst margin of every configuration, including hold with Cf1
       closed and the reset of integrator 2.
     - ``stability_int1``, ``stability_int2``, ``stability_cm``.
   * - 19
     - Command benches and the model fell back on defaults for missing parameters.
     - serious
     - A missing SIGNOFF_ parameter stops a command bench, and a missing plusarg stops the
       model with $fatal.
     - pytest: tests/test_bench_inputs.py.
   * - 20
     - The controller bench read internals, had no 256-cycle overloads and no pin change
       inside warm-up, and this table named the wrong period for its pin change.
     - serious
     - The bench sees the controller through its ports only. A reference schedule in the
       bench, written from the cycle table, checks every phase, span_q, dac_p and dac_n in
       every half period, takes each decision from comp in period 60, and checks each code,
       code_span and code_short exactly. It adds 256-cycle overloads of both signs (exactly
       32768 and 128), toggles span and short_mode at period 4.125 of cycle 16 of a
       32-cycle conversion and at period 17.5 of the third warm-up cycle, and checks every
       output in reset, before a clock, with a clock, and after a reset mid-conversion.
     - ``logic_bench`` and ``logic_reset``, each on the RTL and on a Yosys netlist of the
       kit's cells simulated with the kit's cell models.
   * - 21
     - comp is used unregistered, and the controller power is above its budget.
     - minor
     - comp is registered once at the end of the strobe period, and the decimator and both
       reference registers read that register. Six of the kit's clock-gating cells clock
       the registers that change once a cycle or less (state, cycle and pins, decimator,
       code, pin synchronisers, phase registers, upper period bits). The routed controller
       has 85 flip-flops and drew 3.456 uW at 2.048 MHz in the stock flow, against
       12.845 uW before the gating.
     - ``logic_bench`` on the RTL and on the synthesised netlist; the flow bench:
       ``power_logic``, ``logic_setup_slack``, ``logic_hold_slack``,
       ``logic_route_violations`` and the goal ``power_uw``.
   * - 22
     - Edge and sign choices of the measurements were untested, a negative power passed,
       and ``make test`` relied on packages that only CI installed.
     - minor
     - Tests on synthetic waveforms for the front-end, conversion and decision
       measurements, a power that must be positive, and ``make test`` installs
       requirements.txt.
     - pytest.
   * - 23
     - Comments disagreed with values, and the common-mode sense capacitors were not sized
       against the sink gates.
     - minor
     - Comments corrected. Four units stay in both integrators: they pass 0.3 and 0.5 of
       the common mode, and each cycle halves a common-mode error; eight units gave more
       differential margin but less common-mode margin and slower recovery.
     - Reading; stability bench.
   * - 24
     - At reltol=1e-3 the conversion stepped over the comparator's regeneration, and 1 to
       6 decisions in 32 went against the sign of y1 + y2.
     - serious
     - Time points forced every 40 ps around each strobe, decisions counted against the
       sign of y1 + y2, and the comparator bench driven by the real integrators at the
       conversion bench's tolerances.
     - ``decision_errors_typical``, ``decision_errors_corners``; comparator bench.

Review of the drawn front end, the model and the flow
=====================================================

The drawn front end, the model and the stock flow were reviewed with one clean-clone CI run
and transistor runs of the offset deck at slow with mismatch, a reading of the layout, its
extraction and the kit's antenna deck, and runs of the model and the tests. Cases 25 to 29,
38 and 39 are answered here; cases 30 to 37 (antennas, fill, floor plan, OTA1 matching,
noise, the model off its table, tests) are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Integrator 1's reset tied cmfb to vbcm with y1 free at every conversion start, and the
       refresh removed about a fifth of a common-mode error a cycle. One mismatch sample at
       slow read -0.62 and -0.73 mV/V of offset.
     - serious
     - A warm-up-only phase, init, ties both integrators' outputs to VCM and cmfb to vbcm;
       reset clears Cf1 and Cf2 alone. Refresh capacitors of twice the sense capacitor remove
       two thirds of an error a cycle (a charge put on cmfb in a scratch run). The steady 6 to
       12 mV that y1 then kept below VCM on the extraction came from the sample2_b track beside
       the refresh capacitors' cmfb plates, now one track away (0.74, 1.73 and 1.30 mV at tt,
       slow and fast).
     - ``common_mode_error``; the offset rows; the 30-sample offset sweep (Long sweeps,
       Offset over 30 mismatch samples, revision 78d79d7).
   * - 26
     - y1's common mode sat 19 mV below VCM at slow, and the comparator's shared tail turned
       it into a weight between y1 and y2.
     - serious
     - The folding sinks' gate leakage drained cmfb for 54 periods before the strobe; the
       refresh capacitors now connect in integrate2 and are refreshed in sample2. Each
       loop's error is printed at every strobe of the conversion.
     - ``common_mode_error``, ``decision_errors_typical``, ``decision_errors_corners``.
   * - 27
     - VCM fell by up to 165 mV in reset cycles, and integrator 2 was tied to the dipped VCM.
     - serious
     - The ties moved into init, in warm-up only, and the controller holds every large node
       on VCM while idle and in reset; the VCM follower runs at 4 uA. A purge-time boost of
       the buffer was tried and left out. Not met at tt and slow: 38.5, 34.6 and 16.9 mV
       (tt, slow, fast), the recovery from the bench's first closure of the ties, 1 ns into
       the run, at the release of reset.
     - ``vcm_dip`` (open, in signoff/pending; CI run on revision 0539d10); the conversion
       bench also prints ``vcm_dip_converting_mv``.
   * - 28
     - exp floated on the excitation switch's leakage through the transfer.
     - serious
     - An NMOS in eb_excite ties exp to exn while transfer1 is high, one period after the
       pulse. The sampling row at fast moved from 0.021% to 0.016%, and to 0.0092% after
       the idle ties and the 4 uA VCM follower (cause not isolated).
     - ``sampling_settling`` (CI run on revision 0539d10); the excite bench prints exp during
       the transfer at every corner.
   * - 29
     - The stability rows were judged on the schematic with wire loads far below the
       extraction's.
     - serious
     - The stability bench probes integrator 1's loops inside the extracted eb_frontend;
       integrator 2 stays schematic and gained 375 fF loads for its reset configuration.
     - ``stability_int1``, ``stability_int2``, ``stability_cm``.
   * - 38
     - At fast, 85 C and 1.08 V the integrators bench read 0.026% of transfer settling where
       the drawn block's bench read 0.0013%.
     - minor
     - Both read a leakage ramp, not a tail, over different spans and steps. The integrators
       bench reads the tail as the settling bench does and prints the ramp beside it.
     - Design notes, Integrators bench at the fast, hot, low-supply crossing; the crossings
       are not rerun yet (signoff/pending).
   * - 39
     - The converter benches included the front end's schematic after its extraction and
       relied on ngspice keeping the first definition.
     - minor
     - The benches include no schematic that the netlist brings.
     - Reading of benches/*.sp.
   * - 40
     - Between transfers integrator 1 took up to 0.27 mV/V of wide-span offset at slow, from
       the az1_b track kicking the summing nodes; the offset bench read transfers alone.
     - serious
     - Whole-cycle offset reading; NMOS-only autozero switches.
     - ``offset``; Long sweeps.
