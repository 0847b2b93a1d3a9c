# ==============================================================================
# test_pex.py    Tests of the finger merge of extracted netlists
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import pex  # noqa: E402

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).resolve().parents[1] / "tools" / "pex.py"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("XM")}


def field(line, name):
    for item in line.split():
        if item.startswith(name + "="):
            return item.split("=", 1)[1]
    raise KeyError(name)


def test_fingers_merge_into_the_schematic_device():
    merged = devices(pex.merge(CASES / "pex_extracted.spice", CASES / "pex_schematic.sp", CASES / "pex_parameters.lib"))
    line = merged["XMin"]
    assert line.split()[1:6] == ["out", "in", "mid", "vss", "sg13_lv_nmos"]
    assert field(line, "w") == "4u" and field(line, "ng") == "2"
    # one finger drains to out, the other has out as its source
    assert pex.value(field(line, "ad")) == pytest.approx(1.0e-12)
    assert pex.value(field(line, "as")) == pytest.approx(1.4e-12)
    assert pex.value(field(line, "pd")) == pytest.approx(6e-6)
    assert pex.value(field(line, "ps")) == pytest.approx(9e-6)


def test_dummy_is_numbered_and_passives_kept():
    lines = pex.merge(CASES / "pex_extracted.spice", CASES / "pex_schematic.sp", CASES / "pex_parameters.lib")
    merged = devices(lines)
    assert set(merged) == {"XMin", "XMtail", "XMx1"}
    assert "C0 out in 1.5e-15" in lines
    assert "X4 mid vss vss rsil l=2u w=1u" in lines
    assert lines[0].startswith(".subckt pair") and lines[-1] == ".ends"


def test_width_that_differs_keeps_a_number(tmp_path):
    schematic = (CASES / "pex_schematic.sp").read_text().replace("w=4u l=0.5u", "w=8u l=0.5u")
    (tmp_path / "schematic.sp").write_text(schematic)
    merged = devices(pex.merge(CASES / "pex_extracted.spice", tmp_path / "schematic.sp", CASES / "pex_parameters.lib"))
    assert "XMtail" not in merged and len(merged) == 3


def test_unreadable_value_stops_the_tool(tmp_path):
    broken = (CASES / "pex_extracted.spice").read_text().replace("w=4u", "w=four")
    (tmp_path / "extracted.spice").write_text(broken)
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "extracted.spice"),
                             str(CASES / "pex_schematic.sp"), str(tmp_path / "out.spice"),
                             str(CASES / "pex_parameters.lib")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "unreadable value" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_fringe_of_the_merged_fingers_goes_back_as_capacitors():
    lines = pex.merge(CASES / "pex_extracted.spice", CASES / "pex_schematic.sp", CASES / "pex_parameters.lib")
    # 2e-16 F per um of finger width, 4 um in two fingers: 0.4 fF per side
    assert "CfdMin in out 4e-16" in lines and "CfsMin in mid 4e-16" in lines
    assert not any(line.startswith(("CfdMtail", "CfsMtail", "CfdMx1", "CfsMx1")) for line in lines)


def test_fringe_is_read_from_the_kit_file():
    assert pex.fringe_per_um("sg13_lv_nmos", CASES / "pex_parameters.lib") == pytest.approx(2e-16)
    assert pex.fringe_per_um("sg13_lv_pmos", CASES / "pex_parameters.lib") == pytest.approx(1e-16)
    with pytest.raises(pex.NetlistError):
        pex.fringe_per_um("sg13_lv_nmos", CASES / "pex_schematic.sp")
