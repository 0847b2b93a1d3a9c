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
| clk_template | input | 110 MHz clock after the alignment delay, rising edge launches the template; driven through 100 ohm with 50 ps edges in every bench |
| window | input | integration window, 0.4 ns high, centred on the pulse at the multiplier; 328 um of gate at 0.13 um, driven through 100 ohm with 50 ps edges in every bench; a weaker drive misses the output row |
| dump | input | integrator reset, 4 ns high; driven through 100 ohm with 100 ps edges in every bench |
| iref | input | 50 uA reference current into the pin |
| out_p, out_n | output | held differential output, out_p above out_n for a positive pulse; every figure is for a comparator input of a 4 um by 0.25 um sg13_lv NMOS pair (20 uA tail, 10 kohm loads) and 20 fF of wiring on each output |
| vdd, vss | supply | 1.08 to 1.32 V |

The window pin's gate is that of the window inverters and switches of the multiplier and
integrator. With the window and dump driven through 200 ohm instead of 100 ohm, the
pattern bench holds 60.4 mV at slow_hot, under the 80 mV row (commit 8140a8d, with the
resistance that `_logic` in `uwbmeas/bench.py` gives those two pins set to 200 ohm; the
alignment is searched again).

## 2 Results

Every figure below was made by `.ci/run` on a clean clone of commit 74ee34a on
2026-12-22, with an empty HOME, at the five corners of the lock. In every bench of the
receiver the multiplier and integrator are simulated from their extracted layouts
(`make pex`) and the other blocks from their schematics. signoff marks a row `schematic`
where any block of its bench comes from a schematic, and `configured` where every block
comes from the extraction. The drawn cells' own rows are judged on Magic's extraction of
each cell, marked `layout`. The row model_agreement compares the behavioural model with
the transistors at each corner. The margin is the distance of the worst figure from the
nearest limit, negative where the row is missed. Rows that are missed stand in
`signoff/pending` with their reasons. That run exited 0: 97 tests, the model's
testbench and its harness passed, the multiplier and the integrator ended
`SIGNOFF PASS`, and the receiver `SIGNOFF OPEN`, with every failure on the pending list
and both of its planted faults caught. The later commits change only the documents.
The tables are written by
`python3 tools/results_table.py CONFIG build/signoff/NAME` from the run's
`spec/values.csv`. Mismatch rows give the least and greatest of 20 samples, or the
3-sigma range about the mean.

The locked rows of the specification are listed below.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Margin | Netlist |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| s11 | <= -8 | dB | -9.29 | -9.97 | -9.22 | -9.09 | -9.21 | 1.09 | schematic |
| s11_stretch | <= -10 | dB | -9.29 | -9.97 | -9.22 | -9.09 | -9.21 | -0.905 | schematic |
| gain | >= 10 | dB | 14.8 | 11.8 | 14.2 | 15.2 | 14.9 | 1.82 | schematic |
| noise_figure | <= 6 | dB | 3.8 | 5.04 | 3.51 | 2.88 | 4.06 | 0.96 | schematic |
| noise_figure_average | <= 4.5 | dB | 3.41 |  |  |  |  | 1.09 | schematic |
| lna_stability | >= 1 |  | 1.16 | 1.07 | 1.2 | 1.17 | 1.13 | 0.0741 | schematic |
| function_typical | >= 80 | mV | 115 |  |  |  |  | 35 | schematic |
| integrated_output | >= 80 | mV | 115 | 89.7 | 131 | 140 | 93.9 | 9.66 | schematic |
| carry | <= 4 | mV | 0.241 | 0.252 | 0.268 | 0.217 | 0.177 | 3.73 | schematic |
| offset | >= -0.5 and <= 0.5 (3sigma) |  | -0.1 to 0.112 | -0.157 to 0.143 | -0.12 to 0.105 | -0.0702 to 0.0956 | -0.125 to 0.129 | 0.343 | schematic |
| power | <= 24 | mW | 23.1 |  |  |  |  | 0.877 | schematic |
| cmfb_phase_margin | >= 45 | deg | 56.4 | 59.1 | 60.6 | 56.3 | 51.4 | 6.39 | configured |
| startup | <= 1000 | ns | 68.7 | 77.8 | 151 | 59.6 | 50.5 | 849 | schematic |
| model_agreement | >= -10 and <= 10 | % | 10.2 | -0.421 | 1.17 | -1.51 | 6.98 | -0.245 | schematic |

The rows below are the project's own, one for each bound that a design review put on a
block.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Margin | Netlist |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| quad_mismatch | <= 1.5 (sigma) | % | 1.07 | 0.931 | 1.32 | 1.28 | 0.941 | 0.179 | configured |
| load_mismatch | <= 0.5 (sigma) | % | 0.215 | 0.203 | 0.218 | 0.221 | 0.208 | 0.279 | configured |
| headroom | >= 50 | mV | -64.7 | -27.1 | -6.17 | -49.8 | -83.3 | -133 | schematic |
| template_peak | >= 300 | mV | 535 | 370 | 458 | 596 | 451 | 70.1 | schematic |
| template_common_mode | <= 20 | mV | 15.4 | 6.81 | 17.6 | 36.5 | 28.3 | -16.5 | schematic |
| held_charge | >= -5 and <= 5 | % | -17.2 | -14.7 | -8.56 | -16.5 | -22.6 | -17.6 | configured |
| x_capacitance | <= 350 | fF | 289 | 293 | 295 | 287 | 288 | 55.2 | configured |
| window_drift | >= -15 and <= 15 | mV | 174 | -2.79 | -1.43 | 389 | 146 | -374 | configured |
| quad_hold | <= 1 | % | 0.477 | 0.443 | 0.0142 | 0.224 | 0.609 | 0.391 | configured |
| vcm_phase_margin | >= 45 | deg | 91.4 | 94.1 | 91.2 | 90.1 | 92.3 | 45.1 | configured |
| pattern_walk | <= 3 | % | 2.93 | 0.997 | 1.05 | 3.2 | 2.8 | -0.205 | schematic |
| startup_symbol | >= -2 and <= 2 | % | 2.87 | 2.58 | 0.769 | 3.11 | 2.81 | -1.11 | schematic |
| offset_nominal | >= 80 | mV | 105 to 135 | 80.4 to 99 | 104 to 146 | 123 to 172 | 90 to 113 | 0.373 | schematic |
| alignment_skew | <= 5 | ps | 1.6 | 1.29 | 0.954 | 1.37 | 1.25 | 3.4 | schematic |
| template_peak_mismatch | >= 300 | mV | 497 to 548 | 301 to 418 | 376 to 492 | 582 to 606 | 421 to 465 | 0.637 | schematic |
| template_lead_spread | <= 3 (sigma) | ps | 2.39 | 4.16 | 3.35 | 1.53 | 2.8 | -1.16 | schematic |
| template_trail_spread | <= 3 (sigma) | ps | 2.87 | 5.69 | 4.28 | 1.81 | 4.19 | -2.69 | schematic |
| template_width_spread | <= 3 (sigma) | ps | 2.78 | 5.4 | 4.28 | 1.91 | 3.59 | -2.4 | schematic |

The drawn cells are judged in configurations of kind analog, each with one row on a
short bench of its own, on the extracted layout.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | fast_hot | Margin | Netlist |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| conversion_gain | >= 1.3 | mS | 1.82 | 1.43 | 2.36 | 2.33 | 1.33 | 0.0276 | layout |
| held_output | >= 120 | mV | 200 | 190 | 207 | 202 | 188 | 68.4 | layout |

The layouts of the multiplier and integrator are shown below. They are drawn by
`layout/multiplier.py` and `layout/integrator.py` from the kit's PCells (`make layout`),
and the pictures come from `make pictures`.

![multiplier layout](doc/multiplier.png)

![integrator layout](doc/integrator.png)

## 3 Use

The project needs ngspice 45, Icarus Verilog 12 or 13, KLayout with IHP's PCells, the IHP SG13G2 kit under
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
make crossings   # block benches and the whole-receiver pattern at the crossings, into doc/crossings.rst
make model-test  # the behavioural model's testbench and its harness checks in Icarus
make linearity   # 1 dB compression of the transistors, into doc/linearity.csv and doc/compression.csv
make ber         # the model's bit error rate against input Eb/N0, into doc/ber.csv and doc/ber.png
make test        # the unit tests, the model's tests, then signoff run on every configuration
```

`make bench BENCH=noise CORNER=slow_hot` runs any other bench at one corner. Every
target that simulates draws and extracts the multiplier and integrator first, so each
command above works on a fresh clone. `.ci/run` installs what the tests use, runs
`make bench BENCH=hold` from a cleaned tree to catch a target that misses what it needs,
and then runs `make test`. The drawn cells are compared
with their schematics less the estimated wire capacitors (`Cw...`), which stand in for
the wiring that the layout draws. The receiver simulates the multiplier and integrator
from `build/pex/`, Magic's extraction with each device's fingers written back as one
instance and the kit's per-finger fringe capacitance kept as fixed capacitors
(`tools/pex.py`), which simulates as Magic's own netlist within 0.1 % and four times
faster. The block configurations judge Magic's own netlist.

## 4 Benches

Every bench is a plain ngspice deck in `benches/`, or a Python script there that runs
several ngspice decks and makes a decision (the alignment search, the supply ramp). The
measurement code is the package `uwbmeas`, tested under `tests/`. The whole-receiver
benches leave the time step to ngspice's truncation error under a 100 ps ceiling, with
breakpoints every 10 ps from each clock edge to the window's close and over each dump
fall. doc/step_control.rst gives every figure at typical before and after that change,
each within its numerical noise.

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
| model | front-end ac and .noise, template, core calibration, then three aligned symbols on the transistors and on the model | amplitude_error_pct, both amplitudes and every model parameter |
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
given below for the same run. The offset, template and mismatch benches' figures cover
their 20 samples at every corner. The whole CI run took 11.2 minutes of wall time on
8 cores (673 s), with nothing else running. The design review's clean-clone run had
taken 33 minutes at four corners before the step control of doc/step_control.rst.

| bench | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---:|---:|---:|---:|---:|
| cmfb | 0 | 0 | 0 | 0 | 0 |
| core | 4 | 4 | 5 | 5 | 5 |
| frontend | 0 | 1 | 0 | 0 | 0 |
| headroom | 11 | 11 | 12 | 12 | 11 |
| hold | 0 | 0 | 0 | 0 | 0 |
| mismatch | 2 | 2 | 2 | 2 | 1 |
| model | 43 | 46 | 47 | 46 | 44 |
| noise | 0 | 0 | 0 | 0 | 0 |
| offset | 273 | 291 | 292 | 270 | 269 |
| pattern | 66 | 73 | 73 | 68 | 66 |
| polarity | 7 | 8 | 7 | 8 | 7 |
| stability | 0 | 0 | 0 | 0 | 0 |
| startup | 189 | 172 | 168 | 214 | 178 |
| template | 288 | 299 | 291 | 291 | 292 |

## 5 Behavioural model

The real-number SystemVerilog model in `model/` follows the top cell block by block
and runs in Icarus Verilog (`iverilog -g2012`) on a fixed step of 1 ps. The frontend
applies the gain G, a first-order high-pass, a first-order low-pass, a second-order
low-pass section and the delay to the source EMF plus white noise, each section a
bilinear transform prewarped to the band centre. From the EMF to the RF port the
circuit falls by about 5 dB an octave across the band and faster above 12 GHz. The
pole, at 0.9 to 1.6 GHz, holds the slope and the section, at 12 to 21 GHz with a Q of
0.5 to 1.5, the fall, and together they follow the circuit's pulse within 2.4 to 4.7 %
rms. The template is
A_t (1 - x^2) exp(-x^2/2) with x = (t - t_c - tau_t) / sigma_t after each rising clock
edge at t_c. The multiplier gives i = g_c v_rf tanh(v_lo / V_st). The integrator adds
i dt to the charge q while the window is high, clears it while dump is high and holds
(1 + e_h) q / C_x. The output stage adds V_os and, when V_c is above zero, compresses
to V_c tanh((v + V_os) / V_c).

The parameters are read at run time from a text file, one `name value` pair a line in
SI units, with `#` starting a comment. Every name below must be given once, and an
unknown, missing, repeated or unreadable entry stops the run with an error.
`tests/cases/model_typical.par` holds plausible typical values.

| Name | Symbol | Block |
|---|---|---|
| frontend_gain | G | frontend, EMF to the differential RF port |
| frontend_low_hz, frontend_high_hz | f_low, f_high | frontend band edges |
| frontend_section_hz, frontend_q | f_n, Q | frontend second-order section |
| frontend_delay_s | tau_fe | frontend delay |
| noise_density_v2hz, noise_seed | S_n | one-sided noise density at the EMF, 0 for none, and its seed |
| template_peak_v, template_sigma_s, template_latency_s | A_t, sigma_t, tau_t | template |
| multiplier_gm_s, multiplier_steer_v | g_c, V_st | multiplier |
| integrator_c_f, integrator_held_error | C_x, e_h | integrator |
| output_offset_v, output_compression_v | V_os, V_c | output stage, V_c = 0 leaves it linear |

The harness `model/run_model.sv` plays a stimulus file of one symbol a line
(`source_time_s sign window_centre_s clock_edge_s`, sign 1, -1 or 0) with the
transistor benches' pulse (80 mV EMF peak, sigma 33 ps) and timing, and writes
`symbol sign held_v` a line, the held output at 1 ns after each window centre.

```
make build/model/run_model
vvp -n build/model/run_model +params=tests/cases/model_typical.par \
    +stimulus=tests/cases/model_pattern.stim +out=build/model/pattern.txt +align
```

With `+align` the harness first tries every clock shift from -60 to +60 ps in 1 ps
steps on the first symbol that carries a pulse, with noise off, and prints the shift of
the largest output of that symbol's sign (`align_shift_s`). That run takes about 20 s.
The bench `model` of `signoff/receiver.toml` takes the parameters from block runs at
each corner, through the same netlists as every other bench: an ac sweep, `.noise` and
a transient of the front end loaded by the core in hold (the lower band edge, the input
noise density averaged over the band, and a least-squares fit of the gain, pole,
section and delay to the odd part of its response to one source pulse of each sign,
within 0.3 ns of the peak), the template generator
loaded by the quad (peak, sigma from the main lobe's zero crossings, latency from the
clock edge), and the drawn multiplier and integrator between stand-ins that carry the
model's own RF pulse and template at three delays and two template scales (g_c and V_st
from the largest charge at each scale, C_x in hold, e_h and the no-signal offset). It
then runs the transistor receiver on three aligned symbols and the model on the same
symbols, and prints both integrated amplitudes, `amplitude_error_pct` and every
parameter. The noise density is an estimate from `.noise`, and the model runs noise-free
for the comparison. `make linearity` finds the source amplitude of 1 dB compression of
the transistors' integrated output at typical and slow_hot (bench `linearity` of
`records/receiver.toml`), from which the model's V_c follows, and `make ber` runs the
model at those corners over six input Eb/N0 values with that V_c.

The records of `make linearity` and `make ber` are committed with their generators.
The integrated output is 1 dB compressed at 130 mV of source EMF peak at typical and
111 mV at slow_hot (doc/linearity.csv, doc/compression.csv). The bit error rate of the
model, an estimate from `.noise`, is shown below (doc/ber.csv). It is 3.5e-3 at
typical and 5.5e-3 at slow_hot for an input Eb/N0 of 9 dB. A triangle marks a point
with no error in 2000 symbols, drawn at 1/2000.

![Bit error rate of the model against input Eb/N0](doc/ber.png)

`make model-test` runs the testbench `model/receiver_model_tb.sv`, which checks the
zero-input offset, sign, dump, window, scaling, offset and compression, the amplitude
against the overlap integral and the noise against its density, and then
`tests/model_harness.sh`, which checks the harness's output, alignment and errors.

## 6 Open items

`signoff/pending` lists every row not met, with its figure and reason, and every part
not built yet, which is now the datasheet. The design failures met so far, with their
causes and fixes, are in `doc/design_notes.rst`, the design reviews' findings with the
bench that covers each are in `doc/design_review.rst`, and the crossings of the corners
are recorded in `doc/crossings.rst`.
