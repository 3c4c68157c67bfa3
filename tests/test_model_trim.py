import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"model/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load("trim")
runs = load("block_runs")


# TWO-POINT TRIM
def test_trim_line_through_known_points():
    # 10 codes a kelvin, code 1000 at 25 C
    line = trim.trim_line(1000, 1800)
    assert trim.reading(1000, line) == pytest.approx(25.0)
    assert trim.reading(1800, line) == pytest.approx(105.0)
    assert trim.reading(600, line) == pytest.approx(-15.0)


def test_trim_errors_of_a_bent_line():
    codes = {("fast", 3.3, 25.0): 1000, ("fast", 3.3, 105.0): 1800, ("fast", 3.3, -40.0): 355,
             ("fast", 2.97, -40.0): 362}
    errors = trim.trim_errors(codes)
    assert errors["fast", 3.3, 25.0] == pytest.approx(0.0)
    assert errors["fast", 3.3, -40.0] == pytest.approx(0.5)
    assert errors["fast", 2.97, -40.0] == pytest.approx(1.2)
    assert trim.supply_term(errors) == pytest.approx(0.7)


def test_each_mode_has_its_own_trim():
    codes = {("fast", 3.3, 25.0): 1000, ("fast", 3.3, 105.0): 1800,
             ("lowpower", 3.3, 25.0): 1100, ("lowpower", 3.3, 105.0): 1900, ("lowpower", 3.3, 65.0): 1500}
    assert trim.trim_errors(codes)["lowpower", 3.3, 65.0] == pytest.approx(0.0)


def test_trim_taken_at_3p3_v_only():
    codes = {("fast", 3.3, 25.0): 1000, ("fast", 3.3, 105.0): 1800, ("fast", 3.63, 25.0): 990,
             ("fast", 3.63, 105.0): 1790}
    errors = trim.trim_errors(codes)
    assert errors["fast", 3.63, 25.0] == pytest.approx(-1.0)


def test_missing_trim_point_fails():
    with pytest.raises(trim.TrimError):
        trim.trim_errors({("fast", 3.3, 25.0): 1000, ("fast", 2.97, 105.0): 1800})


def test_equal_trim_codes_fail():
    with pytest.raises(trim.TrimError):
        trim.trim_line(1000, 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    errors = dict(list({("fast", 3.3, -40.0): 0.3, ("fast", 3.3, 125.0): -0.9, ("lowpower", 3.3, 0.0): 0.5}.items())[::order])
    point, error = trim.worst(errors)
    assert point == ("fast", 3.3, 125.0)
    assert error == pytest.approx(-0.9)


def test_point_names():
    assert trim.point_name("fast", 3.3, -40) == "fast_v3p30_tm40"
    assert trim.point_name("lowpower", 2.97, 125) == "lowpower_v2p97_tp125"
    assert trim.point_name("fast", 3.63, 0) == "fast_v3p63_tp0"


# FRONT-END FITS
KELVIN = np.arange(-40, 126, 5) + 273.15


def test_vbe_fit_recovers_its_parameters():
    ratio = KELVIN / runs.REFERENCE_KELVIN
    vbe = 1.17 - (1.17 - 0.72) * ratio - 3.5 * runs.thermal_voltage(KELVIN) * np.log(ratio) - 0.02 * (ratio - 1) ** 2
    fit, residual = runs.fit_vbe(KELVIN, vbe)
    assert fit["vbe_gap"] == pytest.approx(1.17, abs=1e-9)
    assert fit["vbe_ref"] == pytest.approx(0.72, abs=1e-9)
    assert fit["vbe_eta"] == pytest.approx(3.5, abs=1e-6)
    assert fit["vbe_square"] == pytest.approx(-0.02, abs=1e-6)
    assert residual < 1e-9


def test_vbe_fit_recovers_a_leakage_term():
    ratio = KELVIN / runs.REFERENCE_KELVIN
    vbe = (1.17 - (1.17 - 0.72) * ratio - 3.5 * runs.thermal_voltage(KELVIN) * np.log(ratio)
           + 2.3e-9 * runs.junction_leakage(KELVIN))
    fit, residual = runs.fit_vbe(KELVIN, vbe)
    assert fit["vbe_leak"] == pytest.approx(2.3e-9, rel=1e-6)
    assert fit["vbe_square"] == pytest.approx(0.0, abs=1e-6)
    assert residual < 1e-9


def test_junction_leakage_law():
    assert runs.junction_leakage(runs.REFERENCE_KELVIN) == pytest.approx(1.0)
    # silicon junction current doubles about every 8 K near 100 C
    doubling = runs.junction_leakage(381.15) / runs.junction_leakage(373.15)
    assert 1.8 < doubling < 2.3


def test_vbe_fit_fails_on_a_kinked_sweep():
    vbe = 0.72 - 2e-3 * (KELVIN - 298.15)
    vbe[5] += 1e-4
    with pytest.raises(runs.BlockRunError):
        runs.fit_vbe(KELVIN, vbe)


def test_dvbe_fit_recovers_ratio_and_slope():
    ratio = KELVIN / runs.REFERENCE_KELVIN
    dvbe = runs.thermal_voltage(KELVIN) * (math.log(8 * 1.02) + 0.01 * (ratio - 1) + 0.03 * (ratio - 1) ** 2)
    fit, _ = runs.fit_dvbe(KELVIN, dvbe)
    assert fit["ratio_error"] == pytest.approx(0.02, abs=1e-9)
    assert fit["dvbe_slope"] == pytest.approx(0.01, abs=1e-9)
    assert fit["dvbe_square"] == pytest.approx(0.03, abs=1e-9)


def test_dvbe_fit_sees_a_low_ratio():
    dvbe = runs.thermal_voltage(KELVIN) * math.log(8 * 0.97)
    assert runs.fit_dvbe(KELVIN, dvbe)[0]["ratio_error"] == pytest.approx(-0.03, abs=1e-9)


def test_offset_fit_is_a_quadratic_in_hundreds_of_kelvin():
    celsius = np.array([-40, 25, 85, 125])
    t = (celsius - 25) / 100
    c0, c1, c2 = runs.fit_offset(celsius, 1e-3 - 2e-4 * t + 5e-5 * t * t)
    assert (c0, c1, c2) == pytest.approx((1e-3, -2e-4, 5e-5), abs=1e-12)


def test_supply_slope_sign():
    assert runs.supply_slope([0.70, 0.71], [0.7066, 0.7166]) == pytest.approx(0.01)
    assert runs.supply_slope([0.7066], [0.70]) == pytest.approx(-0.01)


# LEAKAGE FIT
def test_leakage_fit_reads_slope_and_halving():
    celsius = np.arange(25, 126, 10)
    slope = 100e-12 * 0.5 ** ((125 - celsius) / 12.0)
    offsets = runs.LEAK_OFFSETS
    currents = [1e-16 + slope * offset for offset in offsets]
    current, hot_slope, halving = runs.fit_leakage(celsius, currents)
    assert hot_slope == pytest.approx(100e-12, rel=1e-9)
    assert halving == pytest.approx(12.0, rel=1e-6)
    assert current == pytest.approx(1e-16, rel=1e-6)


def test_leakage_fit_fails_on_a_falling_slope():
    celsius = np.arange(25, 126, 10)
    currents = [-slope for slope in (np.full(11, 1e-12) * offset for offset in runs.LEAK_OFFSETS)]
    with pytest.raises(runs.BlockRunError):
        runs.fit_leakage(celsius, currents)


# PACKETS
def model_step(units, step, error, offset):
    return -(units / runs.UNITS["int"]) * (step * (1 + error) - offset)


def test_packet_errors_recovered_with_offset_removed():
    vbe, dvbe, offset = 0.72, 0.055, 1.5e-3
    steps = [model_step(2, vbe, -0.004, offset), model_step(14, -dvbe, 0.002, offset)]
    vbe_error, ptat_error = runs.packet_errors(steps, [vbe, vbe], [dvbe, dvbe], offset)
    assert vbe_error == pytest.approx(-0.004, abs=1e-12)
    assert ptat_error == pytest.approx(0.002, abs=1e-12)


def test_packets_in_the_wrong_order_fail():
    vbe, dvbe = 0.72, 0.055
    steps = [model_step(14, -dvbe, 0, 0), model_step(2, vbe, 0, 0)]
    with pytest.raises(runs.BlockRunError):
        runs.packet_errors(steps, [vbe, vbe], [dvbe, dvbe], 0.0)


# RUN OUTPUT
def test_table_reads_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -40 0.79 -40 0.74\n 25 0.72 25 0.66\n")
    table = runs.read_table(path, 2, rows=2)
    assert table.tolist() == [[-40, 0.79, 0.74], [25, 0.72, 0.66]]


@pytest.mark.parametrize("text", ["-40 0.79 -40\n", "-40 0.79 -40 nan\n", "-40 0.79 -40 abc\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(runs.BlockRunError):
        runs.read_table(path, 2)


def test_short_or_missing_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("-40 0.79 -40 0.74\n")
    with pytest.raises(runs.BlockRunError):
        runs.read_table(path, 2, rows=2)
    with pytest.raises(runs.BlockRunError):
        runs.read_table(tmp_path / "none.txt", 2)


def test_figures_take_the_last_value_and_fail_when_missing():
    log = "offset_v = 1e-3\noffset_v = 2e-3\n"
    assert runs.figures(log, ["offset_v"])["offset_v"] == pytest.approx(2e-3)
    with pytest.raises(runs.BlockRunError):
        runs.figures(log, ["step_0"])


def test_circuit_keeps_subcircuits_and_drops_title_and_control(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.subckt x a\nr2 a 0 1k\n.ends\n.control\nop\n.endc\n.end\n")
    assert runs.circuit_of(deck) == "r1 a 0 1k\n.subckt x a\nr2 a 0 1k\n.ends\n"


def test_sweep_segments_start_at_the_corner():
    assert runs.temperature_sweeps(-40) == [("up", "temp -40 125 5")]
    assert runs.temperature_sweeps(125) == [("down", "temp 125 -40 -5")]
    assert [name for name, _ in runs.temperature_sweeps(25)] == ["up", "down"]
    with pytest.raises(runs.BlockRunError):
        runs.temperature_sweeps(27)


# MODEL IN ICARUS
@pytest.fixture(scope="module")
def short_model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return runs.compile_model(tmp_path_factory.mktemp("model"), short=True)


def test_model_code_follows_mu(short_model, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vbe_ref 0.72\n")
    code, mu = runs.run_model(short_model, params, 25, 3.3, True)
    assert abs(code - 128 * mu) < 1.0


def test_model_capacitor_ratio_moves_mu(short_model, tmp_path):
    low, high = tmp_path / "low.txt", tmp_path / "high.txt"
    low.write_text("c_ptat 13\n")
    high.write_text("c_ptat 15\n")
    assert runs.run_model(short_model, high, 25, 3.3, True)[1] > runs.run_model(short_model, low, 25, 3.3, True)[1]


def test_model_offset_held_unchopped_moves_the_code(short_model, tmp_path):
    chopped, held = tmp_path / "chopped.txt", tmp_path / "held.txt"
    text = "offset_fast_chop0 0.01\noffset_fast_chop1 -0.01\n"
    chopped.write_text(text)
    held.write_text(text + "chop_hold_low 1\n")
    code_chopped = runs.run_model(short_model, chopped, 25, 3.3, True)[0]
    code_held = runs.run_model(short_model, held, 25, 3.3, True)[0]
    # 10 mV against dVBE of about 55 mV makes the PTAT packets larger, so fewer VBE packets are
    # needed; chopped, the two halves cancel
    assert code_held > code_chopped + 3


def test_unknown_parameter_fails(short_model, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vbe_reff 0.72\n")
    with pytest.raises(runs.BlockRunError):
        runs.run_model(short_model, params, 25, 3.3, True)


def test_garbled_parameter_fails(short_model, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vbe_ref seven\n")
    with pytest.raises(runs.BlockRunError):
        runs.run_model(short_model, params, 25, 3.3, True)


# DECKS FROM THE PROJECT'S BENCHES
def test_packet_deck_moves_the_windows_and_sets_the_method():
    deck = runs.packet_deck("header.spice", "cells.spice", "lowpower", ramp="7u", method="trap")
    assert "pulse(0 {vddd} {(clock_start+0.5)/fclk}" in deck and "clock_start=0" in deck
    assert "reset_ideal 0 pwl(0 0 7u {vddd}\n+ {first_run/fclk+200n} {vddd}" in deck
    assert "{first_run/fclk+200n}" in deck and "{10/fclk" not in deck
    assert ".option method=trap reltol=1e-4" in deck and "method=gear" not in deck
    assert "pwl(0 0 7u {vdd})" in deck and "pwl(0 0 5u" not in deck
    assert ".param fclk=100000.0 mode=0 cycles=2" in deck
    fast = runs.packet_deck("header.spice", "cells.spice", "fast")
    assert "method=gear reltol=1e-4" in fast
    assert ".param first_run=30 clock_start=26" in fast
    tight = runs.packet_deck("header.spice", "cells.spice", "fast", reltol="5e-5")
    assert ".option method=gear reltol=5e-5 klu" in tight and "reltol=1e-4" not in tight


def test_conversion_deck_includes_the_sign_off_files():
    deck = runs.conversion_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in deck and "method=gear reltol=3e-4" in deck
    assert "method=trap reltol=3e-4" in runs.conversion_deck("h", "n", runs.CONVERSION_METHODS[1])


# SHARED PACKET RUNS
SAMPLE_HEADER = """* slow_cold sample 4
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=4 method=gear reltol=1e-4
.temp -40
.param vdd=2.97
"""


def test_nominal_header_drops_the_mismatch_and_the_seed():
    nominal = runs.nominal_header(SAMPLE_HEADER)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".lib /kit/models/cornerCAP.lib cap_wcs\n" in nominal
    assert ".option method=gear reltol=1e-4\n" in nominal
    assert "seed" not in nominal and "sample" not in nominal and ".temp -40\n" in nominal
    # two samples of a corner share one nominal header
    assert runs.nominal_header(SAMPLE_HEADER.replace("sample 4", "sample 9").replace("seed=4", "seed=9")) == nominal


def test_nominal_header_fails_on_mismatch_it_cannot_remove():
    with pytest.raises(runs.BlockRunError):
        runs.nominal_header(SAMPLE_HEADER + ".param mismatch_scale=1\n")


SHOW_LOG = """ Capacitor: Fixed capacitor
     device     c.xint.xcaps.xa.c1     c.xint.xcaps.xb.c1
      model                     C                     C
capacitance            1.01e-13           9.9e-14

 Capacitor: Fixed capacitor
     device     c.xint.xcaps.xc.c1
      model                     C
capacitance            2e-13
"""


def test_capacitor_values_read_each_device():
    values = runs.capacitor_values(SHOW_LOG)
    assert values == {"c.xint.xcaps.xa.c1": 1.01e-13, "c.xint.xcaps.xb.c1": 9.9e-14, "c.xint.xcaps.xc.c1": 2e-13}


def test_capacitor_values_fail_on_a_short_line():
    with pytest.raises(runs.BlockRunError):
        runs.capacitor_values(SHOW_LOG.replace("1.01e-13           9.9e-14", "1.01e-13"))


def test_capacitor_units_group_the_network_by_plates(tmp_path):
    lines = [".subckt other a b", "XCV9 vbe_bot vbe_top cap_cmim w=8u l=8u", ".ends other",
             ".subckt sc_network vss vcm vg vint"]
    lines += [f"XCV{k} vbe_bot vbe_top cap_cmim w=8u l=8u" for k in range(2)]
    lines += [f"XCP{k} ptat_bot ptat_top cap_cmim w=8u l=8u" for k in range(14)]
    lines += [f"XCI{k} vg vint cap_cmim w=8u l=8u" for k in range(16)]
    lines += ["XD0 vss vss cap_cmim w=8u l=8u", ".ends sc_network"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    groups = runs.capacitor_units(netlist)
    assert groups["vbe"] == ["xcv0", "xcv1"] and len(groups["ptat"]) == 14 and len(groups["int"]) == 16
    # a unit lost from a group fails rather than moving the ratio
    netlist.write_text("\n".join(line for line in lines if not line.startswith("XCP3 ")) + "\n")
    with pytest.raises(runs.BlockRunError):
        runs.capacitor_units(netlist)


def test_capacitor_deck_keeps_the_packet_circuit_and_runs_no_operating_point():
    deck = runs.capacitor_deck("header.spice", "cells.spice")
    circuit = runs.packet_deck("header.spice", "cells.spice", "fast")
    assert deck.startswith(circuit[:circuit.index("\n.control")])
    assert "tran 1p 2p uic" in deck and "show c : capacitance" in deck and "meas" not in deck


def test_shared_packet_run_runs_once_for_the_samples_of_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "PACKET_CACHE", tmp_path / "cache")
    calls = []

    def packet_run(folder, header, netlist, mode):
        calls.append((Path(header).read_text(), mode))
        (Path(folder) / f"packet_{mode}.log").write_text(f"step_0 = {len(calls)}\n")

    monkeypatch.setattr(runs, "packet_run", packet_run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sc_network a b\n.ends sc_network\n")
    logs = []
    for sample in (1, 2):
        folder = tmp_path / f"sample_{sample}"
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(SAMPLE_HEADER.replace("sample 4", f"sample {sample}").replace("seed=4", f"seed={sample}"))
        logs.append(runs.shared_packet_run(folder, runs.shared_packet_folder(header, netlist), "fast"))
        assert (folder / "packet_fast_nominal.log").read_text() == logs[-1]
    assert logs == ["step_0 = 1\n", "step_0 = 1\n"] and len(calls) == 1
    assert "mismatch" not in calls[0][0]
    # another bench's copy of the same netlist shares the run
    netlist.write_text("* The cells of bench model_match\n.subckt sc_network a b\n.ends sc_network\n")
    runs.shared_packet_run(tmp_path / "sample_1", runs.shared_packet_folder(tmp_path / "sample_1/header.spice", netlist),
                           "fast")
    assert len(calls) == 1
    # another netlist is another nominal run
    netlist.write_text(".subckt sc_network a b c\n.ends sc_network\n")
    runs.shared_packet_run(tmp_path / "sample_1", runs.shared_packet_folder(tmp_path / "sample_1/header.spice", netlist),
                           "fast")
    assert len(calls) == 2
