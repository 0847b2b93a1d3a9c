# helm-pulse UWB receive front end

A coherent impulse-radio UWB receive front end in IHP SG13G2 for a wireless
microcontroller. It amplifies 110 MHz BPSK second-derivative Gaussian pulses from a
50 ohm antenna (about 260 ps wide, 3.1 to 10.6 GHz), multiplies them by an on-chip
template launched from a delayed clock edge, and integrates the product over a 0.4 ns
window. The microcontroller's comparator reads the sign of the held differential
output, at least 80 mV per pulse, and a dump phase clears it before the next symbol.
The input stage is an npn13G2 common-emitter amplifier with an inverting transformer
from collector to base, which sets the wideband input match and the noise match
together. The receiver carries the transformer-feedback receiver of the master's thesis
on an impulse-radio UWB front-end receiver (chapters 3 and 4) to SG13G2 and a
1.08 to 1.32 V supply.

## 1 Block diagram

```
rf_in ──► lna ──► splitter ──► multiplier (RF port) ── x_p, x_n ──► integrator ──► out_p, out_n ──► comparator
          npn13G2 CE with      sg13_lv source-       pseudo-differential RF pair,    x held on its devices,
          collector-to-base    coupled pair,         dummy-steered Gilbert quad      PMOS loads, dump,
          transformer, PTAT    rsil loads                  ▲ (LO port, AC-coupled)   replica CMFB
clk_template ──► template_generator ───────────────────────┘
window ──► multiplier, integrator         dump ──► integrator
iref ──► bias ──► every block (50 uA each; the LNA builds a PTAT current from its share)
```

Each block is a hand-written SPICE subcircuit in `circuits/`, and the top cell
`receiver` only connects them.

| Port | Direction | Function |
|---|---|---|
| rf_in | input | antenna input, 50 ohm, AC-coupled inside the LNA |
| clk_template | input | 110 MHz clock after the alignment delay, rising edge launches the template |
| window | input | integration window, 0.4 ns high, centred on the pulse at the multiplier |
| dump | input | integrator reset, 4 ns high |
| iref | input | 50 uA reference current into the pin |
| out_p, out_n | output | held differential output, out_p above out_n for a positive pulse |
| vdd, vss | supply | 1.08 to 1.32 V |

## 2 Results

Every figure below was made by `.ci/run` on a clean clone of commit 80b06a0 on
2026-12-21. The receiver's rows are judged on the schematics with
estimated wire loads, marked `schematic`. The multiplier and integrator are drawn,
and their own rows are judged on the extracted layouts, marked `layout`. The margin
is the distance of the worst figure from the nearest limit, negative where the row is
missed. Rows that are missed stand in `signoff/pending` with their reasons. That run
ended `SIGNOFF PASS` for the multiplier and the integrator and `SIGNOFF FAIL` for the
receiver, on the row alignment_skew alone, which had been met before and was then
added to the pending list with its figure; the later commits change only the pending
list and the documents. The tables are written by
`python3 tools/results_table.py CONFIG build/signoff/NAME` from the run's
`spec/values.csv`. Mismatch rows give the least and greatest of 20 samples, or the
3-sigma range about the mean.

The locked rows of the specification are listed below.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | Margin | Netlist |
|---|---|---|---:|---:|---:|---:|---:|---|
| s11 | <= -8 | dB | -9.29 | -9.97 | -9.22 | -9.07 | 1.07 | schematic |
| s11_stretch | <= -10 | dB | -9.29 | -9.97 | -9.22 | -9.07 | -0.93 | schematic |
| gain | >= 10 | dB | 15.3 | 12.4 | 14.6 | 15.5 | 2.4 | schematic |
| noise_figure | <= 6 | dB | 3.8 | 5.04 | 3.51 | 2.88 | 0.96 | schematic |
| noise_figure_average | <= 4.5 | dB | 3.41 |  |  |  | 1.09 | schematic |
| lna_stability | >= 1 |  | 1.16 | 1.07 | 1.2 | 1.17 | 0.0741 | schematic |
| function_typical | >= 80 | mV | 124 |  |  |  | 44.4 | schematic |
| integrated_output | >= 80 | mV | 124 | 94.2 | 108 | 161 | 14.2 | schematic |
| carry | <= 4 | mV | 6.71e-08 | 8.04e-06 | 9.42e-06 | 1.78e-09 | 4 | schematic |
| offset | >= -0.5 and <= 0.5 (3sigma) |  | -0.0863 to 0.0836 | -0.11 to 0.0899 | -0.135 to 0.118 | -0.0727 to 0.0807 | 0.365 | schematic |
| power | <= 24 | mW | 23.1 |  |  |  | 0.879 | schematic |
| cmfb_phase_margin | >= 45 | deg | 57.8 | 58.6 | 62.1 | 57 | 12 | schematic |
| startup | <= 1000 | ns | 77.8 | 77.8 | 151 | 59.6 | 849 | schematic |
| model_agreement | >= -10 and <= 10 | % |  |  |  |  |  | none |

The rows below are the project's own, one for each bound that a design review put on a
block.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | Margin | Netlist |
|---|---|---|---:|---:|---:|---:|---:|---|
| quad_mismatch | <= 1.5 (sigma) | % | 1.15 |  | 1.43 |  | 0.0659 | schematic |
| load_mismatch | <= 0.5 (sigma) | % | 0.232 |  | 0.232 |  | 0.268 | schematic |
| headroom | >= 50 | mV | -52.5 | -39.8 | -90.8 | -31.3 | -141 | schematic |
| template_peak | >= 300 | mV | 563 | 389 | 485 | 631 | 89 | schematic |
| template_common_mode | <= 20 | mV | 18.6 | 15.8 | 15 | 47.1 | -27.1 | schematic |
| held_charge | >= -5 and <= 5 | % | -6.89 |  | -7.72 | -5.07 | -2.72 | schematic |
| x_capacitance | <= 350 | fF | 333 | 341 | 343 | 327 | 6.52 | schematic |
| window_drift | >= -15 and <= 15 | mV | 62 | -61.6 | -58.6 | 219 | -204 | schematic |
| quad_hold | <= 1 | % | 0.477 | 0.443 | 0.0142 | 0.224 | 0.523 | schematic |
| vcm_phase_margin | >= 45 | deg | 91 | 92.7 | 90.7 | 89.8 | 44.8 | schematic |
| pattern_walk | <= 3 | % | 0.746 | 1.77 | 9.16 | 0.352 | -6.16 | schematic |
| startup_symbol | >= -2 and <= 2 | % | -0.388 | 1.52 | 1.55 | 0.12 | 0.446 | schematic |
| offset_nominal | >= 80 | mV | 90.2 to 148 | 50.4 to 107 | 48.8 to 129 | 124 to 196 | -31.2 | schematic |
| alignment_skew | <= 5 | ps | 8.16 | 4.36 | 5.14 | 4.76 | -3.16 | schematic |
| template_peak_mismatch | >= 300 | mV |  | 303 to 451 |  |  | 3.03 | schematic |
| template_lead_spread | <= 3 (sigma) | ps |  | 4.25 |  |  | -1.25 | schematic |
| template_trail_spread | <= 3 (sigma) | ps |  | 5.56 |  |  | -2.56 | schematic |
| template_width_spread | <= 3 (sigma) | ps |  | 7.02 |  |  | -4.02 | schematic |

The drawn cells are judged in configurations of kind analog, each with one row on a
short bench of its own, on the extracted layout.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | Margin | Netlist |
|---|---|---|---:|---:|---:|---:|---:|---|
| conversion_gain | >= 1.3 | mS | 1.82 | 1.43 | 2.36 | 2.33 | 0.13 | layout |
| held_output | >= 120 | mV | 158 | 134 | 147 | 166 | 13.8 | layout |

The layouts of the multiplier and integrator are shown below. They are drawn by
`layout/multiplier.py` and `layout/integrator.py` from the kit's PCells (`make layout`),
and the pictures come from `make pictures`.

![multiplier layout](doc/multiplier.png)

![integrator layout](doc/integrator.png)

## 3 Use

The project needs ngspice 45, KLayout with IHP's PCells, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf and pytest, and `signoff`, the
sign-off command that judges every row of the specification, DRC, LVS and extraction.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, and `SIGNOFF FAIL` means
that something else failed.

The main commands are listed below.

```
make pattern     # the 16-symbol pattern bench at typical, printing each symbol's output
make layout      # the drawn cells into build/gds/, and their LVS netlists into build/lvs/
make pex         # their extraction, each device's fingers merged, into build/pex/
make crossings   # the block benches at the corner crossings, into doc/crossings.rst
make test        # the unit tests, then signoff run on every configuration in signoff/
```

`make bench BENCH=noise CORNER=slow_hot` runs any other bench at one corner.
`.ci/run` installs what the tests use and runs `make test`. The drawn cells are compared
with their schematics less the estimated wire capacitors (`Cw...`), which stand in for
the wiring that the layout draws. The receiver simulates the multiplier and integrator
from `build/pex/`, Magic's extraction with each device's fingers written back as one
instance and the kit's per-finger fringe capacitance kept as fixed capacitors
(`tools/pex.py`), which simulates as Magic's own netlist within 0.1 % and five times
faster. The block configurations judge Magic's own netlist.

## 4 Benches

Every bench is a plain ngspice deck in `benches/`, or a Python script there that runs
several ngspice decks and makes a decision (the alignment search, the supply ramp). The
measurement code is the package `uwbmeas`, tested under `tests/`.

The benches, what they run and the figures they print are listed below.

| Bench | Analysis | Figures |
|---|---|---|
| frontend | .sp and .ac of transformer, lna and splitter loaded by the multiplier | s11_max_db, gain_min_db over 3.1 to 10.6 GHz |
| noise | .noise to the multiplier RF port, F referred to a 290 K source | nf_max_db, nf_average_db, each device's share at 3.1, 6.85 and 10.6 GHz |
| stability | two-port .sp of the lna with its transformer, 0.1 to 30 GHz | mu_min |
| pattern | whole receiver: probe symbol, five-point alignment, 16-symbol BPSK pattern | output_min_mv, carry_mv, power_mw, walk_pct, sign_asymmetry_pct, quad_even_share_pct, each symbol's output, each core bias's spread |
| offset | whole receiver, per mismatch sample: probe, one positive and one negative symbol, one without signal, one positive | offset_ratio, nominal_mv, read at the comparator strobe |
| cmfb | loop gains of the CMFB replica loop and of the vcm buffer | phase_margin_deg, vcm_phase_margin_deg |
| startup | 1 us supply ramp with iref following and the clocks running, then one received symbol | settle_ns, symbol_error_pct against the same symbol from the operating point |
| mismatch | DC mismatch of one quad pair and of the loads | quad_mismatch_pct, load_mismatch_pct |
| hold | multiplier in hold with x at its lowest level | quad_hold_pct |
| headroom | multiplier and integrator driven by the template generator | VDS minus VDSAT of every stacked device at idle and at the template peak |
| core | known differential charge into the quad | held_error_pct, cx_ff, drift_mv, carry_mv |
| template | template generator loaded by the multiplier and integrator | peak_diff_mv, cm_excursion_mv, lobe_width_ps, lobe_start_ps, lobe_end_ps, latency_ps, supply_ua |
| polarity | probe with a negative symbol and with the splitter outputs swapped | delay_skew_ps |
| conversion | drawn multiplier alone, sine RF and template at 6.25 GHz | gain_ms |
| held | drawn integrator with the multiplier's schematic, one correlated pulse | held_60fc_mv |

The CPU time of each bench in seconds, summed over its ngspice runs from the
`Total analysis time` line of each log (`python3 tools/cpu_time.py` after a run), is
given below for the same run. The offset bench's figure covers all 20 samples, the
template bench's figure at slow_hot covers its 20 mismatch samples, and the mismatch
bench runs only at the two corners of its rows. The whole CI run took 48 minutes of wall
time on 8 cores, with four other simulations sharing the machine for its first twelve
minutes. That is above the 30 minutes aimed at; the offset, startup and template samples
take most of it.

| bench | typical | slow_hot | slow_cold | fast_cold |
|---|---:|---:|---:|---:|
| cmfb | 1 | 1 | 1 | 1 |
| core | 14 | 16 | 18 | 16 |
| frontend | 1 | 2 | 2 | 2 |
| headroom | 43 | 41 | 42 | 43 |
| hold | 0 | 0 | 0 | 0 |
| mismatch | 5 | not run | 6 | not run |
| noise | 2 | 1 | 1 | 2 |
| offset | 2596 | 1951 | 1900 | 1666 |
| pattern | 665 | 653 | 799 | 654 |
| polarity | 48 | 50 | 45 | 50 |
| stability | 0 | 0 | 0 | 0 |
| startup | 1128 | 1028 | 1028 | 1279 |
| template | 93 | 2361 | 102 | 106 |

## 5 Open items

`signoff/pending` lists every row not met, with its figure and reason, and every part
not built yet: the receiver's rows on the extracted core, the behavioural model, the
datasheet and the model's circuit fault. The design failures met so far, with their
causes and fixes, are in `doc/design_notes.rst`, the design reviews' findings with the
bench that covers each are in `doc/design_review.rst`, and the crossings of the corners
are recorded in `doc/crossings.rst`.
