#!/usr/bin/env python3
"""Code of the model against temperature in fine steps near a ones density, at a finite and a near-infinite op-amp gain."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import block_runs

ALPHA_UNITS = ("c_ptat", "c_vbe")


def read_parameters(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise block_runs.BlockRunError(f"{path}:{number}: not a name and a value")
        params[fields[0]] = float(fields[1])
    return params


def ideal_mu(params, celsius, supply=3.3):
    vbe, dvbe = block_runs.vbe_model(params, celsius, supply)
    alpha = params.get("c_ptat", 14.0) / params.get("c_vbe", 2.0)
    return alpha * dvbe / (vbe + alpha * dvbe)


def temperature_at(params, target, low=-40.0, high=125.0):
    """Temperature of the ideal ones density target, by bisection, since mu rises with temperature."""
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ideal_mu(params, middle) < target else (low, middle)
    return (low + high) / 2


def plateau(points):
    """Longest temperature span over which the code holds one value, and that value."""
    best, start = (0.0, None), 0
    for index in range(1, len(points) + 1):
        if index == len(points) or points[index][1] != points[start][1]:
            span = points[index - 1][0] - points[start][0]
            if span > best[0]:
                best = (span, points[start][1])
            start = index
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--gain", type=float, required=True)
    parser.add_argument("--mu", type=float, default=0.4)
    parser.add_argument("--span", type=float, default=1.0, help="C either side of the target")
    parser.add_argument("--step", type=float, default=0.01)
    parser.add_argument("--folder", default="build/design_runs/dead_zone")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = read_parameters(arguments.params)
        centre = temperature_at(params, arguments.mu)
        vvp = block_runs.compile_model(folder)
        steps = round(2 * arguments.span / arguments.step)
        temperatures = [centre - arguments.span + index * arguments.step for index in range(steps + 1)]
        results = {}
        for name, gain in (("finite", arguments.gain), ("ideal", 1e9)):
            path = folder / f"params_{name}.txt"
            block_runs.write_parameters(path, dict(params, gain_fast=gain, gain_lowpower=gain))
            with ThreadPoolExecutor(max_workers=4) as pool:
                runs = [pool.submit(block_runs.run_model, vvp, path, celsius, 3.3, True) for celsius in temperatures]
                results[name] = [(celsius, run.result()[0], run.result()[1]) for celsius, run in zip(temperatures, runs)]
    except (OSError, block_runs.BlockRunError) as error:
        print(f"dead_zone: {error}", file=sys.stderr)
        return 1

    print(f"target_celsius = {centre:.4f}")
    for name, points in results.items():
        span, code = plateau(points)
        worst = max(abs(code_at - 4096 * mu) for _, code_at, mu in points)
        print(f"{name}_plateau_c = {span:.3f}")
        print(f"{name}_plateau_code = {code}")
        print(f"{name}_worst_code_error = {worst:.3f}")
    differing = sum(finite != ideal for (_, finite, _), (_, ideal, _) in zip(results["finite"], results["ideal"]))
    print(f"points_differing = {differing}")
    print(f"points = {len(temperatures)}")
    for (celsius, finite, mu), (_, ideal, _) in zip(results["finite"], results["ideal"]):
        print(f"point {celsius:8.3f} C  4096 mu {4096 * mu:9.3f}  finite {finite}  ideal {ideal}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
