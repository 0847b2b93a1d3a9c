# ==============================================================================
# stimulus.py    PWL sources for the receiver benches
# ==============================================================================

import numpy as np

SYMBOL_NS = 1e3 / 110.0


def gaussian_second_derivative(t, sigma):
    """Unit-peak pulse, positive main lobe at t = 0 (the received symbol's shape)."""
    x = np.asarray(t, dtype=float) / sigma
    return (1.0 - x * x) * np.exp(-0.5 * x * x)


def pulse_train(centres, signs, amplitude, sigma, step=4e-12, span=5.0):
    """PWL points of BPSK pulses; zero between pulses."""
    times = [0.0]
    values = [0.0]
    reach = int(np.ceil(span * sigma / step))
    offsets = step * np.arange(-reach, reach + 1)
    for centre, sign in zip(centres, signs):
        if sign == 0:
            continue
        for offset in offsets:
            times.append(centre + offset)
            values.append(sign * amplitude * gaussian_second_derivative(offset, sigma))
    return _monotonic(times, values)


def edges(rises, falls, high, edge, start_high=False):
    """PWL points of a logic waveform from its rising and falling 50% times."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = high if start_high else 0.0
    times = [0.0]
    values = [level]
    for t, rising in events:
        target = high if rising else 0.0
        if target == level:
            raise ValueError(f"two edges of the same sense near {t * 1e9:.3f} ns")
        times += [t - edge / 2, t + edge / 2]
        values += [level, target]
        level = target
    return _monotonic(times, values)


def _monotonic(times, values):
    order = np.argsort(times, kind="stable")
    times = np.asarray(times)[order]
    values = np.asarray(values)[order]
    if np.any(np.diff(times) <= 0):
        raise ValueError("PWL times overlap; pulses or edges are too close")
    return times, values


def pwl(times, values):
    """ngspice PWL argument list, one point a line."""
    rows = [f"+ {t:.6e} {v:.6e}" for t, v in zip(times, values)]
    return "PWL(\n" + "\n".join(rows) + "\n+ )"
