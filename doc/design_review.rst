=====================================
UWB receiver design review findings
=====================================

1 Findings on the plan
======================

The plan was read against the specification before any design work. Each finding
below was shown by a worked case. The table gives the failing case, its severity,
the change made, and the bench or run that covers it. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A quad device of 5 um2 mismatches by 2.4 to 4 % per pair at gm/Id of 10 to 15,
       so the offset ratio reads 0.5 to 0.9 at typical and up to 1.2 at the slow corners.
     - Quad devices of 22.4 um2 (W = 80 um, L = 0.28 um, 8 fingers), loads at L of 1 um
       or more, and a 45 fC floor on the correlation charge.
     - Bench ``mismatch`` (20 fixed seeds, rows ``quad_mismatch`` and ``load_mismatch``
       at typical and slow_cold) and the ``offset`` row.
   * - R2
     - serious
     - A splitter of 13 to 17 mS per device adds 1.0 to 1.8 to the noise factor behind a
       gain of 1.58 from the source, so the noise figure reaches 6.1 to 7.3 dB at slow_hot.
     - LNA gain of about 14 dB from the pin, splitter gm of at least 20 mS per device.
     - Bench ``noise`` at every corner, with each device's contribution at 3.1, 6.85
       and 10.6 GHz.
   * - R3
     - serious
     - References taken from vdd through rppd leave the quad source at 0.10 to 0.15 V at
       slow_cold and the template common mode at 1.05 V at fast_cold.
     - Every reference is a replica referred to vss. The template is AC-coupled to the
       quad gates and the RF pair has no tail.
     - Bench ``headroom`` (VDS minus VDSAT of every stacked device at idle and at the
       template peak, row ``headroom`` at every corner).
   * - R4
     - serious
     - Switched current cells that only pull down dip the template common mode by 150 to
       225 mV, starving the RF device and cutting Q to 12 to 18 fC at slow_cold.
     - Push-pull drivers summed through cap_cmim.
     - Bench ``template`` (peak, lobe width and common-mode excursion, rows
       ``template_peak`` and ``template_common_mode``).
   * - R5
     - serious
     - Resistive template loads fast enough for 0.4 pF need 11 mA, which takes the total
       to about 27 mW.
     - Capacitively summed push-pull drivers that draw only dynamic current.
     - Bench ``template`` (supply current) and the ``power`` row.
   * - R6
     - serious
     - Window and dump switches at the x nodes have 0.46 V of gate drive at slow_cold
       and lose 10 to 15 fC of the correlation.
     - No switch carries signal current at mid-rail. The window steers the quad current
       near ground and the load current near vdd, and x holds when both are away.
     - Bench ``core`` (known charge into the quad against Q/C, row ``held_charge``) and
       the pattern bench at slow_cold.
   * - R7
     - serious
     - An equaliser driven by the complement of the window shorts the held result for one
       inverter delay, losing 30 to 47 %.
     - No equaliser. Steering makes before it breaks and dump never overlaps the window.
     - Bench ``core`` and the ``carry`` row.
   * - R8
     - moderate
     - A tailed RF pair lifts its common source by about 84 mV at the peak and drives the
       on device into deep triode at slow_cold.
     - Pseudo-differential RF pair with rsil degeneration.
     - Bench ``headroom`` at the template peak and the pattern bench at slow_cold.
   * - R9
     - moderate
     - Alignment on peak voltages leaves about 12 ps of skew, a negative probe can lock to
       a side lobe, and gate-delay template widths move by 0.65 to 1.6 times.
     - A positive probe on the main lobe, a five-point refinement on the signed held
       output, and template delays from current-starved stages biased from iref.
     - Bench ``polarity`` (negative probe and swapped splitter outputs, row
       ``alignment_skew``), the pattern bench's refinement points, and the template
       width at each corner.
   * - R10
     - moderate
     - The CPU time of the offset bench, the analog configurations and the faults was left
       out of the estimate.
     - The offset bench keeps one probe and two symbols. Faults aim at the cheapest row.
     - CPU time of every bench, read from the sign-off logs and recorded in the README.

2 Cases from a second reading of the plan
=========================================

A second reading of the plan and the specification, without simulation, gave five
more cases. Each was checked by the shortest simulation that shows it. The table gives
the case, what was found, the change, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Finding and fix
     - Covered by
   * - S1
     - The PMOS loads' drain capacitance alone (about 480 fF for 1 mA at L = 1 um and
       0.15 V of VDSAT) exceeds the 350 fF budget of each x node, since a triode steering
       switch shares it with x during the window.
     - Held. The 800/1 um load has 0.46 pF of drain. The steering switches now run in
       saturation and cascode the loads, so x sees only their drain. The x node totals
       316 to 340 fF over the corners (bench ``core``).
     - Row ``x_capacitance`` at every corner.
   * - S2
     - While the window is low the quad's sources float up, and at the window's rise the
       RF current first recharges them while the loads already feed x, so x moves by
       about 0.27 V in every window.
     - Held. The sources rose 0.29 V in hold. A dummy device on each quad source node
       now takes the RF current in hold, with its gate kicked above the quad gates, and
       the loads are steered by one-stage drivers from the window pin so that they track
       the RF current. The remaining common-mode excursion is still larger than the plan
       allows.
     - Rows ``headroom`` and ``window_drift``, both open in the pending list.
   * - S3
     - The simulator holds the source resistor at the corner temperature, so a noise
       figure computed from its own noise reads 0.7 dB low at 85 C, and the row can pass
       with a true figure above 6 dB.
     - Held. The noise figure is computed at every corner from the output noise of
       everything but the source resistor, over 4 k T0 R A^2 with T0 = 290 K and A the
       gain from the source EMF.
     - Bench ``noise`` at every corner, and the test of the 290 K reference in the
       measurement code.
   * - S4
     - A differential servo acting on the load currents outside the window never sees the
       quad's mismatch, because the quad carries no current there, so the fallback of the
       offset budget cannot correct the largest term.
     - Held for the plan. The fallback is now a zeroing phase: after a first dump, the
       quad and load currents are integrated on x for 0.4 ns without signal, the
       correction is stored, and x is dumped again before the next window.
     - The ``offset`` row decides whether the zeroing phase is needed.
   * - S5
     - Reading the offset at the window's end, before the steering switches open, misses
       up to a quarter of the offset charge and lets a true ratio of 0.6 read as 0.45.
     - Held for the plan's bench table. The offset bench reads both the symbol without
       signal and the positive symbol at the comparator strobe, 1.00 ns after the pulse
       peak, after every steering switch has opened.
     - The ``offset`` row.
