import json
import re
import shutil
from pathlib import Path

import pytest
from waveforms import HIGH, pwl, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "switch_timing.sp"
CASES = json.loads((ROOT / "tests" / "cases" / "switch_timing_events.json").read_text())

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")




def switch_edges(branch):
    """Gate crossings of one branch for its selected phase-2 windows."""
    early = branch["early_ns"] * 1e-9
    top_one, bottom_one, top_two, bottom_two = [], [], [], []
    for start in branch["phase2"]:
        start *= 1e-6
        bottom_one_open = start + 1e-9
        top_one_open = bottom_one_open + early
        bottom_two_close = top_one_open + branch["gap_start_ns"] * 1e-9
        top_two_close = bottom_two_close + early
        bottom_two_open = start + 0.5e-6
        top_two_open = bottom_two_open + early
        bottom_one_close = top_two_open + branch["gap_end_ns"] * 1e-9
        top_one_close = bottom_one_close + early
        top_one += [top_one_open, top_one_close]
        bottom_one += [bottom_one_open, bottom_one_close]
        top_two += [top_two_close, top_two_open]
        bottom_two += [bottom_two_close, bottom_two_open]
    return top_one, bottom_one, top_two, bottom_two


def deck(case):
    text = BENCH.read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S).group(0)
    transient = re.search(r"^\.tran .*$", text, re.M).group(0)
    lines = ["* switch timing measurement on drawn waveforms",
             f"vdda_source vdda_ideal 0 {HIGH}",
             "vdda_driver_source vdda_driver 0 3.3", "rdda_driver vdda_driver 0 1meg",
             "vddd_driver_source vddd_driver 0 1.2", "rddd_driver vddd_driver 0 1meg"]
    for prefix in ("v", "p"):
        branch = case["vbe" if prefix == "v" else "ptat"]
        top_one, bottom_one, top_two, bottom_two = switch_edges(branch)
        one_name, two_name = ("v_top_gnd", "v_top_hi") if prefix == "v" else ("p_top_hi", "p_top_lo")
        lines.append(pwl(f"v{one_name}", one_name, top_one, True))
        lines.append(pwl(f"v{prefix}_bot_cm_b", f"{prefix}_bot_cm_b", bottom_one, False))
        lines.append(pwl(f"v{two_name}", two_name, top_two, False))
        lines.append(pwl(f"v{prefix}_bot_vg_b", f"{prefix}_bot_vg_b", bottom_two, True))
    lines.append(pwl("vsel", "sel", [t * 1e-6 for t in case["sel"]], False))
    lines += [".subckt retimed", pwl("vrun", "run_hv", [t * 1e-6 for t in case["run_hv"]], False),
              pwl("vreset", "int_rst_hv", [t * 1e-6 for t in case["int_rst_hv"]], True),
              "rrun run_hv 0 1meg", "rreset int_rst_hv 0 1meg", ".ends", "xdriver retimed",
              pwl("vchop", "chop_hv", [t * 1e-6 for t in case["chop_hv"]], False)]
    return "\n".join(lines + [transient, control, ".end"]) + "\n"


def figures(text, folder):
    return run_deck(text, folder / "measure.sp")


@pytest.mark.parametrize("name", sorted(CASES))
def test_switch_timing_case(name, tmp_path):
    case = CASES[name]
    values, output = figures(deck(case), tmp_path)
    for figure, expected in case["expect"].items():
        assert figure in values, f"{figure} missing\n{output[-2000:]}"
        if expected == "negative":
            assert values[figure] < 0
        else:
            assert values[figure] == pytest.approx(expected, abs=0.2)


def test_missing_chop_fails(tmp_path):
    text = deck(CASES["known"]).replace("vchop chop_hv", "vchop chop_hv_renamed")
    values, output = figures(text, tmp_path)
    assert "Error" in output or not values.get("dr2_margin_ns", -1) > 0


def test_missing_gate_fails(tmp_path):
    text = deck(CASES["known"]).replace("vp_top_lo p_top_lo", "vp_top_lo p_top_lo_renamed")
    values, output = figures(text, tmp_path)
    assert "Error" in output
    assert not values.get("gap_min_ns", -1) > 0
