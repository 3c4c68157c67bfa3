import re
import shutil
from pathlib import Path

import pytest
from waveforms import pwl, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "conversion_fast.sp"
CYCLES = range(1, 10)  # clock cycles of 1 us; run covers 3 us to 8 us

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")




def phase_two(cycles, close_ns=20, open_ns=500):
    """Closing and opening times (s) of a phase 2 in each listed cycle."""
    edges = []
    for cycle in cycles:
        edges += [cycle * 1e-6 + close_ns * 1e-9, cycle * 1e-6 + open_ns * 1e-9]
    return edges


def deck(changes, vbe_top=None, ptat_top=None, ptat_bottom=None):
    text = BENCH.read_text()
    block = re.search(r"^\* PHASE 2 AGAINST.*?(?=^\* FRONT END AT THE PHASE ENDS)", text, re.M | re.S).group(0)
    vbe_top = phase_two(CYCLES[::2]) if vbe_top is None else vbe_top
    ptat_top = phase_two(CYCLES[1::2]) if ptat_top is None else ptat_top
    ptat_bottom = [] if ptat_bottom is None else ptat_bottom
    lines = ["* phase-2 margin on drawn waveforms",
             ".subckt retimed",
             pwl("vrun", "run_hv", changes["run_hv"], False),
             pwl("vreset", "int_rst_hv", changes["int_rst_hv"], True),
             "rrun run_hv 0 1meg", "rreset int_rst_hv 0 1meg",
             ".ends",
             ".subckt macro",
             "xdrive retimed",
             pwl("vtop_vbe", "v_top_hi", vbe_top, False),
             pwl("vbottom_vbe", "v_bot_vg_b", [], True),
             pwl("vtop_ptat", "p_top_lo", ptat_top, False),
             pwl("vbottom_ptat", "p_bot_vg_b", ptat_bottom, True),
             pwl("vsel", "sel", changes["sel"], False),
             pwl("vchop", "chop_hv", changes["chop_hv"], False),
             ".ends",
             "xmacro macro",
             ".control",
             "tran 1n 10u",
             "let half_hv = 1.65",
             "let tclk = 1u",
             "let run_start = 3u",
             "let run_end = 8u",
             block,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def figures(text, folder):
    return run_deck(text, folder / "margin.sp")


def us(*times):
    return [time * 1e-6 for time in times]


KNOWN = {"sel": us(3.52, 4.53, 6.54), "run_hv": us(3.525, 8.53), "int_rst_hv": us(3.524, 8.531),
         "chop_hv": us(5.527, 8.528)}


def test_known_margin(tmp_path):
    values, output = figures(deck(KNOWN), tmp_path)
    assert values["dr2_margin_ns"] == pytest.approx(20, abs=0.5), output[-2000:]
    assert values["phase_two_changes"] == 9


@pytest.mark.parametrize("signal, time, margin", [("chop_hv", 5.508, 8), ("sel", 4.507, 7)])
def test_worst_signal_sets_margin(tmp_path, signal, time, margin):
    changes = {name: list(times) for name, times in KNOWN.items()}
    changes[signal][1] = time * 1e-6
    values, output = figures(deck(changes), tmp_path)
    assert values["dr2_margin_ns"] == pytest.approx(margin, abs=0.5), output[-2000:]


def test_change_before_a_close(tmp_path):
    changes = {name: list(times) for name, times in KNOWN.items()}
    changes["sel"][2] = 6.006e-6
    values, output = figures(deck(changes), tmp_path)
    assert values["dr2_margin_ns"] == pytest.approx(14, abs=0.5), output[-2000:]


def test_change_inside_phase_two(tmp_path):
    changes = {name: list(times) for name, times in KNOWN.items()}
    changes["chop_hv"][0] = 5.3e-6
    values, output = figures(deck(changes), tmp_path)
    assert values["dr2_margin_ns"] < 0


def test_bottom_plate_alone_counts_as_closed(tmp_path):
    changes = {name: list(times) for name, times in KNOWN.items()}
    values, output = figures(deck(changes, ptat_bottom=us(6.1, 6.55)), tmp_path)
    assert values["dr2_margin_ns"] < 0


def test_no_phase_two_fails(tmp_path):
    values, output = figures(deck(KNOWN, vbe_top=[], ptat_top=[]), tmp_path)
    assert not values.get("dr2_margin_ns", -1) > 0


def test_missing_signal_fails(tmp_path):
    text = deck(KNOWN).replace("vchop chop_hv", "vchop chop_renamed")
    values, output = figures(text, tmp_path)
    assert "Error" in output or "error" in output
    assert not values.get("dr2_margin_ns", -1) > 0
