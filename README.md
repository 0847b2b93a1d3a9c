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
          npn13G2 CE with      sg13_lv source-       pseudo-differential RF pair,    cmim on x, cascoded
          collector-to-base    coupled pair,         dummy-steered Gilbert quad      PMOS loads, dump,
          transformer          rppd loads                  ▲ (LO port, AC-coupled)   replica CMFB
clk_template ──► template_generator ───────────────────────┘
window ──► multiplier, integrator         dump ──► integrator
iref ──► bias ──► every block (50 uA each)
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

Every figure below is from the schematic (no block is drawn yet) and was made by
`signoff run signoff/receiver.toml`, run by `.ci/run` on a clean clone of commit
fd67fae on 2026-12-20. The locked rows of the specification come first. The offset row
gives the mean less and plus three sigma of 20 fixed-seed mismatch samples. Rows marked
open stand in `signoff/pending` with their reasons, and that run ended `SIGNOFF OPEN`.
Blank cells are corners that a row does not cover.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | Status | Netlist |
|---|---|---|---:|---:|---:|---:|---|---|
| s11 | <= -8 | dB | -8.71 | -8.28 | -9.31 | -8.32 | met | schematic |
| s11_stretch | <= -10 | dB | -8.71 | -8.28 | -9.31 | -8.32 | stretch | schematic |
| gain | >= 10 | dB | 15.1 | 12.1 | 14.3 | 15.4 | met | schematic |
| noise_figure | <= 6 | dB | 5.51 | 7.7 | 5.25 | 3.6 | open | schematic |
| noise_figure_average | <= 4.5 | dB | 4.39 |  |  |  | stretch | schematic |
| lna_stability | >= 1 |  | 1.13 | 1.24 | 1.14 | 1.04 | met | schematic |
| function_typical | >= 80 | mV | 89.1 |  |  |  | met | schematic |
| integrated_output | >= 80 | mV | 89.1 | 66.4 | 123 | 82.6 | open | schematic |
| carry | <= 4 | mV | 7.51e-05 | 0.000108 | 0.00509 | 6.33e-06 | met | schematic |
| offset | >= -0.5 and <= 0.5 (3sigma) |  | -0.0947 to 0.103 | -0.169 to 0.182 | -0.124 to 0.116 | -0.0864 to 0.095 | met | schematic |
| power | <= 24 | mW | 21.1 |  |  |  | met | schematic |
| cmfb_phase_margin | >= 45 | deg | 57.8 | 58.5 | 62.1 | 57 | met | schematic |
| startup | <= 1000 | ns | 65.2 | 74.3 | 74.3 | 74.3 | met | schematic |
| model_agreement | >= -10 and <= 10 | % |  |  |  |  | not built | none |

The rows below are the project's own, one for each bound that the design review
put on a block.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | Status | Netlist |
|---|---|---|---:|---:|---:|---:|---|---|
| quad_mismatch | <= 1.5 (sigma) | % | 1.51 |  | 1.81 |  | open | schematic |
| load_mismatch | <= 0.5 (sigma) | % | 0.281 |  | 0.289 |  | met | schematic |
| headroom | >= 50 | mV | -23.9 | 5.84 | -4.56 | -60.1 | open | schematic |
| template_peak | >= 300 | mV | 548 | 348 | 370 | 684 | met | schematic |
| template_common_mode | <= 20 | mV | 12.5 | 14.2 | 11.6 | 36.1 | open | schematic |
| held_charge | >= -5 and <= 5 | % | -11 |  | -6.19 | -7.65 | open | schematic |
| x_capacitance | <= 350 | fF | 326 | 338 | 340 | 316 | met | schematic |
| window_drift | >= -15 and <= 15 | mV | 91.1 | 21.5 | -0.538 | 179 | open | schematic |
| alignment_skew | <= 5 | ps | 4.11 | 3.54 | 4.97 | 4.32 | met | schematic |

## 3 Use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with
numpy, scipy, scikit-rf and pytest, and `signoff`, the sign-off command that judges every
row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, and `SIGNOFF FAIL` means that something else failed.

Two commands do all the work:

```
make pattern     # the 16-symbol pattern bench at typical, printing each symbol's output
make test        # the unit tests, then signoff run on every configuration in signoff/
```

`make bench BENCH=noise CORNER=slow_hot` runs any other bench at one corner.
`.ci/run` installs what the tests use and runs `make test`.

## 4 Benches

Every bench is a plain ngspice deck in `benches/`, or a Python script there that runs
several ngspice decks and makes a decision (the alignment search). The measurement code
is the package `uwbmeas`, tested under `tests/`.

The benches, what they run and the figures they print are listed below.

| Bench | Analysis | Figures |
|---|---|---|
| frontend | .sp and .ac of transformer, lna and splitter loaded by the multiplier | s11_max_db, gain_min_db over 3.1 to 10.6 GHz |
| noise | .noise to the multiplier RF port, F referred to a 290 K source | nf_max_db, nf_average_db, each device's share at 3.1, 6.85 and 10.6 GHz |
| stability | two-port .sp of the lna with its transformer, 0.1 to 30 GHz | mu_min |
| pattern | whole receiver: probe symbol, five-point alignment, 16-symbol BPSK pattern | output_min_mv, carry_mv, power_mw, each symbol's output |
| offset | whole receiver, per mismatch sample: probe, one symbol without signal, one positive | offset_ratio, read at the comparator strobe |
| cmfb | loop gain of the CMFB replica loop | phase_margin_deg |
| startup | 1 us supply ramp with iref following and the clocks running | settle_ns |
| mismatch | DC mismatch of one quad pair and of the loads | quad_mismatch_pct, load_mismatch_pct |
| headroom | multiplier and integrator driven by the template generator | VDS minus VDSAT of every stacked device at idle and at the template peak |
| core | known differential charge into the quad | held_error_pct, cx_ff, drift_mv, carry_mv |
| template | template generator loaded by the multiplier and integrator | peak_diff_mv, cm_excursion_mv, lobe_width_ps, latency_ps, supply_ua |
| polarity | probe with a negative symbol and with the splitter outputs swapped | delay_skew_ps |

The CPU time of each bench in seconds, summed over its ngspice runs from the
`Total analysis time` line of each log (`python3 tools/cpu_time.py` after a run), is
given below for the same run. The offset bench's figure covers all 20 samples, and the
mismatch bench runs only at the two corners of its rows. The whole CI run took 27 minutes
of wall time on 8 cores.

| bench | typical | slow_hot | slow_cold | fast_cold |
|---|---:|---:|---:|---:|
| cmfb | 0 | 0 | 0 | 0 |
| core | 16 | 17 | 19 | 17 |
| frontend | 1 | 1 | 1 | 1 |
| headroom | 52 | 50 | 51 | 51 |
| mismatch | 5 | not run | 5 | not run |
| noise | 0 | 1 | 1 | 1 |
| offset | 913 | 813 | 826 | 992 |
| pattern | 408 | 411 | 420 | 413 |
| polarity | 44 | 46 | 41 | 48 |
| stability | 0 | 0 | 0 | 0 |
| startup | 834 | 746 | 758 | 929 |
| template | 93 | 102 | 99 | 105 |

## 5 Open items

`signoff/pending` lists every row not met, with its figure and reason, and every part
not built yet: the drawn core, the behavioural model, the datasheet and the faults
still to plant. The design failures met so far, with their causes and fixes, are in
`doc/design_notes.rst`, and the design review's findings with the bench that covers each
are in `doc/design_review.rst`.
