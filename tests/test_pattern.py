# ==============================================================================
# test_pattern.py    Tests of the pattern measurements and raw reader
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from uwbmeas import pattern, raw, stimulus

CASES = Path(__file__).parent / "cases"
SIGMA = 33e-12


def received(sign, centre=1e-9):
    t = np.arange(0, 2e-9, 1e-12)
    return t, sign * 0.3 * stimulus.gaussian_second_derivative(t - centre, SIGMA)


# ------------------------------------------------------------------------------
# Correlation sign
# ------------------------------------------------------------------------------

def test_reversed_pulse_flips_correlation():
    t, template = received(1)
    _, positive = received(1)
    _, negative = received(-1)
    up = pattern.correlate(t, positive, template, 0.8e-9, 1.2e-9)
    down = pattern.correlate(t, negative, template, 0.8e-9, 1.2e-9)
    assert up > 0 and down < 0
    assert down == pytest.approx(-up, rel=1e-12)


def test_correlation_of_known_pulse():
    # The integral of the squared pulse is (3/4) sqrt(pi) sigma times the peak squared.
    t, template = received(1)
    _, signal = received(1)
    expected = 0.75 * np.sqrt(np.pi) * SIGMA * 0.3 * 0.3
    assert pattern.correlate(t, signal, template, 0, 2e-9) == pytest.approx(expected, rel=1e-3)


def test_reversed_pulse_flips_decoded_sign():
    t = np.linspace(0, 4e-9, 401)
    held = np.where(t > 1e-9, 0.15, 0.0)
    outputs, worst = pattern.decode(t, held, [2e-9], [1])
    assert outputs[0] == pytest.approx(0.15) and worst == pytest.approx(0.15)
    outputs, worst = pattern.decode(t, -held, [2e-9], [1])
    assert outputs[0] == pytest.approx(-0.15) and worst == pytest.approx(-0.15)
    _, worst = pattern.decode(t, -held, [2e-9], [-1])
    assert worst == pytest.approx(0.15)


def test_decode_takes_the_worst_symbol_in_either_order():
    t = np.linspace(0, 4e-9, 401)
    wave = np.where(t < 2e-9, 0.2, -0.09)
    _, worst = pattern.decode(t, wave, [1e-9, 3e-9], [1, -1])
    assert worst == pytest.approx(0.09)
    wave = np.where(t < 2e-9, -0.09, 0.2)
    _, worst = pattern.decode(t, wave, [1e-9, 3e-9], [-1, 1])
    assert worst == pytest.approx(0.09)


def test_decode_refuses_a_missing_sign():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(pattern.MeasureError):
        pattern.decode(t, t, [0.5e-9], [0])


# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------

def test_main_lobe_time_is_the_same_for_either_polarity():
    for sign in (1, -1):
        t, wave = received(sign, centre=0.8437e-9)
        time, value = pattern.main_lobe(t, wave)
        assert time == pytest.approx(0.8437e-9, abs=0.05e-12)
        assert value == pytest.approx(sign * 0.3, rel=1e-3)


def test_pick_alignment_in_both_orders():
    offsets = [-16e-12, -8e-12, 0, 8e-12, 16e-12]
    assert pattern.pick_alignment(offsets, [0.1, 0.15, 0.12, 0.05, 0.0]) == (-8e-12, 1)
    assert pattern.pick_alignment(offsets, [0.0, 0.05, 0.12, 0.15, 0.1]) == (8e-12, 3)


def test_pick_alignment_follows_the_sent_sign():
    offsets = [-8e-12, 0, 8e-12]
    assert pattern.pick_alignment(offsets, [0.1, -0.3, 0.2], sign=-1) == (0, 1)
    with pytest.raises(pattern.MeasureError):
        pattern.pick_alignment(offsets, [-0.1, -0.3, -0.2], sign=1)


def test_walk_of_a_known_pattern_in_both_orders():
    outputs = [0.100, -0.090, 0.098, -0.090, 0.096, -0.090]
    signs = [1, -1, 1, -1, 1, -1]
    assert pattern.walk(outputs, signs) == pytest.approx(100 * 0.004 / 0.098)
    assert pattern.walk(outputs[::-1], signs[::-1]) == pytest.approx(100 * 0.004 / 0.098)
    flipped = [-value for value in outputs]
    negated = [-sign for sign in signs]
    assert pattern.walk(flipped, negated) == pytest.approx(100 * 0.004 / 0.098)


def test_walk_refuses_a_wrong_sign_or_a_lone_symbol():
    with pytest.raises(pattern.MeasureError):
        pattern.walk([0.1, -0.1, -0.05, -0.1], [1, -1, 1, -1])
    with pytest.raises(pattern.MeasureError):
        pattern.walk([0.1, -0.1, -0.1], [1, -1, -1])


def test_sign_asymmetry_of_a_known_pattern():
    assert pattern.sign_asymmetry([0.098, -0.089, 0.098, -0.089], [1, -1, 1, -1]) \
        == pytest.approx(100 * (0.098 / 0.089 - 1))
    assert pattern.sign_asymmetry([-0.089, 0.098], [-1, 1]) == pytest.approx(100 * (0.098 / 0.089 - 1))
    assert pattern.sign_asymmetry([0.089, -0.098], [1, -1]) == pytest.approx(100 * (0.089 / 0.098 - 1))
    with pytest.raises(pattern.MeasureError):
        pattern.sign_asymmetry([0.1, 0.1], [1, 1])


def test_even_share_of_a_known_mixture():
    t = np.arange(0, 6e-9, 1e-12)
    centres = [1e-9, 3e-9, 5e-9]
    signs = [1, -1, 1]
    template = sum(stimulus.gaussian_second_derivative(t - c, SIGMA) for c in centres)
    odd = sum(s * stimulus.gaussian_second_derivative(t - c, SIGMA) for c, s in zip(centres, signs))
    received = odd + 0.1 * template
    assert pattern.even_share(t, received, template, centres, signs) == pytest.approx(10, rel=1e-6)
    assert pattern.even_share(t, received, template, centres[::-1], signs[::-1]) \
        == pytest.approx(10, rel=1e-6)
    assert pattern.even_share(t, odd - 0.1 * template, template, centres, signs) \
        == pytest.approx(-10, rel=1e-6)
    with pytest.raises(pattern.MeasureError):
        pattern.even_share(t, received, template, centres, [1, 1, 1])


def test_spread_over_sample_times():
    t = np.linspace(0, 4e-9, 401)
    wave = 0.4 + 0.01 * (t > 2e-9) - 0.02 * (t > 3e-9)
    assert pattern.spread(t, wave, [1e-9, 2.5e-9, 3.5e-9]) == pytest.approx(0.02)
    assert pattern.spread(t, wave, [3.5e-9, 1e-9]) == pytest.approx(0.01)


def test_carry_takes_the_largest_magnitude_in_both_orders():
    t = np.linspace(0, 2e-9, 201)
    wave = np.where(t < 1e-9, 0.003, -0.001)
    assert pattern.carry(t, wave, [0.6e-9, 1.6e-9]) == pytest.approx(0.003)
    wave = np.where(t < 1e-9, -0.001, -0.003)
    assert pattern.carry(t, wave, [0.6e-9, 1.6e-9]) == pytest.approx(0.003)


def test_average_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 10e-3, 0.0)
    assert pattern.average_power(t, current, 1.2, 0, 10e-9) == pytest.approx(6e-3, rel=1e-2)


def test_strobe_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(pattern.MeasureError):
        pattern.sample(t, t, [2e-9])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_pulse_train_polarity_and_peak():
    times, values = stimulus.pulse_train([1e-9, 2e-9], [1, -1], 80e-3, SIGMA)
    assert np.interp(1e-9, times, values) == pytest.approx(80e-3)
    assert np.interp(2e-9, times, values) == pytest.approx(-80e-3)


def test_edges_refuse_two_rises_in_a_row():
    with pytest.raises(ValueError):
        stimulus.edges([1e-9, 2e-9], [], 1.2, 50e-12)


# ------------------------------------------------------------------------------
# Raw files written by ngspice from tests/cases/raw_transient.sp
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "raw_transient.sp", folder)
    done = subprocess.run(["ngspice", "-b", "raw_transient.sp"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_ac_raw_file_gives_the_known_low_pass(written):
    plot = raw.read(written / "raw_ac.raw")
    frequency = np.real(plot["frequency"])
    response = plot["v(b)"]
    assert frequency[2] == pytest.approx(1.5e9)
    expected = 1 / (1 + 1j * frequency / 1e9)
    assert np.allclose(response, expected, rtol=1e-5)


def test_transient_raw_file_reads_whole(written):
    plot = raw.read(written / "raw_transient.raw")
    assert plot.plotname == "Transient Analysis"
    assert np.real(plot["time"])[-1] == pytest.approx(1e-9)
    assert np.max(np.abs(plot["v(a)"])) == pytest.approx(1.0, rel=1e-2)


def test_truncated_raw_file_fails(written, tmp_path):
    text = (written / "raw_transient.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(text[: len(text) * 2 // 3])
    with pytest.raises(raw.RawFileError, match="values end"):
        raw.read(cut)


def test_garbled_raw_file_fails(written, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((written / "raw_ac.raw").read_text().replace("No. Points: 5", "No. Points: x"))
    with pytest.raises(raw.RawFileError):
        raw.read(garbled)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError):
        raw.read(tmp_path / "absent.raw")


def test_missing_vector_is_named(written):
    plot = raw.read(written / "raw_ac.raw")
    with pytest.raises(raw.RawFileError, match="v\\(c\\)"):
        plot["v(c)"]


def test_pulse_centre_where_a_side_lobe_outgrows_the_main_lobe():
    t = np.arange(0, 2e-9, 1e-12)
    pulse = stimulus.gaussian_second_derivative(t - 1.0e-9, SIGMA)
    side = -0.9 * np.exp(-0.5 * ((t - 0.93e-9) / 15e-12) ** 2)
    for sign in (1, -1):
        centre, value = pattern.pulse_centre(t, sign * (pulse + side), SIGMA, 0.8e-9, 1.3e-9)
        assert centre == pytest.approx(1.0e-9, abs=3e-12)
        assert np.sign(value) == sign
        lobe, _ = pattern.main_lobe(t, sign * (pulse + side), 0.8e-9, 1.3e-9)
        assert lobe == pytest.approx(0.93e-9, abs=3e-12)


def test_pulse_centre_refuses_a_span_outside_the_run():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(pattern.MeasureError):
        pattern.pulse_centre(t, t, SIGMA, 0.5e-9, 1.5e-9)


def test_pulse_centre_between_samples():
    t = np.arange(0, 2e-9, 1e-12)
    for sign in (1, -1):
        wave = sign * 0.3 * stimulus.gaussian_second_derivative(t - 1.0237e-9, SIGMA)
        centre, value = pattern.pulse_centre(t, wave, SIGMA, 0.8e-9, 1.3e-9)
        assert centre == pytest.approx(1.0237e-9, abs=0.05e-12)
        assert value == pytest.approx(sign * 0.3, rel=1e-3)


def source_pole(t, wave, tau):
    """One-pole low-pass, integrated exactly for a piecewise-linear input."""
    out = np.zeros_like(wave)
    for k in range(1, len(t)):
        decay = np.exp(-(t[k] - t[k - 1]) / tau)
        slope = (wave[k] - wave[k - 1]) / (t[k] - t[k - 1])
        out[k] = wave[k] - slope * tau + (out[k - 1] - wave[k - 1] + slope * tau) * decay
    return out


def test_pulse_centre_of_a_filtered_pulse_of_either_sign():
    # The LNA's even order adds a sign-independent bump, and the quad source node's pole
    # (0.55 pF against 8 mS) filters both before the quad.
    tau = 0.55e-12 / 8e-3
    t = np.arange(0, 2e-9, 0.5e-12)
    odd = stimulus.gaussian_second_derivative(t - 1.0e-9, SIGMA)
    even = 0.4 * odd * odd
    centres, lobes = [], []
    for sign in (1, -1):
        quad = source_pole(t, 0.2 * (sign * odd + even), tau)
        centre, _ = pattern.pulse_centre(t, quad, SIGMA, 0.99e-9, 1.12e-9, sign=sign)
        centres.append(centre)
        lobes.append(pattern.main_lobe(t, quad, 0.99e-9, 1.12e-9, sign=sign)[0])

    # Peak of the cross-spectrum of the filtered and the unfiltered pulse.
    omega = np.linspace(1e6, 25 / SIGMA, 20001)
    spectrum = omega ** 4 * np.exp(-(omega * SIGMA) ** 2) / (1 + 1j * omega * tau)
    delays = np.arange(0, 40e-12, 0.01e-12)
    scores = [np.trapezoid(np.real(spectrum * np.exp(1j * omega * d)), omega) for d in delays]
    expected = 1.0e-9 + delays[int(np.argmax(scores))]

    assert expected - 1.0e-9 > 5e-12
    for centre in centres:
        assert centre == pytest.approx(expected, abs=1.5e-12)
    assert abs(centres[1] - centres[0]) < 0.5e-12
    assert abs(lobes[1] - lobes[0]) > 3e-12


def test_pulse_centre_of_a_given_sign_in_both_orders():
    t = np.arange(0, 2e-9, 1e-12)
    for first, second in ((0.4, -0.5), (-0.5, 0.4)):
        wave = first * stimulus.gaussian_second_derivative(t - 0.9e-9, SIGMA) \
            + second * stimulus.gaussian_second_derivative(t - 1.2e-9, SIGMA)
        positive = 0.9e-9 if first > 0 else 1.2e-9
        negative = 1.2e-9 if first > 0 else 0.9e-9
        assert pattern.pulse_centre(t, wave, SIGMA, 0.8e-9, 1.3e-9)[0] == pytest.approx(negative, abs=0.1e-12)
        assert pattern.pulse_centre(t, wave, SIGMA, 0.8e-9, 1.3e-9, sign=1)[0] == pytest.approx(positive, abs=0.1e-12)
        assert pattern.pulse_centre(t, wave, SIGMA, 0.8e-9, 1.3e-9, sign=-1)[0] == pytest.approx(negative, abs=0.1e-12)


def test_pulse_centre_of_a_flat_waveform_fails():
    t = np.arange(0, 2e-9, 1e-12)
    for sign in (None, 1, -1):
        with pytest.raises(pattern.MeasureError):
            pattern.pulse_centre(t, np.zeros_like(t), SIGMA, 0.8e-9, 1.3e-9, sign=sign)


def lopsided_template(t, lobe):
    """Main lobe at lobe with a trailing side lobe eight times as deep as the leading one."""
    main = np.exp(-0.5 * ((t - lobe) / 25e-12) ** 2)
    return 0.4 * (main - 0.1 * np.exp(-0.5 * ((t - lobe + 60e-12) / 25e-12) ** 2)
                  - 0.8 * np.exp(-0.5 * ((t - lobe - 60e-12) / 25e-12) ** 2))


def test_matched_delay_of_a_pulse_shaped_like_the_template():
    # A received pulse shaped like the template is met best with the lobes on each other,
    # whatever the template's asymmetry, while its correlation centre lies elsewhere.
    t = np.arange(0, 4e-9, 0.5e-12)
    template = lopsided_template(t, 3.0e-9)
    for sign in (1, -1):
        received = sign * 0.2 * lopsided_template(t, 1.0123e-9)
        centre, _ = pattern.pulse_centre(t, received, SIGMA, 0.9e-9, 1.1e-9, sign=sign)
        assert abs(centre - 1.0123e-9) > 2e-12
        meet = pattern.matched_delay(t, received, template, centre, 3.0e-9, sign=sign)
        assert meet == pytest.approx(1.0123e-9, abs=0.1e-12)


def test_matched_delay_follows_the_sent_sign():
    t = np.arange(0, 4e-9, 0.5e-12)
    template = stimulus.gaussian_second_derivative(t - 3.0e-9, SIGMA)
    received = 0.2 * stimulus.gaussian_second_derivative(t - 1.0e-9, SIGMA)
    assert pattern.matched_delay(t, received, template, 1.005e-9, 3.0e-9) == pytest.approx(1.0e-9, abs=0.1e-12)
    with pytest.raises(pattern.MeasureError):
        pattern.matched_delay(t, received, template, 1.005e-9, 3.0e-9, sign=-1)


def test_matched_delay_beyond_the_search_fails():
    t = np.arange(0, 4e-9, 0.5e-12)
    template = stimulus.gaussian_second_derivative(t - 3.0e-9, SIGMA)
    received = 0.2 * stimulus.gaussian_second_derivative(t - 1.0e-9, SIGMA)
    with pytest.raises(pattern.MeasureError):
        pattern.matched_delay(t, received, template, 1.06e-9, 3.0e-9)
    with pytest.raises(pattern.MeasureError):
        pattern.matched_delay(t, received, template, 1.0e-9, 3.9e-9)


def test_main_lobe_of_a_given_sign():
    t = np.arange(0, 2e-9, 1e-12)
    wave = -0.08 * np.exp(-0.5 * ((t - 1.0e-9) / 20e-12) ** 2) \
        + 0.07 * np.exp(-0.5 * ((t - 1.06e-9) / 20e-12) ** 2)
    assert pattern.main_lobe(t, wave)[0] == pytest.approx(1.0e-9, abs=1e-12)
    assert pattern.main_lobe(t, wave, sign=1)[0] == pytest.approx(1.06e-9, abs=1e-12)
    assert pattern.main_lobe(t, -wave, sign=-1)[0] == pytest.approx(1.06e-9, abs=1e-12)
