#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the conversion control and prints its routing and timing figures."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STAGE = "ihp-sg13g2/conversion_control/base"


class FlowError(Exception):
    pass


def run_logged(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def run_flow(work, cores):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # The stock flow's Makefile runs its stages one after another. Under `make -j 3 check` the outer
    # make's MAKEFLAGS reached it and ran it in parallel, where it stopped at once with no rule for
    # 2_1_floorplan.sdc, so the outer make's flags are not passed on.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
                f"NUM_CORES={cores}", "finish"], work / "flow.log", env)


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{source}: {key} is {value!r}, not a count")
    return value


def route_violations(work):
    """Routing DRC markers plus antenna violations, from the detailed router's metrics and report."""
    source = work / "logs" / STAGE / "5_2_route.json"
    markers_file = work / "reports" / STAGE / "5_route_drc.rpt"
    for path in (source, markers_file):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    metrics = json.loads(source.read_text())
    drc = metric(metrics, "detailedroute__route__drc_errors", source)
    antenna_nets = metric(metrics, "detailedroute__antenna__violating__nets", source)
    antenna_pins = metric(metrics, "detailedroute__antenna__violating__pins", source)

    # The marker file and the metric count the same violations
    markers = len(re.findall(r"^\s*violation type:", markers_file.read_text(), re.M))
    if markers != drc:
        raise FlowError(f"{markers_file} lists {markers} violations where the metrics give {drc}")
    return drc, antenna_nets, antenna_pins


def corner_slacks(work, corner):
    results = work / "results" / STAGE
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    env = dict(os.environ, TIMING_LIB=str(CORNER_LIBS[corner]), TIMING_RESULTS=str(results),
               TIMING_SDC=str(ROOT / "flow/conversion_control.sdc"))
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-exit", str(ROOT / "flow/timing.tcl")], log, env)
    return parse_slacks(log.read_text(), log)


def parse_slacks(text, source):
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError(f"{source} reports an error")
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^worst_{check}_ns = (\S+)$", text, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{source}: no single number for the worst {check} slack")
        slacks[check] = float(found[0])
    return slacks


def worst_slack(slacks):
    return min(slacks["setup"], slacks["hold"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build/flow")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the figures of the last run")
    args = parser.parse_args()
    try:
        if not args.reuse:
            run_flow(args.work, args.cores)
        drc, antenna_nets, antenna_pins = route_violations(args.work)
        print(f"drc_violations = {drc}")
        print(f"antenna_nets = {antenna_nets}")
        print(f"antenna_pins = {antenna_pins}")
        print(f"violations = {drc + antenna_nets}")
        for corner in CORNER_LIBS:
            slacks = corner_slacks(args.work, corner)
            print(f"setup_{corner}_ns = {slacks['setup']:.4f}")
            print(f"hold_{corner}_ns = {slacks['hold']:.4f}")
            print(f"slack_{corner}_ns = {worst_slack(slacks):.4f}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
