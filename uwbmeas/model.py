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
NAMES = ("frontend_gain", "frontend_low_hz", "frontend_high_hz", "frontend_section_hz", "frontend_q",
         "frontend_delay_s", "noise_density_v2hz", "noise_seed", "template_peak_v", "template_sigma_s",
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


def section(f, natural, q):
    """Second-order low-pass of the given natural frequency and quality factor."""
    s = 1j * np.asarray(f, dtype=float) / natural
    return 1 / (1 + s / q + s * s)


def frontend_response(f, gain, low, high, natural, q, delay):
    """G exp(-j w tau) times a first-order high-pass at low, a first-order low-pass at
    high and the second-order section."""
    f = np.asarray(f, dtype=float)
    s = 1j * f
    return (gain * np.exp(-2j * math.pi * f * delay) * (s / low) / (1 + s / low) / (1 + s / high)
            * section(f, natural, q))


def _pulse_grid(sigma):
    """Time grid for FFT pulses, fine and long enough for a pulse of this sigma."""
    step = min(1e-12, sigma / 20)
    return np.arange(-4e-9, 4e-9, step)


def _filtered_pulse(t, sigma, response):
    f = np.fft.rfftfreq(len(t), t[1] - t[0])
    source = stimulus.gaussian_second_derivative(t, sigma)
    return np.fft.irfft(np.fft.rfft(source) * response(f), len(t))


def odd_pulse(t, v, positive, negative, before=0.4e-9, after=2e-9, step=1e-12):
    """Half the difference of the responses to a positive source pulse centred at
    positive and a negative one at negative, on a grid from -before to after about
    each centre, each taken from its level before the pulse."""
    t, v = _finite(t, v)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time axis is not increasing")
    grid = np.arange(-before, after, step)
    parts = []
    for centre in (positive, negative):
        if centre - before < t[0] or centre + after > t[-1]:
            raise MeasureError(f"waveform does not cover the pulse at {centre * 1e9:.3g} ns")
        wave = np.interp(centre + grid, t, v)
        parts.append(wave - wave[0])
    return grid, (parts[0] - parts[1]) / 2


def fit_frontend(t, v, amplitude, sigma, low, span=0.3e-9):
    """Gain, low-pass pole, second-order section and delay of the model front end, with
    the coupling's high-pass corner low kept fixed.

    v is the circuit's response at the RF port to a source pulse of the given amplitude
    and sigma centred at t = 0. The model's response is fitted to it by least squares
    within span of its largest sample, which is the stretch the template sees. The
    returned misfit is the rms error over that stretch relative to the circuit's pulse.
    """
    from scipy.optimize import least_squares

    t, v = _finite(t, v)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time axis is not increasing")
    top = int(np.argmax(np.abs(v)))
    if not np.abs(v[top]) > 0:
        raise MeasureError("the front end passes no pulse")
    if t[top] - span < t[0] or t[top] + span > t[-1]:
        raise MeasureError("waveform does not cover the fit span about its peak")
    grid = _pulse_grid(sigma)
    inside = np.abs(grid - t[top]) <= span
    circuit = np.where(inside, np.interp(grid, t, v), 0.0)

    # The gain enters linearly and is solved for at each step. The frequencies and Q
    # are fitted as logarithms and the delay in units of 10 ps, so that the trust
    # region moves every parameter alike.
    unit_delay = 1e-11

    def shape(p):
        return amplitude * _filtered_pulse(grid, sigma, lambda f: frontend_response(
            f, 1.0, low, math.exp(p[0]), math.exp(p[1]), math.exp(p[2]), p[3] * unit_delay))

    def gain_of(unit):
        return max(float(np.dot(unit[inside], circuit[inside]) / np.dot(unit[inside], unit[inside])), 0.0)

    def residual(p):
        unit = shape(p)
        return (gain_of(unit) * unit - circuit)[inside]

    # delay of the best correlation within 1 ns
    def lead(unit):
        step = grid[1] - grid[0]
        correlation = np.fft.irfft(np.fft.rfft(circuit) * np.conj(np.fft.rfft(unit)), len(grid))
        return int(np.argmax(correlation[:int(1e-9 / step)])) * step / unit_delay

    # Several starts are tried, because a section far above the band leaves its Q free
    # and a poor start can settle there.
    best = None
    for high in (0.7e9, 2e9):
        for natural in (8e9, 16e9):
            for q in (0.6, 1.5):
                start = [math.log(high), math.log(natural), math.log(q), 0.0]
                start[3] = float(np.clip(lead(shape(start)), 0.01, 90.0))
                fit = least_squares(residual, start, x_scale=[0.3, 0.3, 0.3, 0.5],
                                    bounds=([math.log(1e8), math.log(1e9), math.log(0.1), 0.0],
                                            [math.log(1e11), math.log(2e11), math.log(5.0), 100.0]))
                if fit.success and (best is None or fit.cost < best.cost):
                    best = fit
    if best is None:
        raise MeasureError("front-end fit failed from every start")
    gain = gain_of(shape(best.x))
    high, natural, q = (math.exp(value) for value in best.x[:3])
    misfit = math.sqrt(np.sum(residual(best.x) ** 2) / np.sum(circuit[inside] ** 2))
    return float(gain), float(high), float(natural), float(q), float(best.x[3] * unit_delay), misfit


def frontend_pulse(t, centre, amplitude, sigma, gain, low, high, natural, q, delay):
    """The model front end's response to one source pulse, by FFT on a uniform grid t."""
    t = np.asarray(t, dtype=float)
    step = t[1] - t[0]
    source = amplitude * stimulus.gaussian_second_derivative(t - centre, sigma)
    f = np.fft.rfftfreq(len(t), step)
    response = frontend_response(f, gain, low, high, natural, q, delay)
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
