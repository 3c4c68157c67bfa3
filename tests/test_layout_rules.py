import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/layout_rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import layout_rules  # noqa: E402


def write(path, shapes):
    """Write a one-cell GDS from (layer, datatype, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)


def count(path, rule):
    return layout_rules.check(path)[rule]


# LATCH-UP TIES
NPLUS = (1, 0, 0, 0, 2, 2)


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_tie_within_reach(tmp_path):
    gds = write(tmp_path / "near.gds", [NPLUS] + tie(12, 12))  # furthest N+ corner 17.0 um away
    assert count(gds, "LU.b") == 0
    assert run(gds).returncode == 0


def test_tie_out_of_reach(tmp_path):
    # The nearest corners are 18.4 um apart, but the far N+ corner is 21.2 um from the tie
    gds = write(tmp_path / "far.gds", [NPLUS] + tie(15, 15))
    assert count(gds, "LU.b") == 1
    assert run(gds).returncode == 1


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    gds = write(tmp_path / "well.gds", [NPLUS, (31, 0, -1, -1, 3, 3)])
    assert count(gds, "LU.b") == 0


# WIDE-LINE SPACING
def pair(layer, width, length, gap, narrow=0.2):
    return [(layer, 0, 0, 0, width, length), (layer, 0, width + gap, 0, width + gap + narrow, length)]


@pytest.mark.parametrize("rule, layer, width, length, good, bad", [
    ("M1.e Metal1", 8, 0.5, 5, 0.23, 0.2),
    ("Mn.e Metal3", 30, 0.5, 5, 0.25, 0.22),
    ("Mx.f Metal2", 10, 12, 20, 0.62, 0.5),
    ("TM2.c TopMetal2", 134, 6, 60, 5.2, 4.0),
])
def test_wide_spacing(tmp_path, rule, layer, width, length, good, bad):
    passing = write(tmp_path / "good.gds", pair(layer, width, length, good, narrow=max(0.2, width / 10)))
    failing = write(tmp_path / "bad.gds", pair(layer, width, length, bad, narrow=max(0.2, width / 10)))
    assert count(passing, rule) == 0
    assert count(failing, rule) >= 1
    assert run(passing).returncode == 0
    assert run(failing).returncode == 1


def test_short_run_beside_a_wide_line(tmp_path):
    shapes = [(30, 0, 0, 0, 0.5, 5), (30, 0, 0.72, 2, 0.92, 2.8)]  # 0.22 um gap over 0.8 um
    assert count(write(tmp_path / "short.gds", shapes), "Mn.e Metal3") == 0


def test_narrow_lines_keep_the_base_spacing(tmp_path):
    shapes = [(10, 0, 0, 0, 0.3, 5), (10, 0, 0.52, 0, 0.82, 5)]  # both under 0.39 um
    assert count(write(tmp_path / "narrow.gds", shapes), "Mn.e Metal2") == 0


# UNREADABLE INPUT
def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 1 and "no such GDS" in result.stdout


def test_unreadable_gds_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"this is not a stream file\n" * 4)
    result = run(str(garbage))
    assert result.returncode == 1 and "unreadable" in result.stdout


# DRAWN CORE
@pytest.mark.parametrize("cell", ["opamp", "sc_network"])
def test_drawn_core(cell):
    gds = ROOT / f"build/gds/{cell}.gds"
    result = run(str(gds))
    assert result.returncode == 0, result.stdout
    assert "layout rules PASS" in result.stdout
