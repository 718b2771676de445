Design review
=============

The plan of taphase was reviewed before design work, again when the sensor outputs and the kick
were changed, and again when the second version of the plan added the amplitude and offset loops. Each review worked concrete cases through the plan and reported only faults that it could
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
     - logic bench: the cases of a ring that never starts (err), a ring that stops after the second
       window and one that stops three windows after each kick (``tb/taphase_cal_tb.sv``)
   * - 9
     - A dead ring printed 0 MHz and passed the lowest-code row.
     - serious
     - A bench whose ring does not oscillate prints no frequency, amplitude or phase, so its rows fail.
       The osc deck also prints the a0 - b0 swing, which is measured whether the ring runs or not, and
       the project row ring_alive needs at least 20 mV of it.
     - ``tests/meas.test`` dead-waveform cases; the planted fault ``tests/faults/ring_swapped_outputs.patch``
       fails ring_alive at every corner
   * - 10
     - CI time was unknown.
     - moderate
     - One osc run was timed first, and the trim is one transient with code steps.
     - README, section Tests

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases. Nothing was simulated in
that review. Each case was then checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The first calibration window opens before the ring runs. With f(64) = 21 MHz, a two-flop
       synchroniser loses one of the 16 cycles, so 15 x 21 = 315 counts keep the MSB and the search
       ends 5% off frequency without an error. Parts from about 20.2 to 21.3 MHz at code 64 fail,
       and the five corners miss that band.
     - serious
     - After any change of en or code the logic must wait at least four clk_ref cycles before the
       start sample (two for the synchroniser, two for start-up). The rule is listed with the
       calibration logic in ``signoff/pending``.
     - logic bench: the late-start cases at f(64) = 21 MHz (ring starting 0.9 us after en) and
       20.25 MHz (1.4 us), both of which must drop bit 6 (``tb/taphase_cal_tb.sv``)
   * - 12
     - The sensor peak follows the tail current, so calibrating a slow corner to 20 MHz raises it by
       1.33 or more (ss_hot 24 uA becomes 32 uA and the pin clips at 1.7 V), while every gated row is
       taken at code 64.
     - serious
     - Each OTA has a second pair on a and b for the sensor outputs, with a tail from ``sbias``, which
       the DAC makes from iref alone. The sensor peak no longer follows the code.
     - osc at code 64; the worst over each corner's 20 MHz code is to come with the calibration
       logic
   * - 13
     - With only a0 and b0 clamped while en is low, OTA0 sinks about 6 uA from a1, which only its
       a-node load holds. a1 runs towards ground and the ring starts in its slow modes.
     - serious
     - All six ring nodes are clamped while en is low (a0 to vkick, the rest to vmid) with equal
       transmission gates.
     - kick bench ``clamp_err_mv`` at every corner (``make codes`` no longer runs the a0/b0 and a0 clamp
       variants)

Review of the sensor pair and the six-node kick
-----------------------------------------------

The two changes above were reviewed against the specification and the plan, with short simulations
of the sensor path and the clamps at the corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - At ss, 1.7 V, -20 C each clamp gate is about 100 kOhm at vmid and 231 kOhm at vkick. The OTAs
       fight the clamps while en is low, so a0 - b0 is only 1.5 mV at release and start-up takes
       3 us or more.
     - serious
     - Every tail (nbias and sbias) is pulled to ground while en is low, so the clamps only settle
       the capacitors. Tails and clamps release together.
     - osc ``startup_us`` at every corner
   * - 15
     - The sensor pair's own offset is not cancelled by any loop. Over 24 mismatch samples the pin DC
       current has a sigma of 1.8 uA, which is 270 mV across the 150 kOhm leg.
     - serious
     - Still open. A slow DC servo per pin, with a stability row, is the planned fix. It is listed in
       ``signoff/pending``.
     - 30-sample osc run prints each pin's DC and swing
   * - 16
     - The sensor tail (9 units of W=1 L=1) and the 1:4 PMOS mirror mismatch by about 3% each, so the
       worst amplitude error over 30 samples is near 6%.
     - serious
     - Still open: larger sensor tail and mirror devices, each contributor at 0.7% or less.
     - 30-sample osc run ``amp_err_pct``
   * - 17
     - The PTAT sensor tail and the corner spread of a - b still move the sensor peak from about 16 to
       34 uA over the corners.
     - moderate
     - Still open: measured at every corner (``sensor_peak_ua``); a flatter sensor tail is to follow.
     - osc at every corner
   * - 18
     - While en is low the sensor outputs of stage 0 drive pin 0 to the rail.
     - moderate
     - Fixed with number 14: the sensor tail is off while en is low.
     - osc ``startup_us``
   * - 19
     - The sensor pair adds about 21 fF to each a node, so a C1 sweep made before it was added is
       wrong.
     - minor
     - The C1 sweep runs on the whole circuit with the sensor pair, the comparator inputs and the
       wire loads in place.
     - ``make critical`` (runs/critical.md)
   * - 20
     - The quoted gm did not give the quoted frequency, so a model fitted from it would be off.
     - minor
     - The ota bench defines gm as the o_next current per volt of a - b, and prints k from it.
     - ota bench ``k``, ``lag_deg``

Review of the loops
-------------------

The first whole circuit showed that the excess over the critical ratio moves with the corners and
with mismatch (taphase: architecture, section 8). OTA limiting left the sensor peak between 14 and
27 uA over the corners and THD at -24.4 dBc at ff_hot, and under mismatch 7 of 30 rings stopped while
the rest clipped at the pins. The second version of the plan holds the amplitude and the DC points
by loops (taphase: architecture, section 2). It was reviewed against the specification and the first
version's netlists by hand calculation, without simulation. No limit was eased. The loops, the agc
bench and the comparator on the servoed replica are built; the cal bench's settling for four clk_ref
cycles (finding 24) is still to come, and the first mismatch record is runs/mismatch-1.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - A servo on the sensor pin sees a capacitor. Without the pin legs the pin is 1.05 pF at low
       frequency, so an integrator driving a trim current gives a loop of K/(s^2 C). At a unity gain
       of f0/50 with a 2 MHz ripple filter the phase margin is about -6 degrees. At the rising edge
       of en, 1.8 uA (1 sigma) of pin offset moves the pin by 0.1 V in 60 ns, and the worst pins clip
       for 2 to 3 us.
     - serious
     - The 150 kOhm legs from each pin to vmid are kept, so the pin is resistive at DC. The DC is
       removed before the gain of 4 by a servo (taphase_servo) on each sensor pair's unit replica,
       a resistive node with one integrator. A like servo holds each a node. The pin then keeps only
       the mismatch of its own copies.
     - servo bench (phase margin at least 60 degrees, unity gain at most f0/50); osc over 30 samples
       (pin DC within vmid +-60 mV, a-node DC within +-20 mV); kick_pins row
   * - 22
     - One amplitude loop shared by the three stages sets only the product of the stage gains. The
       o_next mirror ratios spread by 4.5% (sigma) in each stage, so each sensor current deviates
       from the mean by (d(i-1) - d(i+1))/3, which is 2.1% sigma. The worst of 30 samples is about 6%
       against the 5% limit.
     - serious
     - Each stage has its own loop (taphase_aux with taphase_agc), and each aux is driven by the
       detector of the node that it feeds.
     - amp_mismatch and phase_mismatch over 30 samples
   * - 23
     - An integrating amplitude controller closes a loop with two integrators, because the envelope
       already integrates the gain error. With compression (about 0.03 w0) as the only restoring
       term, the phase margin reaches 60 degrees only below 0.35 MHz. Started from zero aux current,
       the ring overshoots to about 3 times the sensor target and settles in about 2.5 us against
       1.5 us. An AC loop gain taken at the DC operating point is zero, so it cannot show the fault.
     - serious
     - The controller is proportional-integral, and its control voltage is preset while en is low.
       The loop is checked in transient by a step of the reference.
     - agc bench (overshoot at most 20% and settling within 1 us after a +-10% reference step);
       startup row at every corner
   * - 24
     - A fixed aux current ignores the code. At ff_hot the first SAR trial (code 32) cuts the DAC
       current to 0.80, so Gaux/Gm rises from 0.33 to 0.41 and the loop gain falls to 0.88. a0 - b0
       decays to about 2 mV within the bench's settling time, the cal bench finds no clock and its
       rows fail.
     - serious
     - Each aux tail is a fraction of an nbias copy, steered by the loop's control voltage, so
       Gaux/Gm holds over the code. The cal bench settles each code for four clk_ref cycles, as long
       as the logic waits.
     - cal bench at every corner, with the least a0 - b0 over the SAR's code steps
   * - 25
     - The comparator sees the amplitude that the loops hold. At 0.7 n UT, a0 - b0 is 20 mV peak at
       -20 C, while the offsets of the o_fb copy (3.8 mV), the main pair and the comparator pair add
       to about 7 mV sigma. Parts beyond 2.8 sigma give no edges when cold, and the calibration ends
       in err.
     - moderate
     - The comparator squares a signal whose DC is removed.
     - osc over 30 samples (clk_osc frequency equal to that of the sensor currents within 0.5%)

Review of the DC servos and the pin reference
---------------------------------------------

The first servos ran away in simulation because the pin and replica currents moved vmid. The plan was
changed: vmid keeps the ring's loads, a second divider (vpin) takes the pin legs and the replica
resistors, and the sensor servo trims with a pair that sinks from both sensor diodes. One reviewer
who had no part in the change read the specification, the plan and a description of the change, and
tried to break it by hand calculation. Nothing was simulated in the review. The first 30-sample run
of the changed circuit on the schematic came after it: 17 of 30 rings did not start, and the running
ones put the pins 61 to 610 mV from vmid and the a nodes up to 138 mV from vmid.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - Pin DC over 30 samples. The balance servo zeroes only the unit replica, so every unit-level
       error reaches the pins four times over: the integrator's offset (1.85 mV sigma from the pair,
       5.9 mV from a W=1 L=2 PMOS mirror) through the replica resistor, the replica's own copy error
       and the output copies. Estimated worst of 30 about 115 mV against +-60 mV.
     - serious
     - The integrator mirror is W=2 L=4 in both servos and the balance pair W=4 L=4 (about 2.3 mV
       sigma together). The output copies' own mismatch is not reduced yet and stays open.
     - ``pin_dc_mismatch`` row (osc over 30 samples); pending
   * - 27
     - A single o_sp replica cancels o_sp's systematic copy error and doubles o_sn's on the n pins.
     - moderate
     - None yet. The n pins are returned to the bench's 0.9 V source, so osc does not judge them.
     - none yet
   * - 28
     - A balance trim of +-1.1 uA (+-4.4 uA at a pin) is below the 5.1 uA that the first version's
       worst pin needed.
     - serious
     - The trim tail is 2 sbias units (+-8.8 uA at a pin) and CS 0.65 pF keeps the unity gain under
       f0/50 (343 kHz at ff_cold).
     - servo bench at every corner; ``pin_dc_mismatch``
   * - 29
     - The a-node trim runs from sbias, while the offsets it cancels follow nbias (1.46 times at
       code 127), and at code 0 the unity gain may pass f0/50.
     - moderate
     - None yet.
     - servo bench at codes 0 and 127, to come
   * - 30
     - The a-node integrator's unfiltered input pair rectifies the 20 MHz ring signal; at large
       amplitude it slews and acts as a peak detector, and the inductor of the servo bench hides it.
     - moderate
     - None yet; a filter would load the a node at f0 (400 kOhm is 2.5 uS, a quarter of g_a). The
       amplitude loops lower the swing that the pair sees.
     - ``a_node_dc`` and ``a_node_dc_mismatch`` rows
   * - 31
     - The servo's gate and trim capacitance on each a node (20 to 30 fF) takes 2 to 3 points of the
       6% excess, and the sensor peak falls at ss_cold.
     - serious
     - C1 is reduced to hold the sensor peak at tt on the extracted stage. The excess itself is for
       the amplitude loops.
     - osc at every corner (``main_corners``)
   * - 32
     - After a long en-low time or a re-kick the servos start from their preset and need about 1.5 us.
     - moderate
     - Both integrators are preset to vmid while en is low, so neither drifts to a rail.
     - kick and osc benches; a re-kick case comes with the cal bench
   * - 33
     - The amplitude loops' detector needs a replica, and a second unservoed replica would carry 3.7%
       error at 3 sigma.
     - moderate
     - The detector is to sit in series with o_rep.
     - agc bench, to come
   * - 34
     - The integrating capacitors return to vssa, so a supply step injects about 0.5 uA per 100 mV.
     - minor
     - None.
     - none

Checked and found harmless by the review: vpin against vmid (1.9 mV sigma), the b-leg path through
vmid (no DC loop gain), the servos' phase shift at f0 (0.05 degree), switch injection (about 1 mV),
and power (about 0.73 mW in total).

Review of a balance servo on the sensing pin (not adopted)
----------------------------------------------------------

The servo controls of eight mismatch samples showed the balance trims at their limit and the pins
far from vmid where the replica was nulled (doc/notes/servo-mismatch.md). The change under review
sensed each p pin through 137 kOhm and a MIM against vmid and steered the sensor diodes with a wider
trim. One reviewer who had no part in it read the specification, the plan and a description of the
change, and ran single ngspice decks of the schematic at code 64 in a scratch folder (a partial run
of 24 mismatch samples, a DC sweep of the trims, an electrode sweep of the servo bench, and the
integrator cell alone). The change was not adopted: its DC settled too slowly for the osc window
(the note gives the figures), and rows 35 and 37 below stand against it as well. The rows are kept
because the same questions come back with any pin servo.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 35
     - The pin DC settles over several microseconds. In a tt run to 8 us a pin went from -150 mV to
       +52 mV at 2.4 us, was at +40 mV at 3 us and at +5 mV only at 7 us; 6 of 17 running samples
       read 65 to 96 mV in the osc window. The integrator's gm/C is about 0.19 per us, and while
       vmid and the ring settle it needs a standing input error to follow them.
     - serious
     - Not adopted. A pin servo would return CS and its preset to vmid, and be preset near its
       last value.
     - ``pin_dc`` and ``pin_dc_mismatch`` (osc); a pin-DC case at 8 us would show the tail
   * - 36
     - Trimming at the sensor diodes puts minus a quarter of the copy error on the unit replica
       that the amplitude detector and the comparator are to read: 0.1 to 1 uA on a 5 uA peak,
       up to about 30% on a half-wave detector (by calculation).
     - serious
     - Not adopted; the replica servo stays. A pin correction would act at the output copy.
     - ``amp_mismatch`` once the amplitude loops land; a replica DC row with them
   * - 37
     - The pin filter was a second 137 kOhm branch from the pin, parallel to the pin leg, so the
       electrode's share of the current falls from 0.88 to 0.82 (by calculation), and main_corners
       at ss_cold loses its last margin.
     - serious
     - Not adopted. A pin sense would tap the leg (pin, R, tap with its MIM, R, vpin) or use a
       filter of 1 MOhm or more.
     - ``main_corners`` (osc at ss_cold)
   * - 38
     - The trim pairs run out of headroom: with gates near 0.9 V their tails sit at 26 to 144 mV,
       in triode. A DC sweep gave the a-node trim +-2.3 uA at tt and +-1.6 uA at ss_cold, not the
       intended +-4.4 uA; the partial run had a nodes 100, 59 and 48 mV from vmid.
     - moderate
     - Open: a trim pair of lower VGS (wider and shorter, or PMOS) so that the tail saturates,
       sized for 3 sigma at ss_cold.
     - ``a_node_dc_mismatch``; a DC trim-range case of the servo cell, to come
   * - 39
     - A pin servo's stability depends on the electrode: 1 pF gives 90.8 degrees at 257 kHz,
       4.7 pF 63.9 degrees, 10 pF 50.3 degrees at 138 kHz.
     - moderate
     - Not adopted; with the replica servo the electrode is outside the loop.
     - servo bench with an electrode sweep, if a pin servo comes back
   * - 40
     - The loop figures first quoted for the change were from an earlier version (balance unity gain
       181 to 329 kHz and phase margin 89 to 92 degrees in the reviewer's run of the tree as it
       then was).
     - minor
     - The note gives the figures of the last version tried, from its servo bench run.
     - servo bench
   * - 41
     - Steering at the diodes also moves the iout_n DC (0.1 uA at tt into the 0.9 V ground), and
       vpin follows the pins (0.82 to 0.87 V at ss_cold).
     - minor
     - None; no row judges iout_n today.
     - osc, if the iout_n average is printed

Checked and found harmless by the review: rectification of the 250 mV pin swing in the integrator
(offset 1.2 mV with no swing, 1.0 mV at 280 mV, 0.0 mV at 800 mV, cell run with an ideal pin), and
the preset's settling while en is low (0.32 us against a 2 us re-kick).

Review of the amplitude loops as built
--------------------------------------

The first cut of the amplitude loops (taphase_aux and taphase_agc as core cells, the sensor tail
doubled, C1 at 13.4 um) was reviewed against the specification and the plan alone. The reviewer ran
single-device operating points at the corners and a 100-sample mismatch operating point on the kit's
models, and no project bench. Two of its five cases were serious.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 42
     - Each loop holds its own detector's reading, so a detector gain error is that sensor current's
       amplitude error. Estimated copy sigmas are 3.0% (PMOS sensor copy), 3.8% (NMOS turn-round),
       9.0% (W=2 copy of the W=8 rectifier diode) and 5.3% (W=4 copy of the W=16 PMOS diode), and
       unequal rectifier halves read the copy offset as amplitude. About 5.6% sigma a current, 12 to
       15% worst of 30, against 5%.
     - serious
     - Partly: the rectifier halves and their quarter copies are built from equal units (finding
       43), so an offset enters only at second order. The device areas are not yet sized for about
       1% a loop; amp_mismatch stays in ``signoff/pending``.
     - osc over the 30 samples (``amp_err_pct``)
   * - 43
     - Quarter copies made by a W ratio (W=8 to W=2 NMOS, W=16 to W=4 PMOS) give 0.91 and 1.31 of a
       quarter at tt, 0.85 and 1.22 at ss 85 C and 0.96 and 1.44 at ff -20 C, so the detector's scale
       moves by 16% over the corners and the sensor peak lands on 25 uA at ss_hot and 15.2 uA at
       ff_cold.
     - serious
     - Every ratio in the detector and its reference is built from units of equal W and L: four
       rectifier units to one copy on each half, and 6 of 7 PMOS units for the reference.
     - osc at every corner (``sensor_peak_ua``, main_corners)
   * - 44
     - With the tail doubled and the mirror units unchanged, the PMOS output stack carries up to
       50 uA at ss 85 C and needs about 0.53 V, leaving little to vdda at 1.7 V with a 1.23 V pin.
     - moderate
     - None yet: the ss_hot and crossing runs show the pin DC and THD within their rows; doubling the
       mirror unit widths is the fix if a sample clips.
     - osc at ss_hot and the crossings (``pin_dc_err_mv``, ``thd_dbc``)
   * - 45
     - The preset of vagc at vkick (vmid + 90 mV) lies above the holding point (about vmid + 30 mV
       at tt), so the aux is off as the ring passes its target and the integrator must come back
       after the overshoot, 0.5 to 1.5 us.
     - minor
     - None: the ring starts with its whole excess, which is what the preset is for; start-up and
       the settling of the loops are judged by osc and agc.
     - osc (``startup_us``), agc at every corner
   * - 46
     - The aux tail copies (W=1 L=1 NMOS at 1 uA) give about 12% sigma on the largest Gaux, so the
       spare over the worst stage of 30 is about 15% against the plan's 25%.
     - minor
     - Open: larger tail units when the mismatch run shows a loop at its end.
     - osc over the 30 samples (``vagcN_v``)

Checked and found sound by the review: the loop's sign, the aux range at nominal (0.375 of Gm against
0.14 to 0.19 needed at C2/C1 of 3.9), and the ripple of vagc at 2 f0 (about 5.5 mV, third harmonic near
-45 dBc). On the extracted stage with the loops held off, C2/C1 of 3.84 is 1.26 times the worst critical
ratio over the five corners (3.07 at ss_cold) and 1.30 times the one at tt (``make critical``). That is
above the plan's band of 1.1 to 1.2, which is meant for the worst critical ratio over the corners and
the mismatch samples, and the samples have not been swept yet (``critical_mismatch``).

Review of the pin servos
------------------------

A DC servo on each iout_p pin (taphase_pin_servo, a resistor into a Miller integrator and a trim
pair into the pin) was reviewed against the specification and the plan alone, with the first cut's
figures. The reviewer ran small hand models and no project bench. Four of its five cases were
serious.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 47
     - A balance servo at the end of its trim leaves the replica up to 2.2 uA off, on a 4.9 uA peak;
       the amplitude detector reads the sensor diodes, so it reads that stage about 10% high and its
       loop holds the stage about 8% below the mean, past the 5% row.
     - serious
     - The balance servo is rebuilt on the pin servo's integrator (no slewing) with a trim of 6 sbias
       units, three times its former range, referenced to vmid, with half its tail given back to each
       sensor diode (design note "Sensor pins: a DC servo on each pin", section on the balance servo).
     - osc over the 30 samples (``amp_err_pct``, ``replica_dc_mv``)
   * - 48
     - A pin 94 mV off after 4 us in one of four scratch samples: the pin loop follows a balance
       servo that is still slewing towards its limit.
     - serious
     - As 47, and the pin servo's trim now starts balanced (49) with its OTA in range over the
       start-up transient.
     - osc over the 30 samples (``pin_dc_err_mv``)
   * - 49
     - The first cut's fixed 12-unit source waited on a one-unit PMOS diode while the 24-unit sink
       came up at once, so each pin was pulled to the low rail for 0.2 to 0.4 us after en and the
       integrator wound up.
     - serious
     - The trim is now one pair on 12 units whose vo side sources into the pin through a PMOS
       mirror and whose vkick side sinks from it, so both halves come from one tail.
     - osc at every corner (``startup_us``, ``pin_dc_err_mv``)
   * - 50
     - The iout_n pins carry the same gain-4 copies and 150 kOhm legs and get no servo.
     - serious
     - None: the complements are returned to the receiver's 0.9 V virtual ground, which sets their
       DC; the bench feeds them so and the rows judge the electrode pins. A receiver without such a
       ground would need three more servos.
     - none
   * - 51
     - The first cut's source copies (W=1 L=4 from a W=1 L=4 diode) needed about 0.5 V of VSD,
       about all that is left at ss_hot and 1.7 V under a 1.16 V pin peak.
     - moderate
     - As 49: the source is a W=4 L=1 mirror of the pair's drain current.
     - osc at ss_hot and the crossings (``pin_dc_err_mv``, ``thd_dbc``)
   * - 52
     - en 2 us after a 1 us supply ramp, before vmid and the servos settle: start-up misses 2 us
       at tt, ss_cold and ss_hot.
     - moderate
     - en must rise at least 6 us after the ramp.
     - ``make powerup`` (runs/powerup.md)
