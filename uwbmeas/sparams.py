# ==============================================================================
# sparams.py    Two-port S-parameter figures of the front end
# ==============================================================================

import os
from pathlib import Path

import numpy as np

from uwbmeas import raw
from uwbmeas.errors import MeasureError  # noqa: F401


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def read_plot(path):
    """Last plot of an ngspice raw file, with errors turned into MeasureError."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file, the deck did not write it")
    try:
        return raw.read(path)
    except raw.RawFileError as error:
        raise MeasureError(str(error)) from None


def vector(plot, name):
    try:
        return np.asarray(plot.vectors[name])
    except KeyError:
        raise MeasureError(f"vector {name!r} is missing from plot {plot.plotname!r}") from None


def two_port(plot):
    """Frequency axis and S matrices, shape (points, 2, 2), from ngspice's s_i_j vectors."""
    frequency = np.real(vector(plot, "frequency"))
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = vector(plot, f"s_{i + 1}_{j + 1}")
    check_s(frequency, s)
    return frequency, s


def check_s(frequency, s):
    frequency = np.asarray(frequency)
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] != len(frequency) or len(frequency) == 0:
        raise MeasureError(f"S-parameters of shape {s.shape} do not fit {len(frequency)} frequencies")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters hold values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency axis is not increasing")


def swap_ports(s):
    return np.asarray(s)[:, ::-1, ::-1]


def mu(s):
    """Edwards-Sinsky stability factor seen from port 1 at every frequency.

    It is the distance from the centre of the Smith chart to the nearest unstable
    source reflection, so mu > 1 at every frequency means unconditional stability.
    """
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def in_band(frequency, values, start, stop):
    frequency = np.asarray(frequency)
    values = np.asarray(values)
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} Hz")
    return frequency[inside], values[inside]


def largest(frequency, values, start, stop):
    frequency, values = in_band(frequency, values, start, stop)
    index = int(np.argmax(values))
    return values[index], frequency[index]


def smallest(frequency, values, start, stop):
    frequency, values = in_band(frequency, values, start, stop)
    index = int(np.argmin(values))
    return values[index], frequency[index]
