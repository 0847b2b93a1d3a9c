=========================
UWB receiver design notes
=========================

Each design failure met while building the receiver is kept here with its cause and
its fix. Figures name the bench and corner that gave them, all from ``signoff sim`` on
the schematic.

1 Front end
===========

1.1 Input match above 0 dB
--------------------------
The first transformer had the secondary wound in the sense that adds the fed-back
voltage to the input, so the input resistance was negative and S11 rose above 0 dB
(bench ``frontend``, typical). Reversing the secondary's winding sense gave the
inverting transformer that the design needs. The planted fault
``transformer_winding_reversed`` restores the wrong sense and reads +9.4 dB.

1.2 Negative input resistance near the band edge
------------------------------------------------
The splitter input (150 to 200 fF, mostly its gate-drain capacitance multiplied by its
gain) resonates with the primary near 11 GHz. Above that resonance the fed-back input
resistance changes sign, which narrowed the match. The primary was held at 1.1 nH and
the coupling kept low, so the resonance sits at the band edge. The cost is collector
gain, only 6 dB at 3.1 GHz against 14 dB planned.

1.3 Noise figure against the input match
----------------------------------------
A single npn13G2 (Nx = 8) has only 60 to 100 fF of input capacitance, while a
single-resonance match over 3.1 to 10.6 GHz at -8 dB needs at least 0.83 pF in the
input loop. Adding 1 pF of cap_cmim at the external base gave the match, but the 19 ohm
of base and emitter resistance then sits behind that capacitor, and its noise is
multiplied by about 40 at 10.6 GHz. With the low collector gain of 1.2, the first cut
reads 13.9 dB of noise figure at typical (bench ``noise``). A sweep of about 3,000
points over the windings, coupling and capacitors found no point with both S11 at
-8 dB and a noise figure under 11 dB. This is the first recorded attempt at the noise
figure row.

1.4 Stability factor below one
------------------------------
With a 50 ohm port at the collector, the transformer couples port 2 back to port 1
(S12 of about 0.28 in magnitude) and S22 is about 0.93 in magnitude, so mu reaches only 0.69 at 9.6 GHz
(bench ``stability``, typical). Damping the primary reaches mu = 1 only at 40 ohm,
where the gain is gone. This is the first recorded attempt at the stability row.

1.5 LNA current low at slow_cold
--------------------------------
The PMOS mirror feeding the npn13G2 diode had only 0.17 V of VDS at slow_cold, and the
LNA drew 3.35 mA. Widening both PMOS devices three times raised it to 3.49 mA. The rest
of the spread (3.5 to 4.7 mA over the corners) follows the npn13G2 area ratio and the
temperature.

1.6 Second pass on noise, match and stability
---------------------------------------------
Five further attempts followed the first cut, with the figures of bench ``frontend``,
``noise`` and ``stability``.

1. Parallel npn13G2 devices, so that the emitter junctions carry the input capacitance
   in front of a smaller base resistance. Each Nx = 10 device gives only 47 to 51 fF,
   and the Miller current of Cjc into the inductive collector acts as a negative
   conductance that grows with frequency. Four devices with 0.79 pF gave S11 of
   -9.6 dB and a noise figure of 8.8 dB at typical, with mu at 0.73.
2. A 30 ohm resistor in series with the primary made the input resistance flat near
   41 ohm from 1 to 16 GHz and lifted the low-band collector gain. Four devices at
   3.6 mA then gave S11 of -7.7 dB, 7.3 dB of noise figure and mu of 1.19 at typical,
   and 10.1 dB of noise figure at slow_hot.
3. Six devices at 6 mA reached 4.5 dB at typical but left the input almost purely
   reactive near 0.8 GHz, where mu fell to 0.87. A 1 kohm rppd shunt at rf_in raised mu
   to 1.09 for 0.2 dB of noise figure. rsil for the damping resistor drifted from 17 to
   33 ohm over the corners, so rppd replaced it.
4. Five Nx = 10 devices at 6.4 mA, a 25 ohm rppd damping resistor, 0.48 pF on the base
   and 67 fF at the pad meet every front-end row at every corner but the noise figure
   at slow_hot, 7.68 dB (typical 5.49, slow_cold 5.23, fast_cold 3.59 dB).
5. 7 mA with a 20 ohm damping resistor moved slow_hot only to 7.63 dB and dropped mu to
   0.996 at fast_cold, so it was not kept.

At slow_hot and 10.6 GHz the added noise splits into the input devices (47 %), the
splitter (35 %), the damping resistor (10 %) and the windings (5 %). With a fixed bias
current the collector noise term grows about with the square of temperature, and the
collector gain stays near 10 dB because the Miller capacitance of Cjc sets it, whatever
the current. The noise figure row at slow_hot stays open. A bias that rises with
temperature, more splitter current or neutralising Cjc from the splitter are the next
candidates.

1.7 Gain and noise falling with heat
------------------------------------
Gain fell from 15.1 dB at typical to 12.1 dB at slow_hot, and the noise figure rose from
5.5 to 7.7 dB, because the npn13G2 and splitter currents were flat. Two experiments on
the old design split the slow_hot loss into process and temperature, about half each
(typical process at 85 C gave 6.65 dB, slow process at 27 C gave 6.56 dB), and 40 % more
bias current gained only 0.5 dB. Most of the gain came from the match. The 0.48 pF at the
base sat in front of the base resistance and robbed the devices of signal at the top of
the band. Removing it cut the noise figure by about 2 dB but lifted S11 at 3.1 GHz to
about -7 dB, which a 290 ohm rsil shunt, more damping and a longer primary recovered.
The noise then moved to the splitter, which was widened to 240 um at the same current
density. The LNA current now rises with absolute temperature (note 1.8). The noise
figure reads 3.81 / 5.04 / 3.51 / 2.89 dB and the gain 15.20 / 12.34 / 14.57 / 15.27 dB at
typical, slow_hot, slow_cold and fast_cold (benches ``noise`` and ``frontend``).

1.8 Bias proportional to absolute temperature
---------------------------------------------
One Widlar stage from the bench current rose only 1.13 times from 27 to 85 C. Two stages
in cascade, the second fed from the first, rise 1.18 times (pure PTAT gives 1.19), and as
neither has a loop of its own the cell has one operating point and needs no start-up.
The resistors are rppd, because rsil's coefficient of 3100 ppm/K would cancel the VT
slope. The core's base current comes out of the mirror that feeds the diode reference,
so the core carries about 8 % less current at slow_hot than the ratio implies.

1.9 Damping resistor spread in rsil
-----------------------------------
The damping resistor in rsil runs from 17 to 34 ohm over the corners. In the old match
this gave S11 of -7.43 dB and mu of 0.974 at fast_cold (benches ``frontend`` and
``stability``), so the match was retuned around the spread.

1.10 Gain at slow_hot short of the 14 dB aim
--------------------------------------------
Slow_hot gain is lowest at 10.6 GHz, where the collector resonance has moved down to
about 9 GHz and the collector gain is only 9.0 dB. Nine variants (a smaller base
capacitor, 20 % more splitter current, 15 % more LNA current, a 320 um splitter, less
damping, a series input resistor, a 1/25 diode reference, less current at fast_cold)
each traded the gain against S11 at fast_cold. The gain row holds with 2.3 dB of margin;
a shunt inductor at the pad would widen the match but changes the architecture.

2 Template generator
====================

2.1 Delays three to five times too long
---------------------------------------
The current mirror sat above the switch in each starved stage, so its gate was pulled
down about 90 mV through the gate-source capacitance when the switch closed. The mirror
was moved below the switch and the bias node decoupled by a 0.4 pF MOS capacitor.

2.2 Delay independent of the starve current
-------------------------------------------
In a series chain of starved stages the switch turn-on and the restoring inverter set
the delay, not the current. The chain was replaced by parallel stages fed from one
sharpened edge, which differ only in their capacitor step (6, 34, 62 and 90 fF).

2.3 Narrow pulses lost in the pre-drivers
-----------------------------------------
Edges of 40 to 50 ps per stage swallowed 70 ps pulses. The pulses are now formed in the
output NAND and NOR drivers from buffered edges.

2.4 Wide single-finger devices slow
-----------------------------------
Devices of 48 um in one finger were about 25 % slower through their gate resistance.
Fingers are now at most 3 um wide.

2.5 Template common mode moved 30 to 150 mV
-------------------------------------------
The common mode is sensitive to skew between the two outputs of a pulse, about 5 mV
per ps, and the quad's gate capacitance pulled it down about 28 mV at the peak. Aligned
true and complement buffers, load-balancing dummies, cross-coupled pairs at the driver
outputs and up-plates 7 % larger than the down-plates bring it to 7.7 to 13.4 mV
(bench ``template``, all four corners).

2.6 Supply current 1.79 mA
--------------------------
The falling clock edge recharges every gate as well. Buffer fan-out, drivers and
keepers were trimmed to 1.15 mA at typical.

2.7 Peak measurement failed on a sample
---------------------------------------
``meas ... when diff=peak`` failed whenever the peak fell exactly on a time point. The
bench now uses ``max_at``.

2.8 Template below 300 mV with the longer quad
----------------------------------------------
With the quad at 80/0.6 um (the same gate area as the 120/0.4 um quad that replaced
it) each template node carries about 0.65 pF (an AC probe at
lo_p with the window open, 0.64 to 0.68 pF over the corners), and the peak fell to
263 mV at slow_hot (bench ``template``). There the tap buffers gave 60 to 70 ps edges
against taps 67 ps apart, so the combining drivers only reached half swing and every
lobe was a triangle. Two inverters per tap were removed, and the tap buffers, load
dummies, drivers and their cross-coupled pairs were made 1.35 times larger. The peak is
312 mV at slow_hot, at 1.49 mA of supply current at typical. Halving the drivers
instead gave 201 mV. Removing the cross-coupled pairs gave 414 mV at slow_hot but
29 to 32 mV of common mode, and smaller pairs (half strength) gave 354 mV with 22 mV.

2.9 Tap delays spread by mismatch
---------------------------------
Fixed-seed mismatch runs of the template loaded by the quad, with one group of devices
drawing at a time (10 samples, slow_hot), traced the spread of the tap edges to the
sensing inverters (2 to 6 ps at one sigma), the starved stages' mirror and switch
(0.7 to 2.2 ps, growing with the capacitor) and the bias diode with the input
inverters (about 2 ps, common to every tap). The tap buffers left the tap edges alone
but moved the main lobe's width by 5 ps. The mirrors went from 16/0.5 um to 32/1 um
with the diode at 4/1 um, the switch was doubled so that the mirror stays saturated,
and the first sensing inverter went to 6/4 um. The two inverters that were removed
(note 2.8) were the smallest in the path. Because the saturated mirror raised the
current, tau fell from 54 to 41 ps at typical, and the capacitor step went from 28 to
37 fF. The same run then gave 0.6 to 0.9 ps from the starved stages and 2.0 to 3.4 ps
from the sensing inverters.

The whole generator is still far from 2 ps per tap. A 20-sample run of bench
``template`` gives the one-sigma spreads below, with the smallest peak of any sample.

.. list-table::
   :header-rows: 1

   * - corner
     - leading crossing (ps)
     - trailing crossing (ps)
     - width (ps)
     - smallest peak (mV)
     - largest common mode (mV)
   * - typical
     - 4.1
     - 6.1
     - 7.6
     - 372
     - 26.9
   * - slow_hot
     - 6.4
     - 8.9
     - 11.1
     - 190
     - 29.8
   * - slow_cold
     - 5.3
     - 8.4
     - 10.1
     - 286
     - 30.7
   * - fast_cold
     - 2.8
     - 4.3
     - 5.0
     - 546
     - 52.1

At slow_hot the peak follows the main lobe's width (190 mV at 61 ps, 419 mV at 105 ps),
because the lobe is still limited by the driver edges there, and 8 of 20 samples fall
below 300 mV.

2.10 Common mode at fast_cold
-----------------------------
The common-mode excursion is 38 mV at fast_cold against 13 to 18 mV at the other
corners (bench ``template``). It peaks at the main lobe's two zero crossings, where the
differential template slews fastest, while the down and up drivers of each pulse
cross half supply within 1 ps of each other. Wider NOR pull-downs aligned the pulse
ends at slow_hot (16.6 mV there) but left fast_cold at 35.6 mV, so they were not kept.
At the ff, 1.08 V, 85 C crossing the common mode is 40.6 mV and the peak 266 mV, with the
template's rest level at 0.50 V instead of 0.60 V.

2.11 Tap spread set by length mismatch
--------------------------------------
The kit draws 2 nm of length mismatch per device whatever its area, 1.5 % of a 0.13 um
gate. The old sensing inverter tripped near 0.3 V, where the mirror leaves saturation,
and its output rose 126 ps after the slow node crossed half supply; the 5.4/10.8 um
inverter after it drove about seven times its own gate width. Every picosecond of these
slow stages carried the mismatch. A long, PMOS-heavy sensing pair (4/24 um at
L = 0.26 um) and an 18/36 um second inverter at L = 0.2 um brought the tap spacing spread
from 5.8 to 3.1 ps and the width spread from 12.8 to 7.3 ps (bench ``template``,
slow_hot, 10 samples). Mirrors of 128/2 um at 16 times ibias moved the tap spacing
spread only from 4.4 to 4.1 ps, but were kept, and input inverters at L = 0.26 um moved
the leading crossing's spread from 5.1 to 4.4 ps. Long tap buffers raised their stage
delay from 62 to 91 ps for almost no gain, and put the true and complement paths out of
step (76 mV of common mode), so they were not kept. The 20-sample spreads at slow_hot
are now 4.25 ps (leading), 5.56 ps (trailing) and 7.02 ps (width), with 303 mV in the
worst sample, and the supply current is 1.94 mA at typical. The spread rows stay open.

2.12 Template common mode at fast_cold
--------------------------------------
With the clock held low the template lines sit about 100 mV high before the window,
drop by about 105 mV at the window edge as the quad's channel charge forms, and climb
about 37 mV back over the interval that the bench measures, through the 5 kohm gate
bias. The generator's own excursion above that baseline is 20.7 mV at fast_cold and
27.1 mV at ff, 1.08 V, 85 C. Equal up and down plates moved fast_cold from 47 to 39 mV
and typical from 17.3 to 18.5 mV, and were not kept.

2.13 Peak at the fast and hot crossing
--------------------------------------
At ff, 1.08 V, 85 C the tap spacing is shortest (main lobe about 57 ps) while the buffers
are as slow as at slow_hot, so the nominal peak is 310 mV and the worst of 20 samples
204 mV (a deck cut from the template bench). A starve current that tracks the buffer
delay is the candidate.

2.14 Template latency settling along a pattern
----------------------------------------------
In the integrated receiver the template's main lobe arrives 3.6 ps later on the last
symbols of a pattern than on the first at slow_cold (107.6 to 111.2 ps after the clock
edge, settling over about eight symbols), and 2.6 ps later at typical (bench
``pattern``, lobe times read from its waveforms). At slow_cold the refinement chose
+24 ps, on the steep side of the correlation (113.8 mV at +16 ps, 117.9 at +24 ps,
102.4 at +32 ps), so the held output fell from 117.9 to 107.8 mV and the walk reads
9.2 %. The generator's bias node carries the starved stages' 128/2 um mirror gates; how
much of the settling each clock edge's kick on that node explains has not been
isolated yet. The ``pattern_walk`` row stays open at slow_cold.

2.15 Third pass on the tap spread, not kept
-------------------------------------------
A third pass was built and measured on the core's schematic, then dropped once the
receiver ran on the extracted core. Its steps and findings are kept here.

* Each launch edge lifted the starved stages' mirror gates by 70 to 83 mV as the four
  128/2 um mirrors left triode, on a node of about 14 pF with a 25 ns time constant,
  so the taps moved by 2.8 ps (leading) and 4.6 ps (trailing) over eight symbols at
  slow_cold (bench ``template``). Mirrors of 64/1 um on a local 200 uA diode settle
  the node within 2 ns. The kick also sets the starve current: with an ideal bias the
  main lobe was 163 ps wide at slow_cold instead of 101 ps, and small devices in the
  local leg raised the leading-edge sigma from 3.3 to 4.6 ps at slow_hot.
* The snap node sat at 38 mV at the operating point but near 180 mV in steady state,
  so the launch edge came about 1 ps later from the second symbol on. A 0.3/2 um
  leaker to vss drains it.
* A 2 nm length shift on one tap's pull-up moved the leading crossing by 2.1 ps and
  the width by 2.9 ps at slow_hot, because that device drove the tap buffer with a
  122 ps edge. Every gate from the input inverter to the tap outputs was skewed toward
  the device that carries the timed edge, and the summing capacitors were made 1.13
  times larger.

Over 20 samples at slow_hot the sigmas of the leading crossing, the trailing crossing
and the width became 2.57, 3.15 and 3.87 ps (4.27, 5.61 and 7.07 ps before), and the
worst sample's peak 448 mV instead of 273 mV, all on the extracted core. But the skewed
chain widened the main lobe at the slow corners (118 ps at slow_cold against 101 ps),
and on the extracted core the pattern bench gave 78.3 mV at slow_hot and 63.7 mV at
slow_cold, with walks of 4.9 and 8.9 %. The bias and snap steps alone gave 84.5 and
80.4 mV, walks of 3.0 and 7.5 %. Without either, the same benches give 82.6 and
88.7 mV, walks of 1.2 and 8.3 %. The generator therefore stays as it was, and the
spread rows, the peak under mismatch at slow_hot and the walk at slow_cold stay open.
The remaining width spread comes from two tap paths of about ten devices each; the
largest shares are the pull-up (2.7 ps) and the sensing pair (2.5 ps).

2.16 Peak at the fast and hot corner
------------------------------------
At fast_hot the taps came about a quarter closer together than at typical (46 against
62 ps), since the fast process, the heat and the bcs capacitors each shorten the lobe by
8 to 10 %, while the tap buffers kept their typical speed. The drivers reached only part
of their swing and the template peaked at 296 mV (bench ``template``). The attempts are
listed below, each on the template and pattern benches at fast_hot.

1. Tap buffers or drivers 1.3 times larger gave 290 to 317 mV for about 0.39 mA more
   supply current. Not kept.
2. A leak of 650 um from the bias node, with its gate at an eighth of the supply, gave
   428 mV, but the bias diode then ran at about 34 uA and settled slowly after each
   launch kick. The lobe grew by 1.7 ps over the pattern, and the pattern bench gave
   78.7 mV with a walk of 3.56 %. Not kept.
3. A second diode, XMBS, beside the bias diode, whose source returns to vss through
   devices held in weak inversion. Their gate comes from an rhigh over rppd divider,
   and rhigh falls faster than rppd with temperature and at bcs, so the shunt takes
   40 % of ibias at fast_hot, about 1 % at the other corners and nothing at slow_cold,
   and the bias node stays as stiff as one 50 uA diode. The decoupling device XMD went
   from 10/4 to 4/4 um, so that the new gate leaves the launch kick unchanged. Kept.

With attempt 3 the fast_hot peak is 451 mV, with a 92 ps main lobe and 28.3 mV of common
mode, and 421 mV in the worst of 20 mismatch samples. The other corners' peaks are
within 7 mV of before, the typical lobe is 78.4 ps (78.5 ps before) and the supply
current rises by 11 uA. The pattern bench gives 93.9 mV at fast_hot (47.4 mV before),
115.0 mV at typical, 89.7 mV at slow_hot, 131.4 mV at slow_cold and 140.3 mV at
fast_cold, with walks of 2.80, 2.93, 1.00, 1.05 and 3.20 %. Part of the gain assumes that
bcs resistors come with ff devices. The heat alone also lifts the shunt's gate, but ff
devices with typical resistors were not run.

2.17 Template lost with slow devices and fast passives
------------------------------------------------------
At ss, 1.08 V, 85 C with the resistors and capacitors at bcs, the whole receiver holds
62.9 mV with bcs HBTs and 57.7 mV with wcs HBTs (bench ``pattern`` at the crossings
slow_hot_bcs and slow_hot_bcs_rc), and the template peaks at 247 mV with a 74 ps main
lobe. The MIM delay steps are 10 % small there, so the taps come 18 % closer together
than at slow_hot (60 against 74 ps), while the ss tap buffers and drivers keep their
slow_hot speed and reach 62 % of their swing. The same generator at 27 C holds only
79.8 mV, so the heat is not the cause. Three attempts were made, and none is kept.

1. Starve mirrors at 0.85 and 0.70 of their width gave 78.7 and 97.1 mV at
   slow_hot_bcs and more output at every corner, but widened the slow_cold lobe to
   118 and 141 ps. There the common mode rose to 21.7 and 20.9 mV, the walk to 4.2 %,
   and at 0.70 the alignment search ran off its edge.
2. A stronger fast-corner shunt (its rppd at 100 to 115 um) was worked out from DC
   operating points only. It would take 25 % of ibias at slow_hot_bcs but 13 % at
   typical and 19 % at fast_cold, and nothing at ss and 27 C, where the same loss
   stands. Not built.
3. Delay steps of n+ diffusion, drawn as the long drain of an off nmos, in place of the
   MIM plates. The kit's MOS junction follows the transistor corner (8 % more at ss,
   8 % less at ff), so the taps moved apart with the slow devices. The pattern bench
   gave 89.4 mV at slow_hot_bcs and 82.6 mV at slow_hot_bcs_rc, and 93.5 to 135.6 mV
   at the five corners. ``make crossings`` on commit faa7663 then showed the cost at
   1.32 V: 119.7 mV and a 3.65 % walk at fast_cold_wcs (150.0 mV and 2.89 % on the MIM
   steps), a 4.75 % walk at slow_hot_high (1.95 %), and at fast_hot_high the pattern
   bench's placement ran to the edge of its search. At fast_cold_wcs the junction is
   at its smallest (ff, largest reverse bias) where the wcs MIM plates are at their
   largest, and from 1.08 to 1.32 V at typical the main lobe widened by 0.8 ps on the
   junction steps against 4.4 ps on the MIM steps (bench ``template``,
   ``--at vdd=1.08,1.32``).

The crossing is listed in signoff/pending. A step that follows the transistor corner
without the junction's fall with reverse bias is what the generator lacks.

The clean-clone CI run of attempt 3 also missed offset_nominal at slow_hot, with
73.6 mV in one of 20 samples, because the four added devices moved the mismatch draw.
The MIM generator gives 80.4 mV in the worst of the same 20 seeds and 73.6 mV with
``--seed 7`` (bench ``offset``, slow_hot, 20 samples each, means 89.2 and 88.7 mV,
sigmas 6.6 and 6.7 mV), so that row meets its limit by the draw. The lowest samples
are those whose quad gates sit highest (their bias before the window spreads by 18 mV
at one sigma, from lo_bias in the quad reference) or whose template is lowest. With
20 uA more into lo_bias, which lifts the gates by 38 mV, the worst sample of attempt 3
fell from 73.6 to 28.8 mV: the core's headroom (row headroom).

3 Multiplier and integrator
===========================

3.1 Steering 150 to 200 ps late
-------------------------------
A five-stage window driver chain with a heavily loaded window pin put the steering
150 to 200 ps behind the window, and the quad missed the leading lobe. The window pin
now drives only small inputs, and a NAND latch drives the switches, so steering rises
90 ps and falls about 110 ps after the window at typical.

3.2 Load drain capacitance on x
-------------------------------
The 800/1 um PMOS load has 0.46 pF of drain. With a triode steering switch this would
sit on x during the window and exceed the 350 fF budget by itself. The steering switches
were put in saturation, where they also cascode the loads, so x sees only their 47 fF
and the x node totals 306 to 329 fF (bench ``core``).

3.3 Cascode bias pumped by gate charge
--------------------------------------
The switch drivers return about 70 uA of gate charge into vcas, which rose about 0.1 V
per cycle. The vcas leg was raised to 150 uA with 7 pF of cap_cmim.

3.4 CMFB loop gain of -1.8
--------------------------
The replica's drain resistor was tied to vcm, so vcm followed the replica and the loop
had almost no gain. A separate decoupled copy of vcm now terminates the replica, and
the loop gain is 51 dB with 58 degrees of phase margin at typical (bench ``cmfb``).

3.5 Loads 40 % short
--------------------
The CMFB replica's RF device was 6 um against a 100/10 scaling, so the load bias came
up 40 % short. It was resized to the scaled width.

3.6 Output lost after the window
--------------------------------
In the whole receiver the held output reached 147 mV just after the window and fell to
85 mV by the strobe, while the output common mode rose by 0.1 V (probe run, typical).
The quad conducted from x through its floating sources, and the PMOS steering gates
stopped near vdd - VT. The NMOS steering switches were replaced by a dummy device on
each quad source node, whose gate is kicked about 0.3 V above the quad gates in hold so
that it takes the RF current and lifts the quad sources until the quad is off. The
PMOS steering gates now swing fully from vcas to vdd. The hold droop to the strobe is
0.01 to 0.03 % at every corner (bench ``core``).

3.7 Common mode collapsed in the window
---------------------------------------
Three causes were found in turn. Kick capacitors on the quad gates cut the template
by 40 % and dropped x to 0.33 V, so the kick moved to the dummy gates. The CMFB
replica's load copy was rescaled to 1/8 because the RF current drops about 15 % in the
window. The replica's finger width had moved its current density by 11 %, so it was
kept at the loads' 20 um.

3.8 Effective window late
-------------------------
Latch chains in the window drivers made the effective window run 130 to 240 ps behind
the window pin. One-stage drivers straight from the pin bring the lag to about 50 ps.

3.9 Quad mismatch above 1.5 %
-----------------------------
At 0.4 mA per device the 80/0.28 um quad runs near gm/Id of 15 and mismatched by 2.4
to 3.0 % (bench ``mismatch``, 20 samples). Lengthening it to 80/0.4 um gives 1.51 % at
typical and 1.81 % at slow_cold, so the ``quad_mismatch`` row stays open. About 1.45
times more area would close it at slow_cold, which adds to the template's load.

3.10 Held charge short of Q/C
-----------------------------
The held output is 6 to 12 % below Q/C (bench ``core``). The whole deficit is the
differential current of the PMOS steering switches: the 0.5 pF drain of each load takes
signal charge through the switch's limited cascode gain, since x sits near the switch's
triode edge. Longer switches (L of 0.3 and 0.4 um) brought typical to -6.7 and -5.2 %
but cut Q to 48.6 fC, and wider switches cut Q to 38 fC at slow_cold. The
``held_charge`` row stays open.

3.11 Biases walking along the pattern
-------------------------------------
The held output fell from 113 to 89 mV over the first nine symbols at typical (bench
``pattern``). Three biases were charged by every window and settled only over the
pattern. The switch drivers returned about 70 uA of gate charge into vcas, which a PMOS
diode above a fixed 150 uA sink cannot take back, so vcas rose from 0.23 to 0.42 V and
the CMFB replica's switch carried the step into vload. The dummy gates were kicked from
a clamp level that the 0.4 ns window could not restore, so the quad sources fell from
0.745 to 0.600 V in hold. The dummy gates are now driven between the rails by one
inverter from the window pin, and the vcas leg runs at 600 uA, where the drivers' charge
moves it by about 11 mV and its diode restores it within a nanosecond. The walk is then
0.25 % at typical and 1.14 % at slow_hot (bench ``pattern``, row ``pattern_walk``).

3.12 Common mode left over from the previous symbol at slow_hot
---------------------------------------------------------------
With the biases static, slow_hot still walked by 3.4 %, from 64.6 mV on the first
symbol to 62.5 mV. The x common mode dips about 0.17 V in every window, and two things
kept it from returning to vcm. The 2/4 um transmission gates to vcm had not settled it
within the 4 ns dump at 1.08 V, and the 100 uA vcm buffer's output resistance let the
13 uA of common-mode charge returned on average pull vcm down by 10 mV. The gates to vcm
are now 8/16 um and the buffer runs at 300 uA, so vcm moves by 1.1 mV over the pattern
and the walk is 1.14 % (bench ``pattern``, slow_hot). The hold capacitors were trimmed to
4.2 um to keep x under 350 fF (343 fF at slow_cold, bench ``core``), and were removed
once the core was drawn (note 7.4).

3.13 Template gates lifted by every pulse
-----------------------------------------
Each template pulse leaves a little charge on the quad gates, which returns through
lo_bias. With 20 kohm gate resistors and a 50 uA quad replica, lo_p and lo_n rose by
5 mV and lo_bias by 3 mV over a pattern at slow_hot. The gate resistors are now 5 kohm
and the replica runs at 200 uA, and both settle within two symbols.

3.14 Quad sized for matching and for steering
---------------------------------------------
At 80/0.4 um the quad mismatched by 1.81 % at slow_cold (bench ``mismatch``). 80/0.6 um
gave 1.32 %, but its lower gm/Id needed more template swing and the correlation charge
fell from 55.6 to 35.5 fC (bench ``core``, typical). 100/0.5 um gave 1.20 % and 44.3 fC.
120/0.4 um gives 1.43 % at slow_cold and 1.15 % at typical and keeps 52 to 55 fC, and its
extra drain capacitance is paid by smaller hold capacitors.

3.15 Window drift, held charge and headroom
-------------------------------------------
The x common mode still moves across the window (row ``window_drift``) because the CMFB
replica sees the RF current of the hold state. In the window the quad gates droop by
about 0.12 V as the quad's channel charge forms (the gates are AC-coupled), the quad
sources fall to about 0.22 V, and the RF devices leave saturation and carry 0.6 mA
instead of the 1.1 mA of the hold state. Three further attempts are recorded with their
figures from bench ``core``.

1. A quad reference 0.12 V higher gave the RF devices more drain voltage. Drift fell to
   17 mV at typical, but the slow corners lost their output (21 and 14 mV held at
   slow_hot and slow_cold), because the quad sources in hold were then too close to the
   gates.
2. A CMFB load copy of 1/6.7 instead of 1/8 brought typical to -16 mV and fast_cold to
   136 mV, and the slow corners again lost most of their output.
3. The dummy switches broke about 75 ps after the x switches made, so the loads lagged
   the quad. A three times wider window inverter (kept) and, in a trial, an nmos
   pull-up on the dummy-switch gates with a stronger x-switch pull-up (not kept) brought
   the edges together, but in a single-symbol transient at typical the common mode
   still rose by about 70 mV after the window, from the x-switch gates' coupling.

The rows ``window_drift``, ``held_charge`` and ``headroom`` stay open with their figures.
A tail-defined RF current would make the window's common-mode current independent of
the quad's state, but the stack of tail, RF device, quad, switch and load has no room at
1.08 V, so it is not built.

4 Whole receiver
================

4.1 Refinement peak beyond the five points
------------------------------------------
At typical the five alignment points from -16 to +16 ps gave -25, 14, 46, 71 and
86 mV, rising to the edge (bench ``pattern``). The probe aligned the template's main
lobe with the main lobe at the RF port, but the RF current reaches the quad later, by
the splitter's output resistance into the coupling capacitor and the RF gate, and by
the pole of the quad source node (about 0.55 pF against 8 mS). The probe now reads the
RF current's main lobe as the voltage between the two quad source nodes, where it
meets the template, and the five points then peaked at -8 and 0 ps (120 and 119 mV).
Should the best point still fall at an edge, five more points are run in its
direction, at most twice.

4.2 Probe locked to the side lobe
---------------------------------
At slow_hot, slow_cold and fast_cold the refinement gave only negative outputs
(-37 to -125 mV) and the pattern bench stopped. The pulse at the RF port has a leading
negative lobe about 0.7 times its main lobe, and after the quad source node's pole the
two lobes there are nearly equal (-58 and +55 mV at slow_hot), so the largest
magnitude picked the leading lobe and aligned the template 60 ps early. The probe now
takes the lobe of the port's sign within 10 ps before to 120 ps after the port's main
lobe. Typical is unchanged, and slow_hot then peaked at +8 ps with 75 mV.

In the offset bench, sample 11 at slow_cold and at slow_hot still aligned to a side
lobe. There the template itself was distorted by mismatch: its main lobe reached only
203 mV while its side lobes reached -253 and -299 mV (nominal 399 mV and about -200 mV).
The template's main lobe is positive by construction, so the probe now takes only its
positive lobe, and the offset row then holds at every corner. The template generator's
own sensitivity to mismatch has not been run as a bench of its own yet.

4.3 Output falling along the pattern
------------------------------------
The held outputs fell from 113 mV on the first symbol to 72 mV on the sixteenth, and
the output common mode before each window fell from 0.77 to 0.68 V (bench ``pattern``,
typical). Every dump returns the x nodes' common-mode charge into vcm, which was a
25 uA leg into 29 kohm with 5 pF, so it recovered with a 145 ns time constant and walked
with the pattern. A unity-gain OTA with 100 uA of tail now drives vcm, and the CMFB
amplifier takes the quiet reference before the buffer.

4.4 Output larger for positive symbols
--------------------------------------
Positive symbols are held about 7 % larger than negative ones at typical (bench
``pattern``, ``sign_asymmetry_pct``). The LNA's npn13G2 stage rectifies part of the
pulse, and the splitter, driven at one gate with the other at AC ground, passes that
sign-independent bump on as a differential signal (about 8 mV against 204 mV of pulse at
the RF port at typical). Weighed by the template at the quad sources it predicts an
asymmetry of twice ``quad_even_share_pct``, which the bench prints beside the measured
one: 6.6 % predicted against 7.1 % measured at typical, 3.8 against 4.5 % at slow_hot,
7.6 against 8.7 % at fast_cold and -1.0 against -4.7 % at slow_cold (the clean-clone
run named in the README). The rest follows the x common mode, which moves with the RF
current in the window (note 3.15). The asymmetry is printed and not removed: a balanced
input to the splitter would need a balun, and the smaller symbol still clears the row.

4.5 Offset read before the walk had settled
-------------------------------------------
The offset bench read its two symbols from the operating point, before the walk of note
3.11, and divided by a nominal output up to 80 % above the pattern's steady state. It now
sends one positive and one negative symbol first and reads the offset on the third
symbol and the nominal output on the fourth, and prints both symbol numbers.

4.6 Probe on the leading side lobe at slow_hot
----------------------------------------------
With the retuned front end the leading negative lobe at the RF port can outgrow the main
lobe at slow_hot (-188 against +185 mV in offset sample 18), so the probe took the
negative lobe at the quad, aligned the template 76 ps early and held -87.8 mV for a
positive symbol. The probe now finds the pulse at the port by correlation with its
shape, which picks the centre for either polarity.

4.7 Probe skew between symbol signs
-----------------------------------
The polarity bench read 8.16 ps at typical and 5.14 ps at slow_cold against 5 ps
(row ``alignment_skew``). The probe took the largest lobe of the port's sign at the
quad sources, and the LNA's sign-independent part, filtered by the source node's pole,
moves that peak in opposite directions for the two signs. Correlation with the source
pulse's shape (sigma 33 ps, refined between the 1 ps steps by a parabola) gave 2.28 /
2.03 / 2.15 / 1.43 ps at typical / slow_hot / slow_cold / fast_cold. A sigma fitted to
the quad waveform (40 to 60 ps) gave 1.0 to 1.5 ps but moved the centre 8 to 13 ps
past the pattern bench's refined peak, so the port's sigma is kept.

4.8 Pulse centre off the correlator's optimum
---------------------------------------------
With the template on the pulse centre, the fast_cold centre moved 2.4 ps later. The
8 ps refinement then picked -8 ps against an optimum near -4.4 ps, and the smallest
output fell from 160.8 to 156.5 mV while the walk rose from 0.35 to 2.36 % (bench
``pattern``, on the core's schematic). The probe now slides the template's own
waveform over the quad-source waveform, within 40 ps of the pulse centre, and places
the clock at the best fit. Every corner then peaks at the probe's own point, and the
skew is 1.16 to 1.64 ps.

4.9 Refinement biased by the first symbol of a run
--------------------------------------------------
At slow_cold the refinement had run to +24 ps. That point was the first symbol of an
extension run, read from the operating point and so about 5 mV larger than settled
symbols, and the chosen delay sat on the steep side of the correlation, where the
template's latency settling (note 2.14) moved the output by 9 %. With the probe on the
optimum no extension run is needed, and the walk at slow_cold fell from 9.16 to 4.86 %
(bench ``pattern``, schematic core). The refinement still compares a first symbol with
settled ones, which stays a hazard if the probe is ever off by more than a step.

4.10 Low nominal output of one offset sample
--------------------------------------------
Offset sample 4 at slow_hot gives 52 mV of nominal output (1 of 20 under 80 mV, row
``offset_nominal``, and the same at slow_cold). Its template lobe sits within 1 ps of
sample 1's, its placement is within the spread of the other samples, and its
quad-source signal is as large. The difference reaches 144 mV 0.1 ns after the centre,
falls to 69 mV by the window's end and to 52 mV at the strobe, while out_n dips to
0.33 V against 0.38 V in sample 1. The integrator loses the charge (rows
``held_charge`` and ``headroom``), so alignment cannot meet this row.

4.11 Output at fast_hot traced by stage
---------------------------------------
At fast_hot the whole receiver held 47.4 mV against 115 mV at typical (bench
``pattern``). The stages were compared with typical as listed below.

* The RF peak at the quad sources was 215.6 mV against 208.7 mV at typical (pattern
  probe), so the front end and splitter lose nothing.
* The template at the quad gates peaked at 274 mV against 509 mV (pattern probe), for
  the cause of note 2.16.
* With the same stand-in pulse and template, the drawn core delivers 31.0 fC at fast_hot
  against 43.2 fC at typical (bench ``core``), because the RF devices work near triode
  with the quad sources at 0.21 to 0.23 V, and their transconductance falls with the
  mobility at 85 C (30.6 fC at slow_hot).
* The correlation charge follows the template's amplitude almost in proportion: a
  stand-in template of 0.20, 0.31 and 0.45 V gave 20.7, 31.0 and 41.1 fC at fast_hot
  (29.7, 43.2 and 55.0 fC at typical).
* The held difference then falls over the window's second half, from 119 to 83 mV at
  fast_hot and from 185 to 122 mV at typical (bench ``core``), as note 9.1 explains.

The template was the stage to mend. With the shunt of note 2.16 the template at the quad
gates peaks at 436 mV and the whole receiver holds 93.9 mV at fast_hot (the clean-clone
run named in the README), with 103.9 mV on its first, positive symbol and a sign
asymmetry of 10.3 %.

5 Departures from the plan
==========================

The changes below depart from the architecture on purpose. Each follows from a
failure above or from a simpler way to meet the same rule.

* The bias block hands every block one 50 uA current, and each block builds its own
  references from it with replica devices referred to vss (the RF and quad references
  in the multiplier, vcm and vcas in the integrator, the npn13G2 diode and the PTAT
  cell in the LNA). The replicas then sit beside the devices they track.
* The LNA uses five npn13G2 devices of Nx = 10, biased at a current that rises with
  absolute temperature (1.17 mA per device at typical), not one device of Nx = 4 to 8 at
  4 mA (notes 1.3, 1.6 and 1.7). The splitter's tail takes a share of that current.
* The damping resistor sits in the LNA, between the primary's vdd tap and vdd, so the
  ``transformer`` cell is the lumped winding model alone.
* The multiplier has no NMOS steering switches. A dummy device on each quad source
  node takes the RF current in hold, with its gate at vdd (notes 3.6 and 3.11).
* The quad devices are 120/0.4 um (48 um2) instead of 80/0.28 um (note 3.14).
* The vcm buffer's feedback gate is a port of the integrator, joined to vcm in the top
  cell, like the CMFB replica's drain, so that its loop can be broken in a bench.
* The probe reads the RF current at the quad source nodes rather than at the RF port
  (note 4.1).
* x has no integrating capacitor of its own. On the drawn core the quad, the steering
  switches, the dump gates and the wiring already hold each x node at 290 to 300 fF,
  so a cap_cmim would take it over the 350 fF bound (note 7.4).

6 Resistors
===========

rsil is used where its value and spread serve the circuit: the splitter loads, the LNA's
damping resistor and input shunt, the RF pair's degeneration and the RF replicas. rppd is
kept where rsil would take hundreds to thousands of squares or where its temperature
coefficient of 3100 ppm/K would upset a level, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Resistor
     - Value
     - Reason it stays rppd
   * - lna XR2
     - 130 kohm
     - about 18,600 rsil squares
   * - lna XRb
     - 2.6 kohm
     - its drop must track 1/50 of XR2 to cancel the core's base current
   * - lna XRptat1, XRptat2
     - 2 and 3 kohm
     - rsil's coefficient would cancel the VT slope of the PTAT cell
   * - splitter XRf
     - 10 kohm
     - about 1,430 rsil squares for a bias low-pass
   * - multiplier XRbp, XRbn
     - 20 kohm
     - RF gate bias, about 2,700 rsil squares each
   * - multiplier XRlop, XRlon
     - 5 kohm
     - template gate bias, about 700 rsil squares each
   * - multiplier XRrfilt
     - 2 kohm
     - bias filter, about 270 rsil squares
   * - multiplier XRmargin, integrator XRcas
     - 1.7 kohm, 380 ohm
     - a margin voltage I R that must not move by 20 % over temperature
   * - integrator XRcm, XRcmr
     - 29 kohm
     - vcm references, about 3,900 rsil squares each
   * - integrator XRxr
     - 5 kohm
     - replica drain resistor, about 700 rsil squares
   * - template_generator XRST, XRSB
     - 91 and 14 kohm
     - the shunt's gate relies on rhigh falling faster than rppd with temperature and at
       bcs (note 2.16)

7 Layout of the core
====================

7.1 Traps of the kit's cells
----------------------------
Each of the faults below was met while drawing the multiplier and integrator with the
kit's PCells and was cured as given.

* A tap ring's pSD drawn as one filled box made the nmos inside it p+, which LVS read as
  a short between a drain and vss. The implant is now drawn as a ring.
* A gate or drain strap that leaves a tap ring on Metal1 shorts to the ring, so straps
  leave on Metal2.
* A via pad 0.06 um from a strip of the same net is an M1.b notch, and two 0.4 um pads
  on a 0.3 um Metal3 track fail M3.b.
* In mirrored rows with an odd strip count the first and last inner strips are one
  strip, which shorted lp to ln. Units now have even finger counts, with x on the inner
  strips.
* LU.a wants an n-tap within 20 um of every pmos finger, and two n-wells of one net
  0.4 um apart fail NW.b.
* A cmim with a short side of 2.3 um gets a TopMetal1 plate only 1.26 um wide from the
  PCell, which fails TM1.a, so the hold capacitors, while they were drawn, were split
  into square halves.
* Metal5 strips from large capacitors shorted vcm_ref to x_n where they crossed other
  capacitors; they now run beside them.
* An x_p to x_n dump gate drawn one way round left 2 mV after every dump; two halves
  drawn in opposite sense remove it.
* The drawn cells are compared with their schematics less the estimated wire
  capacitors, which ``make layout`` strips into build/lvs/.

7.2 Extracted core against the schematic
----------------------------------------
The extracted wiring is larger than the schematic's estimates: 24 fF on each x node in
the multiplier and 24 to 26 fF in the integrator (estimated 35 fF in all), 66 to 68 fF
on the quad sources (15 fF), 25 to 28 fF on the RF gates (5 fF), 37 fF on the template
lines (10 fF) and 94 fF on the load drains (20 fF). About half of the excess sits inside
the devices, where the PCells' Metal1 strips couple to each other. x is balanced within
0.1 fF in the multiplier and 1.6 fF in the integrator, and the template lines couple
2.5 fF into each x node alike. Beside the wiring, every finger of a drawn device carries
the kit's outer fringe capacitance (note 7.3): 44 fF from the quad on each x node and on
each quad source, 88 fF on each template line and 130 fF on the dummy gates. The
conversion gain of the drawn multiplier is 16 to 20 % below its schematic (1.43 mS at
slow_hot, bench ``conversion``). The receiver's pattern and offset benches, and every
other bench of signoff/receiver.toml, simulate the extracted core.

7.3 Extraction merged by device
-------------------------------
Magic writes each finger of a drawn device as a device of its own, 473 devices for the
88 of the two schematics, and the receiver's benches ran five to six times slower on
that netlist (the core bench 108 s against 16.5 s at typical). ``make pex`` takes
Magic's netlist from ``signoff extract`` and writes each device's fingers back as one
instance with ng fingers and the summed widths, areas and perimeters
(``tools/pex.py``). The kit's models divide the outer fringe capacitance by ng, so a
merged instance carries only 1/ng of what the fingers carry one by one; the difference
(cfrw times the width times 1 - 1/ng, 44 fF on a 120 um nmos) goes back in as fixed
capacitors from the gate to each side. A first merge without them read 331 fF on x
instead of 387 fF and a conversion gain of 2.41 mS instead of 1.82 mS. With them, the
merged netlist gives 1.8254 mS against Magic's 1.8239 mS (bench ``conversion``),
157.59 mV against 157.75 mV (bench ``held``) and 386.6 fF on x in both (bench
``core``), all at typical on the drawn core of that time, and it runs in 26 s where
Magic's takes 108 s. The block configurations judge Magic's own netlist, and the
receiver the merged one, which signoff compares with the schematic before each run.

7.4 x above 350 fF on the extracted core
----------------------------------------
The first extraction of the whole core read 386.6 fF on each x node at typical and
397 fF at slow_hot against the 350 fF bound, and the held output in the core bench
fell from 147 mV to 109 mV at typical. The per-finger fringe and the wiring had added
about 50 fF that the schematic did not see. Knocking elements out of the extracted
netlist one at a time at typical gave the shares: steering switches 49 fF, dump gates
to vcm 16 fF, dump gates between x_p and x_n 8 fF, the gd coupling capacitors 25 fF and
the hold capacitors about 33 fF with their plates. Three steps were taken, each on the
extracted core.

1. The hold capacitors were removed, the gates to vcm cut from 8/16 um to 6/12 um and
   those between x_p and x_n from 4/8 um to 2/4 um, and the gd coupling capacitors cut
   from 4 um to 3 um. x read 330.9 fF at typical, but the pattern bench gave only
   75.5 mV at slow_hot and 78.3 mV at slow_cold (106 mV at typical), because the
   fringe of the quad also loads the template lines (template peak 382 mV at slow_hot
   against 431 mV) and the quad sources (RF peak 184 mV against 200 mV).
2. A dummy device of 52/0.13 um instead of 160/0.4 um, for less capacitance on the quad
   sources, was tried on the netlist alone. At L = 0.13 um it holds the quad sources
   too high, and x read 1047 fF at slow_hot, so it was not drawn.
3. The steering switches went from 100 to 60 um (their vcas replica from 60 to 36 um,
   the same ratio), and the gd coupling capacitors were removed. x reads 293 fF at
   slow_hot (bench ``core``), and the pattern bench gives 106.5 / 82.8 / 85.2 /
   144.6 mV at typical / slow_hot / slow_cold / fast_cold. The narrower switches
   cascode the loads less well, so the held charge error at slow_hot grew from -8 to
   -12.5 %, and without the coupling capacitors the x switch gates' step reaches the
   common mode (rows ``window_drift`` and ``headroom``, which were open before).

7.5 Nominal output under mismatch on the extracted core
-------------------------------------------------------
Without mismatch the extracted core meets the integrated output at every corner, but
under the offset bench's 20 samples the nominal output falls below 80 mV in 1 sample at
typical, 8 at slow_hot and 11 at slow_cold (none at fast_cold), and sample 7 gives only
62, 15 and 8 mV there. In sample 7 at slow_cold the x common mode falls to 0.45 V in the
window against 0.57 V in sample 1, and the held difference to 35 mV against 100 mV,
so the devices on x run out of headroom and the signal is lost. Its offset ratio of
0.67 takes the 3-sigma range of the locked ``offset`` row over 0.5 at slow_cold. The
extracted core has lost the gd coupling capacitors that cancelled the x switch gates'
step (note 7.4) and so dips further than the schematic did, which is the same
common-mode shortfall as the rows ``window_drift`` and ``headroom``. The fix is a
common-mode correction that holds x in the window, not a change of alignment; it is
not built yet.

7.6 x common mode in the window, second pass
--------------------------------------------
Offset sample 7 at slow_cold (note 7.5) was run again with the currents of the loads,
switches, RF pair and quad saved. For the first 150 ps of the window the loads fed x
only about half their current, because the dummy switches broke 150 ps after the x
switches made, while the quad already drew its full share; x fell from 0.72 to 0.33 V,
the quad sources sat at 0.25 V, and with 0.1 V across it the quad went into triode and
evened out x_p and x_n (0.113 V of difference 100 ps after the centre, 0.020 V at the
strobe). In the same sample the quad reference drew 190 uA against 149 uA in sample 1:
the mirror of the RF replica (XMmir, 5/0.13 um) works at another drain voltage than
the replica and mismatches by tens of percent, so lo_bias stood 91 mV higher and the
quad sources with it. The attempts below were each made on the extracted core.

1. The pull-down of the integrator's input inverter went from 8 to 32 um, so that the
   dummy switches break about 50 ps after the x switches make. In the core bench the
   dip at slow_cold fell from -250 to -183 mV and the drift from -39.5 to 9.8 mV, and
   slow_hot's drift from -47.6 to 2.2 mV, while typical's rose from 154 to 191 mV and
   fast_cold's from 369 to 411 mV. Sample 7 at slow_cold then held 56 mV at the strobe
   instead of 20 mV (one offset run). Kept.
2. With 1, the gd coupling capacitors of note 7.4 went back in at 3, 4 and 5 um. Each
   step took about 30 mV off the dip but 3 % off the held charge (typical -16.1, -18.7
   and -22.0 % against -13.0 %) and put x at 303 to 336 fF (core bench); on offset
   sample 2 at slow_hot 3 um gave 72.8 mV against 72.7 mV. Not kept.
3. With 1, vcm went up by about 50 mV (XRcm and XRcmr from 55 to 60 um). The offset
   bench's worst nominal output became 83.0 mV at slow_cold (8.2 mV before), 96.7 mV at
   typical (61.7), 117.5 mV at fast_cold (90.0) and 72.7 mV at slow_hot (15.2), with 4
   samples of 20 under 80 mV at slow_hot, and the offset ratio stays within -0.18 to
   0.18 at 3 sigma at every corner (-0.457 to 0.541 at slow_cold before). The pattern
   bench's smallest integrated output is 89.8 mV at slow_hot (82.6 before). The cost is
   in the project rows: the held charge at typical is -17.2 % (-10.0 before), and the x
   switches keep 65 mV too little VSD at typical while x waits at vcm (row
   ``headroom``). Kept.
4. vcm trials on offset sample 2 at slow_hot, the worst there, with XRcm and XRcmr at
   50, 55, 60 and 65 um gave 77.5, 75.8, 72.7 and 67.5 mV: slow_hot wants a lower vcm
   than slow_cold, so a vcm that falls with temperature would serve both. Not built.

Figures are from ``signoff sim`` on commit add0fe3: benches offset (20 samples at each
corner), pattern, core and headroom, and single runs of offset samples with the
netlist edits named. What is left is the common-mode balance itself. At 1.32 V the
dummies hold the quad sources at 0.86 V in hold, and at window start the RF current
spends about 250 ps discharging them to 0.3 V while the loads already feed x, so x
rises by about 0.4 V at fast_cold (row ``window_drift``); at the slow corners the
balance is even. A dummy gate level referred to lo_bias rather than vdd, or a servo that
reads x's common mode after each window and trims the load current, would remove the
corner dependence, and a quad reference mirror at the replica's drain voltage the
lo_bias spread. Each is a new bias scheme or loop and needs its review first; none is
built yet.

8 Behavioural model
===================

8.1 Front end as a band-pass of second order
--------------------------------------------
From the EMF to the RF port the circuit's gain is flat to about 0.5 GHz and then falls
by about 5 dB an octave through the band, with a steeper fall above 12 GHz (bench
``model``, ac sweep at typical). Second-order Butterworth sections fitted to that
response missed it by 30 % of the pulse-weighted response, where one pole with a delay
misses by 9 %, so the model's high-pass and low-pass sections are of first order. At
fast_cold the single pole still misses by 26 %.

8.2 Multiplier calibrated off its operating point
-------------------------------------------------
The first calibration of the multiplier and integrator used the stand-ins of the core
bench, which put 245 mV of template and 338 mV of RF on the quad against the 510 mV and
210 mV that the receiver gives them. The steering voltage fitted there overstated the
conversion at the receiver's own levels by about 9 % at typical (its port waveforms
correlated against the held output of the receiver run). The calibration deck now
drives the RF port with the model's own front-end pulse and the quad gates with the
model's own template, each through the source impedance of the block it stands for.

8.3 Calibration deck on a fine PWL grid
---------------------------------------
With PWL points every 2 ps over the whole 60 ns run the calibration deck took 407 s at
typical, because every point is a breakpoint. Points only within 0.6 ns of each
symbol, every 4 ps, gave the same parameters within 0.1 % in 97 s.

8.4 Model agreement
-------------------
The row ``model_agreement`` compares the model's mean signed held output over three
aligned symbols with the transistors' (bench ``model``). Four versions were run with
``signoff sim`` while the bench was built, with the figures at typical, slow_hot,
slow_cold and fast_cold. Version 3 is the one committed (bfc3417).

1. Template delays of 15, 35 and 55 ps after the port's main lobe in the calibration
   deck, and the model's clock edges taken from the transistors' probe: 7.0, -1.0,
   -4.6 and -12.4 %. At fast_cold the model's alignment search ended at -57 ps, near
   the edge of its 60 ps reach. With the clock placed from the model's own latencies
   the search ends within 15 ps of its centre at every corner and the amplitudes are
   unchanged. The charge still rose from the first delay to the last, so the peak lay
   beyond the three points.
2. Delays of 55, 80 and 105 ps: 13.1 % at typical and -2.7 % at fast_cold (the other
   corners not run). The charge now fell from the first delay on, and the held error
   was read at 80 ps, off the peak, where it is 2 to 3 % smaller.
3. Delays of 35, 55 and 75 ps, which bracket the peak at every corner, with the held
   error read at the delay of the largest charge: 10.5, 5.3, 3.6 and -7.7 %. This is
   the version kept.
4. As 3, with the front end fitted to its transient response to one source pulse
   instead of its ac response: 4.2, -6.5, -4.1 and -13.5 %. The pulse fit takes the
   model's RF pulse within 1 % of the circuit's rms at typical, but at fast_cold the
   single pole misses the pulse by 35 % of its rms (note 8.1). Not kept.

On the receiver's own port waveforms the multiplier and integrator of version 3 give
3.5 % more than the transistors at typical, -6 % at fast_cold and 4.6 % at slow_hot, so
about half of each error is in the calibration and half in the front end. A
second-order low-pass with its Q as a parameter, which can hold the in-band slope and
the fall above 12 GHz together, is the next step. The row stays open at typical with
10.5 %.

8.5 Compression close to the nominal input
------------------------------------------
The transistors' integrated output is 1 dB compressed at 130 mV of source EMF peak at
typical and 111 mV at slow_hot, only 1.6 and 1.4 times the nominal 80 mV, and it peaks
at 246 mV and 150 mV for a 320 mV and 160 mV source, falling beyond them
(``make linearity``, doc/linearity.csv). The model's output stage takes the same 1 dB
point (V_c of 0.319 V and 0.209 V, doc/compression.csv) for its records. Where in the
chain the compression starts has not been traced yet.

8.6 Bit error rate
------------------
With the receiver's own noise from ``.noise`` and the antenna's noise swept, the model
gives a bit error rate of 3.5e-3 at typical and 5.5e-3 at slow_hot for an input Eb/N0
of 9 dB. At 12 dB it makes no error in 2000 symbols at typical and 2 at slow_hot
(``make ber``, doc/ber.csv, with the front end of note 8.7; the first-order front end
had given 4.5e-3 and 3.0e-3 at 9 dB). An ideal matched filter would give 3.4e-5 at
9 dB, so the correlator with its template and window costs 3 to 4 dB. These figures are estimates from ``.noise``, because the
devices are silent in a transient.

8.7 Second-order front end
--------------------------
The first-order front end missed the circuit's pulse by up to 26 % rms at fast_cold,
and its fit, made on the ac sweep's logarithmically spaced points, weighted the band
below 3 GHz too heavily. At the benches' 80 mV source pulse the LNA also compresses the
positive symbol's pulse at the RF port by 8 to 11 % and the negative one's by 0.3 to
2.3 %, which no small-signal sweep shows. The model bench now runs a transient of the
front end, loaded by the core in hold, with one source pulse of each sign, and fits the
model's linear front end to the odd part of the two responses within 0.3 ns of the
peak. Every section of the model is a bilinear transform prewarped to the band centre,
because prewarping to a natural frequency far above the band shifted the in-band pole
by 1.6 to 8 %.

Each attempt was run with ``signoff sim signoff/receiver.toml model --corner
typical,slow_hot,slow_cold,fast_cold,fast_hot``. Their figures of ``model_agreement``
at typical, slow_hot, slow_cold, fast_cold and fast_hot are listed below.

1. A second-order low-pass in place of the pole: 12.2, -0.3, 8.0, 4.0 and -8.3 %. The
   fit took Q to its lower bound of 0.02 at four corners, where the section is one pole
   at 0.9 to 3.2 GHz with the other far above the band, and the misfit was 2.8 to
   12.3 % rms.
2. The pole kept and a second-order section added: 10.4, -0.3, 1.0, -1.6 and -7.6 %.
   The pole lies at 0.87 to 1.56 GHz and the section at 12.2 to 21.4 GHz with Q of 0.51
   to 1.49, and the misfit is 2.4 to 4.7 % rms.

The error of attempt 2 was split at each corner on the run's own waveforms. The front
end's share compares the model's RF pulse with the receiver's port pulse through the
receiver's template, the template's share compares the model's template with the
receiver's, and the core's share is what remains. The shares are given below in
percent.

.. list-table::
   :header-rows: 1

   * - Share
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - front end
     - -1.6
     - +1.0
     - +1.3
     - -4.6
     - -0.7
   * - template
     - +3.2
     - -9.1
     - +0.5
     - +6.2
     - -0.4
   * - core
     - +8.2
     - +8.2
     - -1.1
     - -3.3
     - -7.5

The first-order front end's share on the same waveforms was -2.2, +6.8, +7.5, -15.9
and -0.3 %. The remaining front-end share at fast_cold is mostly the difference between
the front end in hold and in the receiver, where the window is open during the pulse
(-4.5 % at fast_cold, -2.1 % at typical). A front end closer to the circuit raises the
typical figure, so the third attempt went to the core's calibration (note 8.8).

8.8 Calibration at the receiver's port timing and levels
--------------------------------------------------------
The drawn core fed with the receiver's own port voltages (rf_p, rf_n, lo_p and lo_n
replayed from a receiver run into the extracted core with its bias block) gives the
receiver's held output within 0.03 %, so the core's share of the error lies in what the
calibration deck puts on the ports. The 150 ohm stand-in delays the RF port by about
23 ps, which put the pulse 20 ps later in the window than in the receiver and raised the
charge by 4 %. The fixed port gains put 584 mV of template on the quad gates at typical
against the model's 536 mV, because the gates load the template harder in the window (a
gain of 0.43) than in hold (0.51).

In the third attempt each stand-in was predistorted by its own transfer in hold, the
window was centred on the port's pulse, and the template was rescaled in a second run
to the model's peak. ``model_agreement`` then read 1.4, -8.3, 4.3, -14.4 and -11.8 % at
typical, slow_hot, slow_cold, fast_cold and fast_hot (``signoff sim`` of the model bench
at the five corners). That is worse than attempt 2 of note 8.7, which is kept, so the
row stays open with its best figure of 10.4 % at typical.

The remaining error is in the port common modes. The splitter's outputs carry a common
mode that follows the signal, and with it held flat the negative symbol rises by 13.7 %
and the positive by 2.2 % at typical. With the calibration deck's common modes in place
of the receiver's, the fast_hot output falls by 7.7 %, which is its whole error. The
stand-ins carry neither the splitter's nor the template generator's common mode, so the
next calibration must drive them with the front end's own common-mode response for each
sign, or hold the real splitter and template generator in the deck, and calibrate on
both signs.

9 Common mode of the core in the window
=======================================

9.1 Where the charge goes after the pulse
-----------------------------------------
In bench ``core`` at typical the held difference peaks at 185 mV 75 ps after the
pulse and falls to 122 mV by the window's close, and then holds. With the template at
rest the quad pairs split their current by drain voltage: 50 to 75 uA more leaves the
higher x node through the quad, and the steering switch on that side, nearer its triode
edge, delivers 23 to 35 uA less to it, so the integrator leaks with a time constant of
about 0.5 ns over the window's second half. Both shares fall as the x common mode sits
lower in the window (an ideal trim of the load gates by +20 mV took the held error from
-17.6 to -8.4 %), but the stack has little room for it: with the quad sources near
0.25 V and the loads' drains 0.24 V under vdd, x must stay within about 0.45 to 0.71 V
at 1.2 V, less at 1.08 V. The x common mode also depends on the signal: with the
stand-in pulse the strobe level is 70 to 111 mV lower than without it, for either sign.

9.2 Three attempts at holding the common mode
---------------------------------------------
Each attempt was run on edited copies of the extracted core in bench ``core`` (one
window from the operating point, or a run of windows where stated) at typical, slow_hot,
slow_cold, fast_cold and fast_hot. The figures before any of them were drift 174, -2.8,
-1.4, 389 and 146 mV and held error -17.2, -14.7, -8.6, -16.5 and -22.6 %.

1. A sampled servo that moved the CMFB replica's set point by the x common mode after
   each window (design review, section 6). After eight idle windows the drift was 75,
   -54, -45, 252 and 68 mV, because the set point reaches the load current only
   through the replica's 5 kohm drain resistor into the vcmr leg. In the review's own
   build the integrator also started 40 to 226 mV away from its neutral point. Not built.
2. The dummy gates' high level from an ideal source at min(vdd, lo_bias + D). With
   D = 0.38 V the drift was -14.3, -12.1, -1.4, 20.7 and -7.3 mV and the held error
   -10.0, -14.8, -8.6, -5.5 and -16.0 %, with held outputs within 6 % of before. The
   drift moves 1.7 to 1.9 mV per mV of D, so D must hold within a few millivolts.
3. The same level from a regulator in transistors (design review, section 7), with D
   from a copy of the RF replica current through 26.5 um of rppd. The drift was 21.5,
   -22.7, -19.7, -14.6 and -15.4 mV, the held error -10.4, -14.7, -8.6, -5.4 and
   -15.8 %, ``headroom`` -1.5, -23.8, -10.4, -56.9 and -21.2 mV, and ``quad_hold``
   0.42, 0.44, 0.01, 0.16 and 0.52 %. A copy of the PMOS reference current instead of
   the RF replica put D 11 % higher at fast_cold than at fast_hot, because that mirror's
   current follows vdd. The review found D's rppd spread (+83.9 mV of drift at ff,
   1.32 V, -40 C with wcs passives) and the sink's mismatch (about 30 mV of D at one
   sigma) too large, so it was not built.

The rows ``window_drift``, ``held_charge`` and ``headroom``, and ``quad_hold`` at the
crossings, stay open with the figures of the clean-clone run in the README.
``offset_nominal`` is met at every corner since the template change of note 2.16 (80.4 mV
in the worst sample at slow_hot).

9.3 What a referred hold level must track
-----------------------------------------
The ideal source of attempt 2 was also run at six crossings, with D of 0.34, 0.38 and
0.42 V. The D that nulls the drift is about 0.33 V at ss, 1.08 V, -40 C with bcs
passives and at ff, 1.08 V, -40 C, 0.37 to 0.40 V at the cold corners at 1.32 V,
0.38 to 0.39 V at 27 C and at ff, 1.08 V, 85 C, and 0.42 to 0.44 V at ff and ss, 1.32 V,
85 C. So D must rise by about 0.4 mV/K and by 40 to 70 mV from 1.08 to 1.32 V, and hold
within a few millivolts of that under mismatch. No single I R does this, nor a plain
replica of the dummy, whose gate voltage falls with temperature. The x common mode also
moves with the signal itself by 70 to 111 mV (note 9.1), which a hold level cannot
remove, so the 15 mV of the plan's common-mode budget, which assumed that only the
replica's mismatch moves x, is not reached by either scheme. A reference of the form
above (a constant part from a resistor ratio and a part proportional to absolute
temperature), built from matched devices of about 150 um2, is the next step.
