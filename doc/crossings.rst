=====================
Receiver at crossings
=====================

.. This file is written by tools/crossings.py (make crossings); do not edit it.

Each block's shortest benches were run once on the schematic, without mismatch, at
the crossings of the corners that the specification's ranges allow, with
``signoff sim crossings/receiver.toml BENCH --corner CROSSING --samples 0``. The crossings are listed below.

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
     - -9.2053
     - dB
     - met on the schematic
   * - frontend
     - fast_hot_low
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.2053
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - fast_hot_low
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 15.381
     - dB
     - met on the schematic
   * - frontend
     - slow_cold_bcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.0868
     - dB
     - met on the schematic
   * - frontend
     - slow_cold_bcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.0868
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - slow_cold_bcs
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 14.688
     - dB
     - met on the schematic
   * - frontend
     - fast_cold_wcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -8
     - -9.2834
     - dB
     - met on the schematic
   * - frontend
     - fast_cold_wcs
     - largest S11 from 3.1 to 10.6 GHz
     - at most -10
     - -9.2834
     - dB
     - missed on the schematic (stretch)
   * - frontend
     - fast_cold_wcs
     - smallest voltage gain from the matched input to the differential multiplier input, 3.1 to 10.6 GHz
     - at least 10
     - 15.736
     - dB
     - met on the schematic
   * - noise
     - fast_hot_low
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 4.0621
     - dB
     - met on the schematic
   * - noise
     - fast_hot_low
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 3.6793
     - dB
     - met on the schematic (stretch)
   * - noise
     - slow_cold_bcs
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 3.0653
     - dB
     - met on the schematic
   * - noise
     - slow_cold_bcs
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 2.9911
     - dB
     - met on the schematic (stretch)
   * - noise
     - fast_cold_wcs
     - largest noise figure from 3.1 to 10.6 GHz, from .noise
     - at most 6
     - 3.2571
     - dB
     - met on the schematic
   * - noise
     - fast_cold_wcs
     - noise figure averaged over 3.1 to 10.6 GHz, from .noise
     - at most 4.5
     - 2.9441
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
     - 309.7
     - mV
     - met on the schematic
   * - template
     - fast_hot_low
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 47.28
     - mV
     - missed on the schematic
   * - template
     - slow_cold_bcs
     - peak differential template at the quad gates
     - at least 300
     - 328.4
     - mV
     - met on the schematic
   * - template
     - slow_cold_bcs
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 34.777
     - mV
     - missed on the schematic
   * - template
     - fast_cold_wcs
     - peak differential template at the quad gates
     - at least 300
     - 697.96
     - mV
     - met on the schematic
   * - template
     - fast_cold_wcs
     - largest common-mode excursion of the template during the pulse
     - at most 20
     - 37.109
     - mV
     - missed on the schematic
   * - core
     - fast_hot_low
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -10.14
     - %
     - missed on the schematic
   * - core
     - fast_hot_low
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 328.45
     - fF
     - met on the schematic
   * - core
     - fast_hot_low
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 54.274
     - mV
     - missed on the schematic
   * - core
     - slow_cold_bcs
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -5.242
     - %
     - missed on the schematic
   * - core
     - slow_cold_bcs
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 332.78
     - fF
     - met on the schematic
   * - core
     - slow_cold_bcs
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 35.764
     - mV
     - missed on the schematic
   * - core
     - fast_cold_wcs
     - held output against Q/C for a known differential charge into the quad
     - at least -5, at most 5
     - -7.8326
     - %
     - missed on the schematic
   * - core
     - fast_cold_wcs
     - capacitance on each x node in hold, every parasitic included
     - at most 350
     - 338.39
     - fF
     - met on the schematic
   * - core
     - fast_cold_wcs
     - common-mode move of x across the window with no signal
     - at least -15, at most 15
     - 93.122
     - mV
     - missed on the schematic
   * - cmfb
     - fast_hot_low
     - phase margin of the common-mode feedback loop
     - at least 45
     - 51.643
     - deg
     - met on the schematic
   * - cmfb
     - fast_hot_low
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 91.728
     - deg
     - met on the schematic
   * - cmfb
     - slow_cold_bcs
     - phase margin of the common-mode feedback loop
     - at least 45
     - 55.037
     - deg
     - met on the schematic
   * - cmfb
     - slow_cold_bcs
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 90.239
     - deg
     - met on the schematic
   * - cmfb
     - fast_cold_wcs
     - phase margin of the common-mode feedback loop
     - at least 45
     - 63.041
     - deg
     - met on the schematic
   * - cmfb
     - fast_cold_wcs
     - phase margin of the vcm buffer, loop broken at its output, dump switches open and closed
     - at least 45
     - 90.565
     - deg
     - met on the schematic
   * - hold
     - fast_hot_low
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.60896
     - %
     - met on the schematic
   * - hold
     - slow_cold_bcs
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 0.0017776
     - %
     - met on the schematic
   * - hold
     - fast_cold_wcs
     - quad current in hold, dummy gates at vdd, as a share of the RF current
     - at most 1
     - 3.0909
     - %
     - missed on the schematic
   * - headroom
     - fast_hot_low
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -7.6144
     - mV
     - missed on the schematic
   * - headroom
     - slow_cold_bcs
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -10.134
     - mV
     - missed on the schematic
   * - headroom
     - fast_cold_wcs
     - smallest VDS minus VDSAT of any stacked device, at idle and at the template peak
     - at least 50
     - -80.525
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
