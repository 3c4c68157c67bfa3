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
# W and L must agree within 1 nm. The program puts every size on its 0.05 um grid and rounds it to
# 0.1 nm in the JSON, and six significant figures in the schematic are within 0.5 nm up to the
# 400 um width limit, so 1 nm admits the written form of a number but never a changed size.
SIZE_TOLERANCE_UM = 0.001
SIZES = ROOT / "sizing" / "opamp_sizes.json"
SCHEMATIC = ROOT / "xschem" / "opamp.sch"
WIDE_M2 = ROOT / "tests" / "cases" / "opamp_wide_m2.sch"
INSTANCE = re.compile(r"C \{[^{}]+\} -?[\d.]+ -?[\d.]+ \d \d \{(?P<attributes>[^{}]*)\}")


class SchematicError(Exception):
    pass


def schematic_devices(path):
    """Attributes of each named instance in an xschem schematic."""
    if not path.is_file():
        raise SchematicError(f"{path}: no schematic")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("v {xschem version="):
        raise SchematicError(f"{path}: not an xschem schematic")
    devices = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("C {"):
            continue
        match = INSTANCE.fullmatch(line)
        if not match:
            raise SchematicError(f"{path}:{number}: garbled instance line")
        attributes = dict(re.findall(r"(\w+)=(\S+)", match["attributes"]))
        name = attributes.get("name")
        if not name:
            raise SchematicError(f"{path}:{number}: instance without a name")
        if name in devices:
            raise SchematicError(f"{path}:{number}: {name} placed twice")
        devices[name] = attributes
    return devices


def micrometres(value):
    """A length as xschem carries it, 111.6u or 0.5e-6 (metres)."""
    if value.endswith("u"):
        return float(value[:-1])
    return float(value) * 1e6


def size_mismatches(schematic, sizes):
    """Every way in which the op-amp schematic departs from the sizing output; empty if none."""
    try:
        drawn = schematic_devices(schematic)
    except SchematicError as error:
        return [str(error)]
    problems = []

    def compare_length(name, key, expected):
        written = drawn[name].get(key)
        try:
            value = micrometres(written)
        except (AttributeError, ValueError):
            problems.append(f"{name} {key}={written} is not a length")
            return
        if not abs(value - expected) <= SIZE_TOLERANCE_UM:
            problems.append(f"{name} {key}={written} against {expected} um")

    def compare_count(name, key, written, expected):
        if str(written) != str(expected):
            problems.append(f"{name} {key}={written} against {expected}")

    # MOS DEVICES
    for name, device in sizes["devices"].items():
        if name not in drawn:
            problems.append(f"{name} is not in the schematic")
            continue
        if drawn[name].get("model") != device["model"]:
            problems.append(f"{name} model={drawn[name].get('model')} against {device['model']}")
        compare_length(name, "w", device["w_um"])
        compare_length(name, "l", device["l_um"])
        compare_count(name, "ng", drawn[name].get("ng"), device["ng"])
        compare_count(name, "m", drawn[name].get("m", "1"), 1)
    for name, attributes in drawn.items():
        if attributes.get("model", "").startswith("sg13_") and name not in sizes["devices"]:
            problems.append(f"{name} is not in the sizing output")

    # MILLER CAPACITOR AND ZERO RESISTOR
    arrays = [name for name in drawn if re.fullmatch(r"Cc\[\d+:\d+\]", name)]
    if len(arrays) != 1:
        problems.append(f"{len(arrays)} Cc arrays in the schematic")
    else:
        name = arrays[0]
        high, low = map(int, re.findall(r"\d+", name))
        compare_count(name, "units", abs(high - low) + 1, sizes["cc"]["units"])
        compare_length(name, "w", sizes["cc"]["w_um"])
        compare_length(name, "l", sizes["cc"]["l_um"])
        compare_count(name, "m", drawn[name].get("m"), 1)
    if "Rz" not in drawn:
        problems.append("Rz is not in the schematic")
    else:
        compare_length("Rz", "w", sizes["rz"]["w_um"])
        compare_length("Rz", "l", sizes["rz"]["l_um"])
        compare_count("Rz", "m", drawn["Rz"].get("m"), 1)
    return problems


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


def test_schematic_matches_sizes(sizes):
    assert size_mismatches(SCHEMATIC, sizes) == []


def test_wrong_width_fails(sizes):
    assert "M2 w=157.65u against 157.6 um" in size_mismatches(WIDE_M2, sizes)


def test_written_form_passes(tmp_path, sizes):
    width = sizes["devices"]["M1a"]["w_um"]
    changed = tmp_path / "opamp.sch"
    changed.write_text(re.sub(r"(name=M1a w=)\S+", rf"\g<1>{width * 1e-6:.7e}", SCHEMATIC.read_text()))
    assert size_mismatches(changed, sizes) == []


@pytest.mark.parametrize("edit, problem", [
    (lambda text: text.replace("name=MB1 w=", "name=MB1 w=x"), "MB1 w="),
    (lambda text: text.replace("name=MSF ", "name=MSF m=2 "), "MSF m=2"),
    (lambda text: text.replace("name=M5 ", "name=M5X "), "M5 is not in the schematic"),
    (lambda text: text.replace("Cc[24:0]", "Cc[9:0]"), "units=10"),
    (lambda text: text.replace("{name=Rz w=", "{name=Rz w"), "Rz w=None"),
    (lambda text: text.replace("lab=vdda}", "lab=vdda"), "garbled"),
    (lambda text: "\n".join(text.splitlines()[:100]) + "\n", "MSF is not in the schematic"),
    (lambda text: text.split("name=M2 w=")[0] + "name=M2 w=", "garbled"),
    (lambda text: "", "not an xschem schematic"),
])
def test_garbled_schematic_fails(tmp_path, sizes, edit, problem):
    changed = tmp_path / "opamp.sch"
    changed.write_text(edit(SCHEMATIC.read_text()))
    problems = size_mismatches(changed, sizes)
    assert any(problem in line for line in problems), problems


def test_missing_schematic_fails(tmp_path, sizes):
    assert size_mismatches(tmp_path / "opamp.sch", sizes) == [f"{tmp_path / 'opamp.sch'}: no schematic"]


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
