import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("conversion_check", ROOT / "benches/conversion_check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

NETWORK = (ROOT / "tests/cases/sc_network_small.spice").read_text()


def test_expected_code_known_answer():
    # alpha 7.5, VBE 0.65 V, dVBE 53.6 mV: mu = 0.40200/1.05200 = 0.38213
    assert check.expected_code(128, 0.65, 0.0536, 7.5) == pytest.approx(48.913, abs=1e-3)


def test_expected_code_rejects_swapped_inputs():
    straight = check.expected_code(128, 0.65, 0.0536, 7.5)
    swapped = check.expected_code(128, 0.0536, 0.65, 7.5)
    assert abs(straight - swapped) > 50


def test_branch_ratio_from_netlist():
    totals = check.branch_capacitance(NETWORK)
    unit = 1.5 * 8 * 8 + 0.04 * 32
    assert totals["vbe"] == pytest.approx(2 * unit)
    assert totals["ptat"] == pytest.approx(3 * unit)


def test_figures_take_the_last_value():
    values = check.figures("code = 12\ncode = 47\nvbe_v = 6.5e-01\n", ["code", "vbe_v"])
    assert values == {"code": 47.0, "vbe_v": 0.65}


def test_missing_figure_fails():
    with pytest.raises(check.CheckError, match="dvbe_v"):
        check.figures("code = 47\nvbe_v = 0.65\n", ["code", "vbe_v", "dvbe_v"])


def test_garbled_figure_fails():
    with pytest.raises(check.CheckError):
        check.figures("code = forty-seven\n", ["code"])


def test_missing_branch_fails():
    without_ptat = NETWORK.replace("vbe_lo", "vbe_hi")
    with pytest.raises(check.CheckError, match="ptat"):
        check.branch_capacitance(without_ptat)


def test_missing_subcircuit_fails():
    with pytest.raises(check.CheckError, match="sc_network"):
        check.branch_capacitance("* empty\n")


def test_int_capacitor_from_netlist():
    totals = check.branch_capacitance(NETWORK)
    unit = 1.5 * 8 * 8 + 0.04 * 32
    assert totals["int"] == pytest.approx(unit)


def test_residue_known_answer():
    # one VBE packet (2 units, 0.65 V) and one PTAT packet (3 units, 53.6 mV) into one unit:
    # 1.3 + 0.1608 = 1.4608 V of vint per count
    totals = {"vbe": 2.0, "ptat": 3.0, "int": 1.0}
    assert check.residue_counts(1.4, 1.4 + 0.14608, 0.65, 0.0536, totals) == pytest.approx(0.1, abs=1e-9)


def test_residue_sign_follows_vint():
    totals = {"vbe": 2.0, "ptat": 14.0, "int": 16.0}
    up = check.residue_counts(1.40, 1.45, 0.72, 0.055, totals)
    down = check.residue_counts(1.45, 1.40, 0.72, 0.055, totals)
    assert up > 0 and down == pytest.approx(-up)
