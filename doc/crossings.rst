=====================
Receiver at crossings
=====================

.. This file is written by tools/crossings.py (make crossings); do not edit it.

Each block's shortest benches were run once, without mismatch, at the crossings of
the corners that the specification's ranges allow, with
``signoff sim crossings/receiver.toml BENCH --corner CROSSING --samples 0``. The multiplier and
integrator are simulated from their extraction (``make pex``) and the other blocks
from their schematics. The crossings are listed below.

* ``fast_hot_low``: ff, 1.08 V, 85 C, bcs passives and HBTs
* ``slow_cold_bcs``: ss, 1.08 V, -40 C, bcs passives and HBTs
* ``fast_cold_wcs``: ff, 1.32 V, -40 C, wcs passives and HBTs

Every row that the benches judge is given below, failures too.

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
     - fast_hot_low
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.2059
     - dB
     - met on the schematic
   * - frontend
     - fast_hot_low
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.2059
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - fast_hot_low
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 14.904
     - dB
     - met on the schematic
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
   * - noise
     - fast_hot_low
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 4.0629
     - dB
     - met on the schematic
   * - noise
     - fast_hot_low
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 3.6804
     - dB
     - met on the schematic (stretch)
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
     - met on the schematic (stretch)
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
     - met on the schematic (stretch)
   * - stability
     - fast_hot_low
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.1315
     - 
     - met on the schematic
   * - stability
     - slow_cold_bcs
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.1786
     - 
     - met on the schematic
   * - stability
     - fast_cold_wcs
     - smallest stability factor mu of the input stage from 0.1 to 30 GHz
     - at least 1
     - 1.1907
     - 
     - met on the schematic
   * - template
     - fast_hot_low
     - peak differential template at the quad gates
     - at least 300
     - 296.26
     - mV
     - missed on the schematic
   * - template
     - fast_hot_low
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 39.101
     - mV
     - missed on the schematic
   * - template
     - slow_cold_bcs
     - peak differential template at the quad gates
     - at least 300
     - 309.85
     - mV
     - met on the schematic
   * - template
     - slow_cold_bcs
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 28.217
     - mV
     - missed on the schematic
   * - template
     - fast_cold_wcs
     - peak differential template at the quad gates
     - at least 300
     - 670.3
     - mV
     - met on the schematic
   * - template
     - fast_cold_wcs
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 30.16
     - mV
     - missed on the schematic
   * - core
     - fast_hot_low
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -22.586
     - %
     - missed
   * - core
     - fast_hot_low
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 287.52
     - fF
     - met
   * - core
     - fast_hot_low
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 146.16
     - mV
     - missed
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
   * - cmfb
     - fast_hot_low
     - phase margin of the common-mode feedback loop
     - at least 45
     - 51.386
     - deg
     - met
   * - cmfb
     - fast_hot_low
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 92.287
     - deg
     - met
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
   * - hold
     - fast_hot_low
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.60897
     - %
     - met
   * - hold
     - slow_cold_bcs
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.0017776
     - %
     - met
   * - hold
     - fast_cold_wcs
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 3.091
     - %
     - missed
   * - headroom
     - fast_hot_low
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -83.301
     - mV
     - missed on the schematic
   * - headroom
     - slow_cold_bcs
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - 35.078
     - mV
     - missed on the schematic
   * - headroom
     - fast_cold_wcs
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -112.42
     - mV
     - missed on the schematic

The blocks of each bench are listed below.

* ``frontend``: lna, transformer, splitter
* ``noise``: lna, transformer, splitter
* ``stability``: lna, transformer
* ``template``: template_generator
* ``core``: multiplier, integrator
* ``cmfb``: multiplier, integrator
* ``hold``: multiplier, integrator
* ``headroom``: template_generator, multiplier, integrator
