#!/usr/bin/env python3
"""Error after the two-point trim from the model on a given parameter file, with some parameters set."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import block_runs
import trim
from dead_zone import read_parameters


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--folder", required=True)
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = read_parameters(arguments.params)
        for setting in arguments.set:
            name, _, value = setting.partition("=")
            if not name or not value:
                raise block_runs.BlockRunError(f"--set {setting} is not NAME=VALUE")
            params[name] = float(value)
        path = folder / "model_params.txt"
        block_runs.write_parameters(path, params)
        with ThreadPoolExecutor(max_workers=4) as pool:
            codes = block_runs.trim_codes(block_runs.compile_model(folder), path, pool)
        errors = trim.trim_errors(codes)
        point, error = trim.worst(errors)
    except (OSError, block_runs.BlockRunError, trim.TrimError) as problem:
        print(f"trim_with: {problem}", file=sys.stderr)
        return 1

    print(f"error_c = {abs(error):.4f}")
    print(f"worst_point = {trim.point_name(*point)}")
    print(f"supply_term_c = {trim.supply_term(errors):.4f}")
    for mode in block_runs.MODES:
        worst_mode = max((abs(value), key) for key, value in errors.items() if key[0] == mode)
        print(f"error_{mode}_c = {worst_mode[0]:.4f} at {trim.point_name(*worst_mode[1])}")
    for key in sorted(errors):
        print(f"error_{trim.point_name(*key)}_c = {errors[key]:.4f}  code {codes[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
