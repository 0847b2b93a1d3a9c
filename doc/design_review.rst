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

3 Findings on the first transistor-level cut
============================================

The first transistor-level receiver was read as a design review, from its waveforms
and netlists. Each finding is given below with its fix and the bench or row that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - F1
     - The held output fell from symbol to symbol over nine symbols (typical 113 to
       89 mV), because vcas, the kicked dummy gates, vload and the quad sources were
       charged by every window edge.
     - Dummy gates driven between the rails, vcas leg at 600 uA, stronger dump to vcm
       and vcm buffer, lo_bias replica at 200 uA (design notes 3.11 to 3.13).
     - Row ``pattern_walk`` (at most 3 % at every corner), the spread of each core
       bias printed by bench ``pattern``, row ``startup_symbol``.
   * - F2
     - The offset bench read the first two symbols, before the walk of F1, and divided
       by a nominal output up to 80 % above the steady state.
     - A preamble of one positive and one negative symbol; the offset and the nominal
       output are read on the third and fourth symbols, and the bench prints which.
     - Bench ``offset`` (``offset_symbol``, ``nominal_symbol``). Its nominal output
       without mismatch has not yet been compared with the pattern's last symbol,
       because the sign-off run draws mismatch in every offset run.
   * - F3
     - Under mismatch one sample gave 39.9 mV of output at slow_hot, and one template
       at slow_cold had its main lobe at half height.
     - The template generator's delay path sized for about 2 ps of tap-delay mismatch.
     - Row ``offset_nominal`` (every one of 20 samples at least 80 mV, every corner),
       the template bench's mismatch rows.
   * - F4
     - Gain fell from 15.1 to 12.1 dB and the noise figure rose from 5.5 to 7.7 dB
       from typical to slow_hot, because every front-end current was flat.
     - The LNA's bias current rises with absolute temperature, from two cascaded
       Widlar stages fed by the bench current, and the splitter's tail takes a share of
       it; the match was retuned for noise at slow_hot.
     - Rows ``gain`` and ``noise_figure`` at every corner, row ``startup``.
   * - F5
     - Positive symbols gave +98 mV and negative -89 mV at typical.
     - Cause found and printed, not removed (design notes 4.4).
     - Bench ``pattern`` prints ``sign_asymmetry_pct`` and ``quad_even_share_pct``.
   * - F6
     - The vcm buffer is a feedback amplifier whose stability was not shown.
     - Its feedback gate is a port joined to vcm in the top cell, so the bench can
       break the loop at its output with its real load.
     - Row ``vcm_phase_margin`` (at least 45 degrees, dump open and closed).
   * - F7
     - The startup bench saved neither the dummy gates nor the quad sources and could
       not see F1.
     - It saves every bias of the core and ends with a received symbol after the ramp,
       compared with the same symbol from the operating point.
     - Rows ``startup`` and ``startup_symbol``.
   * - F8
     - The transformer cell held the 25 ohm damping resistor of the LNA.
     - The resistor moved into the LNA, which has a pin for the primary's tap.
     - Benches ``frontend``, ``stability``; the planted winding fault.
   * - F9
     - rppd stood in 20 places, splitter loads and damping among them.
     - rsil where its value and spread serve the circuit; the rppd kept are listed with
       their reasons in the design notes (section 5).
     - Benches ``frontend`` and ``noise`` at every corner.

4 Review of the changed plan
============================

The changed plan for the core's biases, the front-end bias and the vcm buffer was read
by a reviewer who had no part in it and got only the specification and the changed
plan. The cases below are the reviewer's, with the answer that was built.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Answer
     - Covered by
   * - C1
     - serious
     - With lo_bias at 0.95 V a buffered hold level for the dummy gates would need
       1.12 to 1.19 V at the slow corners, above the 1.08 V supply, and at the rail
       the quad would still carry 42 to 119 uA in hold.
     - lo_bias is 0.69 to 0.74 V in the circuit, not the 0.95 V of the plan. The dummy
       gates are driven to vdd itself in hold, where the quad keeps at most 0.61 % of
       the RF current (ff, 1.08 V, 85 C) with x at its lowest level.
     - Row ``quad_hold`` (bench ``hold``, at most 1 %), crossings.
   * - C2
     - moderate
     - Swinging 1.2 pF of dummy gate from 0 V to a buffered level each symbol takes
       1.4 pC, more than twice the plan's budget, and a 134 pF reservoir.
     - No buffer: the gates swing between the rails, so the charge comes from vdd
       through one inverter.
     - Row ``power``, bench ``pattern`` (``dp_spread_mv``, ``dn_spread_mv``).
   * - C3
     - serious
     - A PMOS source follower cannot sink at vcas of 0.23 V (0.03 uA at typical).
     - No follower: the replica diode's leg runs at 600 uA, so the drivers' 70 uA move
       vcas by about 11 mV.
     - Bench ``pattern`` (``vcas_spread_mv``), row ``pattern_walk``.
   * - C4
     - moderate
     - 0.64 pC of gate charge per symbol moves a 7 pF vcas by 91 mV.
     - The 600 uA leg's diode (about 8 mS) restores vcas within a nanosecond, well
       before the next window.
     - Bench ``pattern`` (``vcas_spread_mv``), row ``pattern_walk``.
   * - B1
     - serious
     - An rsil resistor in a delta-VBE cell cancels the PTAT slope (tc1 of 3100 ppm/K).
     - Both resistors of the PTAT cell are rppd (tc1 of 170 ppm/K); rsil serves only
       where its spread is part of the match budget (damping, shunt, splitter loads).
     - Rows ``gain`` and ``noise_figure`` at slow_hot, bench ``frontend`` (LNA current
       at every corner).
   * - B2
     - serious
     - A delta-VBE cell with a diode-connected PMOS mirror stacks 1.66 V at slow_cold
       against 1.08 V.
     - No delta-VBE loop is built. Two Widlar stages in cascade are fed by the bench
       current, so the cell has one operating point and needs no start-up, and its
       stack is one VBE below a PMOS mirror.
     - Row ``startup`` at every corner (the LNA and splitter biases are among the
       settled nodes), crossings.

5 Review of the drawn core
==========================

The receiver with its multiplier and integrator drawn and extracted was read as at a
design review: its netlists, its pending list, the pattern waveforms at each corner and
at the crossing ff, 1.08 V, 85 C, and a clean-clone run of the whole sign-off. That
crossing became the fifth corner, fast_hot, of every configuration. The findings are
given below with the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - At fast_hot (ff, 1.08 V, 85 C, bcs passives and HBTs) the whole receiver holds
       47.3 mV, 57 mV on positive symbols and 47 mV on negative ones. The template at
       the quad gates peaks at 274 mV against 535 mV at typical, and the core benches
       give held charge -22.6 %, window drift 146 mV and headroom -83 mV. The crossings
       record had run block benches only, so it listed the small template and missed
       the lost function.
     - Traced stage by stage against typical (design note 4.11). The template's taps came a quarter closer
       together at fast_hot while its buffers kept their speed, so a shunt beside the
       template generator's bias diode now takes 40 % of its current there and about
       1 % elsewhere (design note 2.16). The template peaks at 451 mV and the pattern
       bench gives 93.9 mV at fast_hot. The loss after the pulse is the quad's and the
       steering switches' output conductance over the window's second half (note 9.1),
       which finding G2 covers.
     - Every row of ``signoff/receiver.toml`` at fast_hot, ``integrated_output`` and
       ``offset`` on the extracted core among them. ``make crossings`` runs the whole
       receiver's pattern bench at six crossings (doc/crossings.rst).
   * - G2
     - serious
     - The x common mode in the window follows the hold levels of the dummies and the
       quad sources and no loop: window drift 174 mV at typical and 389 mV at
       fast_cold, held charge -17 %, 4 of 20 offset samples under 80 mV at slow_hot. In
       symbol 10 of the pattern at typical the held difference peaks at 204 mV about
       150 ps after the pulse and falls to 127 mV by the strobe, while the x common
       mode climbs from 0.60 to 0.88 V, so 38 % of the correlation is lost after it is
       made.
     - Two of the schemes named in design note 7.6 were worked out and reviewed, a
       sampled common-mode servo (section 6) and a dummy hold level referred to
       lo_bias (section 7), and neither was built, because each review showed the
       drift missing its limit at several corners. The trials are design notes 9.1 to
       9.3: the x common mode also moves with the signal by 70 to 111 mV, and a
       referred hold level would need a reference that rises by about 0.4 mV/K.
     - Rows ``window_drift``, ``headroom``, ``held_charge``, ``quad_hold`` and
       ``offset_nominal`` at five corners and at the crossings, each in the pending list
       until met. ``offset_nominal`` is met at five corners since the template change of
       design note 2.16.
   * - G3
     - serious
     - ``model_agreement`` read 10.5 % at typical against 10 %. The model's single-pole
       front end missed the circuit's pulse by 26 % at fast_cold.
     - The model's front end gained a second-order section, with its frequency and Q
       fitted at each corner to the circuit's pulse (design note 8.7), and the core's
       calibration was retried at the receiver's port timing and levels (note 8.8).
       The best of the three attempts gives 10.4 % at typical and -7.6 to 1.0 % at the
       other four corners, so the row stays in the pending list with that figure. The
       remaining error is the port common modes that the calibration's stand-ins do not
       carry.
     - Bench ``model`` at five corners, row ``model_agreement``.
   * - G4
     - moderate
     - On a fresh clone ``make pattern`` failed, because signoff found no
       build/lvs/multiplier.sp. The bench targets did not build the drawn cells and
       their extraction.
     - ``make pattern`` and ``make bench`` depend on ``make pex``, which draws and
       extracts the core. Every command of the README's Use section was run on a
       fresh clone, ``make crossings`` and ``make linearity`` before the step control
       of doc/step_control.rst and the others after it.
     - ``.ci/run`` cleans the tree and runs ``make bench BENCH=hold`` before the tests.
   * - G5
     - moderate
     - A clean-clone CI run took 33 minutes at four corners, and a fifth corner adds
       about a quarter. The offset bench (1,450 to 1,700 s of CPU a corner) and the
       startup bench (710 to 800 s) take two thirds of it.
     - The whole-receiver benches let ngspice's truncation error set the step under a
       100 ps ceiling, with breakpoints only around each window and dump fall, and the
       template bench stops after its last measurement. Every row, sample, corner and
       fault is kept. The bench figures at typical before and after are in
       doc/step_control.rst, and the CPU time of one deck fell by 28 to 37 %. A
       clean-clone CI run at five corners took 28.5 minutes (commit bd1c316).
     - The README's CPU table and the wall time of the clean-clone run at five corners.
   * - G6
     - serious
     - At ss, 1.08 V, 85 C with bcs passives the receiver held 62.9 mV and the
       template 247 mV.
     - Not mended; three attempts in design note 2.17, listed as pending.
     - Crossings ``slow_hot_bcs`` and ``slow_hot_bcs_rc``.

6 Review of a sampled common-mode servo, not built
==================================================

The first scheme put forward for finding G2 was a sampled servo. Two 20 fF capacitors
from x_p and x_n to a probe node, reset to vcm during the dump and sampled onto a held
node after each window, fed a 5-transistor integrator whose output replaced vcm_ref at
the CMFB amplifier's reference input, so that the replica loop's set point would move
until the x common mode at the strobe equalled vcm. A reader who had no part in the
design built it from transistors on a copy of the extracted integrator and ran it in the
core bench's stand-ins over 16 to 24 symbols. The findings are given below. The scheme
was not built, and the dummy hold level of section 7 was chosen instead.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 25 20

   * - Id
     - Severity
     - Failing case
     - Fix proposed
     - Test proposed
   * - S1
     - serious
     - The replica drain reaches the load current only through 5 kohm into the 31 kohm
       vcmr leg, so at DC a set-point move of 156 to 354 mV moved vload by only 5 to
       23 mV. The servo ran out of range with the drift at 73 mV (typical), 279 mV
       (fast_cold) and 66 mV (fast_hot) after 8 idle windows.
     - Inject the correction as a current into cm_rep and leave the set point at
       vcm_ref.
     - A DC sweep of the trim against the core load current in bench ``cmfb``; drift
       after 16 idle windows in bench ``core``.
   * - S2
     - serious
     - Below about 0.47 V of trim the CMFB amplifier's tail leaves saturation (0.09 to
       0.12 V across it), the loop's sign reverses and the integrator latches at its
       floor, at typical, fast_cold and fast_hot.
     - As S1, or clamp the trim inside the amplifier's range.
     - The tail's VDS margin at both ends of the trim range, bench ``cmfb``.
   * - S3
     - serious
     - At the operating point a 5-transistor integrator sits at its mirror level, so the
       trim starts 40 to 226 mV from vcm_ref. At slow_cold the first symbols gave drift
       -181, -145 and -90 mV and x fell to 0.31 V in the window.
     - Make zero error mean zero trim at every corner.
     - The operating-point trim at every corner, bench ``core``; bench ``offset``.
   * - S4
     - serious
     - The held node is never reset and keeps 0.7 of its last value, the sampling gain
       is 0.16 to 0.26, and the replica loop settles in about 12 ns, so the servo takes
       about 22 symbols to settle within 3 % and rang at slow_cold.
     - Reset the held node in the dump and sample only after the window, or add a
       latch.
     - Drift on each of 16 idle windows, bench ``core``.
   * - S5
     - serious
     - The first symbol is 2.1 to 6.5 % short of the settled ones, on top of the
       template's own first-symbol deficit, so ``pattern_walk`` would read about 5 to
       9 %. A warm-up preamble costs about 1,800 s of CPU a corner in the offset bench.
     - A servo that starts neutral and settles in one or two symbols, or a scheme with
       no state from symbol to symbol.
     - Row ``pattern_walk``; bench ``offset``.
   * - S6
     - moderate
     - The dump switches lift x by 15 to 27 mV as they open, and the probe's zero is
       vcm, so a settled servo would read -20 to -35 mV of drift.
     - Open the probe's reset switch after the dump switches.
     - Drift after 16 idle windows, bench ``core``.
   * - S7
     - moderate
     - With the stand-in pulse the strobe common mode is 70 to 111 mV lower than
       without it, the same for both signs. A servo that settles on data leaves that
       on an idle window.
     - State which condition the servo nulls and report both.
     - Drift with and without signal, bench ``core``.
   * - S8
     - moderate
     - Nulling the drift deepens the dip in the window by about 30 mV (typical and
       fast_hot).
     - Aim at the in-window minimum, or pair with a vcm that follows the corner.
     - Row ``headroom`` with the servo settled.
   * - S9
     - moderate
     - The sense capacitors add 17 to 22 fF to each x node, about 6 % of held output,
       with nothing gained at the slow corners.
     - Smaller sense node, or sense the charge returned through the vcm gates.
     - Row ``x_capacitance``; row ``integrated_output`` at slow_hot.
   * - S10
     - moderate
     - At slow_cold the sampling switches' nmos halves are off at the vcm level, so the
       transfer needs the whole 1.8 ns hold.
     - Wider pmos halves with dummies, or bootstrapped gates.
     - Probe-to-held residual at the dump, bench ``core`` at slow_cold.
   * - S11
     - minor
     - The integrator's input pair offset, about 2.9 mV at one sigma, is about 13 mV on
       x at 3 sigma.
     - Auto-zero, or a buffer ahead of the integrator.
     - x common mode at the strobe under mismatch, bench ``offset``.
   * - S12
     - minor
     - The integrator's DC leak pulls vcm_ref by 3 to 7.5 mV.
     - Tie the leak to a buffered node.
     - The vcm spread over the pattern, bench ``pattern``.
   * - S13
     - minor
     - The two switches overlap at the dump's end and partly reset the held node.
     - Non-overlapping phases.
     - As S4.

Where the servo had range it worked (with signal at typical the drift fell from 85 to
about 9 mV), its power was about 50 uW and its switches reached x only as common mode. A
separate trial with the same structure (an integrator of 25 uA tail into 2 pF with
1 Mohm to vcm_ref, and the probe's reset delayed past the dump switches) read
drifts of 75, -54, -45, 252 and 68 mV at typical, slow_hot, slow_cold, fast_cold and
fast_hot after 8 idle windows, in agreement with findings S1 and S3.

7 Review of a dummy hold level referred to lo_bias, not built
=============================================================

The second scheme for finding G2 drives the dummy gates' high level vh from a small
regulator in the multiplier instead of from vdd. A copy of the RF replica sinks about
55 uA through 26.5 um of rppd from vh to a node n1, a 5-transistor amplifier holds n1 at
lo_bias through an 80/0.13 um pmos pass device, and a 20 pF gate capacitor on vh supplies
the dummy gates' charge at each window end. Where lo_bias + 0.40 V is above vdd (the slow
corners) the pass device is fully on. A second reader who had no part in the design
worked the cases below on edited copies of the extracted netlist, in ten runs. The scheme
was not built, and design note 9.2 gives the trials behind it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 25 20

   * - Id
     - Severity
     - Failing case
     - Fix proposed
     - Test proposed
   * - T1
     - serious
     - The trial misses ``window_drift`` at four corners: +21.5, -22.7, -19.7, -14.6
       and -15.4 mV at typical, slow_hot, slow_cold, fast_cold and fast_hot, and +19.6,
       -19.0 and -20.2 mV at typical, slow_hot and fast_cold after nine windows. The slow
       corners sit near -20 mV with vh at vdd and typical near +20 mV, so no single
       offset centres both.
     - None by the offset alone.
     - Drift in the steady state at five corners, bench ``core``.
   * - T2
     - serious
     - The offset is I R across rppd, which spreads by about 10 % at bcs and wcs, and the
       drift moves 1.2 to 1.8 mV per mV of offset. At ff, 1.32 V, -40 C with wcs
       passives the offset rose to 448 mV and the drift to +83.9 mV. At ss, 1.08 V,
       85 C with bcs passives the regulator starts to act and the drift was -58.6 mV,
       with the held output down from 87.6 to 67.1 mV.
     - Take most of the lift from device replicas (a dummy replica at a scaled RF
       replica current) and only tens of millivolts from a resistor, or trim it.
     - Drift and held output at both crossings, bench ``core``.
   * - T3
     - serious
     - The 5/0.13 um sink copy mismatches its replica by about 7.6 % at one sigma, so
       the offset spreads by about 30 mV and the drift by 35 to 55 mV at one sigma,
       beside about 3 mV of amplifier offset (hand estimate from the kit's mismatch
       parameters).
     - A sink and reference of about 150 um2 each, apart from the RF replica, with the
       replica-based offset of T2.
     - Drift under 50 mismatch samples at typical and fast_cold, bench ``core``.
   * - T4
     - moderate
     - At the slow corners vh sits 4 to 6 mV under vdd and dips by about 25 mV at each
       window end, and the drift is -22.7 and -19.7 mV against -2.8 and -1.4 mV with an
       ideal source.
     - A pass device two to three times wider, then measure again.
     - Drift at slow_hot and slow_cold, bench ``core``.
   * - T5
     - moderate
     - The regulator's phase margin is 38.5, 32 and 45.5 degrees at typical, fast_cold
       and fast_hot (unity gain at 44 to 72 MHz), lo_bias dips 11 to 14 mV in the window
       and turns the amplifier the wrong way for the first nanosecond, and vh is back
       within a millivolt only about 1 ns before the next window.
     - Compensation at the pass gate for 60 degrees, more amplifier current, and a 10 to
       20 ns low-pass on the amplifier's lo_bias input.
     - Loop gain of the regulator at five corners; vh settled within 1 mV by 5 ns after
       the window.
   * - T6
     - moderate
     - Bench ``core`` measures the first window from the operating point, where vh is
       2 to 3 mV higher than in the steady state.
     - Idle windows before the measurement.
     - As T1.
   * - T7
     - minor
     - The amplifier's tail keeps only 27 mV over its VDSAT at fast_hot.
     - A 32/1 um tail.
     - Row ``headroom`` with the regulator's devices listed.
   * - T8
     - minor
     - After a supply step from 1.32 to 1.08 V, vh stays 140 mV above vdd for about
       40 ns, discharged only by the sink. The ramp from 0 V and the steps up are clean,
       and no state can hold the pass device off.
     - None needed for the specification, which sets no supply step.
     - Bench ``startup``.
   * - T9
     - minor
     - At ff, 1.32 V, -40 C with wcs passives ``quad_hold`` reads 2.76 % (3.09 % today),
       because the hold bench forces x to 0.5 V and the quad conducts from its source
       side with x as source (inferred).
     - Not covered by this scheme.
     - ``quad_hold`` at that crossing.
   * - T10
     - minor
     - ``held_charge`` reads -5.4 to -15.8 % and ``headroom`` -1.5 to -56.9 mV with the
       regulator, so both rows stay open (fast_cold's headroom is 7 mV worse).
     - None in this scheme.
     - Rows ``held_charge`` and ``headroom``.
   * - T11
     - minor
     - Each window end draws about 0.5 pC from vh (a 25 mV step on 20 pF), not 1.5 pC.
       The supply current changes by +0.10, +0.15 and -0.05 mA at typical, slow_hot
       and fast_cold.
     - Correct the scheme's figures.
     - The ``power`` row.
   * - T12
     - minor
     - A 10 um long gate capacitor has a channel time constant near 0.3 ns against a
       0.15 ns hold edge, and vh carries milliamperes for that edge.
     - Short gate fingers placed at the driver.
     - The extracted vh net in bench ``core``.

The reader found the loop's polarity, its start-up, the headroom of the sink, mirror and
pass device at 1.08 V, and the power sound. Mismatch was estimated by hand and not
simulated, and the pattern, offset and cmfb benches were not run with the regulator.
