#!/usr/bin/env python3
"""Code error of a transistor-level conversion against the front end's own ratio."""
import os
import re
import sys
from pathlib import Path

# cap_cmim per unit area and per unit perimeter (kit model, um units)
CMIM_AREA_FF = 1.5
CMIM_PERIMETER_FF = 0.04

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CheckError(Exception):
    pass


def figures(log_text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", log_text, re.M)
        if not found:
            raise CheckError(f"figure {name} is missing from the run log")
        values[name] = float(found[-1])
    return values


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise CheckError(f"subcircuit {name} is missing from the netlist")
    return match.group(1).replace("\n+", " ")


def size(text, key):
    match = re.search(rf"\b{key}\s*=\s*({NUMBER})\s*(u|n)?\b", text, re.I)
    if not match:
        raise CheckError(f"no {key} on: {text.strip()}")
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2) and match.group(2).lower()]
    return float(match.group(1)) * scale


def branch_capacitance(netlist_text):
    """Summed cap_cmim capacitance (fF) of the VBE and PTAT branches of sc_network.

    A branch is told by the net that only its own top-plate NMOS switch reaches:
    gnd_bjt for the VBE branch, vbe_lo for the PTAT branch.
    """
    body = subcircuit(netlist_text, "sc_network")
    lines = [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]

    plates = {"vbe": set(), "ptat": set()}
    for fields in lines:
        if len(fields) > 5 and fields[5].lower() in ("sg13_hv_nmos", "sg13_lv_nmos"):
            drain, source = fields[1].lower(), fields[3].lower()
            for outer, inner in ((drain, source), (source, drain)):
                if outer == "vbe_lo":
                    plates["ptat"].add(inner)
                elif outer == "gnd_bjt":
                    plates["vbe"].add(inner)

    totals = {"vbe": 0.0, "ptat": 0.0}
    for fields in lines:
        if "cap_cmim" not in [field.lower() for field in fields]:
            continue
        nodes = {fields[1].lower(), fields[2].lower()}
        text = " ".join(fields)
        width, length = size(text, "w"), size(text, "l")
        capacitance = CMIM_AREA_FF * width * length + CMIM_PERIMETER_FF * 2 * (width + length)
        for branch, nets in plates.items():
            if nodes & nets:
                totals[branch] += capacitance
    for branch, total in totals.items():
        if total <= 0:
            raise CheckError(f"no {branch} branch capacitor found in sc_network")
    return totals


def expected_code(cycles, vbe, dvbe, alpha):
    if vbe <= 0 or dvbe <= 0 or cycles <= 0:
        raise CheckError(f"front end figures out of range: vbe {vbe}, dvbe {dvbe}, cycles {cycles}")
    return cycles * alpha * dvbe / (vbe + alpha * dvbe)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        values = figures(log, ["code", "vbe_v", "dvbe_v", "cycles"])
        totals = branch_capacitance((folder / "cells.spice").read_text())
        alpha = totals["ptat"] / totals["vbe"]
        expected = expected_code(values["cycles"], values["vbe_v"], values["dvbe_v"], alpha)
    except (OSError, CheckError) as error:
        print(f"conversion_check: {error}", file=sys.stderr)
        return 1
    print(f"alpha = {alpha:.5f}")
    print(f"expected_code = {expected:.3f}")
    print(f"code_error = {abs(values['code'] - expected):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
