# ==============================================================================
# model.py    Block parameters of the behavioural model
# ==============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np

from . import stimulus
from .errors import MeasureError

_trapezoid = getattr(np, "trapezoid", None) or np.trapz

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("receiver_parameters", "frontend", "template", "multiplier", "integrate_dump",
           "output_stage", "receiver_model", "symbol_driver", "run_model")
NAMES = ("frontend_gain", "frontend_low_hz", "frontend_high_hz", "frontend_delay_s",
         "noise_density_v2hz", "noise_seed", "template_peak_v", "template_sigma_s",
         "template_latency_s", "multiplier_gm_s", "multiplier_steer_v", "integrator_c_f",
         "integrator_held_error", "output_offset_v", "output_compression_v")


def _finite(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    if any(a.ndim != 1 or len(a) != len(out[0]) or len(a) < 3 for a in out):
        raise MeasureError("vectors differ in length or are too short")
    if not all(np.all(np.isfinite(a)) for a in out):
        raise MeasureError("vector holds a NaN or infinity")
    return out


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def _crossing(f, g, level, start, step):
    """Frequency where g falls through level, walking from index start by step."""
    i = start
    while 0 <= i + step < len(f):
        if g[i + step] < level <= g[i]:
            a, b = g[i + step], g[i]
            # interpolate on a log frequency axis
            fraction = (level - b) / (a - b)
            return math.exp(math.log(f[i]) + fraction * (math.log(f[i + step]) - math.log(f[i])))
        i += step
    raise MeasureError("gain does not fall 3 dB below its peak inside the sweep")


def band(f, h):
    """Peak gain and the -3 dB edges of a complex response."""
    f, re, im = _finite(np.real(f), np.real(h), np.imag(h))
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency axis is not increasing")
    gain = np.hypot(re, im)
    top = int(np.argmax(gain))
    level = gain[top] / math.sqrt(2)
    low = _crossing(f, gain, level, top, -1)
    high = _crossing(f, gain, level, top, 1)
    return float(gain[top]), low, high


def fit_frontend(f, h, sigma, start, stop, low):
    """Gain, low-pass corner and delay of G exp(-j w tau) / (1 + j f / f_high).

    The coupling's high-pass corner low is known from the band edges and kept fixed.
    The fit is a least-squares match to the complex response between start and stop,
    weighted by the spectrum of a second-derivative Gaussian of the given sigma, so the
    model's pulse at the multiplier port follows the circuit's. From the EMF to the RF
    port the response falls by about 5 dB an octave across the band, which a single
    pole matches to a few percent where a second-order section does not.
    """
    from scipy.optimize import least_squares

    f, re, im = _finite(np.real(f), np.real(h), np.imag(h))
    inside = (f >= start) & (f <= stop)
    if inside.sum() < 5:
        raise MeasureError("front-end fit band holds fewer than five points")
    f, h = f[inside], re[inside] + 1j * im[inside]
    x = (2 * math.pi * f * sigma) ** 2
    weight = x * np.exp(-x / 2)

    def model(p):
        gain, corner, delay = p
        s = 1j * f
        return gain * np.exp(-2j * math.pi * f * delay) * (s / low) / (1 + s / low) / (1 + s / corner)

    def residual(p):
        error = (model(p) - h) * weight
        return np.concatenate([error.real, error.imag])

    centre = int(np.argmax(weight))
    start_point = [abs(h[centre]) * math.hypot(1, f[centre] / 1e9), 1e9, 20e-12]
    fit = least_squares(residual, start_point, x_scale=[1.0, 1e9, 1e-11],
                        bounds=([0, 1e7, -1e-9], [np.inf, 1e11, 1e-9]))
    if not fit.success:
        raise MeasureError(f"front-end fit failed: {fit.message}")
    gain, corner, delay = fit.x
    misfit = math.sqrt(np.sum(np.abs((model(fit.x) - h) * weight) ** 2) / np.sum(np.abs(h * weight) ** 2))
    return float(gain), float(corner), float(delay), misfit


def frontend_pulse(t, centre, amplitude, sigma, gain, low, high, delay):
    """The model front end's response to one source pulse, by FFT on a uniform grid t."""
    t = np.asarray(t, dtype=float)
    step = t[1] - t[0]
    source = amplitude * stimulus.gaussian_second_derivative(t - centre, sigma)
    f = np.fft.rfftfreq(len(t), step)
    s = 1j * f
    response = gain * np.exp(-2j * math.pi * f * delay) * (s / low) / (1 + s / low) / (1 + s / high)
    return np.fft.irfft(np.fft.rfft(source) * response, len(t))


def noise_density(f, input_noise, h, start, stop):
    """Input noise density (V^2/Hz) averaged over the band, weighted by the gain squared.

    input_noise is the input-referred spectral density in V/sqrt(Hz), as .noise gives it.
    """
    f, noise, gain = _finite(np.real(f), np.real(input_noise), np.abs(h))
    inside = (f >= start) & (f <= stop)
    if inside.sum() < 2:
        raise MeasureError("noise band holds fewer than two points")
    weight = gain[inside] ** 2
    return float(_trapezoid(noise[inside] ** 2 * weight, f[inside]) / _trapezoid(weight, f[inside]))


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def template_shape(t, lo, clock, stop):
    """Peak, sigma and latency of the template's main lobe after a clock edge.

    A second-derivative Gaussian crosses zero at one sigma either side of its peak, so
    sigma is half the spacing of the two crossings that flank the positive main lobe.
    """
    t, lo = _finite(t, lo)
    inside = np.flatnonzero((t >= clock) & (t <= stop))
    if len(inside) < 3:
        raise MeasureError("template search span holds fewer than three samples")
    peak = inside[np.argmax(lo[inside])]
    if lo[peak] <= 0:
        raise MeasureError("template has no positive lobe after the clock edge")
    before = np.flatnonzero(lo[inside[0]:peak] <= 0)
    after = np.flatnonzero(lo[peak:inside[-1] + 1] <= 0)
    if not len(before) or not len(after):
        raise MeasureError("template main lobe has no zero crossing on one side")
    i, j = inside[0] + before[-1], peak + after[0]
    rise = t[i] + (t[i + 1] - t[i]) * (-lo[i]) / (lo[i + 1] - lo[i])
    fall = t[j - 1] + (t[j] - t[j - 1]) * lo[j - 1] / (lo[j - 1] - lo[j])
    return float(lo[peak]), 0.5 * (fall - rise), float(t[peak] - clock)


# ------------------------------------------------------------------------------
# Multiplier and integrator
# ------------------------------------------------------------------------------

def correlation(t, rf, lo, steer, start, stop, reach=60e-12, step=1e-12):
    """Largest integral of rf(t - s) tanh(lo(t) / steer) over [start, stop] for |s| <= reach.

    The model multiplies without delay and finds its own alignment, so the circuit's
    charge is set against the best-aligned integral of its own port waveforms.
    """
    t, rf, lo = _finite(t, rf, lo)
    grid = np.arange(start, stop, step)
    if len(grid) < 3 or start < t[0] or stop > t[-1]:
        raise MeasureError("correlation span lies outside the waveforms")
    weight = np.tanh(np.interp(grid, t, lo) / steer)
    best = -np.inf
    for shift in np.arange(-reach, reach + step / 2, step):
        best = max(best, float(np.sum(np.interp(grid - shift, t, rf) * weight) * step))
    return best


def fit_multiplier(runs, start, stop):
    """Steering voltage and conversion transconductance from two template amplitudes.

    runs holds (t, rf, lo, charge) for a full and a reduced template. The charge ratio
    of the two fixes the steering voltage, found by bisection, and the full run then
    gives the transconductance.
    """
    if len(runs) != 2:
        raise MeasureError("the multiplier fit needs exactly two runs")
    (t1, rf1, lo1, q1), (t2, rf2, lo2, q2) = runs
    if not (q1 > q2 > 0):
        raise MeasureError(f"charges {q1:.3e} and {q2:.3e} do not fall with the template")
    target = q1 / q2

    def ratio(steer):
        return correlation(t1, rf1, lo1, steer, start, stop) / correlation(t2, rf2, lo2, steer, start, stop)

    low, high = 1e-3, 2.0
    if not (ratio(low) < target < ratio(high)):
        raise MeasureError(f"charge ratio {target:.3f} lies outside what a tanh steering gives")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if ratio(middle) < target:
            low = middle
        else:
            high = middle
    steer = math.sqrt(low * high)
    return steer, q1 / correlation(t1, rf1, lo1, steer, start, stop)


def compression_point(amplitudes, outputs, drop_db=1.0):
    """Input and output where the gain has fallen drop_db below the smallest input's,
    interpolated on logarithmic axes between the two points about the crossing."""
    amplitudes, outputs = _finite(amplitudes, outputs)
    if np.any(np.diff(amplitudes) <= 0) or np.any(amplitudes <= 0) or np.any(outputs <= 0):
        raise MeasureError("amplitudes must rise and every output must be positive")
    drop = 20 * np.log10((outputs / amplitudes) / (outputs[0] / amplitudes[0]))
    below = np.flatnonzero(drop <= -drop_db)
    if not len(below):
        raise MeasureError(f"gain falls only {-drop.min():.2f} dB up to the largest input")
    k = below[0]
    fraction = (-drop_db - drop[k - 1]) / (drop[k] - drop[k - 1])
    log_in = np.log(amplitudes[k - 1]) + fraction * np.log(amplitudes[k] / amplitudes[k - 1])
    log_out = np.log(outputs[k - 1]) + fraction * np.log(outputs[k] / outputs[k - 1])
    return float(np.exp(log_in)), float(np.exp(log_out))


def output_compression(output, drop_db=1.0):
    """V_c of the output stage V_c tanh(v / V_c) that is drop_db compressed at this output.

    tanh(u) / u falls drop_db below one at a u found by bisection, where the output is
    V_c tanh(u).
    """
    if not output > 0:
        raise MeasureError(f"compression output {output} is not positive")
    target = 10 ** (-drop_db / 20)
    low, high = 1e-6, 5.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    return output / math.tanh(0.5 * (low + high))


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def write_parameters(path, values):
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise MeasureError(f"parameters missing {missing} or unknown {extra}")
    bad = [name for name in NAMES if not np.isfinite(values[name])]
    if bad:
        raise MeasureError(f"parameters not finite: {bad}")
    Path(path).write_text("".join(f"{name:<24} {values[name]:.9g}\n" for name in NAMES))


def write_stimulus(path, timing, clock_lead):
    """Symbols of a transistor run for the model, each clock edge clock_lead before the
    source pulse, so that the model's own template meets its own RF pulse within the
    harness's alignment search."""
    rows = [f"{timing.source(k):.9e} {sign:d} {timing.centre(k):.9e} "
            f"{timing.source(k) - clock_lead:.9e}\n"
            for k, sign in enumerate(timing.signs)]
    Path(path).write_text("".join(rows))


def run_model(folder, parameters, stimulus, align=True):
    """Compile and run the model harness; returns the held output of each symbol and
    the template shift that the aligned run chose."""
    folder = Path(folder)
    binary = folder / "model.vvp"
    sources = [str(ROOT / "model" / f"{name}.sv") for name in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    out = folder / "model_out.txt"
    out.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+params={parameters}", f"+stimulus={stimulus}",
               f"+out={out}"] + (["+align"] if align else [])
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.exists():
        raise MeasureError(f"model run failed (exit {done.returncode}); see {folder / 'model.log'}")
    shift = None
    for line in done.stdout.splitlines():
        if line.startswith("align_shift_s ="):
            shift = float(line.split("=")[1])
    if align and shift is None:
        raise MeasureError("aligned model run printed no align_shift_s")
    held = []
    for line in out.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"model output line not understood: {line!r}")
        held.append(float(fields[2]))
    if not held or not np.all(np.isfinite(held)):
        raise MeasureError("model gave no output or a NaN")
    return np.array(held), shift
