Design review of the architecture
=================================

The plan was reviewed before any circuit was drawn, by working concrete cases through the
difference equations, the capacitor budget and the phase table. Each case below failed on
the plan as first written. The table gives the fix that the design carries now and the run
that covers the case. A run marked *not built yet* is on the pending list.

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
     - Controller testbench (``logic_bench``): both pins toggled at period 6.1 of cycle 16.
   * - 5
     - Linearity depends on OTA1 gain across the output swing, which one gain number hides.
     - serious
     - Smaller swing from case 1. The model reads OTA gain against differential output from
       the OTA sweep at the same corner.
     - Conversion bench (OTA sweep feeds the model); ``inl`` is *not built yet*.
   * - 6
     - The autozero noise left out the tie switch of the summing node.
     - minor
     - C_AZ = 4 pF per side.
     - ``noise`` is *not built yet*.
   * - 7
     - The controller power was under-estimated for 84 flip-flops at 2.048 MHz.
     - minor
     - 6 uW budgeted for the routed controller.
     - ``power_logic`` is *not built yet*.
   * - 8
     - Nine conversions of ten minutes each need two rounds on eight cores.
     - minor
     - The typical +5 mV/V conversion serves both conversion rows.
     - CI wall time, recorded in the README.
   * - 9
     - A forced first decision makes the overload clamps asymmetric.
     - minor
     - The first cycle of a conversion carries no reference charge. Codes clamp at 16 and
       512 (32 cycles).
     - Controller testbench: inputs of +/-20 mV/V in the narrow span.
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
     - Controller testbench (warm-up length on enable and on restart). A transistor
       conversion from discharged common-mode and autozero capacitors is *not built yet*.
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
