#!/usr/bin/env python3
"""Characterise sg13_hv_nmos and sg13_hv_pmos at tt, 25 C for the op-amp sizing program."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE = 298.15
PHI_T = BOLTZMANN * TEMPERATURE / CHARGE

LENGTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS_LOW = 1.0
VDS_HIGH = 1.2
STEP = 0.002
VGS_TOP = 2.5
EARLY_IF = 5.0             # inversion level where gds is read
CAP_LENGTHS_UM = [1.0, 2.0, 4.0, 8.0]
MISMATCH_LIB = "sg13g2_moshv_mismatch.lib"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
"""


def models_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def sweep_commands(kind, length_um):
    source, drain, stop, step = ("vgn", "vdn", VGS_TOP, STEP) if kind == "nmos" else \
        ("vgp", "vdp", -VGS_TOP, -STEP)
    sign = 1 if kind == "nmos" else -1
    lines = [f"alterparam lch={length_um}u", "reset"]
    for vds in (VDS_LOW, VDS_HIGH):
        lines += [f"alter {drain} dc={sign * vds}",
                  f"dc {source} 0 {stop} {step}",
                  f"wrdata {kind}_{length_um}_{vds}.txt {'-' if kind == 'nmos' else ''}i({drain})"]
    return lines


def capacitance_commands(kind, length_um):
    gate, drain = ("vgn", "vdn") if kind == "nmos" else ("vgp", "vdp")
    sign = 1 if kind == "nmos" else -1
    tag = f"{kind}_{length_um}".replace(".", "p")
    return [
        f"alterparam lch={length_um}u", "reset",
        f"alter {gate} dc={sign * 3.0}", f"alter {drain} dc=0", f"alter {gate} ac=1",
        "ac lin 1 1e6 1e6",
        f"let cgg_{tag} = abs(imag(i({gate})))/(2*pi*1e6)",
        f"print cgg_{tag}",
        f"alter {gate} ac=0", f"alter {gate} dc=0", f"alter {drain} dc={sign * 1.0}",
        f"alter {drain} ac=1",
        "ac lin 1 1e6 1e6",
        f"let cdd_{tag} = abs(imag(i({drain})))/(2*pi*1e6)",
        f"print cdd_{tag}",
        f"alter {drain} ac=0",
    ]


def run_ngspice(workdir):
    ngspice_dir = models_dir()
    control = []
    for kind in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            control += sweep_commands(kind, length)
        for length in CAP_LENGTHS_UM:
            control += capacitance_commands(kind, length)
    deck = (HERE / "characterise.sp").read_text()
    deck = deck.replace("@MODELS@", str(ngspice_dir / "models"))
    deck = deck.replace("@CONTROL@", "\n".join(control))
    deck = deck.replace("wch=10u", f"wch={WIDTH_UM}u")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "characterise.sp").write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=ngspice_dir / "osdi"))
    result = subprocess.run(["ngspice", "-b", "characterise.sp"], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / "characterise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"characterise: ngspice failed, see {workdir / 'characterise.log'}")
    return result.stdout


def read_sweep(path):
    data = np.loadtxt(path, skiprows=1)
    return np.abs(data[:, 0]), np.abs(data[:, 1])


def inversion_from_ratio(ratio):
    """Inversion level at which gm/ID is `ratio` times its weak-inversion value."""
    return (2.0 / ratio - 1.0) ** 2 - 1.0


def extract_sweep(workdir, kind, length_um):
    vgs, current = read_sweep(workdir / f"{kind}_{length_um}_{VDS_LOW}.txt")
    _, current_high = read_sweep(workdir / f"{kind}_{length_um}_{VDS_HIGH}.txt")
    gm_over_id = np.gradient(np.log(current), vgs)

    # keep clear of the junction leakage floor
    valid = current > 1e3 * current.min()
    gm_over_id[~valid] = 0.0

    # weak-inversion slope, from the flat top of gm/ID
    peak = np.max(gm_over_id[valid])
    slope = 1.0 / (PHI_T * peak)

    # specific current, from every point in moderate inversion
    ratio = gm_over_id / peak
    window = valid & (ratio > 0.3) & (ratio < 0.8) & (vgs > vgs[np.argmax(gm_over_id)])
    specific = np.median(current[window] / inversion_from_ratio(ratio[window]))
    per_square = specific * length_um / WIDTH_UM

    # threshold as the gate voltage at if = 3
    inversion = current / specific
    threshold = float(np.interp(3.0, inversion, vgs))

    # output conductance at EARLY_IF
    vgs_early = np.interp(EARLY_IF, inversion, vgs)
    id_low = np.interp(vgs_early, vgs, current)
    id_high = np.interp(vgs_early, vgs, current_high)
    early = id_low * (VDS_HIGH - VDS_LOW) / (id_high - id_low)
    return {"length_um": length_um, "slope_factor": slope, "specific_current_per_square_a": per_square,
            "threshold_v": threshold, "early_voltage_v": early}


def monomial_fit(lengths, values):
    exponent, log_coefficient = np.polyfit(np.log(lengths), np.log(values), 1)
    return {"coefficient": float(np.exp(log_coefficient)), "exponent": float(exponent)}


def read_capacitances(stdout, kind):
    found = {}
    for name, tag, value in re.findall(r"^(c[gd][gd])_(\w+?)\s*=\s*([-+0-9.eE]+)", stdout, re.M):
        if tag.startswith(kind):
            length = float(tag.split("_", 1)[1].replace("p", "."))
            found[(name, length)] = float(value)
    gate = [found[("cgg", length)] for length in CAP_LENGTHS_UM]
    drain = [found[("cdd", length)] for length in CAP_LENGTHS_UM]
    slope, intercept = np.polyfit(CAP_LENGTHS_UM, gate, 1)
    return {
        "oxide_capacitance_f_per_um2": slope / WIDTH_UM,
        "overlap_capacitance_f_per_um": intercept / (2 * WIDTH_UM),
        "drain_capacitance_f_per_um": float(np.mean(drain)) / WIDTH_UM,
    }


def read_mismatch(kind):
    """A_VT in V um, read from the kit's own mismatch parameters."""
    text = (models_dir() / "models" / MISMATCH_LIB).read_text()
    match = re.search(rf"sg13g2_hv_{kind}_delvto_mm\s*=\s*([-+0-9.eE]+)", text)
    model = (models_dir() / "models" / "sg13g2_moshv_mod_mismatch.lib").read_text()
    if not match or f"sg13g2_hv_{kind}_delvto_mm/sqrt(m*l*w*1e12)" not in model:
        sys.exit(f"characterise: no threshold mismatch found for sg13_hv_{kind}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--output", default=str(HERE / "device_params.json"))
    args = parser.parse_args()
    workdir = Path(args.work).resolve()
    stdout = run_ngspice(workdir)

    devices = {}
    for kind in ("nmos", "pmos"):
        table = [extract_sweep(workdir, kind, length) for length in LENGTHS_UM]
        lengths = [row["length_um"] for row in table]
        device = {
            "model": f"sg13_hv_{kind}",
            "table": table,
            "slope_factor": monomial_fit(lengths, [row["slope_factor"] for row in table]),
            "specific_current_per_square_a": monomial_fit(
                lengths, [row["specific_current_per_square_a"] for row in table]),
            "early_voltage_v": monomial_fit(lengths, [row["early_voltage_v"] for row in table]),
            "threshold_v": float(np.median([row["threshold_v"] for row in table])),
            "a_vt_v_um": read_mismatch(kind),
        }
        device.update(read_capacitances(stdout, kind))
        devices[kind] = device

    params = {
        "generated": "by sizing/characterise.py from sizing/characterise.sp; do not edit",
        "corner": "tt", "temperature_c": TEMPERATURE - 273.15, "thermal_voltage_v": PHI_T,
        "width_um": WIDTH_UM, "vds_v": [VDS_LOW, VDS_HIGH], "early_inversion": EARLY_IF,
        "fits": "value = coefficient * (L/um)**exponent",
        "nmos": devices["nmos"], "pmos": devices["pmos"],
    }
    Path(args.output).write_text(json.dumps(params, indent=2) + "\n")
    for kind, device in devices.items():
        print(f"{kind}: n {device['table'][1]['slope_factor']:.3f}, "
              f"I_S/square {device['table'][1]['specific_current_per_square_a'] * 1e9:.1f} nA at L = 1 um, "
              f"Cox {device['oxide_capacitance_f_per_um2'] * 1e15:.2f} fF/um2, "
              f"A_VT {device['a_vt_v_um'] * 1e3:.1f} mV um")


if __name__ == "__main__":
    main()
