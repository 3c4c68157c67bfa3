#!/usr/bin/env python3
"""Size the two-stage Miller op-amp for both modes with one geometric program."""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gp import GeometricProgram, GeometricProgramError, gm_over_id_law, law_gap  # noqa: E402

HERE = Path(__file__).resolve().parent
MODES = ("fast", "lowpower")

# Units inside the program: um, uA, pF, V, MOhm, us (so uA/pF is V/us and 1/(MOhm pF) is rad/us)
TARGETS = {
    "load_pf": 2.0,
    "wiring_pf": {"first": 0.20, "mirror": 0.19, "output": 0.13, "miller": 0.04},  # from extraction
    # Floors 9.5 and 0.95 MHz at every corner. On the extracted op-amp opamp_ac reads slow_cold 19% below
    # tt and tt 2% below this model, so the targets sit 3% above the floors over both.
    "gbw_mhz": {"fast": 12.3, "lowpower": 1.23},
    # Phase budget at beta = 1, linear in each pole (atan x <= x) and without the lead of the LHP zero.
    # With the extracted wiring, the exact model of the rounded design then reads about 10 degrees
    # higher, and within 1 degree of opamp_ac at fast_hot, so 54.5 holds it near 62.5 degrees.
    "phase_margin_deg": 54.5,
    "dc_gain_db": 85.0,             # 80 at every corner; the Early model is taken at one bias
    "offset_sigma_v": 1.5e-3,
    "slew_v_per_us": {"fast": 2.0, "lowpower": 0.2},
    "vdsat_max_v": {"M5": 0.3, "M4": 0.5, "M2": 0.5},
    "input_inversion_max": 20.0,
    # x1 less mg that opamp_offset gave at tt without mismatch, less the model's own figure, for the
    # sizing before this one; the model leaves out M2's drain voltage, which is x1 and not mg
    "m2_gate_shift_mv": {"fast": -3.27, "lowpower": 0.60},
    "rz_gm2_fast": 2.0,             # Rz gm2 in fast mode; above 1 the zero is in the LHP, whose lead is not counted
    "budget_ua": {"fast": 30.0, "lowpower": 3.5},
    "reference_ua": 1.0,
    "bias_fraction": 0.25,          # bias branch current over tail current
    "width_um": [0.5, 400.0],
    "length_um": [0.5, 8.0],
    "cc_min_pf": 0.1,
    "grid_um": 0.05,
    "chopper_length_um": 0.45,
    "input_chopper_width_um": [1.0, 4.0],  # its diffusions on vg leak, so the width is capped
    "mirror_chopper_width_um": [0.5, 8.0],
}

# On-resistance of a 1 um wide chopper switch at L = 0.45 um, the worst of tt, slow_cold and
# fast_hot: hv PMOS in a well at vcm with its gate at 0 V and 1.4 V on the channel, and hv NMOS
# with its gate at vdda and 0.7 V on the channel (kit models, DC operating point).
SWITCH_OHM_UM = {"pmos": 12.0e3, "nmos": 2.2e3}

# Kit figures used in rounding (cap_cmim, rppd)
MIM_AREA_FF_PER_UM2 = 1.5
MIM_EDGE_FF_PER_UM = 0.04
CC_UNIT_PF = 0.1
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 70.0
RPPD_WIDTH_UM = 0.5


class DeviceParamsError(ValueError):
    pass


def load_device_params(path):
    path = Path(path)
    if not path.is_file():
        raise DeviceParamsError(f"device parameters {path} are missing; run sizing/characterise.py first")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DeviceParamsError(f"device parameters {path} are not valid JSON: {error}") from None
    if not isinstance(params, dict):
        raise DeviceParamsError(f"device parameters {path} do not hold an object")
    required = ["slope_factor", "specific_current_per_square_a", "early_voltage_v", "a_vt_v_um",
                "oxide_capacitance_f_per_um2", "overlap_capacitance_f_per_um", "drain_capacitance_f_per_um"]
    checks = {
        "slope_factor": (1.0, 2.5), "specific_current_per_square_a": (1e-9, 1e-5),
        "early_voltage_v": (0.1, 1e4), "a_vt_v_um": (1e-4, 0.1),
        "oxide_capacitance_f_per_um2": (1e-16, 1e-13), "overlap_capacitance_f_per_um": (1e-18, 1e-14),
        "drain_capacitance_f_per_um": (1e-18, 1e-13),
    }
    phi_t = params.get("thermal_voltage_v")
    if not isinstance(phi_t, (int, float)) or not 0.02 < phi_t < 0.04:
        raise DeviceParamsError(f"device parameters {path}: thermal_voltage_v missing or out of range")
    for kind in ("nmos", "pmos"):
        device = params.get(kind)
        if not isinstance(device, dict):
            raise DeviceParamsError(f"device parameters {path}: no {kind} entry")
        for key in required:
            value = device.get(key)
            if isinstance(value, dict):
                coefficient, exponent = value.get("coefficient"), value.get("exponent")
                if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (coefficient, exponent)):
                    raise DeviceParamsError(f"device parameters {path}: {kind}.{key} is not a monomial fit")
                value = coefficient
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DeviceParamsError(f"device parameters {path}: {kind}.{key} missing or not a number")
            low, high = checks[key]
            if not low <= value <= high:
                raise DeviceParamsError(f"device parameters {path}: {kind}.{key} = {value:g} "
                                        f"lies outside {low:g} to {high:g}")
    return params


class Device:
    """A kit device in program units, with its length-dependent figures as monomials in L."""

    def __init__(self, params, kind):
        self.kind = kind
        self.raw = params[kind]
        self.phi_t = params["thermal_voltage_v"]
        self.cox = self.raw["oxide_capacitance_f_per_um2"] * 1e12
        self.overlap = self.raw["overlap_capacitance_f_per_um"] * 1e12
        self.drain = self.raw["drain_capacitance_f_per_um"] * 1e12
        self.a_vt = self.raw["a_vt_v_um"]

    def _fit(self, key, length, scale=1.0):
        fit = self.raw[key]
        return fit["coefficient"] * scale * length ** fit["exponent"]

    def slope(self, length):
        return self._fit("slope_factor", length)

    def specific_per_square(self, length):
        return self._fit("specific_current_per_square_a", length, 1e6)

    def early(self, length):
        return self._fit("early_voltage_v", length)

    def gate(self, width, length):
        return (2.0 / 3.0) * self.cox * width * length + self.overlap * width


def gm_over_id_ceiling(device, length, inversion, guess, phi_t):
    """Monomial upper bound of gm/ID, exact at inversion level `guess`.

    log (sqrt(1 + if) + 1)^2 is convex in log if, so its tangent at the guess bounds it from below
    everywhere and the bound on gm/ID is valid at any inversion level.
    """
    root = math.sqrt(1 + guess)
    exponent = guess / (root * (root + 1))
    coefficient = (root + 1) ** 2 / guess ** exponent
    return 2.0 / (device.slope(length) * phi_t) * (coefficient * inversion ** exponent) ** -0.5


def miller_program(params, targets=TARGETS, guesses=None):
    """The program for both modes; `guesses` holds the inversion levels where the gm/ID ceilings touch."""
    guesses = guesses or {}
    nmos, pmos = Device(params, "nmos"), Device(params, "pmos")
    phi_t = params["thermal_voltage_v"]
    program = GeometricProgram()
    var = program.variable

    # SHARED GEOMETRY
    w1, l1, w3, l3, w2, l2 = var("W1"), var("L1"), var("W3"), var("L3"), var("W2"), var("L2")
    w4, w5, lp = var("W4"), var("W5"), var("Lp")
    cc, rz, ratio = var("Cc"), var("Rz"), var("k")
    w_ci, w_cm = var("Wci"), var("Wcm")
    low_w, high_w = targets["width_um"]
    low_l, high_l = targets["length_um"]
    for name, width in (("W1", w1), ("W3", w3), ("W2", w2), ("W4", w4), ("W5", w5)):
        program.at_most_one(f"{name} min", low_w / width)
        program.at_most_one(f"{name} max", width / high_w)
    for name, length in (("L1", l1), ("L3", l3), ("L2", l2), ("Lp", lp)):
        program.at_most_one(f"{name} min", low_l / length)
        program.at_most_one(f"{name} max", length / high_l)
    program.at_most_one("Cc min", targets["cc_min_pf"] / cc)
    for name, width, (low, high) in (("Wci", w_ci, targets["input_chopper_width_um"]),
                                     ("Wcm", w_cm, targets["mirror_chopper_width_um"])):
        program.at_most_one(f"{name} min", low / width)
        program.at_most_one(f"{name} max", width / high)

    # CHOPPER
    # Each pair gate sits behind one input switch, and each drain node carries two mirror switches.
    # A mirror switch also stands in series with Rz between the first stage and Cc.
    input_switch = SWITCH_OHM_UM["pmos"] * 1e-6 / w_ci
    mirror_switch = SWITCH_OHM_UM["nmos"] * 1e-6 / w_cm
    pair_gate = pmos.gate(w1, l1) + 2 * pmos.drain * w_ci

    # NODE CAPACITANCES
    # M2 is wider in low-power mode by a segment whose gate is switched to x1, so that its gate voltage
    # matches the mirror's in both modes (see `inversion_ratio`).
    wiring = targets["wiring_pf"]
    w2_low = var("W2 lowpower")
    program.at_most_one("M2 segment", w2 / w2_low)
    program.at_most_one("W2 lowpower max", w2_low / high_w)
    widths2 = {"fast": w2, "lowpower": w2_low}
    output = targets["load_pf"] + nmos.drain * w2_low + pmos.drain * w4 + wiring["output"]
    mirror = (2 * nmos.gate(w3, l3) + nmos.drain * w3 + pmos.drain * w1 + 4 * nmos.drain * w_cm
              + wiring["mirror"])
    miller = cc + wiring["miller"]

    sigma = targets["offset_sigma_v"]

    currents = {}
    objective = []
    for mode in MODES:
        tail, second = var(f"I5 {mode}"), var(f"I4 {mode}")
        if1, if3, if2, if4, if5 = (var(f"if{n} {mode}") for n in ("1", "3", "2", "4", "5"))
        g1, g3, g2 = var(f"gm/ID1 {mode}"), var(f"gm/ID3 {mode}"), var(f"gm/ID2 {mode}")
        currents[mode] = (tail, second)
        branch = tail / 2

        # current, size and inversion
        program.equal_one(f"M1 inversion {mode}", branch * l1 / (pmos.specific_per_square(l1) * w1 * if1))
        program.equal_one(f"M3 inversion {mode}", branch * l3 / (nmos.specific_per_square(l3) * w3 * if3))
        program.equal_one(f"M2 inversion {mode}", second * l2 / (nmos.specific_per_square(l2) * widths2[mode] * if2))
        first = (nmos.gate(widths2[mode], l2) + pmos.drain * w1 + nmos.drain * w3 + 4 * nmos.drain * w_cm
                 + wiring["first"])
        program.equal_one(f"M4 inversion {mode}", second * lp / (pmos.specific_per_square(lp) * w4 * if4))
        program.equal_one(f"M5 inversion {mode}", tail * lp / (pmos.specific_per_square(lp) * w5 * if5))

        # relaxed gm/ID law
        for name, device, length, gm_over_id, inversion in (("M1", pmos, l1, g1, if1), ("M3", nmos, l3, g3, if3),
                                                            ("M2", nmos, l2, g2, if2)):
            half = device.slope(length) * (phi_t / 2)
            program.at_most_one(f"{name} law {mode}", half ** 2 * gm_over_id ** 2 * inversion
                                + 2 * half * gm_over_id)

        # Where a figure gets worse as gm/ID rises (PM through gm1, offset through gm3), the program
        # takes a ceiling of gm/ID instead of the relaxed variable, which would otherwise sink below the law.
        ceiling1 = gm_over_id_ceiling(pmos, l1, if1, guesses.get(f"if1 {mode}", 1.0), phi_t)
        ceiling3 = gm_over_id_ceiling(nmos, l3, if3, guesses.get(f"if3 {mode}", 1.0), phi_t)

        # M2 at the inversion level where its gate voltage equals the mirror's avoids systematic offset
        program.equal_one(f"M2 matches M3 {mode}", guesses.get(f"rho {mode}", 1.0) * if3 / if2)
        if mode == "fast":
            # one mode is enough, since both currents scale by the same k; a second copy would be
            # a redundant equality that stalls the solver
            program.equal_one("M4 matches M5", if4 / if5)

        gm1, gm2 = g1 * branch, g2 * second
        omega = 2 * math.pi * targets["gbw_mhz"][mode]
        program.at_most_one(f"GBW {mode}", omega * miller / gm1)
        gm1 = ceiling1 * branch

        # phase budget at beta = 1 with atan(x) <= x
        budget = math.radians(90.0 - targets["phase_margin_deg"])
        terms = gm1 * (first * output + cc * first + cc * output) / (gm2 * cc ** 2)
        terms = terms + gm1 * rz * first / cc
        terms = terms + ceiling1 * mirror / (2 * cc * g3)
        terms = terms + gm1 * (input_switch * pair_gate + mirror_switch * (first + 2 * nmos.gate(w3, l3))) / cc
        if mode == "fast":
            program.at_most_one("Rz sets zero fast", targets["rz_gm2_fast"] / (rz * gm2))
        else:
            terms = terms + gm1 / gm2
        program.at_most_one(f"phase margin {mode}", terms / budget)

        gain = 10 ** (targets["dc_gain_db"] / 20)
        program.at_most_one(f"DC gain {mode}", gain * (1 / pmos.early(l1) + 1 / nmos.early(l3))
                            * (1 / nmos.early(l2) + 1 / pmos.early(lp)) / (g1 * g2))
        program.at_most_one(f"offset {mode}", (2 * pmos.a_vt ** 2 / (w1 * l1)
                                               + 2 * nmos.a_vt ** 2 * ceiling3 ** 2 / (g1 ** 2 * w3 * l3))
                            / sigma ** 2)
        slew = targets["slew_v_per_us"][mode]
        program.at_most_one(f"slew tail {mode}", slew * cc / tail)
        program.at_most_one(f"slew output {mode}", slew * (cc + output) / second)
        for name, inversion in (("M5", if5), ("M4", if4), ("M2", if2)):
            limit = (targets["vdsat_max_v"][name] / phi_t - 3) ** 2
            program.at_most_one(f"{name} saturation {mode}", (1 + inversion) / limit)
        program.at_most_one(f"input headroom {mode}", if1 / targets["input_inversion_max"])
        # A vanishing reward for gm/ID holds each relaxed variable on its law where no constraint binds it.
        objective.append((1 + targets["bias_fraction"]) * tail + second + 1e-2 * (1 / g1 + 1 / g2 + 1 / g3))

    program.equal_one("mode ratio tail", currents["fast"][0] / (ratio * currents["lowpower"][0]))
    program.equal_one("mode ratio output", currents["fast"][1] / (ratio * currents["lowpower"][1]))
    program.minimise(sum(objective[1:], objective[0]))
    return program, nmos, pmos


def solve(params, targets=TARGETS, passes=40):
    """Solve, then move the ceilings to the optimum's inversion levels and M2's inversion to the
    mirror's gate voltage, and solve again until they settle."""
    # M2's inversion starts below M3's, as the threshold against length asks; at equal ratios in both
    # modes the segment would vanish and the program would be degenerate.
    guesses = {"rho fast": 0.5, "rho lowpower": 0.35}
    nmos = Device(params, "nmos")
    table = params_table(nmos)
    start = {"W1": 10, "L1": 2, "W3": 2, "L3": 2, "W2": 10, "W2 lowpower": 12, "L2": 1, "W4": 10, "W5": 5, "Lp": 2,
             "Cc": 1, "Rz": 0.01, "k": 10,
             "Wci": 2, "Wcm": 2}
    for mode, scale in (("fast", 10.0), ("lowpower", 1.0)):
        start.update({f"I5 {mode}": scale, f"I4 {mode}": 4 * scale, f"gm/ID1 {mode}": 15,
                      f"gm/ID3 {mode}": 15, f"gm/ID2 {mode}": 15})
    for _ in range(passes):
        program, nmos, pmos = miller_program(params, targets, guesses)
        values = program.solve(start=start)
        update = {name: values[name] for name in values if name.startswith(("if1 ", "if3 "))}
        for mode in MODES:
            update[f"rho {mode}"] = inversion_ratio(nmos, params["thermal_voltage_v"], table, values["L2"],
                                                    values["L3"], values[f"if3 {mode}"],
                                                    1e-3 * targets["m2_gate_shift_mv"][mode])
        moved = [name for name in update if abs(math.log(update[name] / guesses.get(name, 1.0))) > 1e-4]
        guesses = update
        start = values
        if not moved:
            return program, values, nmos, pmos
    raise GeometricProgramError(f"gm/ID ceilings still moving after {passes} passes")


def equality_report(values, nmos, pmos, phi_t):
    """Distance of each active transistor from the equality of the relaxed law."""
    rows = []
    for mode in MODES:
        for name, device, length, gm_key, inversion_key in (
                ("M1a/M1b", pmos, values["L1"], "gm/ID1", "if1"),
                ("M2", nmos, values["L2"], "gm/ID2", "if2"),
                ("M3a/M3b", nmos, values["L3"], "gm/ID3", "if3")):
            slope = device.slope(length)
            gm_over_id = values[f"{gm_key} {mode}"]
            inversion = values[f"{inversion_key} {mode}"]
            rows.append({"device": name, "mode": mode, "inversion": inversion, "gm_over_id": gm_over_id,
                         "law": gm_over_id_law(slope, phi_t, inversion),
                         "gap": law_gap(slope, phi_t, gm_over_id, inversion)})
    return rows


def snap(value, grid=TARGETS["grid_um"]):
    return round(max(grid, round(value / grid) * grid), 6)


def params_table(device):
    return [(row["length_um"], row["threshold_v"]) for row in device.raw["table"]]


def threshold(table, length):
    """Threshold at `length`, linear in log L between the characterised lengths."""
    points = sorted(table)
    for (low_l, low_v), (high_l, high_v) in zip(points, points[1:]):
        if length <= high_l or (high_l, high_v) == points[-1]:
            share = math.log(length / low_l) / math.log(high_l / low_l)
            return low_v + share * (high_v - low_v)
    raise ValueError("no threshold table")


def gate_voltage(device, phi_t, table, length, inversion):
    """Gate-source voltage from the inversion level, all-inversion charge model."""
    root = math.sqrt(1 + inversion)
    return threshold(table, length) + device.slope(length) * phi_t * (root - 2 + math.log(root - 1))


def inversion_ratio(device, phi_t, table, length, mirror_length, mirror_inversion, shift=0.0):
    """Inversion level of M2 over M3's at which their gate voltages are equal, after `shift` (V)."""
    target = gate_voltage(device, phi_t, table, mirror_length, mirror_inversion) - shift
    low, high = math.log(mirror_inversion) - 6, math.log(mirror_inversion) + 6
    for _ in range(60):
        middle = (low + high) / 2
        if gate_voltage(device, phi_t, table, length, math.exp(middle)) < target:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2) / mirror_inversion


def matched_width(mirror, second, mode, fingers, nmos, phi_t, base=0.0, shift=0.0, grid=TARGETS["grid_um"]):
    """Width to add to `base` so that M2's gate voltage equals the mirror's in `mode`.

    The threshold falls with length, so equal inversion in M2 and M3 leaves tens of millivolts between
    their gate voltages and, through the first stage's gain, a systematic offset of some ten
    microvolts that chopping does not remove. No one width matches both modes, so M2 is matched in
    fast mode and its low-power segment adds the width that matches low-power mode.
    `mirror` and `second` are (width, length, {mode: current in uA}) of M3 and M2, and `shift` (V) is
    what the simulated gate voltages differ by beyond the model.
    """
    table = params_table(nmos)

    def inversion(width, length, current):
        return current / (nmos.specific_per_square(length) * width / length)

    def error(width):
        w3, l3, mirror_currents = mirror
        _, l2, second_currents = second
        return (gate_voltage(nmos, phi_t, table, l2, inversion(base + width, l2, second_currents[mode]))
                - gate_voltage(nmos, phi_t, table, l3, inversion(w3, l3, mirror_currents[mode])) + shift)

    step = grid * fingers
    candidates = [step * count for count in range(1, int(400 / step) + 1)]
    width = min(candidates, key=lambda width: abs(error(width)))
    return round(width, 6), error(width)


def build(values, nmos, pmos, phi_t, targets=TARGETS):
    """Round the optimum to drawable devices and work out the currents they will carry."""
    reference = targets["reference_ua"]
    tail_ratio = values["I5 fast"] / values["I5 lowpower"]
    bias_low = targets["bias_fraction"] * values["I5 lowpower"]

    # NMOS reference mirror: diode of D units, MB2 of L units, MB2F of F units switched in when fast;
    # the nearest ratios with at most 16 units in the diode and 4 in MB2
    def error(units):
        diode, low, total = units
        return (abs(math.log(reference * low / diode / bias_low))
                + abs(math.log(total / low / tail_ratio)))
    diode_units, low_units, fast_total = min(
        ((diode, low, max(low + 1, round(low * tail_ratio))) for diode in range(1, 17) for low in range(1, 5)),
        key=error)
    bias = {"lowpower": reference * low_units / diode_units, "fast": reference * fast_total / diode_units}

    # PMOS sources: bias diode 1 unit, tail 4 units, output stage N4 units
    output_units = max(1, round(4 * values["I4 fast"] / values["I5 fast"]))
    unit_width = snap(values["W5"] / 4)
    length_p = snap(values["Lp"])

    # NMOS reference mirror unit at inversion level 2 and L = 4 um
    length_b = 4.0
    unit_n = snap(length_b * (reference / diode_units) / (nmos.specific_per_square(length_b) * 2.0))

    def fingers(width, most=10.0):
        count = max(1, math.ceil(width / most))
        return count, snap(width / count) * count

    devices = {}
    ng1, w1 = fingers(values["W1"])
    ng3, w3 = fingers(values["W3"])
    ng2, w2 = fingers(values["W2"])
    ng2s, _ = fingers(values["W2 lowpower"] - values["W2"])
    l1, l3, l2 = snap(values["L1"]), snap(values["L3"]), snap(values["L2"])
    mirror_currents = (w3, l3, {mode: 2 * bias[mode] for mode in MODES})
    second_currents = (w2, l2, {mode: output_units * bias[mode] for mode in MODES})
    shift = {mode: 1e-3 * targets["m2_gate_shift_mv"][mode] for mode in MODES}
    w2, fast_error = matched_width(mirror_currents, second_currents, "fast", ng2, nmos, phi_t,
                                   shift=shift["fast"])
    w2s, low_error = matched_width(mirror_currents, second_currents, "lowpower", ng2s, nmos, phi_t, base=w2,
                                   shift=shift["lowpower"])
    gate_error = {"fast": fast_error, "lowpower": low_error}
    for name in ("M1a", "M1b"):
        devices[name] = {"model": "sg13_hv_pmos", "w_um": w1, "l_um": l1, "ng": ng1}
    for name in ("M3a", "M3b"):
        devices[name] = {"model": "sg13_hv_nmos", "w_um": w3, "l_um": l3, "ng": ng3}
    devices["M2"] = {"model": "sg13_hv_nmos", "w_um": w2, "l_um": l2, "ng": ng2}
    devices["M2S"] = {"model": "sg13_hv_nmos", "w_um": w2s, "l_um": l2, "ng": ng2s}
    devices["M4"] = {"model": "sg13_hv_pmos", "w_um": output_units * unit_width, "l_um": length_p,
                     "ng": output_units}
    devices["M5"] = {"model": "sg13_hv_pmos", "w_um": 4 * unit_width, "l_um": length_p, "ng": 4}
    devices["MB3"] = {"model": "sg13_hv_pmos", "w_um": unit_width, "l_um": length_p, "ng": 1}
    devices["MB1"] = {"model": "sg13_hv_nmos", "w_um": diode_units * unit_n, "l_um": length_b,
                      "ng": diode_units}
    devices["MB2"] = {"model": "sg13_hv_nmos", "w_um": low_units * unit_n, "l_um": length_b, "ng": low_units}
    devices["MB2F"] = {"model": "sg13_hv_nmos", "w_um": (fast_total - low_units) * unit_n, "l_um": length_b,
                       "ng": fast_total - low_units}
    devices["MSF"] = {"model": "sg13_hv_nmos", "w_um": 4.0, "l_um": 0.5, "ng": 1}

    # M2S gate switch and pull-down, and the inverter that gives their low-power level, at 2 um so that
    # the drawn source and drain tracks keep their spacing
    devices["MSW"] = {"model": "sg13_hv_nmos", "w_um": 2.0, "l_um": 0.45, "ng": 1}
    devices["MSP"] = {"model": "sg13_hv_nmos", "w_um": 2.0, "l_um": 0.45, "ng": 1}
    devices["MIP"] = {"model": "sg13_hv_pmos", "w_um": 2.0, "l_um": 0.45, "ng": 1}
    devices["MIN"] = {"model": "sg13_hv_nmos", "w_um": 2.0, "l_um": 0.45, "ng": 1}

    # chopper switches as two fingers, so that vg and the pair gate take the shared middle diffusion
    switch_length = targets["chopper_length_um"]
    for names, model, width in ((("MCAN", "MCAP", "MCBN", "MCBP"), "sg13_hv_pmos", values["Wci"]),
                                (("MCAD", "MCAX", "MCBD", "MCBX"), "sg13_hv_nmos", values["Wcm"])):
        for name in names:
            devices[name] = {"model": model, "w_um": 2 * snap(width / 2), "l_um": switch_length, "ng": 2}
    for device in devices.values():
        device["w_um"] = round(device["w_um"], 4)
        device["l_um"] = round(device["l_um"], 4)

    # Cc as equal cap_cmim units, Rz as one rppd
    cc_units = max(1, math.ceil(values["Cc"] / CC_UNIT_PF - 1e-6))
    unit_ff = 1000 * values["Cc"] / cc_units
    side = (-MIM_EDGE_FF_PER_UM * 4 + math.sqrt((MIM_EDGE_FF_PER_UM * 4) ** 2 + 4 * MIM_AREA_FF_PER_UM2
                                                 * unit_ff)) / (2 * MIM_AREA_FF_PER_UM2)
    side = snap(side)
    cc = cc_units * (MIM_AREA_FF_PER_UM2 * side ** 2 + 4 * MIM_EDGE_FF_PER_UM * side) / 1000
    rz_ohm = values["Rz"] * 1e6
    rz_length = snap((rz_ohm - RPPD_HEAD_OHM_UM / RPPD_WIDTH_UM) * (RPPD_WIDTH_UM + 0.006) / RPPD_SHEET_OHM)
    rz_built = RPPD_HEAD_OHM_UM / RPPD_WIDTH_UM + RPPD_SHEET_OHM * rz_length / (RPPD_WIDTH_UM + 0.006)

    # currents and operating points as built
    operating = {}
    for mode in MODES:
        tail = 4 * bias[mode]
        second = output_units * bias[mode]
        share = 1.0 if mode == "fast" else w2 / (w2 + w2s)
        for name, current in (("M1a", tail / 2), ("M1b", tail / 2), ("M3a", tail / 2), ("M3b", tail / 2),
                              ("M2", share * second), ("M2S", (1 - share) * second), ("M4", second), ("M5", tail), ("MB3", bias[mode]),
                              ("MB1", reference), ("MB2", bias["lowpower"]),
                              ("MB2F", bias[mode] - bias["lowpower"])):
            device = devices[name]
            kind = nmos if device["model"].endswith("nmos") else pmos
            if current <= 0:
                device[f"current_{mode}_ua"] = 0.0
                continue
            specific = kind.specific_per_square(device["l_um"]) * device["w_um"] / device["l_um"]
            inversion = current / specific
            device[f"current_{mode}_ua"] = round(current, 5)
            device[f"inversion_{mode}"] = round(inversion, 4)
            device[f"gm_over_id_{mode}"] = round(gm_over_id_law(kind.slope(device["l_um"]), phi_t, inversion), 3)
        operating[mode] = {"tail_ua": tail, "output_ua": second, "bias_ua": bias[mode],
                           "supply_ua": tail + second + bias[mode] + reference}
    return {"devices": devices,
            "cc": {"units": cc_units, "w_um": side, "l_um": side, "value_pf": round(cc, 4)},
            "rz": {"w_um": RPPD_WIDTH_UM, "l_um": rz_length, "value_kohm": round(rz_built / 1e3, 3)},
            "bias": {"reference_ua": reference, "diode_units": diode_units, "lowpower_units": low_units,
                     "fast_units": fast_total, "output_units": output_units},
            "operating": operating,
            "m2_gate_error_mv": {mode: round(1e3 * gate_error[mode], 3) for mode in MODES}}


def modelled_figures(built, nmos, pmos, phi_t, targets=TARGETS):
    """Hand-model figures of the rounded design, from the same equations as the program."""
    devices = built["devices"]
    cc = built["cc"]["value_pf"]
    rz = built["rz"]["value_kohm"] * 1e-3
    figures = {}
    m1, m3, m2, m4 = devices["M1a"], devices["M3a"], devices["M2"], devices["M4"]
    w_ci, w_cm = devices["MCAN"]["w_um"], devices["MCAD"]["w_um"]
    wiring = targets["wiring_pf"]
    widths2 = {"fast": m2["w_um"], "lowpower": m2["w_um"] + devices["M2S"]["w_um"]}
    output = targets["load_pf"] + nmos.drain * widths2["lowpower"] + pmos.drain * m4["w_um"] + wiring["output"]
    mirror = (2 * nmos.gate(m3["w_um"], m3["l_um"]) + nmos.drain * m3["w_um"] + pmos.drain * m1["w_um"]
              + 4 * nmos.drain * w_cm + wiring["mirror"])
    input_switch = SWITCH_OHM_UM["pmos"] * 1e-6 / w_ci
    mirror_switch = SWITCH_OHM_UM["nmos"] * 1e-6 / w_cm
    pair_gate = pmos.gate(m1["w_um"], m1["l_um"]) + 2 * pmos.drain * w_ci
    for mode in MODES:
        first = (nmos.gate(widths2[mode], m2["l_um"]) + pmos.drain * m1["w_um"] + nmos.drain * m3["w_um"]
                 + 4 * nmos.drain * w_cm + wiring["first"])
        g1, g2, g3 = m1[f"gm_over_id_{mode}"], m2[f"gm_over_id_{mode}"], m3[f"gm_over_id_{mode}"]
        gm1 = g1 * m1[f"current_{mode}_ua"]
        gm2 = g2 * m4[f"current_{mode}_ua"]
        gm3 = g3 * m3[f"current_{mode}_ua"]
        omega = gm1 / (cc + wiring["miller"])
        p2 = gm2 * cc / (first * output + cc * (first + output))
        zero = gm2 / (cc * (1 - gm2 * rz)) if gm2 * rz != 1 else math.inf
        phase = math.degrees(math.atan(omega / p2) + math.atan(omega * rz * first)
                             + math.atan(omega / (gm3 / mirror)) - math.atan(omega / (2 * gm3 / mirror))
                             + math.atan(omega * input_switch * pair_gate)
                             + math.atan(omega * mirror_switch * (first + 2 * nmos.gate(m3["w_um"], m3["l_um"]))))
        phase += math.degrees(math.atan(omega / zero)) if zero > 0 else -math.degrees(math.atan(omega / -zero))
        gain = (g1 / (1 / pmos.early(m1["l_um"]) + 1 / nmos.early(m3["l_um"]))
                * g2 / (1 / nmos.early(m2["l_um"]) + 1 / pmos.early(m4["l_um"])))
        offset = math.sqrt(2 * pmos.a_vt ** 2 / (m1["w_um"] * m1["l_um"])
                           + 2 * nmos.a_vt ** 2 * (g3 / g1) ** 2 / (m3["w_um"] * m3["l_um"]))
        figures[mode] = {"gbw_mhz": round(omega / (2 * math.pi), 3), "phase_margin_deg": round(90 - phase, 2),
                         "dc_gain_db": round(20 * math.log10(gain), 2), "offset_sigma_mv": round(offset * 1e3, 3),
                         "slew_v_per_us": round(min(devices["M5"][f"current_{mode}_ua"] / cc,
                                                    m2[f"current_{mode}_ua"] / (cc + output)), 3),
                         "supply_ua": round(built["operating"][mode]["supply_ua"], 4)}
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(HERE / "device_params.json"))
    parser.add_argument("--output", default=str(HERE / "opamp_sizes.json"))
    args = parser.parse_args()
    try:
        params = load_device_params(args.params)
    except DeviceParamsError as error:
        sys.exit(f"size_opamp: {error}")
    phi_t = params["thermal_voltage_v"]
    program, values, nmos, pmos = solve(params)

    print("OPTIMUM")
    for name in ("W1", "L1", "W3", "L3", "W2", "L2", "W4", "W5", "Lp"):
        print(f"  {name:4s} {values[name]:9.3f} um")
    print(f"  Cc   {values['Cc']:9.4f} pF    Rz {values['Rz'] * 1e3:8.2f} kOhm    k {values['k']:.3f}")
    print(f"  chopper widths: input {values['Wci']:.3f} um, mirror {values['Wcm']:.3f} um")
    for mode in MODES:
        print(f"  {mode:9s} I5 {values[f'I5 {mode}']:.4f} uA  I4 {values[f'I4 {mode}']:.4f} uA")
    active = [name for name, posynomial in program.inequalities.items() if posynomial.value(values) > 1 - 1e-4]
    print("  active constraints: " + ", ".join(active))

    print("RELAXED LAW (gap = 1 - left side; 0 is the equality)")
    rows = equality_report(values, nmos, pmos, phi_t)
    for row in rows:
        print(f"  {row['device']:8s} {row['mode']:9s} if {row['inversion']:8.4f}  gm/ID {row['gm_over_id']:7.3f}"
              f"  law {row['law']:7.3f} /V  gap {row['gap']:.2e}")

    built = build(values, nmos, pmos, phi_t)
    figures = modelled_figures(built, nmos, pmos, phi_t)
    print("AS BUILT")
    for name, device in built["devices"].items():
        print(f"  {name:5s} w {device['w_um']:8.3f} l {device['l_um']:6.3f} ng {device['ng']:3d}  "
              + "  ".join(f"{mode} {device.get(f'current_{mode}_ua', 0):.4f} uA if "
                          f"{device.get(f'inversion_{mode}', 0):.3f}" for mode in MODES))
    print(f"  Cc {built['cc']['units']} x cap_cmim {built['cc']['w_um']} um = {built['cc']['value_pf']} pF, "
          f"Rz rppd l {built['rz']['l_um']} um = {built['rz']['value_kohm']} kOhm")
    for mode in MODES:
        print(f"  {mode:9s} " + "  ".join(f"{key} {value}" for key, value in figures[mode].items()))
    print("  M2 against M3 gate voltage: " + ", ".join(f"{mode} {error} mV"
                                                       for mode, error in built["m2_gate_error_mv"].items()))
    print("BUDGET (op-amp branches, without the reference current from the PTAT core)")
    for mode in MODES:
        supply = figures[mode]["supply_ua"] - TARGETS["reference_ua"]
        verdict = "within" if supply <= TARGETS["budget_ua"][mode] else "over"
        print(f"  {mode:9s} {supply:.3f} uA, {verdict} the {TARGETS['budget_ua'][mode]} uA budget")

    result = {
        "generated": "by sizing/size_opamp.py from sizing/device_params.json; do not edit",
        "targets": TARGETS,
        "optimum": {name: value for name, value in values.items()},
        "relaxed_law": rows,
        **built,
        "modelled": figures,
    }
    Path(args.output).write_text(json.dumps(result, indent=2) + "\n")


if __name__ == "__main__":
    main()
