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
     - ``loops`` bench prints ``ota_lag_ns`` (project row ``ota_lag``);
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
     - ``loops`` bench prints ``ota_lag_ns`` at every corner (project row
       ``ota_lag``, within 6 ns); the model (not built yet) takes it. The
       resistor cancels the lag at tt, but the residue at slow_cold and
       fast_hot is still about 30 ns and is listed as open.
