# ==============================================================================
# test_model_params.py    Block parameters of the behavioural model
# ==============================================================================

import math

import numpy as np
import pytest

from uwbmeas import model
from uwbmeas.errors import MeasureError

SIGMA = 33e-12


def first_order(f, gain, low, high, delay):
    s = 1j * f
    return gain * np.exp(-2j * math.pi * f * delay) * (s / low) / (1 + s / low) / (1 + s / high)


def g2(t, centre, sigma, peak):
    x = (t - centre) / sigma
    return peak * (1 - x * x) * np.exp(-0.5 * x * x)


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def test_band_edges():
    f = np.logspace(5, 11, 2001)
    gain, low, high = model.band(f, first_order(f, 10.0, 20e6, 2e9, 30e-12))
    assert gain == pytest.approx(10.0, rel=0.01)
    assert low == pytest.approx(20e6, rel=0.02)
    assert high == pytest.approx(2e9, rel=0.02)


def pulse_of(response, t=np.arange(-1e-9, 2e-9, 1e-12)):
    """Response to an 80 mV source pulse of sigma SIGMA at t = 0, by FFT on a longer grid."""
    grid = np.arange(-4e-9, 4e-9, 1e-12)
    f = np.fft.rfftfreq(len(grid), 1e-12)
    wave = np.fft.irfft(np.fft.rfft(g2(grid, 0, SIGMA, 0.08)) * response(f), len(grid))
    return t, np.interp(t, grid, wave)


@pytest.mark.parametrize("natural, q", [(13e9, 1.0), (10e9, 2.0), (18e9, 0.5)])
def test_fit_recovers_the_second_order_section(natural, q):
    t, v = pulse_of(lambda f: model.frontend_response(f, 15.0, 15e6, 1.2e9, natural, q, 24e-12))
    gain, high, fitted_natural, fitted_q, delay, misfit = model.fit_frontend(t, v, 0.08, SIGMA, 15e6)
    assert gain == pytest.approx(15.0, rel=0.05)
    assert high == pytest.approx(1.2e9, rel=0.05)
    assert fitted_natural == pytest.approx(natural, rel=0.05)
    assert fitted_q == pytest.approx(q, rel=0.05)
    assert delay == pytest.approx(24e-12, abs=1e-12)
    assert misfit < 0.01


def test_fit_follows_a_single_pole():
    # Without a second-order fall in the band the section leaves it, and the fitted
    # response must keep the pole's band edge.
    t, v = pulse_of(lambda f: first_order(f, 15.0, 15e6, 1.3e9, 24e-12))
    gain, high, natural, q, delay, misfit = model.fit_frontend(t, v, 0.08, SIGMA, 15e6)
    f = np.logspace(5, 11, 4001)
    response = model.frontend_response(f, gain, 15e6, high, natural, q, delay)
    assert model.band(f, response)[2] == pytest.approx(1.3e9, rel=0.03)
    assert misfit < 0.02


def test_fit_reports_a_poor_match():
    # an echo 100 ps after the pulse, which no low-pass section makes
    t, v = pulse_of(lambda f: model.frontend_response(f, 8.0, 15e6, 1.2e9, 13e9, 1.0, 20e-12)
                    * (1 + 0.6 * np.exp(-2j * math.pi * f * 100e-12)))
    assert model.fit_frontend(t, v, 0.08, SIGMA, 15e6)[5] > 0.1


def test_fit_rejects_a_missing_or_garbled_pulse():
    t, v = pulse_of(lambda f: model.frontend_response(f, 15.0, 15e6, 1.2e9, 13e9, 1.0, 24e-12))
    with pytest.raises(MeasureError):
        model.fit_frontend(t, np.zeros_like(v), 0.08, SIGMA, 15e6)
    with pytest.raises(MeasureError):
        model.fit_frontend(t, np.where(t > 0.5e-9, np.nan, v), 0.08, SIGMA, 15e6)
    with pytest.raises(MeasureError):
        model.fit_frontend(t[::-1], v, 0.08, SIGMA, 15e6)
    with pytest.raises(MeasureError):
        model.fit_frontend(t[:1100], v[:1100], 0.08, SIGMA, 15e6)
    with pytest.raises(MeasureError):
        model.fit_frontend(t, v[:-1], 0.08, SIGMA, 15e6)


def test_odd_pulse_removes_the_even_part():
    t = np.arange(0, 8e-9, 1e-12)

    def response(sign, centre):
        return sign * g2(t, centre, SIGMA, 0.2) + g2(t, centre + 30e-12, 50e-12, 0.03)

    v = response(1, 2e-9) + response(-1, 5e-9) + 0.6
    grid, part = model.odd_pulse(t, v, 2e-9, 5e-9)
    assert np.max(np.abs(part - g2(grid, 0, SIGMA, 0.2))) < 1e-6
    with pytest.raises(MeasureError):
        model.odd_pulse(t, v, 2e-9, 7e-9)


def test_band_rejects_a_sweep_without_edges():
    f = np.linspace(1e9, 2e9, 11)
    with pytest.raises(MeasureError):
        model.band(f, np.ones(11, complex))


def test_noise_density_of_a_flat_spectrum_and_a_weighted_one():
    f = np.linspace(3e9, 11e9, 81)
    assert model.noise_density(f, np.full(81, 2e-9), np.ones(81), 3.1e9, 10.6e9) == pytest.approx(4e-18)
    # density 1 nV below 7 GHz and 3 nV above, gain 1 and 2: weights 1 and 4
    noise = np.where(f < 7e9, 1e-9, 3e-9)
    gain = np.where(f < 7e9, 1.0, 2.0)
    value = model.noise_density(f, noise, gain, 3e9, 11e9)
    assert value == pytest.approx((1 * 1e-18 + 4 * 9e-18) / 5, rel=0.05)


def test_noise_density_rejects_nan():
    f = np.linspace(3e9, 11e9, 81)
    noise = np.full(81, 1e-9)
    noise[5] = np.nan
    with pytest.raises(MeasureError):
        model.noise_density(f, noise, np.ones(81), 3.1e9, 10.6e9)


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def test_template_shape_of_a_known_pulse():
    t = np.arange(0, 3e-9, 1e-12)
    lo = g2(t, 1.6e-9, 40e-12, 0.5)
    peak, sigma, latency = model.template_shape(t, lo, 1.0e-9, 2.5e-9)
    assert peak == pytest.approx(0.5, rel=1e-3)
    assert sigma == pytest.approx(40e-12, rel=0.01)
    assert latency == pytest.approx(0.6e-9, abs=1e-12)


def test_template_shape_rejects_a_reversed_pulse():
    # reversed, the positive lobes are side lobes that never cross zero on their far side
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        model.template_shape(t, -g2(t, 1.6e-9, 40e-12, 0.5), 1.0e-9, 2.5e-9)


def test_template_shape_fails_without_a_pulse():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        model.template_shape(t, np.zeros_like(t), 1.0e-9, 2.5e-9)


# ------------------------------------------------------------------------------
# Multiplier
# ------------------------------------------------------------------------------

def charge(t, rf, lo, gm, steer):
    inside = (t >= -0.2e-9) & (t <= 0.2e-9)
    return gm * np.sum(rf[inside] * np.tanh(lo[inside] / steer)) * (t[1] - t[0])


def test_multiplier_fit_recovers_steering_and_transconductance():
    t = np.arange(-1e-9, 1e-9, 1e-12)
    rf = g2(t, -20e-12, 35e-12, 0.2)          # template 20 ps after the RF, found by the search
    full, half = g2(t, 0, 39e-12, 0.5), g2(t, 0, 39e-12, 0.25)
    runs = [(t, rf, full, charge(t, g2(t, 0, 35e-12, 0.2), full, 3e-3, 0.18)),
            (t, rf, half, charge(t, g2(t, 0, 35e-12, 0.2), half, 3e-3, 0.18))]
    steer, gm = model.fit_multiplier(runs, -0.2e-9, 0.2e-9)
    assert steer == pytest.approx(0.18, rel=0.02)
    assert gm == pytest.approx(3e-3, rel=0.02)


def test_multiplier_fit_rejects_charges_in_the_wrong_order():
    t = np.arange(-1e-9, 1e-9, 1e-12)
    rf, lo = g2(t, 0, 35e-12, 0.2), g2(t, 0, 39e-12, 0.5)
    with pytest.raises(MeasureError):
        model.fit_multiplier([(t, rf, lo, 1e-14), (t, rf, lo / 2, 2e-14)], -0.2e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        model.fit_multiplier([(t, rf, lo, 3e-14), (t, rf, lo / 2, 1e-14)], -0.2e-9, 0.2e-9)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def test_compression_point_of_a_tanh():
    amplitudes = np.geomspace(0.01, 10, 61)
    outputs = 0.2 * np.tanh(amplitudes / 0.2)
    source, held = model.compression_point(amplitudes, outputs)
    # tanh(u) / u is 1 dB down at u = 0.6125
    assert source == pytest.approx(0.2 * 0.6125, rel=0.01)
    assert held == pytest.approx(0.2 * math.tanh(0.6125), rel=0.01)


def test_output_compression_round_trip():
    # the model's output stage fed with the linear output at its own 1 dB point
    vc = model.output_compression(0.174)
    u = 0.6125
    assert vc * math.tanh(u) == pytest.approx(0.174, rel=1e-3)
    assert 20 * math.log10(math.tanh(u) / u) == pytest.approx(-1.0, abs=0.01)
    assert model.output_compression(0.174, drop_db=3.0) < vc
    with pytest.raises(MeasureError):
        model.output_compression(0.0)


def test_compression_point_needs_a_drop_and_rising_inputs():
    amplitudes = np.array([0.02, 0.04, 0.08, 0.16])
    with pytest.raises(MeasureError):
        model.compression_point(amplitudes, 3 * amplitudes)
    with pytest.raises(MeasureError):
        model.compression_point(amplitudes[::-1], 3 * amplitudes)
    with pytest.raises(MeasureError):
        model.compression_point(amplitudes, np.array([0.1, 0.2, -0.1, 0.3]))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_parameter_file_needs_every_name(tmp_path):
    values = {name: 1.0 for name in model.NAMES}
    model.write_parameters(tmp_path / "a.par", values)
    lines = (tmp_path / "a.par").read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(model.NAMES)
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "b.par", {k: v for k, v in values.items() if k != "integrator_c_f"})
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "c.par", dict(values, extra=1.0))
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "d.par", dict(values, integrator_c_f=float("nan")))
