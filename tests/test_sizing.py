import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import gp  # noqa: E402
import size_opamp  # noqa: E402

# NMOS of a 0.35 um process, as in the common-source example of "CMOS Op-Amp Power Optimization in
# All Regions of Inversion Using Geometric Programming", Section 4 (typical textbook figures)
PHI_T = 0.02585
SLOPE = 1.3
MU_COX = 170e-6
CS_DEVICE = {
    "slope_factor": SLOPE,
    "thermal_voltage_v": PHI_T,
    "specific_current_per_square_a": 0.5 * SLOPE * MU_COX * PHI_T ** 2,
    "drain_capacitance_wd_f_per_m": 1.0e-9,      # 1 fF/um
    "drain_capacitance_pd_f": 5e-15,
}
LOAD = 1e-12
WIDTH_MIN = 0.4e-6
LENGTH_MIN = 0.35e-6


def brute_force(device, omega):
    """Least current over a grid of W, L and if, with the gm/ID law as an equality."""
    widths = np.geomspace(WIDTH_MIN, 5e-3, 700)
    lengths = np.geomspace(LENGTH_MIN, 3.5e-6, 8)
    inversions = np.geomspace(1e-3, 1e4, 5000)
    gm_over_id = 2 / (device["slope_factor"] * device["thermal_voltage_v"] * (np.sqrt(1 + inversions) + 1))
    best = math.inf
    for length in lengths:
        specific = device["specific_current_per_square_a"] * widths[:, None] / length
        current = specific * inversions[None, :]
        capacitance = LOAD + device["drain_capacitance_pd_f"] + device["drain_capacitance_wd_f_per_m"] * widths
        feasible = gm_over_id[None, :] * current >= omega * capacitance[:, None]
        if feasible.any():
            best = min(best, current[feasible].min())
    return best


@pytest.mark.parametrize("frequency", [1e6, 10e6, 100e6, 1e9])
def test_common_source_matches_brute_force(frequency):
    omega = 2 * math.pi * frequency
    optimum = gp.common_source(CS_DEVICE, LOAD, omega, WIDTH_MIN, LENGTH_MIN)
    reference = brute_force(CS_DEVICE, omega)
    assert optimum["current_a"] == pytest.approx(reference, rel=0.01)


@pytest.mark.parametrize("frequency", [1e6, 10e6, 100e6, 1e9])
def test_common_source_lies_on_equality(frequency):
    optimum = gp.common_source(CS_DEVICE, LOAD, 2 * math.pi * frequency, WIDTH_MIN, LENGTH_MIN)
    gap = gp.law_gap(SLOPE, PHI_T, optimum["gm_over_id"], optimum["inversion"])
    assert abs(gap) < 1e-3
    assert optimum["gm_over_id"] == pytest.approx(gp.gm_over_id_law(SLOPE, PHI_T, optimum["inversion"]), rel=1e-3)


def test_common_source_moves_with_device():
    omega = 2 * math.pi * 100e6
    base = gp.common_source(CS_DEVICE, LOAD, omega, WIDTH_MIN, LENGTH_MIN)["current_a"]
    doubled = dict(CS_DEVICE, slope_factor=2 * SLOPE)
    assert gp.common_source(doubled, LOAD, omega, WIDTH_MIN, LENGTH_MIN)["current_a"] > 1.5 * base
    assert brute_force(doubled, omega) > 1.5 * base


def test_weak_inversion_limit():
    # far below the GBW that needs moderate inversion, gm/ID is close to 1/(n phiT)
    optimum = gp.common_source(CS_DEVICE, LOAD, 2 * math.pi * 1e5, WIDTH_MIN, LENGTH_MIN)
    assert optimum["inversion"] < 0.1
    assert optimum["gm_over_id"] * SLOPE * PHI_T == pytest.approx(1.0, abs=0.05)


def test_law_gap_sign():
    law = gp.gm_over_id_law(SLOPE, PHI_T, 10.0)
    assert gp.law_gap(SLOPE, PHI_T, 0.5 * law, 10.0) > 0.1
    assert gp.law_gap(SLOPE, PHI_T, 2.0 * law, 10.0) < -0.1


def test_infeasible_program_raises():
    program = gp.GeometricProgram()
    x = program.variable("x")
    program.minimise(x)
    program.at_most_one("below", x / 1.0)
    program.at_most_one("above", 2.0 / x)
    with pytest.raises(gp.GeometricProgramError, match="infeasible"):
        program.solve()


def test_posynomial_rejects_negative_coefficient():
    with pytest.raises(gp.GeometricProgramError):
        gp.Posynomial([(-1.0, {"x": 1.0})])


# DEVICE PARAMETERS

def test_missing_device_parameters(tmp_path):
    with pytest.raises(size_opamp.DeviceParamsError, match="missing"):
        size_opamp.load_device_params(tmp_path / "device_params.json")


def test_garbled_device_parameters(tmp_path):
    path = tmp_path / "device_params.json"
    path.write_text('{"nmos": {"slope_factor": ')
    with pytest.raises(size_opamp.DeviceParamsError, match="not valid JSON"):
        size_opamp.load_device_params(path)


def test_device_parameter_out_of_range(tmp_path):
    params = json.loads((ROOT / "sizing" / "device_params.json").read_text())
    params["pmos"]["oxide_capacitance_f_per_um2"] *= 1e6
    path = tmp_path / "device_params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(size_opamp.DeviceParamsError, match="pmos.oxide_capacitance"):
        size_opamp.load_device_params(path)


def test_device_parameter_not_a_fit(tmp_path):
    params = json.loads((ROOT / "sizing" / "device_params.json").read_text())
    params["nmos"]["early_voltage_v"] = {"coefficient": "seven"}
    path = tmp_path / "device_params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(size_opamp.DeviceParamsError, match="nmos.early_voltage_v"):
        size_opamp.load_device_params(path)


# OP-AMP PROGRAM

@pytest.fixture(scope="module")
def opamp_solution():
    params = size_opamp.load_device_params(ROOT / "sizing" / "device_params.json")
    program, values, nmos, pmos = size_opamp.solve(params)
    return params, program, values, nmos, pmos


def test_opamp_active_devices_on_equality(opamp_solution):
    params, _, values, nmos, pmos = opamp_solution
    for row in size_opamp.equality_report(values, nmos, pmos, params["thermal_voltage_v"]):
        assert abs(row["gap"]) < 1e-3, row


def test_opamp_meets_targets(opamp_solution):
    _, _, values, _, _ = opamp_solution
    for mode in size_opamp.MODES:
        gm1 = values[f"gm/ID1 {mode}"] * values[f"I5 {mode}"] / 2
        gbw = gm1 / values["Cc"] / (2 * math.pi)
        assert gbw >= size_opamp.TARGETS["gbw_mhz"][mode] * (1 - 1e-6)
    assert values["I5 fast"] / values["I5 lowpower"] == pytest.approx(values["k"], rel=1e-6)


# SCHEMATIC AGAINST THE SIZING OUTPUT

def schematic_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if not line.startswith("C {"):
            continue
        attributes = dict(re.findall(r"(\w+)=([^\s}]+)", line))
        if "name" in attributes:
            devices[attributes["name"]] = attributes
    return devices


def micro(value):
    return float(value.rstrip("u")) if value.endswith("u") else float(value) * 1e6


def test_schematic_matches_sizes():
    sizes = json.loads((ROOT / "sizing" / "opamp_sizes.json").read_text())
    drawn = schematic_devices(ROOT / "xschem" / "opamp.sch")
    for name, device in sizes["devices"].items():
        assert name in drawn, f"{name} is not in xschem/opamp.sch"
        assert drawn[name]["model"] == device["model"]
        assert micro(drawn[name]["w"]) == pytest.approx(device["w_um"], rel=1e-6), name
        assert micro(drawn[name]["l"]) == pytest.approx(device["l_um"], rel=1e-6), name
        assert int(drawn[name]["ng"]) == device["ng"], name
    capacitors = [name for name in drawn if name.startswith("Cc[")]
    assert len(capacitors) == 1
    high, low = map(int, re.match(r"Cc\[(\d+):(\d+)\]", capacitors[0]).groups())
    assert high - low + 1 == sizes["cc"]["units"]
    assert micro(drawn[capacitors[0]]["w"]) == pytest.approx(sizes["cc"]["w_um"], rel=1e-6)
    assert micro(drawn["Rz"]["l"]) == pytest.approx(sizes["rz"]["l_um"], rel=1e-6)
    assert micro(drawn["Rz"]["w"]) == pytest.approx(sizes["rz"]["w_um"], rel=1e-6)


def test_schematic_parser_sees_a_change(tmp_path):
    text = (ROOT / "xschem" / "opamp.sch").read_text()
    changed = tmp_path / "opamp.sch"
    sizes = json.loads((ROOT / "sizing" / "opamp_sizes.json").read_text())
    width = sizes["devices"]["M2"]["w_um"]
    changed.write_text(re.sub(r"(name=M2 w=)[^\s]+", rf"\g<1>{2 * width}u", text))
    assert micro(schematic_devices(changed)["M2"]["w"]) == pytest.approx(2 * width)


def _numbers(tree, prefix=""):
    if isinstance(tree, dict):
        for key, value in tree.items():
            yield from _numbers(value, f"{prefix}/{key}")
    elif isinstance(tree, list):
        for index, value in enumerate(tree):
            yield from _numbers(value, f"{prefix}/{index}")
    else:
        yield prefix, tree


@pytest.mark.parametrize("name", ["device_params.json", "opamp_sizes.json"])
def test_committed_sizing_equals_the_rebuilt_one(name):
    rebuilt = ROOT / "build/sizing" / name
    assert rebuilt.exists(), "run make sizing first"
    fresh = dict(_numbers(json.loads(rebuilt.read_text())))
    committed = dict(_numbers(json.loads((ROOT / "sizing" / name).read_text())))
    assert fresh.keys() == committed.keys()
    for key, value in committed.items():
        if isinstance(value, float):
            assert fresh[key] == pytest.approx(value, rel=1e-6, abs=1e-12), key
        else:
            assert fresh[key] == value, key
