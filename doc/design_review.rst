Design review
=============

The channel plan was reviewed before design work by reviewers who saw only
the customer's requirements and the plan. Each finding below came with a
failing case worked through by hand. The plan was changed as listed and no
limit of the specification was eased. A second review of the plan and
specification added S1, again found by reading, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An injector made of one p-unit into ``da`` counts as -0.162 uA, so
       test mode reads -64 where 61 to 67 is required.
     - serious
     - The injector sources a p-unit into ``db`` and sinks an n-unit from
       ``da``, which counts as +0.162 uA like a positive field.
     - ``testmode`` bench (row 3), sign read at tt
   * - R2
     - A one-sided p-unit reference lifts the floating ``ip``/``in`` common
       mode by 6.75 mV/us, 432 mV at the 1024-clock timeout, and leaves the
       unit 0.39 V at 1.62 V. One capacitor per sign also turns capacitor
       mismatch into a sign-dependent gain.
     - serious
     - Balanced reference, two p-units into one input and two n-units out
       of the other, all 0.081 uA units from one mirror.
     - ``deint_cm`` run at slow_cold, which prints the input common mode at
       the end of a 1024-clock de-integration (project row
       ``deint_input_cm``, within 50 mV)
   * - R3
     - 80 mT plus 18 mT of offset on the low MIM corner swings 0.96 V
       differential, beyond a 0.45 to 1.15 V output range.
     - serious
     - OTA outputs linear from 0.32 to 1.28 V at 1.62 V.
     - ``loops`` bench prints ``swing_low_v`` and ``swing_high_v`` at every
       corner
   * - R4
     - A resistor-made ``vcm`` moves 15% over the resistor corners, which
       takes the halves or the returns out of saturation.
     - serious
     - ``vcm`` is made from a replica of one half and its sink at the same
       current density, a fixed overdrive above the replica's source.
     - ``bias`` bench prints every stacked device's margin at every corner
   * - R5
     - With the return gates behind a diode load the drain common-mode loop
       is too slow when the drains are shorted, and a 1% return mismatch
       leaves the drains 40 to 60 mV off ``vcm``.
     - serious
     - Returns are biased open loop from the tail's mirror and the loop
       acts only through a small trim pair. Start-up is helped by a kick
       on the return gates and a pull-down on the drains, both off in
       operation.
     - ``loops`` bench prints ``drain_cm_error_mv`` (project row
       ``drain_cm_error``) and the drain loop's margin with the drains on
       the integrator and shorted (row ``pm_drain_cm``)
   * - R6
     - Long pfet_01v8 needs about 1.47 V of source-gate voltage at
       slow_cold, so a 0.45 V overdrive does not fit, and the returns that
       would fit give 7.6 to 9.4 mT of offset.
     - serious
     - pfet_01v8 sources at 0.3 V overdrive and about 1,850 um2, with
       pfet_01v8_lvt cascodes and gate drivers that reach 0.15 V.
     - ``offset`` bench (row 6) and the ``bias`` bench's gate voltages
   * - R7
     - Holding ``short_d`` for a whole clock at the start of integration
       leaks a third of that clock's signal through ``ss``.
     - minor
     - The window is set by the two ``ss`` edges, N clocks apart, with a
       few nanoseconds of make-before-break in the core's drivers.
     - rows 1 and 2 (``convert_pos``, ``convert_neg``)
   * - R8
     - The supply budget lines add to 160 uA, not 155 uA.
     - minor
     - Budget corrected.
     - row 7 (``convert_pos``)
   * - R9
     - 108 conversions at 90 s of CPU each are 2.7 hours of CPU.
     - minor
     - At most 60 s of CPU for a conversion, run in parallel.
     - CI's wall time, printed by the CI script
   * - R10
     - The 12 ns delay budget omitted the OTA's lag in de-integration.
     - minor
     - The budget covers comparator, switches and OTA together.
     - ``lag`` bench prints ``ota_lag_ns`` (project row ``ota_lag``);
       the model's delay parameter (not built yet)
   * - R11
     - No allowance was kept for the tail-to-reference current ratio,
       which sets rows 1 and 2.
     - minor
     - Ratio within 1.5% of 123.5 at every corner.
     - ``bias`` bench prints ``tail_ref_ratio`` (project row
       ``tail_ref_ratio``); rows 1 and 2
   * - S1
     - To carry a current I through its capacitors the OTA needs an input
       of I/gm, so its output lags by C/gm in de-integration: 96 ns at
       0.25 mS, which makes the code x + 1.5 sign(x) and about 2 counts of
       INL at 512 clocks.
     - serious
     - A kit resistor of about 1/gm in series with each integrating
       capacitor cancels the lag. The residue is measured at every corner
       and becomes a parameter of the model.
     - ``lag`` bench prints ``ota_lag_ns`` at every corner (project row
       ``ota_lag``, within 6 ns); the model (not built yet) takes it. The
       resistor now tracks 1/gm through the constant-gm bias (V2).

Review of the first channel
---------------------------

The landed first channel was reviewed from its netlists, a clean-clone CI
run and the waveforms of single conversions on the schematic. The rows it
already met stay met.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The OTA's DC gain was 35 to 38 dB, because its top pfets sat 0.4 to
       34 mV above saturation and 900 kOhm sense resistors loaded the
       outputs. The virtual ground then moved by 1 to 2 mV at 25 mT, and
       the halves' drain conductance (1.5 uS each) took 2 to 7% of the
       difference current: +25 mT read 62 to 63 against an ideal 64.2, and
       a 512-clock conversion near 40 mT at fast_hot read 6.7% low.
     - serious
     - A new folded cascode with every stacked device at least 50 mV above
       saturation and a sense load of tens of MOhm, for at least 66 dB
       from 0.45 to 1.15 V and 60 dB at 0.32 and 1.28 V. The loss that
       does not depend on swing is held to 0.5% by more drain-source room
       for the halves (X1).
     - ``loops`` rows ``ota_gain_mid`` and ``ota_gain_ends``, ``bias`` row
       ``stack_margin``, ``loss`` row ``integrator_loss``
   * - V2
     - The lag residue was -29.7, +0.6 and +34.8 ns at slow_cold, tt and
       fast_hot, because a fixed poly resistor and a weak-inversion pair's
       1/gm move apart over the corners.
     - serious
     - The OTA biases itself from a constant-gm cell built around the same
       kit resistor as the lag-cancelling resistors, so R tracks 1/gm.
       The cell has its own start-up. Its resistor sits between the gate
       and the drain of the one-unit transistor, with both sources at vss,
       so the body effect's factor n drops out of gm·Rb; with the resistor
       in the four-unit transistor's source the lag on the extracted core
       spread over 15 ns.
     - ``lag`` row ``ota_lag`` at every corner; ``cgm_start`` rows
       ``cgm_startup``, ``cgm_return_ratio_dc`` and ``cgm_return_ratio_peak``
   * - V3
     - The tail sink gave 38.7 uA, not the 40 uA that biases the halves.
     - moderate
     - 40 uA in the tail, with the tail-to-reference ratio kept within
       1.5% of 123.5.
     - ``bias`` rows ``tail_current`` and ``tail_ref_ratio``, ``refgen``
       row ``tail_ref_ratio_refgen``
   * - V4
     - No schematic carried estimated wire loads.
     - serious
     - An estimated wire capacitance on each net between and inside the
       schematic blocks, commented as an estimate. The drawn core drops
       its own, because its extraction gives the real ones.
     - the netlists; the extracted core
   * - V5
     - Each 24 pF capacitor was one 109.5 um MIM cell, while the kit's cell
       ends at 30 um.
     - moderate
     - Arrays of 14 units of 29 um, interleaved common-centroid with a ring
       of dummies, shown unit for unit in the schematic.
     - LVS of the drawn core
   * - V6
     - The schematics are grids of devices joined by labels.
     - minor
     - New cells are drawn with wires. The drawn core's sub-blocks (halves,
       returns, OTA, constant-gm cell, CMFB, capacitors) and the core itself
       are redrawn with wires, supplies at top and bottom. The schematic
       leaf cells around the core (bias, steer, dcm_amp, refgen, comparator)
       are still label grids.
     - ``make compare-netlists COMPARE_REF=b58ca21``: every redrawn cell
       equal device for device; the core's LVS still matches
   * - V7
     - A CI run took up to 2,500 s on a shared machine, and the lag
       transient inside ``loops`` ran 8 to 10 minutes a corner.
     - moderate
     - The lag transient is its own bench, so it runs beside the AC loops.
     - CI's wall time, printed by the CI script

Review of the revised integrator
--------------------------------

The revised integrator plan was reviewed twice before it was built, each
time by a reviewer that saw only the customer's requirements and the plan.
The first review (W) worked the changes through by hand. The second (X)
used ngspice on single kit devices and a differential half circuit, so its
figures are device-level evidence, not sign-off figures.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The pair holds ΔI/gm at its input for the whole integration, so the
       halves' 1.5 uS against 0.22 mS loses 0.7% of ΔI at any DC gain.
     - serious
     - The loss is budgeted as gds/gm plus the swing part, at most 0.5% in
       all, and is a gain term of the model.
     - ``loss`` row ``integrator_loss``
   * - W2
     - A constant-gm pair under fixed fold currents leaves only 1.6 uA in
       each output branch at fast_hot, and the fold pole costs 20 to 36
       degrees.
     - serious
     - Every OTA current comes from the constant-gm cell in fixed ratios.
     - ``loops`` margins and ``bias`` row ``stack_margin``
   * - W3
     - A common-mode sense of one lvt pair per output, or of followers, is
       cut off somewhere between 0.32 and 1.28 V at 1.62 V.
     - serious
     - Resistive average sense, large enough to keep the gain rows.
     - ``loops`` row ``output_cm_error_ends`` at slow_cold
   * - W4
     - Two arrays of 14 units with a dummy ring take about 0.051 mm²,
       the whole planned core.
     - minor
     - Core budget of about 0.08 mm², or the arrays over the devices.
     - area of the drawn core
   * - X1
     - At 10 uA a side the pair's gm is 209 to 248 uS, and the halves at
       0.35 V have 1.25 to 2.52 uS, so gds/gm alone is 0.60 to 1.02%.
     - moderate
     - About 0.40 V across the halves, from a lower replica of the common
       source, with the pair at about 20 uA a side (0.39 to 0.53 mS) and
       steering switches eight times wider, because the halves turn their
       resistance into lost current too. The 0.46 V that the reviewer
       proposed needs a wider tail sink and was not built.
     - ``loss`` row ``integrator_loss``; ``bias`` margins
   * - X2
     - With the first fold sizes and 10 to 40 MOhm of sense load the gain
       at ff, 1.62 V and 85 C is 60 to 64.5 dB mid-range and 57 to 60 dB
       at the ends.
     - serious
     - Top sources of 4 x 80/4 um, cascodes of 160/4 um and 20 MOhm of
       sense resistance per side. The gain at ff, 1.62 V and 85 C is
       recorded with the crossings.
     - ``loops`` gain rows; the crossing record
   * - X3
     - The larger fold puts its pole at 16 to 18 MHz, and with 0.3 pF of
       load the differential margin is -20 to +5 degrees.
     - serious
     - Four 29 um MIM units on each output, folded into the lag resistor
       as R = (1 + Co/Cf)/gm and sized from the simulated lag.
     - ``loops`` row ``pm_differential``, ``core_loop`` on the extracted
       core
   * - X4
     - Tens of MOhm of res_high_po are tens of millimetres of poly, with
       0.35 pF per 10 MOhm that the kit model lumps at the ends.
     - moderate
     - res_high_po of 20 MOhm per side (about 0.02 mm² for both), drawn
       as eight segments so that the distributed capacitance is
       simulated, with a 1.7 pF MIM capacitor across each.
     - ``loops`` row ``pm_output_cm``; area of the drawn core
   * - X5
     - The constant-gm cell's return ratio is about 0.52 and never reaches
       0 dB, so a phase-margin row has nothing to read.
     - minor
     - Its row bounds the return ratio's largest magnitude over frequency,
       beside a start-up row.
     - ``cgm_start`` rows ``cgm_return_ratio_dc`` (at most 0.7) and
       ``cgm_return_ratio_peak`` (at most 0.9), and ``cgm_startup``
   * - X6
     - The 40 to 60 uA OTA window cannot hold at every corner, because the
       cell's current scales by 0.83 and 1.27.
     - minor
     - The window is a tt figure.
     - row 7
   * - X7
     - A floating 0.324 uA between the drains is 100 mT, not 50 mT,
       because the sensor model's floating source is ΔI/2.
     - minor
     - The loss bench drives ΔI/2.
     - ``loss`` bench

The bias cell's ``vg`` and ``vcm`` buffers are feedback amplifiers too, and
are shown by the ``buffers`` bench (rows ``pm_vg_buffer`` and
``pm_vcm_buffer``).

Review of the drawn core
------------------------

The channel with its drawn core was reviewed from its netlists, its layout
script and extraction, a clean-clone CI run, single-corner runs of its own
benches at the sign-off corners and at the crossings, and conversions on
the project's harness. Figures are from the extracted core unless the
case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The noise bench referred its output to the floating test current
       between the drains with 6.48 nA/mT, the scale of the difference
       current. A floating current X is a difference of 2X, so row 5 read
       half its true value (0.060 mT rms at tt where 0.120 is right), and
       the density plot was 2× low.
     - serious
     - Refer with 3.24 nA/mT, and read 25 mT from the Lorentz source back
       through the same arithmetic. The three largest contributors are
       written beside the run as information.
     - row 5; project row ``noise_known_answer`` (24.5 to 25.5 mT)
   * - Y2
     - On the rewired constant-gm cell the lag read -17.4 ns at
       fast_high_rc and +6.35 ns at slow_cold_typical_rc, against 6 ns, and
       the lag benches left off the comparator and the 150 fF of wire that
       load the outputs in the channel.
     - serious
     - The lag benches carry the comparator and the wire. A cascode on
       the cell's four-unit transistor narrowed gm·Rb to ±2.4% and the
       worst crossing to -9.7 ns, but left the channel unsettled at
       slow_cold and was taken back out. The third attempt gates that
       cascode from an always-on diode stack, lengthens the cell's
       transistors to L = 4, shortens the pair to L = 1 and its pfet
       cascodes to L = 3, and sets the lag resistors to 6.56 um: the lag
       reads -4.4 to +5.4 ns at the corners and crossings
       (``doc/failures.md``).
     - ``ota_lag`` in ``kelmag.toml`` and ``crossings.toml``
   * - Y3
     - The swing rows judged a fixed 0.32 to 1.28 V window while the
       outputs swing about ``vcm``, which falls to 0.67 V at
       fast_hot_low_supply, where the low end needs 0.19 V and the gain at
       the ends is 54.3 dB.
     - serious
     - The swing is also judged as margins about the measured output
       common mode (rows ``ota_swing_low_margin`` and
       ``ota_swing_high_margin``). An output CM reference of its own is
       not built: Q3 below shows the charge it moves at the start of
       integration unless the reset presets the capacitors, and at ff,
       1.62 V, 85 C the range is 0.936 V wide, short of the 0.96 V
       needed whatever the common mode. Open.
     - ``loops`` gain and swing rows at the corners and crossings
   * - Y4
     - The tail cascode gate and the halves' drain-source room were fixed
       currents' drops in poly, which move about ±20% with the resistor
       corner: 9.1 mV of margin on the tail cascode at fast_high_rc, 34 mV
       on the tail sink at slow_low_rc, and 0.586% of loss there with the
       halves at 0.326 V.
     - serious
     - The tail cascode gate comes from a replica stack at the
       cascode's density over a triode device that tracks the sink's
       saturation voltage. ``vcm``'s drop above the halves' replica was
       first fed by a Widlar current on the same poly, which spread the
       halves' room from 0.40 to 0.50 V over the crossings. It is now 0.53
       of a strong-inversion nfet's Vgs through a high_po divider, and
       ``ms`` follows ``vbnc`` through a follower, so the halves keep 0.48
       to 0.51 V with the drains at 0.77 to 0.81 V.
     - ``stack_margin``, ``halves_vds`` and ``integrator_loss`` at the
       corners and crossings
   * - Y5
     - The core's own row stood as a ``tool:`` item, but signoff was right:
       a row of kind analog counts as extracted only when every listed
       cell of its bench has a layout, and bias, steering and the drain CM
       amplifier were listed without one.
     - serious
     - The core's bench holds those three as its own fixture subcircuits
       (``make fixtures``), not as cells of ``signoff/core.toml``.
     - ``signoff run signoff/core.toml``, row ``core_pm_diff``
   * - Y6
     - Row 6 read 7.37 mT of its 8 at slow_cold. A 30-sample σ has about
       13% standard error and a redrawn device gets a new draw, so a
       redraw would miss it about one time in four. The return trim pair
       alone gave 2.9 mT.
     - serious
     - A return trim pair of W = 3, L = 20 um (was 5/10) with its
       diode at the same length, and halves of twice the area at the same
       W/L, each two series segments of 72/12.96 because the kit's models
       end at L = 20.2 um. Row 6 at slow_cold read 4.70 mT on the changed
       halves and trim (30 samples). With the bias replicas rebuilt and
       the constant-gm cell cascoded, the CI run of 2ff8cef reads 3.81,
       4.11 and 3.49 mT at tt, slow_cold and fast_hot.
     - row 6 at every corner
   * - Y7
     - Each quad was fed from a trunk on one side through one metal 1
       lane, so the halves' and the returns' source drops differed by
       about 120 uV between the two sides (about 0.7 mT), which a
       capacitance-only extraction does not show.
     - minor
     - Extracted with resistance, the core's drains delivered -1.6 to
       -2.9 mT of imbalance at the corners, with no field and no
       mismatch. The ``ms`` and ``vdd`` lanes are now 1.4 um wide, which
       leaves -0.34 to +0.43 mT. The lanes are still fed from one end.
     - ``core_ir`` on ``signoff/core_rc.toml``, outside CI (``doc/lane_drops.md``)
   * - Y8
     - ``ip`` and ``in`` ran beside the reset lanes for about 100 um and
       took 14.3 fC apart at the reset release, about 0.7 count.
     - minor
     - A vss lane between the inputs and the reset lanes.
     - open, not drawn yet
   * - Y9
     - The ``da`` and ``db`` lanes were not mirrored (209 and 169 fF).
     - minor, under 0.1 count
     - Mirror them with the trunks.
     - open, not drawn yet
   * - Y10
     - The INL tests used only fields symmetric about zero, so a wrong
       intercept passed, and a ``nan`` code read as a number.
     - minor
     - An asymmetric case with a known INL of 1.0 count, and non-finite
       codes refused as garbled input.
     - ``make check-scripts`` (``asymmetric.txt``, ``nan_code.txt``,
       ``agree_nan.txt``)
   * - Y11
     - Stale words: the model guide's lag figures and defaults, the logic
       guide's 255 at 512 clocks and its claim that every output is
       checked after reset, the datasheet's "on the schematic" label on a
       model row and "tt" on the flow's slack, one run named for the
       two of the transfer plot, and an older layout picture named.
     - minor
     - Each corrected or regenerated, and the logic bench checks that a
       reset sets ``ref_neg`` low.
     - the logic bench (``failures``), the datasheet, this record
   * - Y12
     - The comparator's offset parameter read 0 at every corner, because
       the trip-point ramp moves 62.5 uV per clock, so an offset under
       about 30 uV reads 0.
     - minor
     - The resolution is stated in the model guide: ±31 uV, 0.04 count.
     - the model guide
   * - Y13
     - Row 7 gave the analog current alone, 194.4 uA, while the sequencer
       adds about 44 uA at 16 MHz.
     - minor
     - The datasheet gives the sum, with both sources named.
     - row 7 and the ``flow`` bench's power figure
   * - Y14
     - ``make``, the README's first command, stopped on a fresh clone,
       because the conversion needs the drawn core and the target did not
       build it.
     - serious
     - ``make`` builds the layout, and CI runs ``make`` in a fresh copy of
       the tree beside its test command.
     - CI
   * - Y15
     - The common modes move with mismatch, which no margin row saw: over
       row 6's samples the drain common mode had σ 24 to 28 mV (0.664 to
       0.873 V) and the output common mode σ 20 to 25 mV.
     - serious
     - The offset run prints the drain and output common modes in
       reset. Of the drain CM's σ of 27.5 mV at slow_cold, ``vcm``'s
       replica gives 24.7 mV and the drain CM amplifier about 9.5 mV, and
       a larger amplifier pair moved that from 9.4 to 8.4 mV only. With
       the bias replicas rebuilt (T1), the drain CM's σ at slow_cold was
       17.4 mV, and with the wider trim diode (L1) it is 21.5 mV. The stack margin over 30 samples has its own row, judged
       at all three corners. The loss over samples
       is not judged, because the halves' offset current is integrated
       with the signal, so a per-sample loss needs a zero-field run
       subtracted. Open.
     - ``offset`` prints ``drain_cm_v`` and ``output_cm_v``; project
       row ``stack_margin_mismatch`` (30 samples, every sample at least
       50 mV)

Two further findings of the same review, on the plan for sensor spinning
and margins at every legal condition:

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z9
     - A drain-source bound of 0.42 V does not give 0.6 uS of drain
       conductance: the kit gives 0.58 uS at 0.46 V and 0.8 to 0.9 uS at
       0.42 V.
     - minor
     - The budget is 0.46 V, and a row holds it beside the loss row. With
       the bias replicas rebuilt (T1), the halves keep 0.48 to 0.51 V at
       every corner and crossing.
     - ``halves_vds`` and ``integrator_loss`` at the corners and
       crossings
   * - Z10
     - The lag's miss at the crossings had no cause on record, and its
       record predated the rewired cell.
     - minor
     - Cause and figures recorded under Y2 and in ``doc/failures.md``.
     - ``ota_lag`` in ``crossings.toml``

Review of the changed bias and references
-----------------------------------------

The planned changes to the OTA's constant-gm bias, the lag benches, the
output CM reference, the cascode gates, the poly drops and the common-mode
offsets were reviewed before they were built, by a reviewer that saw only
the customer's requirements and the changed plan. It checked device facts
with ngspice on single kit devices and a bare constant-gm cell, so its
figures are device-level evidence, not sign-off figures.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Widening the cell and the pair into deep weak inversion needs about
       91 units a side, about 22.5 pF of gate capacitance at the virtual
       ground, which leaves about 87 ns of lag that the resistor cannot
       cancel and 9 to 11 ns of residue from the MIM corner against the
       gate capacitance. It does not fix gm·Rb either, which spreads about
       ±5.6% at any width from drain-induced barrier lowering of the
       four-unit device.
     - serious
     - The pair stays in moderate inversion. The barrier-lowering spread
       was confirmed on the circuit (gm·Rb 1.417 to 1.585 over seven
       conditions) and a cascode narrowed it, but was taken back out (Y2).
     - ``ota_lag``
   * - Q2
     - A weak-inversion ΔVgs current through the same poly fixes the
       resistor corner but rises ×1.28 from -10 to 85 C, so the drains
       would move 0.13 V.
     - serious
     - The drop rises about ×1.15 and ``ms`` falls about 0.10 V over the
       same range, which the review left out, so the drains move 0.075 V
       and stay within 0.76 to 0.84 V. About 0.40 V of drain-source
       voltage keeps the loss within 0.5%, as the review said.
     - ``drain_level`` row and ``integrator_loss`` at the corners and
       crossings
   * - Q3
     - With an output CM reference apart from ``vcm``, the capacitors carry
       a common-mode step into integration when the drains join the
       integrator (about 9 pC at 1.98 V for 1 uA of trim).
     - serious
     - Preset each capacitor to the difference in reset before such a
       reference is built. Not built yet.
     - open with Y3
   * - Q4
     - A quarter-W/L diode replica leaves the sink only -17 to +37 mV
       above saturation, and an uncascoded reference diode gives 33 to
       37 uA of tail.
     - moderate
     - A replica stack with a triode device sized for the margin, and the
       reference cascoded like the tail (tail 39.88 to 40.09 uA).
     - ``stack_margin``, ``tail_current``
   * - Q5
     - The output room at 1.62 V is tight: four output devices at 110 mV
       of Vdsat each at ff, 85 C leave 0.88 V against 0.96 V.
     - moderate
     - Confirmed: 0.936 V of range at fast_hot_low_supply. The output
       stacks need a Vdsat budget. Open.
     - ``ota_swing_high_margin``, ``ota_gain_ends`` at the crossings
   * - Q6
     - The new branches had no current budget.
     - moderate
     - The replicas run at unit current density, 0.8 uA in all at tt.
     - row 7
   * - Q7
     - A second self-biased cell would need its own start-up, and a
       start-up released by a gate below threshold never releases.
     - minor
     - The ``vcm`` current is fed from the bias mirror, so it is not
       self-biased. The cell's start-up was unchanged.
     - ``cgm_startup``, ``startup_settle``

Review of the bias margins and the third lag attempt
----------------------------------------------------

The planned changes to the bias cell (a larger ``vbnc`` replica, the
return cascode gate's drop from a current that scales as 1/R, and an
``ms`` replica that follows the tail stack's need) and the two options for
a third lag attempt were reviewed before they were built, by a reviewer
that saw only the customer's requirements and the plan. It worked by hand
and with arithmetic, so its figures are estimates, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A four-times ``vbnc`` replica narrows only the spread that every
       sink shares. At slow_cold the failing sinks are single units whose
       own mismatch stays, so the worst of 30 samples would still sit near
       47 mV.
     - serious
     - Confirmed: the replica at m = 4 left 45.9 mV. The spread came
       mostly from the replica's current, so its mirror pfets went to
       L = 4 and its sink got a cascode, and the return cascode gate's
       sink lost its cascode and gained 150 mV of room. Worst sample 56.0
       to 56.7 mV.
     - ``stack_margin_mismatch`` at the three corners
   * - T2
     - A replica that sets a device at Vdsat plus exactly 50 mV fails in
       about half of the mismatch samples.
     - serious
     - The replicas leave the tail cascode 57 to 70 mV and every sink at
       least 56 mV over the samples.
     - ``stack_margin``, ``stack_margin_mismatch``
   * - T3
     - A pfet diode fed from a current that scales as 1/R no longer runs at
       the return cascode's density, so its Vgs misses by 14 to 34 mV
       over the corners.
     - serious
     - Not built that way: the return cascode gate keeps its diode and
       fixed current, and its sink drives the gate directly, with 199 mV
       of margin at slow_cold.
     - ``stack_margin`` at the corners and crossings
   * - T4
     - The plan's new loops and its 50 mV source had no stability or
       start-up bench.
     - minor
     - The ``ms`` follower and the divider add no loop. The ``vg``
       buffer's margin is 73 to 76 degrees with its new loads, and the
       channel starts within 3.8 to 4.7 us.
     - ``pm_vg_buffer``, ``startup_settle``
   * - T5
     - Lowering ``ms`` moves the binding corner of the halves' room to
       fast and hot at the low supply.
     - minor
     - Measured there: 0.481 V at fast_hot_low_supply, with the tail
       cascode at 56.6 mV.
     - ``halves_vds`` at the crossings
   * - T6
     - The 0.46 V budget for the halves does not follow from their drain
       conductance alone, because the current that it diverts is set by
       the residual voltage at the virtual ground, the output over the
       OTA's gain.
     - minor
     - The budget stays as a row, and the loss is judged directly beside
       it (0.12 to 0.17% at the corners).
     - ``halves_vds``, ``integrator_loss``
   * - T7
     - A triode MOS lag resistor does not track 1/gm of a pair in moderate
       inversion (about ±8% over temperature and the resistor corner), and
       an nfet at the virtual ground needs a gate near the supply at ss,
       1.62 V, -10 C.
     - serious
     - Not built: the third attempt kept the poly resistor, of the
       same high_po_0p69 as Rb, and met the lag row.
     - ``ota_lag``
   * - T8
     - Lengthening the constant-gm cell and the pair at a fixed W/L leaves
       their inversion level, so the drift stays, and the lag model leaves
       out the capacitance at the virtual ground, about 3.3 ns a pF.
     - serious
     - The pair's geometry was not scaled up. The third attempt cascodes
       the cell from a diode stack, as the review suggests, and sets the
       resistor from the extracted lag, which holds the virtual ground's
       capacitance (Y2).
     - ``ota_lag``
   * - T9
     - The 6 ns lag budget is not traced to a row: a fixed delay adds
       about 0.1 count a side, and the worst crossing (-15.8 ns) about
       0.25 count.
     - minor
     - The budget stays as the project's row, because the model's
       agreement with the transistors (2 counts) carries the lag as a
       term.
     - ``ota_lag``, model agreement
   * - T10
     - The plan's notes called the return cascode gate's resistor about a
       megohm, which its drop does not allow.
     - minor
     - The resistor is 450 um of high_po_0p35, about 0.41 MOhm at the
       kit's 318 Ohm/sq, and its branch was rebuilt as T3 says.
     - this record

Loop measurement
----------------

The loops were read again after these reviews, each by voltage and current
injection at its break.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the drains shorted the drain CM loop kept 26 to 33 degrees,
       which a voltage probe at ``trim`` read as about 62.
     - serious
     - Double injection at the sense gates, a 3.6/20 trim diode and three
       more capacitor units on each drain.
     - ``pm_drain_cm`` and its phase rows
