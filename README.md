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

RESULTS_TABLE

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

BENCH_TABLE

## 5 Open items

`signoff/pending` lists every row not met, with its figure and reason, and every part
not built yet: the drawn core, the behavioural model, the datasheet and the faults
still to plant. The design failures met so far, with their causes and fixes, are in
`doc/design_notes.rst`, and the design review's findings with the bench that covers each
are in `doc/design_review.rst`.
