#!/usr/bin/env python3
"""Compiles and runs the Icarus benches of the conversion control and prints their figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL = ROOT / "rtl/conversion_control.sv"
GATES = ROOT / "build/logic/conversion_control_gates.v"
MODEL = ROOT / "model/gostherm_analog.sv"

# Die temperatures of the bench runs, C
TEMPERATURES = (-40, 25, 125)


class BenchError(Exception):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/icarus"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_logged(command, log):
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(text.splitlines()[-20:]))
    return text


def compile_bench(name, sources, defines=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    folder = work_folder()
    output = folder / f"{name}.vvp"
    output.unlink(missing_ok=True)
    run_logged(["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-o", output, *sources],
               folder / f"{name}_compile.log")
    return output


def simulate(bench, name, plusargs=()):
    return run_logged(["vvp", "-n", bench, *plusargs], work_folder() / f"{name}.log")


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} values of {name}, not one")
    return int(found[0])


def reset_run(variant, design, defines=()):
    name = f"logic_reset_{variant}"
    text = simulate(compile_bench(name, [*design, ROOT / "benches/logic_reset.sv"], defines), name)
    for line in re.findall(r"^UNKNOWN .*$", text, re.M):
        print(f"{variant}: {line}")
    return figure(text, "unknown_outputs", name)


def reset_test():
    # RTL hides X propagation, so the gate netlist is run as well
    gates = [GATES, KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v"]
    total = 0
    for variant, design, defines in (("rtl", [RTL], ()), ("gates", gates, ("GATES",))):
        unknown = reset_run(variant, design, defines)
        print(f"unknown_outputs_{variant} = {unknown}")
        total += unknown
    print(f"unknown_outputs = {total}")


# The model runs without packet errors, leakage and op-amp offset, so that the code must land within the
# quantisation and the dead zone of the model's own mu; model_trim and model_match judge the rest.
PARAMS = ROOT / "benches/logic_bench_params.txt"


def logic_bench(model):
    bench = compile_bench("logic_bench", [RTL, model, ROOT / "benches/logic_bench.sv"])
    total = 0
    for temperature in TEMPERATURES:
        name = f"logic_bench_{temperature}C"
        text = simulate(bench, name, [f"+temp_c={temperature}", f"+model_params={PARAMS}"])
        for line in re.findall(r"^FAIL .*$", text, re.M):
            print(f"{temperature} C: {line}")
        failures = figure(text, "failures", name)
        checks = figure(text, "checks", name)
        print(f"{temperature} C: {checks} checks, {failures} failed")
        total += failures
    print(f"failures = {total}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["reset", "bench"])
    parser.add_argument("--model", type=Path, default=MODEL, help="the model's source")
    args = parser.parse_args()
    try:
        if args.bench == "reset":
            reset_test()
        else:
            logic_bench(args.model)
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
