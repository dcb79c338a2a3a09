import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import area  # noqa: E402
from wurx.measure import MeasurementError  # noqa: E402

TINY = ROOT / "tests/cases/area/tiny.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# nfet 2 x 1 plus 0.58 + 0.58, poly strip 0.83 x 14, mim 10 x 10, pnp 6.7 x 6.7
DEVICES = 3.16 + 11.62 + 100.0 + 44.89
INVERTER = 1.38 * 2.72


@pytest.fixture(scope="module")
def cells():
    return area.cell_areas(PDK / area.CELLS)


def tiny_area(path, cells):
    return area.block_area(path, "tiny", cells, PDK / area.KIT_LAYOUTS)


def test_tiny_netlist_of_known_area(cells):
    devices, kit = tiny_area(TINY, cells)
    assert devices == pytest.approx(DEVICES, abs=1e-6)
    assert kit == pytest.approx(INVERTER, abs=1e-6)
    assert area.estimate(devices, kit, 2.0) == pytest.approx(2.0 * DEVICES + INVERTER / 0.7, abs=1e-6)


def test_repeat_count_multiplies(tmp_path, cells):
    path = tmp_path / "tiny.spice"
    path.write_text(TINY.read_text().replace("w=10 l=10", "w=10 l=10 m=2"))
    devices, _ = tiny_area(path, cells)
    assert devices == pytest.approx(DEVICES + 100.0, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    (" ad=0.58", ""),
    ("w=0.35 l=10", "w=0.35"),
    ("w=2 l=1", "w=2 l=one"),
    ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_nothing"),
    ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99"),
    (".subckt tiny", ".subckt other"),
])
def test_garbled_netlist_fails(tmp_path, cells, old, new):
    path = tmp_path / "tiny.spice"
    text = TINY.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError):
        tiny_area(path, cells)


def test_empty_or_missing_netlist_fails(tmp_path, cells):
    with pytest.raises(MeasurementError):
        tiny_area(tmp_path / "missing.spice", cells)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt tiny A B\n.ends tiny\n")
    with pytest.raises(MeasurementError):
        tiny_area(empty, cells)


def test_logic_area(tmp_path, cells):
    path = tmp_path / "logic.v"
    path.write_text("module m(a, y);\n  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(b));\n"
                    "  sky130_fd_sc_hd__inv_1 u2 (.A(b), .Y(y));\nendmodule\n")
    assert area.logic_area(path, cells) == pytest.approx(2 * INVERTER, abs=1e-6)
    with pytest.raises(MeasurementError):
        area.logic_area(tmp_path / "missing.v", cells)


def test_drawn_area_of_a_known_box(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE names the python with the klayout module"
    gds = tmp_path / "box.gds"
    script = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\n"
              "top = layout.create_cell('box')\ntop.shapes(layout.layer(68, 20)).insert(db.Box(-1000, 500, 29000, 10500))\n"
              "layout.write(sys.argv[1])")
    subprocess.run([python, "-c", script, str(gds)], check=True)
    assert area.drawn_area(gds, python) == pytest.approx(30.0 * 10.0, rel=1e-9)
    with pytest.raises(MeasurementError):
        area.drawn_area(tmp_path / "missing.gds", python)


def test_rst_table_totals_and_shares():
    rows = [("small", 100.0, "drawn"), ("large", 300.0, "estimate")]
    lines = area.rst_table(rows, 4.0)
    assert "   * - macro total" in lines
    total = lines.index("   * - macro total")
    assert lines[total + 1:total + 3] == ["     - 400", "     - 100.0 %"]
    small = lines.index("   * - small")
    assert lines[small + 2] == "     - 25.0 %"
    large = lines.index("   * - large")
    assert lines[large + 2] == "     - 75.0 %"
