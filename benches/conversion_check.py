#!/usr/bin/env python3
"""Code error and analog error of a transistor-level conversion against the front end's own ratio."""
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
    """Summed cap_cmim capacitance (fF) of the VBE and PTAT branches and of C_int in sc_network.

    A branch is told by the net that only its own top-plate NMOS switch reaches:
    gnd_bjt for the VBE branch, vbe_lo for the PTAT branch. C_int joins vg and vint.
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

    plates["int"] = {"vg", "vint"}
    totals = {"vbe": 0.0, "ptat": 0.0, "int": 0.0}
    for fields in lines:
        if "cap_cmim" not in [field.lower() for field in fields]:
            continue
        nodes = {fields[1].lower(), fields[2].lower()}
        text = " ".join(fields)
        width, length = size(text, "w"), size(text, "l")
        capacitance = CMIM_AREA_FF * width * length + CMIM_PERIMETER_FF * 2 * (width + length)
        for branch, nets in plates.items():
            if (nodes == nets) if branch == "int" else (nodes & nets):
                totals[branch] += capacitance
    for branch, total in totals.items():
        if total <= 0:
            raise CheckError(f"no {branch} capacitor found in sc_network")
    return totals


def residue_counts(vint_start, vint_end, vbe, dvbe, totals):
    """Change of vint over the steered phases, in counts of one VBE plus one PTAT packet.

    A VBE packet moves vint down and a PTAT packet moves it up, so the code plus this
    residue equals 128 mu for a loop that moves exactly its packets.
    """
    packets = (totals["vbe"] * vbe + totals["ptat"] * dvbe) / totals["int"]
    return (vint_end - vint_start) / packets


def expected_code(cycles, vbe, dvbe, alpha):
    if vbe <= 0 or dvbe <= 0 or cycles <= 0:
        raise CheckError(f"front end figures out of range: vbe {vbe}, dvbe {dvbe}, cycles {cycles}")
    return cycles * alpha * dvbe / (vbe + alpha * dvbe)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        values = figures(log, ["code", "vbe_v", "dvbe_v", "cycles", "steered_cycles", "vint_start_v", "vint_end_v"])
        totals = branch_capacitance((folder / "cells.spice").read_text())
        if values["steered_cycles"] != values["cycles"]:
            raise CheckError(f"{values['steered_cycles']:.0f} phases 2 steered against {values['cycles']:.0f} counted")
        alpha = totals["ptat"] / totals["vbe"]
        expected = expected_code(values["cycles"], values["vbe_v"], values["dvbe_v"], alpha)
        residue = residue_counts(values["vint_start_v"], values["vint_end_v"],
                                 values["vbe_v"], values["dvbe_v"], totals)
    except (OSError, CheckError) as error:
        print(f"conversion_check: {error}", file=sys.stderr)
        return 1
    charge_error = values["code"] + residue - expected
    print(f"alpha = {alpha:.5f}")
    print(f"expected_code = {expected:.3f}")
    print(f"code_error = {abs(values['code'] - expected):.3f}")
    print(f"residue_counts = {residue:.4f}")
    print(f"charge_error_counts = {charge_error:.4f}")
    print(f"analog_error = {abs(charge_error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
