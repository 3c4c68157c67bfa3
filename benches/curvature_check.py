#!/usr/bin/env python3
"""Curvature left after the two-point trim, for each capacitor ratio, from the front-end sweep."""
import os
import re
import sys
from pathlib import Path

TRIM_KELVIN = (298, 378)
RATIOS = (6.5, 7.0, 7.5, 8.0, 8.5, 9.0)


def sweep(log_text):
    points = {}
    for kind, kelvin, value in re.findall(r"^(vbe|dvbe)_(\d+)\s*=\s*(\S+)\s*$", log_text, re.M):
        points.setdefault(int(kelvin), {})[kind] = float(value)
    return {kelvin: pair for kelvin, pair in points.items() if len(pair) == 2}


def residual(points, alpha):
    """Largest error (K) over the sweep after a straight-line trim of mu at the trim points."""
    mu = {kelvin: alpha * pair["dvbe"] / (pair["vbe"] + alpha * pair["dvbe"]) for kelvin, pair in points.items()}
    low, high = TRIM_KELVIN
    slope = (high - low) / (mu[high] - mu[low])
    errors = [low + slope * (value - mu[low]) - kelvin for kelvin, value in mu.items()]
    return max(errors, key=abs)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    points = sweep((folder / "run.log").read_text())
    if len(points) < 9 or not all(kelvin in points for kelvin in TRIM_KELVIN):
        print(f"curvature_check: {len(points)} complete points in the run log, 9 expected", file=sys.stderr)
        return 1

    for alpha in RATIOS:
        tag = str(alpha).replace(".", "p")
        print(f"residual_alpha_{tag}_k = {residual(points, alpha):.3f}")

    # finest search for the ratio with the smallest worst-case residual
    best = min((step / 100 for step in range(500, 1201)), key=lambda alpha: abs(residual(points, alpha)))
    print(f"best_alpha = {best:.2f}")
    print(f"best_residual_k = {residual(points, best):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
