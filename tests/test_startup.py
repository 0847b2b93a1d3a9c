# ==============================================================================
# test_startup.py    Tests of the settling measurement
# ==============================================================================

import numpy as np
import pytest

from uwbmeas.pattern import MeasureError
from uwbmeas.startup import settle_time

TIMES = np.arange(10) * 1e-8


def test_slowest_signal_decides_in_either_order():
    fast = [0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]
    slow = [0.0, 0.1, 0.3, 0.6, 0.8, 0.9, 1.0, 1.0, 1.0, 1.0]
    assert settle_time(TIMES, {"a": fast, "b": slow}) == (TIMES[6], "b")
    assert settle_time(TIMES, {"b": slow, "a": fast}) == (TIMES[6], "b")


def test_two_percent_band():
    wave = [0.5, 0.97, 0.985, 1.01, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]
    assert settle_time(TIMES, {"a": wave})[0] == TIMES[2]


def test_unsettled_signal_fails():
    with pytest.raises(MeasureError):
        settle_time(TIMES, {"a": np.linspace(0, 1, 10)})


def test_wrong_length_fails():
    with pytest.raises(MeasureError):
        settle_time(TIMES, {"a": [1.0, 1.0]})
