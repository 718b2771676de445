Design review
=============

The plan of taphase was reviewed before design work, and again when the sensor outputs and the kick
were changed. Each review worked concrete cases through the plan and reported only faults that it could
show. The tables keep each failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A run named as "to come" does not exist yet; its part is listed in
``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The DAC range was sized as a frequency ratio. With I(127)/I(0) = 2.3 and f following I to the
       power 0.67, a corner spread of 1.7 leaves a gap between the fastest corner at code 0 and the
       slowest at code 127, and widening the range pushes the step near 20 MHz over 1%.
     - serious
     - S and alpha are measured first and I(127)/I(0) is sized as (1.353 S)^(1/alpha). A PTAT reference
       cuts S.
     - ``make spread`` (runs/spread.md); range bench at every corner; cal bench ``dac_step_pct``
   * - 2
     - The amplitude rests on a small excess over the critical ratio that mirror poles can swamp. At
       k = 0.1 a 200 MHz pole lowers the critical ratio by 17%, and the ring lands near -16 dBc.
     - serious
     - k is about 0.17, C2/C1 is 1.04 times the critical ratio measured on transistors, and the ring
       mirrors keep their poles near 1 GHz, equal in the three stages.
     - ``make critical`` (runs/critical.md); ``make codes`` (runs/codes.md); ota bench ``lag_deg``
   * - 3
     - At ss_cold the a-node load, run at a higher overdrive than the main pair, pushes its tail into
       triode, so k falls by a quarter.
     - serious
     - The a-node load is a multi-tanh doublet at the main pair's current density.
     - ota bench ``k`` at every corner; osc at ss_cold
   * - 4
     - The DC-open sensor pin sits at vmid plus offset times its leg, and clips at 1.7 V.
     - serious
     - Cascoded, matched sensor mirrors and a 150 kOhm leg. A DC servo per pin is the fallback.
     - osc prints each pin's DC and swing; 30-sample osc run
   * - 5
     - Clamping a0 alone starts a0 - b0 near zero, so only 6% of the clamp offset enters the
       oscillating mode.
     - serious
     - While en is low a0 is held at vkick and the other five ring nodes at vmid.
     - osc ``startup_us`` at every corner
   * - 6
     - The frequency follows the a-node load, not gm, so a model with one g_a for every code is wrong.
     - serious
     - The a-node load's transconductance tracks the DAC current, and the model is to fit g_a(I) and gm(I).
     - ota bench ``k`` over code (to come with the model)
   * - 7
     - Sensor copies sized for mirror poles mismatch by 3 to 4% each.
     - serious
     - The sensor mirrors sit outside the ring and are sized for matching.
     - 30-sample osc run ``amp_err_pct``
   * - 8
     - A stopped ring reads the previous count in the calibration, so it ends at a wrong code.
     - moderate
     - Free-running Gray counter sampled at the window edges, re-kick on a zero count.
     - logic bench (to come)
   * - 9
     - A dead ring printed 0 MHz and passed the lowest-code row.
     - serious
     - A bench whose ring does not oscillate prints no figure, so its row fails.
     - ``tests/meas.test`` dead-waveform cases; the planted fault ``tests/faults/ring_swapped_outputs.patch``
   * - 10
     - CI time was unknown.
     - moderate
     - One osc run was timed first, and the trim is one transient with code steps.
     - README, section Tests
