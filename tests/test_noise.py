# ==============================================================================
# test_noise.py    Tests of the noise figure measurement
# ==============================================================================

import numpy as np
import pytest

from uwbmeas import noise
from uwbmeas.sparams import MeasureError

BOLTZMANN = 1.380649e-23
FREQUENCY = np.array([3.1e9, 6.85e9, 10.6e9])


def amplifier(gain, added, temperature):
    """ngspice noise vectors of a noiseless gain stage with one added noise source.

    The source resistor sits at the corner temperature, as the simulator puts it.
    """
    gain = np.broadcast_to(np.asarray(gain, dtype=float), FREQUENCY.shape)
    added = np.broadcast_to(np.asarray(added, dtype=float), FREQUENCY.shape)
    source = np.sqrt(4 * BOLTZMANN * temperature * 50.0) * gain
    output = np.sqrt(source ** 2 + added ** 2)
    return {
        "frequency": FREQUENCY.copy(),
        "onoise_spectrum": output,
        "inoise_spectrum": output / gain,
        "onoise_rsource": source,
        "onoise_rsource_thermal": source,
        "onoise_rsource_1overf": np.zeros(3),
        "onoise_q.xlna.xq1": added,
        "onoise_q.xlna.xq1_ic": added,
    }


def added_for_factor(factor, gain):
    return np.sqrt((factor - 1) * 4 * BOLTZMANN * 290.0 * 50.0) * gain


def test_known_noise_figure():
    values = noise.figures(amplifier(2.5, added_for_factor(2.0, 2.5), 300.15))
    assert values["nf_max_db"] == pytest.approx(10 * np.log10(2.0), abs=1e-6)
    assert values["nf_average_db"] == pytest.approx(10 * np.log10(2.0), abs=1e-6)


def test_reference_is_290_kelvin_at_every_corner():
    added = added_for_factor(2.0, 2.5)
    for temperature in (233.15, 300.15, 358.15):
        values = noise.figures(amplifier(2.5, added, temperature))
        assert values["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)


def test_gain_is_taken_from_the_source_emf():
    added = added_for_factor(2.0, 2.5)
    values = noise.figures(amplifier(5.0, added, 300.15))
    assert values["nf_max_db"] == pytest.approx(10 * np.log10(1.25), abs=1e-6)


def test_worst_frequency_in_either_order():
    factors = np.array([2.0, 1.5, 3.0])
    gain = 2.5
    rising = noise.figures(amplifier(gain, added_for_factor(factors, gain), 300.15))
    falling = noise.figures(amplifier(gain, added_for_factor(factors[::-1], gain), 300.15))
    assert rising["nf_max_db"] == pytest.approx(10 * np.log10(3.0), abs=1e-6)
    assert rising["nf_max_ghz"] == pytest.approx(10.6)
    assert falling["nf_max_db"] == pytest.approx(10 * np.log10(3.0), abs=1e-6)
    assert falling["nf_max_ghz"] == pytest.approx(3.1)


def test_band_average_is_taken_on_the_factor():
    gain = 2.5
    values = noise.figures(amplifier(gain, added_for_factor(np.array([2.0, 3.0, 4.0]), gain), 300.15))
    assert values["nf_average_db"] == pytest.approx(10 * np.log10(3.0), abs=1e-6)


def test_device_shares_and_parts():
    values = noise.figures(amplifier(2.5, added_for_factor(2.0, 2.5), 300.15))
    assert values["share_q_xlna_xq1_6p85ghz_pct"] == pytest.approx(100.0)
    assert not any("_ic_" in name for name in values)


def test_missing_source_resistor_fails():
    vectors = amplifier(2.5, added_for_factor(2.0, 2.5), 300.15)
    del vectors["onoise_rsource"]
    with pytest.raises(MeasureError):
        noise.figures(vectors)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise.raw").write_text("Title: test\nPlotname: Noise\nNo. Variables: 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert "noise:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert "no such file" in capsys.readouterr().err
