# ==============================================================================
# startup.py    Settling time after the supply ramp
# ==============================================================================

import numpy as np

from .pattern import MeasureError

TOLERANCE = 0.02
HOLD = 3               # samples inside the band that show a signal has settled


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
