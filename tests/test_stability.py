# ==============================================================================
# test_stability.py    Tests of the mu measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest
import skrf

from uwbmeas import stability
from uwbmeas.sparams import MeasureError, largest, mu, smallest, swap_ports, two_port
from uwbmeas.raw import read

CASES = Path(__file__).parent / "cases"


def known():
    network = skrf.Network(str(CASES / "stability_known.s2p"))
    return network.f, network.s


def write_sp_raw(path, frequency, s):
    """ASCII raw file as ngspice writes it for an .sp analysis."""
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    lines = ["Title: test", "Date: none", "Plotname: SP Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        values = [f, s[point, 0, 0], s[point, 0, 1], s[point, 1, 0], s[point, 1, 1]]
        for index, value in enumerate(values):
            value = complex(value)
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{value.real:.12e},{value.imag:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def test_hand_worked_mu():
    frequency, s = known()
    assert mu(s) == pytest.approx([0.75 / 0.45, 0.91 / 0.516771], rel=1e-4)


def test_swapped_ports_give_the_other_mu():
    _, s = known()
    assert mu(swap_ports(s))[0] == pytest.approx(0.96 / 0.72, rel=1e-6)
    assert mu(swap_ports(s))[0] != pytest.approx(mu(s)[0], rel=0.05)


def test_touchstone_column_order_is_kept():
    _, s = known()
    assert s[0, 1, 0] == pytest.approx(2.0)
    assert s[0, 0, 1] == pytest.approx(0.1)


def test_doubled_gain_moves_mu():
    _, s = known()
    louder = s.copy()
    louder[:, 1, 0] *= 2
    assert mu(louder)[0] == pytest.approx(1.0, rel=1e-6)


def test_worst_in_either_order():
    frequency = np.array([1e9, 2e9])
    assert smallest(frequency, [1.7, 1.2], 0.5e9, 3e9) == (1.2, 2e9)
    assert smallest(frequency, [1.2, 1.7], 0.5e9, 3e9) == (1.2, 1e9)
    assert largest(frequency, [-9.0, -12.0], 0.5e9, 3e9) == (-9.0, 1e9)
    assert largest(frequency, [-12.0, -9.0], 0.5e9, 3e9) == (-9.0, 2e9)


def test_band_edges_limit_the_search():
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    values = np.array([0.1, 5.0, 4.0, 0.2])
    assert smallest(frequency, values, 2e9, 3e9) == (4.0, 3e9)


def test_run_folder_figures(tmp_path, monkeypatch, capsys):
    frequency, s = known()
    frequency = frequency * 10
    write_sp_raw(tmp_path / "stability.raw", frequency, s)
    assert read(tmp_path / "stability.raw").vectors["s_2_1"][0] == pytest.approx(2.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mu_min"]) == pytest.approx(0.75 / 0.45, abs=1e-4)
    assert float(printed["mu_min_ghz"]) == pytest.approx(10.0)
    assert float(printed["mu_prime_min"]) == pytest.approx(0.96 / 0.72, abs=1e-4)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    frequency, s = known()
    write_sp_raw(tmp_path / "stability.raw", frequency * 10, s)
    text = (tmp_path / "stability.raw").read_text()
    (tmp_path / "stability.raw").write_text(text[: len(text) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 1
    assert "stability:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path):
    frequency, s = known()
    write_sp_raw(tmp_path / "stability.raw", frequency, s)
    plot = read(tmp_path / "stability.raw")
    del plot.vectors["s_1_2"]
    with pytest.raises(MeasureError):
        two_port(plot)
