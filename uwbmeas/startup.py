# ==============================================================================
# startup.py    Settling time after the supply ramp
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from . import raw
from .pattern import MeasureError

TOLERANCE = 0.02
HOLD = 3               # samples inside the band that show a signal has settled
STROBE_PHASE = 1.55e-9 # sample of each clock period, after the window and before the dump


def settle_time(sample_times, samples, tolerance=TOLERANCE):
    """First sample time after which every signal stays within tolerance of its last sample.

    samples maps a name to its values at sample_times. Returns the time and the name of
    the signal that settled last.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    latest, slowest = sample_times[0], None
    for name, values in samples.items():
        values = np.asarray(values, dtype=float)
        if values.shape != sample_times.shape:
            raise MeasureError(f"{name}: {len(values)} samples for {len(sample_times)} times")
        final = values[-1]
        if final == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name}: no usable final value")
        outside = np.flatnonzero(np.abs(values - final) > tolerance * abs(final))
        settled = sample_times[outside[-1] + 1] if len(outside) else sample_times[0]
        if outside.size and outside[-1] + 1 > len(sample_times) - HOLD:
            raise MeasureError(f"{name} has not settled by the end of the run")
        if slowest is None or settled > latest:
            latest, slowest = settled, name
    return latest, slowest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = raw.read(folder / "startup.raw")
    t = np.real(plot["time"])
    period = 1e-6 / 110.0
    ramp = 1e-6
    first = int(np.ceil(0.5 * ramp / period))
    strobes = np.arange(first, int(t[-1] / period) + 1) * period + STROBE_PHASE
    strobes = strobes[strobes <= t[-1]]
    samples = {}
    for name, vector in plot.vectors.items():
        if name == "time":
            continue
        samples[name] = np.interp(strobes, t, np.real(vector))
    if "v(out_p)" in samples and "v(out_n)" in samples:
        samples["output common mode"] = 0.5 * (samples.pop("v(out_p)") + samples.pop("v(out_n)"))
    settled, slowest = settle_time(strobes, samples)
    print(f"settle_ns = {max(settled - ramp, 0.0) * 1e9:.6g}")
    print(f"# slowest to settle: {slowest}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, raw.RawFileError) as error:
        sys.exit(f"startup: {error}")
