=====================
Receiver at crossings
=====================

.. This file is written by tools/crossings.py (make crossings); do not edit it.

Each block's shortest benches and the whole receiver's pattern bench were run once,
without mismatch, at the crossings of the corners that the specification's ranges
allow, with
``signoff sim crossings/receiver.toml BENCH --corner CROSSING --samples 0``. The multiplier and
integrator are simulated from their extraction (``make pex``) and the other blocks
from their schematics. These figures come from commit 8140a8d. The crossings are listed
below.

* ``slow_cold_bcs``: ss, 1.08 V, -40 C, bcs passives and HBTs
* ``slow_hot_bcs``: ss, 1.08 V, 85 C, bcs passives and HBTs
* ``slow_hot_bcs_rc``: ss, 1.08 V, 85 C, bcs resistors, bcs capacitors, wcs HBTs
* ``fast_cold_wcs``: ff, 1.32 V, -40 C, wcs passives and HBTs
* ``slow_hot_high``: ss, 1.32 V, 85 C, wcs passives and HBTs
* ``slow_cold_high``: ss, 1.32 V, -40 C, wcs passives and HBTs
* ``fast_hot_high``: ff, 1.32 V, 85 C, bcs passives and HBTs
* ``fast_cold_low``: ff, 1.08 V, -40 C, bcs passives and HBTs

Every row that the benches judge is given below, failures too. signoff judges the
rows that the specification sets at typical only (power among them) at a crossing
too, against the same limit, and they are marked as not set there.

.. list-table::
   :header-rows: 1
   :widths: 12 14 40 14 12 8 20

   * - Bench
     - Crossing
     - Row
     - Limit
     - Figure
     - Unit
     - Status
   * - frontend
     - slow_cold_bcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.0849
     - dB
     - met on the schematic
   * - frontend
     - slow_cold_bcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.0849
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - slow_cold_bcs
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 14.399
     - dB
     - met on the schematic
   * - frontend
     - slow_hot_bcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.2101
     - dB
     - met on the schematic
   * - frontend
     - slow_hot_bcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.2101
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - slow_hot_bcs
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 14.569
     - dB
     - met on the schematic
   * - frontend
     - slow_hot_bcs_rc
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.8011
     - dB
     - met on the schematic
   * - frontend
     - slow_hot_bcs_rc
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.8011
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - slow_hot_bcs_rc
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 13.732
     - dB
     - met on the schematic
   * - frontend
     - fast_cold_wcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.282
     - dB
     - met on the schematic
   * - frontend
     - fast_cold_wcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.282
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - fast_cold_wcs
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 15.291
     - dB
     - met on the schematic
   * - frontend
     - slow_hot_high
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.9409
     - dB
     - met on the schematic
   * - frontend
     - slow_hot_high
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.9409
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - slow_hot_high
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 12.739
     - dB
     - met on the schematic
   * - frontend
     - slow_cold_high
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.2864
     - dB
     - met on the schematic
   * - frontend
     - slow_cold_high
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.2864
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - slow_cold_high
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 15.074
     - dB
     - met on the schematic
   * - frontend
     - fast_hot_high
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.1589
     - dB
     - met on the schematic
   * - frontend
     - fast_hot_high
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.1589
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - fast_hot_high
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 15.54
     - dB
     - met on the schematic
   * - frontend
     - fast_cold_low
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.0703
     - dB
     - met on the schematic
   * - frontend
     - fast_cold_low
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.0703
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - fast_cold_low
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 14.595
     - dB
     - met on the schematic
   * - noise
     - slow_cold_bcs
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 3.066
     - dB
     - met on the schematic
   * - noise
     - slow_cold_bcs
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 2.9921
     - dB
     - not set here (typical only)
   * - noise
     - slow_hot_bcs
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 4.1869
     - dB
     - met on the schematic
   * - noise
     - slow_hot_bcs
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 3.7862
     - dB
     - not set here (typical only)
   * - noise
     - slow_hot_bcs_rc
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 4.7977
     - dB
     - met on the schematic
   * - noise
     - slow_hot_bcs_rc
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 4.2111
     - dB
     - not set here (typical only)
   * - noise
     - fast_cold_wcs
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 3.2567
     - dB
     - met on the schematic
   * - noise
     - fast_cold_wcs
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 2.9446
     - dB
     - not set here (typical only)
   * - noise
     - slow_hot_high
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 4.8073
     - dB
     - met on the schematic
   * - noise
     - slow_hot_high
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 4.0288
     - dB
     - not set here (typical only)
   * - noise
     - slow_cold_high
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 3.3371
     - dB
     - met on the schematic
   * - noise
     - slow_cold_high
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 3.014
     - dB
     - not set here (typical only)
   * - noise
     - fast_hot_high
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 3.9279
     - dB
     - met on the schematic
   * - noise
     - fast_hot_high
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 3.5747
     - dB
     - not set here (typical only)
   * - noise
     - fast_cold_low
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 2.9873
     - dB
     - met on the schematic
   * - noise
     - fast_cold_low
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 2.9149
     - dB
     - not set here (typical only)
   * - stability
     - slow_cold_bcs
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.1786
     - 
     - met on the schematic
   * - stability
     - slow_hot_bcs
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.133
     - 
     - met on the schematic
   * - stability
     - slow_hot_bcs_rc
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.183
     - 
     - met on the schematic
   * - stability
     - fast_cold_wcs
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.1907
     - 
     - met on the schematic
   * - stability
     - slow_hot_high
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.0792
     - 
     - met on the schematic
   * - stability
     - slow_cold_high
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.193
     - 
     - met on the schematic
   * - stability
     - fast_hot_high
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.1323
     - 
     - met on the schematic
   * - stability
     - fast_cold_low
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.1764
     - 
     - met on the schematic
   * - template
     - slow_cold_bcs
     - peak differential template at the quad gates
     - at least 300
     - 303.57
     - mV
     - met on the schematic
   * - template
     - slow_cold_bcs
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 28.295
     - mV
     - missed on the schematic
   * - template
     - slow_hot_bcs
     - peak differential template at the quad gates
     - at least 300
     - 246.99
     - mV
     - missed on the schematic
   * - template
     - slow_hot_bcs
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 24.201
     - mV
     - missed on the schematic
   * - template
     - slow_hot_bcs_rc
     - peak differential template at the quad gates
     - at least 300
     - 246.99
     - mV
     - missed on the schematic
   * - template
     - slow_hot_bcs_rc
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 24.201
     - mV
     - missed on the schematic
   * - template
     - fast_cold_wcs
     - peak differential template at the quad gates
     - at least 300
     - 669.9
     - mV
     - met on the schematic
   * - template
     - fast_cold_wcs
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 30.079
     - mV
     - missed on the schematic
   * - template
     - slow_hot_high
     - peak differential template at the quad gates
     - at least 300
     - 635.63
     - mV
     - met on the schematic
   * - template
     - slow_hot_high
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 18.577
     - mV
     - met on the schematic
   * - template
     - slow_cold_high
     - peak differential template at the quad gates
     - at least 300
     - 683.87
     - mV
     - met on the schematic
   * - template
     - slow_cold_high
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 20.255
     - mV
     - missed on the schematic
   * - template
     - fast_hot_high
     - peak differential template at the quad gates
     - at least 300
     - 594.27
     - mV
     - met on the schematic
   * - template
     - fast_hot_high
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 42.987
     - mV
     - missed on the schematic
   * - template
     - fast_cold_low
     - peak differential template at the quad gates
     - at least 300
     - 411.34
     - mV
     - met on the schematic
   * - template
     - fast_cold_low
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 31.516
     - mV
     - missed on the schematic
   * - core
     - slow_cold_bcs
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -6.5109
     - %
     - missed
   * - core
     - slow_cold_bcs
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 294.33
     - fF
     - met
   * - core
     - slow_cold_bcs
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 123.51
     - mV
     - missed
   * - core
     - slow_hot_bcs
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -11.159
     - %
     - missed
   * - core
     - slow_hot_bcs
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 292.6
     - fF
     - met
   * - core
     - slow_hot_bcs
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 104.55
     - mV
     - missed
   * - core
     - slow_hot_bcs_rc
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -11.159
     - %
     - missed
   * - core
     - slow_hot_bcs_rc
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 292.6
     - fF
     - met
   * - core
     - slow_hot_bcs_rc
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 104.55
     - mV
     - missed
   * - core
     - fast_cold_wcs
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -24.468
     - %
     - missed
   * - core
     - fast_cold_wcs
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 287.49
     - fF
     - met
   * - core
     - fast_cold_wcs
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 224.46
     - mV
     - missed
   * - core
     - slow_hot_high
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -19.504
     - %
     - missed
   * - core
     - slow_hot_high
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 288.92
     - fF
     - met
   * - core
     - slow_hot_high
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 154.7
     - mV
     - missed
   * - core
     - slow_cold_high
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -12.348
     - %
     - missed
   * - core
     - slow_cold_high
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 291.45
     - fF
     - met
   * - core
     - slow_cold_high
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 202.05
     - mV
     - missed
   * - core
     - fast_hot_high
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -22.082
     - %
     - missed
   * - core
     - fast_hot_high
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 283.46
     - fF
     - met
   * - core
     - fast_hot_high
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 324.92
     - mV
     - missed
   * - core
     - fast_cold_low
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -15.045
     - %
     - missed
   * - core
     - fast_cold_low
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 289.88
     - fF
     - met
   * - core
     - fast_cold_low
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 184.53
     - mV
     - missed
   * - cmfb
     - slow_cold_bcs
     - phase margin of the common-mode feedback loop
     - at least 45
     - 54.649
     - deg
     - met
   * - cmfb
     - slow_cold_bcs
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 90.25
     - deg
     - met
   * - cmfb
     - slow_hot_bcs
     - phase margin of the common-mode feedback loop
     - at least 45
     - 49.765
     - deg
     - met
   * - cmfb
     - slow_hot_bcs
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 91.845
     - deg
     - met
   * - cmfb
     - slow_hot_bcs_rc
     - phase margin of the common-mode feedback loop
     - at least 45
     - 49.765
     - deg
     - met
   * - cmfb
     - slow_hot_bcs_rc
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 91.845
     - deg
     - met
   * - cmfb
     - fast_cold_wcs
     - phase margin of the common-mode feedback loop
     - at least 45
     - 60.349
     - deg
     - met
   * - cmfb
     - fast_cold_wcs
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 90.884
     - deg
     - met
   * - cmfb
     - slow_hot_high
     - phase margin of the common-mode feedback loop
     - at least 45
     - 58.117
     - deg
     - met
   * - cmfb
     - slow_hot_high
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 92.088
     - deg
     - met
   * - cmfb
     - slow_cold_high
     - phase margin of the common-mode feedback loop
     - at least 45
     - 60.995
     - deg
     - met
   * - cmfb
     - slow_cold_high
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 90.633
     - deg
     - met
   * - cmfb
     - fast_hot_high
     - phase margin of the common-mode feedback loop
     - at least 45
     - 51.837
     - deg
     - met
   * - cmfb
     - fast_hot_high
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 91.586
     - deg
     - met
   * - cmfb
     - fast_cold_low
     - phase margin of the common-mode feedback loop
     - at least 45
     - 54.868
     - deg
     - met
   * - cmfb
     - fast_cold_low
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 90.447
     - deg
     - met
   * - hold
     - slow_cold_bcs
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.0017776
     - %
     - met
   * - hold
     - slow_hot_bcs
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.10865
     - %
     - met
   * - hold
     - slow_hot_bcs_rc
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.10865
     - %
     - met
   * - hold
     - fast_cold_wcs
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 3.091
     - %
     - missed
   * - hold
     - slow_hot_high
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 4.719
     - %
     - missed
   * - hold
     - slow_cold_high
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.33442
     - %
     - met
   * - hold
     - fast_hot_high
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 4.4252
     - %
     - missed
   * - hold
     - fast_cold_low
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.016095
     - %
     - met
   * - headroom
     - slow_cold_bcs
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - 34.039
     - mV
     - missed on the schematic
   * - headroom
     - slow_hot_bcs
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -4.2556
     - mV
     - missed on the schematic
   * - headroom
     - slow_hot_bcs_rc
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -4.2556
     - mV
     - missed on the schematic
   * - headroom
     - fast_cold_wcs
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -112.42
     - mV
     - missed on the schematic
   * - headroom
     - slow_hot_high
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -85.163
     - mV
     - missed on the schematic
   * - headroom
     - slow_cold_high
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -45.022
     - mV
     - missed on the schematic
   * - headroom
     - fast_hot_high
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -76.308
     - mV
     - missed on the schematic
   * - headroom
     - fast_cold_low
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -39.496
     - mV
     - missed on the schematic
   * - pattern
     - slow_cold_bcs
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 103.32
     - mV
     - not set here (typical only)
   * - pattern
     - slow_cold_bcs
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 103.32
     - mV
     - met on the schematic
   * - pattern
     - slow_cold_bcs
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.32845
     - mV
     - met on the schematic
   * - pattern
     - slow_cold_bcs
     - average power from vdd and iref over the pattern
     - at most 24
     - 17
     - mW
     - not set here (typical only)
   * - pattern
     - slow_cold_bcs
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 3.8085
     - %
     - missed on the schematic
   * - pattern
     - slow_hot_bcs
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 62.853
     - mV
     - not set here (typical only)
   * - pattern
     - slow_hot_bcs
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 62.853
     - mV
     - missed on the schematic
   * - pattern
     - slow_hot_bcs
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.25719
     - mV
     - met on the schematic
   * - pattern
     - slow_hot_bcs
     - average power from vdd and iref over the pattern
     - at most 24
     - 20.968
     - mW
     - not set here (typical only)
   * - pattern
     - slow_hot_bcs
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 2.8289
     - %
     - met on the schematic
   * - pattern
     - slow_hot_bcs_rc
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 57.709
     - mV
     - not set here (typical only)
   * - pattern
     - slow_hot_bcs_rc
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 57.709
     - mV
     - missed on the schematic
   * - pattern
     - slow_hot_bcs_rc
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.25797
     - mV
     - met on the schematic
   * - pattern
     - slow_hot_bcs_rc
     - average power from vdd and iref over the pattern
     - at most 24
     - 20.162
     - mW
     - not set here (typical only)
   * - pattern
     - slow_hot_bcs_rc
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 2.8645
     - %
     - met on the schematic
   * - pattern
     - fast_cold_wcs
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 150.01
     - mV
     - not set here (typical only)
   * - pattern
     - fast_cold_wcs
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 150.01
     - mV
     - met on the schematic
   * - pattern
     - fast_cold_wcs
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.12528
     - mV
     - met on the schematic
   * - pattern
     - fast_cold_wcs
     - average power from vdd and iref over the pattern
     - at most 24
     - 25.526
     - mW
     - not set here (typical only)
   * - pattern
     - fast_cold_wcs
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 2.8944
     - %
     - met on the schematic
   * - pattern
     - slow_hot_high
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 118.1
     - mV
     - not set here (typical only)
   * - pattern
     - slow_hot_high
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 118.1
     - mV
     - met on the schematic
   * - pattern
     - slow_hot_high
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.24812
     - mV
     - met on the schematic
   * - pattern
     - slow_hot_high
     - average power from vdd and iref over the pattern
     - at most 24
     - 26.177
     - mW
     - not set here (typical only)
   * - pattern
     - slow_hot_high
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 1.9529
     - %
     - met on the schematic
   * - pattern
     - slow_cold_high
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 170.46
     - mV
     - not set here (typical only)
   * - pattern
     - slow_cold_high
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 170.46
     - mV
     - met on the schematic
   * - pattern
     - slow_cold_high
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.28512
     - mV
     - met on the schematic
   * - pattern
     - slow_cold_high
     - average power from vdd and iref over the pattern
     - at most 24
     - 22.77
     - mW
     - not set here (typical only)
   * - pattern
     - slow_cold_high
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 1.083
     - %
     - met on the schematic
   * - pattern
     - fast_hot_high
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 159.56
     - mV
     - not set here (typical only)
   * - pattern
     - fast_hot_high
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 159.56
     - mV
     - met on the schematic
   * - pattern
     - fast_hot_high
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.114
     - mV
     - met on the schematic
   * - pattern
     - fast_hot_high
     - average power from vdd and iref over the pattern
     - at most 24
     - 32.31
     - mW
     - not set here (typical only)
   * - pattern
     - fast_hot_high
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 1.7398
     - %
     - met on the schematic
   * - pattern
     - fast_cold_low
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 103.96
     - mV
     - not set here (typical only)
   * - pattern
     - fast_cold_low
     - smallest output times the sent sign over a 16-symbol BPSK pattern, 40 mV peak at the matched input
     - at least 80
     - 103.96
     - mV
     - met on the schematic
   * - pattern
     - fast_cold_low
     - largest differential output just before a window opens, over the same pattern
     - at most 4
     - 0.23378
     - mV
     - met on the schematic
   * - pattern
     - fast_cold_low
     - average power from vdd and iref over the pattern
     - at most 24
     - 19.22
     - mW
     - not set here (typical only)
   * - pattern
     - fast_cold_low
     - spread of the held magnitudes of each sign along the 16-symbol pattern, (max - min) / mean
     - at most 3
     - 3.0949
     - %
     - missed on the schematic

The pattern bench prints the figures below at each crossing (output_min_mv is the
smallest output times the sent sign over the 16 symbols, against 80 mV).

.. list-table::
   :header-rows: 1

   * - Crossing
     - output_min_mv
     - rf_peak_mv
     - template_peak_mv
     - alignment_ps
     - walk_pct
     - sign_asymmetry_pct
     - carry_mv
     - power_mw
   * - slow_cold_bcs
     - 103.324
     - 175.484
     - 312.044
     - 0
     - 3.80853
     - 1.77393
     - 0.328454
     - 16.9997
   * - slow_hot_bcs
     - 62.8533
     - 199.316
     - 251.008
     - 0
     - 2.82887
     - 4.65734
     - 0.257193
     - 20.9675
   * - slow_hot_bcs_rc
     - 57.7092
     - 187.998
     - 251.128
     - 0
     - 2.86455
     - 6.71738
     - 0.25797
     - 20.1619
   * - fast_cold_wcs
     - 150.014
     - 213.585
     - 689.346
     - 0
     - 2.89435
     - 5.42578
     - 0.125282
     - 25.5259
   * - slow_hot_high
     - 118.102
     - 209.726
     - 618.146
     - 8
     - 1.95292
     - 5.07638
     - 0.248121
     - 26.1775
   * - slow_cold_high
     - 170.462
     - 202.011
     - 673.779
     - 0
     - 1.08299
     - -1.30232
     - 0.285122
     - 22.7702
   * - fast_hot_high
     - 159.556
     - 237.121
     - 580.994
     - 0
     - 1.73985
     - 9.19118
     - 0.113999
     - 32.3105
   * - fast_cold_low
     - 103.962
     - 192.634
     - 379.141
     - 0
     - 3.09493
     - 10.3676
     - 0.233776
     - 19.2198

The blocks of each bench are listed below.

* ``frontend``: lna, transformer, splitter
* ``noise``: lna, transformer, splitter
* ``stability``: lna, transformer
* ``template``: template_generator
* ``core``: multiplier, integrator
* ``cmfb``: multiplier, integrator
* ``hold``: multiplier, integrator
* ``headroom``: template_generator, multiplier, integrator
* ``pattern``: the whole receiver
