# ==============================================================================
# pattern.py    Alignment, decoding and power of the pattern bench
# ==============================================================================

import numpy as np

from . import stimulus
from .errors import MeasureError


def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 3:
        raise MeasureError("waveform and time axis differ in shape or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time axis is not monotonic")
    return t, y


def main_lobe(t, y, start=None, stop=None, sign=None):
    """Time and signed value of the largest excursion, interpolated over three samples.

    Without a sign the largest magnitude is taken, so that a negative symbol finds the
    same lobe as a positive one. With a sign, only excursions of that sign count.
    """
    t, y = _check(t, y)
    inside = np.ones(len(t), bool)
    if start is not None:
        inside &= t >= start
    if stop is not None:
        inside &= t <= stop
    index = np.flatnonzero(inside)
    if len(index) < 3:
        raise MeasureError("search span holds fewer than three samples")
    peak = index[np.argmax(np.abs(y[index]) if sign is None else sign * y[index])]
    if peak in (0, len(t) - 1):
        return t[peak], y[peak]
    (t0, t1, t2), (y0, y1, y2) = t[peak - 1:peak + 2], y[peak - 1:peak + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
    if a == 0 or not (t0 <= -b / (2 * a) <= t2):
        return t1, y1
    vertex = -b / (2 * a)
    return vertex, y1 + a * (vertex * vertex - t1 * t1) + b * (vertex - t1)


def pulse_centre(t, y, sigma, start, stop, step=1e-12, sign=None):
    """Centre and signed value of the received pulse, by correlation with its shape.

    The waveform is correlated with a second-derivative Gaussian of the given sigma at
    every step between start and stop, and the centre of the largest magnitude is
    taken, refined between steps by a parabola. Band-pass filtering can make a side
    lobe larger than the main lobe, but the whole pulse still matches its shape best at
    its centre, for either polarity. With a sign, only a pulse of that sign counts.
    """
    t, y = _check(t, y)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("pulse search span lies outside the waveform")
    reach = 5 * sigma
    grid = np.arange(start - reach, stop + reach + step / 2, step)
    values = np.interp(grid, t, y)
    offsets = step * np.arange(-round(reach / step), round(reach / step) + 1)
    shape = stimulus.gaussian_second_derivative(offsets, sigma)
    scores = np.correlate(values, shape, mode="valid")
    scores = np.abs(scores) if sign is None else sign * scores
    centres = grid[: len(scores)] + reach
    best = int(np.argmax(scores))
    if scores[best] <= 0:
        raise MeasureError("no pulse in the search span" if sign is None else
                           f"no pulse of sign {int(sign):+d} in the search span")
    centre = centres[best] + _vertex(scores, best, step)
    return float(centre), float(np.interp(centre, t, y))


def matched_delay(t, received, template, centre, lobe, sign=1, reach=40e-12, half=0.25e-9,
                  step=0.2e-12):
    """Time at which the template's main lobe best meets the received pulse.

    The template within half of its main lobe (at lobe) is slid over the received
    waveform within reach of the pulse centre, and the placement whose product has the
    largest value of the sent sign is taken, refined between steps by a parabola. The
    product is the correlator's own, so the placement holds for any template shape.
    """
    offsets = np.arange(-half, half + step / 2, step)
    lags = np.arange(-reach, reach + step / 2, step)
    shape = sample(t, template, lobe + offsets)
    cuts = sample(t, received, (centre + lags[:, None] + offsets[None, :]).ravel())
    scores = sign * cuts.reshape(len(lags), len(offsets)) @ shape
    best = int(np.argmax(scores))
    if scores[best] <= 0:
        raise MeasureError("the template does not correlate with the received pulse")
    if best in (0, len(lags) - 1):
        raise MeasureError("the best placement lies at the edge of the search")
    return float(centre + lags[best] + _vertex(scores, best, step))


def _vertex(scores, best, step):
    """Offset of a parabola's peak through the best score and its two neighbours."""
    if not 0 < best < len(scores) - 1:
        return 0.0
    left, middle, right = scores[best - 1:best + 2]
    curvature = left - 2 * middle + right
    return 0.5 * step * (left - right) / curvature if curvature < 0 else 0.0


def sample(t, y, times):
    t, y = _check(t, y)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("a strobe lies outside the simulated time")
    return np.interp(times, t, y)


def decode(t, differential, strobes, signs):
    """Each symbol's held output, and the smallest output times the sent sign."""
    outputs = sample(t, differential, strobes)
    signs = np.asarray(signs, dtype=float)
    if len(signs) != len(outputs) or np.any(signs == 0):
        raise MeasureError("every strobed symbol needs a sign of +1 or -1")
    return outputs, float(np.min(outputs * signs))


def walk(outputs, signs):
    """Spread of the held magnitudes along a pattern, in percent.

    For each sign, (max - min) / mean of the magnitudes of that sign's symbols; the
    larger of the two is returned.
    """
    outputs = np.asarray(outputs, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if len(outputs) != len(signs):
        raise MeasureError("one sign is needed for each held output")
    spreads = []
    for sign in (1, -1):
        magnitudes = sign * outputs[signs == sign]
        if len(magnitudes) < 2:
            raise MeasureError(f"the pattern holds fewer than two symbols of sign {sign:+d}")
        if np.any(magnitudes <= 0):
            raise MeasureError(f"a symbol of sign {sign:+d} was held with the wrong sign")
        spreads.append(100 * (magnitudes.max() - magnitudes.min()) / magnitudes.mean())
    return float(max(spreads))


def sign_asymmetry(outputs, signs):
    """Mean positive magnitude over mean negative magnitude, less one, in percent."""
    outputs = np.asarray(outputs, dtype=float)
    signs = np.asarray(signs, dtype=float)
    positive = outputs[signs > 0]
    negative = -outputs[signs < 0]
    if len(positive) == 0 or len(negative) == 0 or len(outputs) != len(signs):
        raise MeasureError("both signs are needed, with one sign for each held output")
    if negative.mean() <= 0:
        raise MeasureError("the negative symbols were held with the wrong sign")
    return float(100 * (positive.mean() / negative.mean() - 1))


def even_share(t, received, template, centres, signs, half=0.2e-9, step=1e-12):
    """Correlation of the sign-independent part of the received waveform over that of its
    sign-following part, both against the mean template, in percent.

    The waveforms are cut out around each symbol's centre. Positive and negative
    symbols are averaged apart; half their sum is the even part, half their difference
    the odd part. A held output of A(1 + e) for positive and A(1 - e) for negative
    symbols follows from an even share e.
    """
    signs = np.asarray(signs, dtype=float)
    if len(centres) != len(signs) or not np.any(signs > 0) or not np.any(signs < 0):
        raise MeasureError("both signs are needed, with one centre for each symbol")
    offsets = np.arange(-half, half + step / 2, step)
    cut = lambda wave, c: sample(t, wave, c + offsets)
    positive = np.mean([cut(received, c) for c, s in zip(centres, signs) if s > 0], axis=0)
    negative = np.mean([cut(received, c) for c, s in zip(centres, signs) if s < 0], axis=0)
    shape = np.mean([cut(template, c) for c in centres], axis=0)
    odd = np.sum((positive - negative) * shape)
    if odd == 0:
        raise MeasureError("the received waveform does not correlate with the template")
    return float(100 * np.sum((positive + negative) * shape) / odd)


def spread(t, wave, times):
    """Largest less smallest value of a waveform over the given sample times."""
    values = sample(t, wave, times)
    return float(values.max() - values.min())


def carry(t, differential, window_starts, lead=50e-12):
    """Largest differential magnitude just before each window opens."""
    values = sample(t, differential, np.asarray(window_starts) - lead)
    return float(np.max(np.abs(values)))


def pick_alignment(offsets, outputs, sign=1):
    """Offset whose held output is largest in the sent sign's direction."""
    offsets = np.asarray(offsets, dtype=float)
    signed = sign * np.asarray(outputs, dtype=float)
    if len(offsets) != len(signed) or len(offsets) == 0:
        raise MeasureError("one output is needed for each alignment offset")
    if not np.any(signed > 0):
        raise MeasureError("no alignment point gave an output of the sent sign")
    best = int(np.argmax(signed))
    return float(offsets[best]), best


def average_power(t, supply_current, supply_voltage, start, stop):
    """Mean of v*i over [start, stop], current taken as flowing out of the supply."""
    t, current = _check(t, supply_current)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("power span holds fewer than two samples")
    energy = np.trapezoid(current[inside] * supply_voltage, t[inside])
    return float(energy / (t[inside][-1] - t[inside][0]))


def correlate(t, received, template, start, stop):
    """Integral of received times template over the window: the ideal correlator."""
    t, received = _check(t, received)
    _, template = _check(t, template)
    inside = (t >= start) & (t <= stop)
    return float(np.trapezoid(received[inside] * template[inside], t[inside]))
