# ==============================================================================
# test_bench.py    Tests of the transient step control and stop times
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from uwbmeas import bench

BENCHES = Path(__file__).resolve().parents[1] / "benches"


# ------------------------------------------------------------------------------
# Whole-receiver runs
# ------------------------------------------------------------------------------

def test_spice_times():
    assert bench.seconds("4p") == pytest.approx(4e-12)
    assert bench.seconds("1.5n") == pytest.approx(1.5e-9)
    assert bench.seconds("100ps") == pytest.approx(1e-10)
    assert bench.seconds("2e-12") == pytest.approx(2e-12)


@pytest.mark.parametrize("garbled", ["", "p", "4x", "4 p s", "fast"])
def test_garbled_time_fails(garbled):
    with pytest.raises(bench.BenchError):
        bench.seconds(garbled)


def test_tran_line_of_two_symbols():
    timing = bench.Timing(signs=(1, -1), clock_shift=[-0.5e-9, -0.5e-9])
    words = bench.tran_line(timing).split()
    assert words[0] == "tran" and words[1] == "1p" and words[3] == "0" and words[4] == "100p"
    last_strobe = bench.FIRST_PULSE + bench.stimulus.SYMBOL_NS * 1e-9 + bench.PROBE_GUESS_RF + bench.STROBE
    assert float(words[2]) == pytest.approx(last_strobe + 0.3e-9, abs=1e-15)


@pytest.mark.parametrize("step, max_step", [("200p", "100p"), ("1p", "20n"), ("0p", "100p")])
def test_step_control_that_cannot_run_fails(step, max_step):
    timing = bench.Timing(signs=(1,), clock_shift=[-0.5e-9])
    with pytest.raises(bench.BenchError):
        bench.tran_line(timing, step, max_step)


def test_fine_spans_run_from_each_clock_edge_to_its_window_close():
    timing = bench.Timing(signs=(1, 0), rf_latency=60e-12, clock_shift=[-0.5e-9, -0.48e-9])
    launches, falls = bench.fine_spans(timing)
    period = bench.stimulus.SYMBOL_NS * 1e-9
    expected = [(3.45e-9, 4e-9 - 165e-12), (4e-9 + 165e-12, 4.31e-9), (3.47e-9 + period, 4.31e-9 + period)]
    assert len(launches) == len(expected)
    for span, known in zip(launches, expected):
        assert span == pytest.approx(known, abs=1e-15)
    assert [start for start, _ in falls] == pytest.approx(
        [4.06e-9 + 6e-9 - period - 50e-12, 4.06e-9 + 6e-9 - 50e-12, 4.06e-9 + 6e-9 + period - 50e-12],
        abs=1e-15)
    assert all(stop - start == pytest.approx(0.4e-9) for start, stop in falls)


# ------------------------------------------------------------------------------
# Fine PWL points
# ------------------------------------------------------------------------------

def test_refined_edge_keeps_its_waveform():
    times, values = bench.stimulus.edges([1e-9], [3e-9], 1.2, 100e-12)
    fine_t, fine_v = bench.refine(times, values, [(0.5e-9, 1.5e-9)], 10e-12)
    probe = np.linspace(0, times[-1], 5001)
    assert np.interp(probe, fine_t, fine_v) == pytest.approx(np.interp(probe, times, values), abs=1e-12)
    inside = fine_t[(fine_t >= 0.5e-9) & (fine_t <= 1.5e-9)]
    assert len(inside) == 101
    assert np.max(np.diff(inside)) <= 10e-12 * (1 + 1e-9)
    assert np.array_equal(fine_t[fine_t > 1.6e-9], times[times > 1.6e-9])


def test_refine_needs_a_spacing_and_an_ordered_span():
    times, values = bench.stimulus.edges([1e-9], [3e-9], 1.2, 100e-12)
    with pytest.raises(ValueError):
        bench.refine(times, values, [(0.5e-9, 1.5e-9)], 0.0)
    with pytest.raises(ValueError):
        bench.refine(times, values, [(1.5e-9, 0.5e-9)], 10e-12)


# ------------------------------------------------------------------------------
# Template deck
# ------------------------------------------------------------------------------

def _spice_value(expression, names):
    python = re.sub(r"(?<![\w.])(\d+(?:\.\d+)?)n\b", r"(\1e-9)", expression)
    return eval(python, {"__builtins__": {}}, names)


def test_template_run_covers_every_measurement():
    text = (BENCHES / "template.sp").read_text()
    names = {name: _spice_value(value, {})
             for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M)}
    stop = re.search(r"^\.tran\s+\S+\s+\{(.+?)\}", text, re.M)
    assert stop, "template.sp has no .tran line with a stop expression"
    stop = _spice_value(stop[1], names)

    times = {}
    for name, expression in re.findall(r"^let\s+(\w+)\s*=\s*(.+)$", text, re.M):
        try:
            times[name] = _spice_value(expression, times)
        except (NameError, SyntaxError, TypeError):
            continue
    assert times["t_fall_end"] < stop <= times["t_fall_end"] + 1e-9
    assert times["t_to"] - times["t_from"] == pytest.approx(names["period"], rel=1e-3)
    assert times["t_to"] < stop
