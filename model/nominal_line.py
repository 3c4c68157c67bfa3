#!/usr/bin/env python3
"""Temperature read from a conversion code through the nominal, untrimmed line."""
import re
import sys

# Ones density at the range ends for alpha = 7 (front_end_curvature at tt)
MU_COLD, TEMP_COLD = 0.272, -40.0
MU_HOT, TEMP_HOT = 0.462, 125.0


def temperature(code, cycles):
    mu = code / cycles
    return TEMP_COLD + (mu - MU_COLD) * (TEMP_HOT - TEMP_COLD) / (MU_HOT - MU_COLD)


def main(path):
    text = open(path).read()
    code = re.search(r"\bcode\s*=\s*(\d+(?:\.\d*)?)", text)
    cycles = re.search(r"\bcycles\s*=\s*(\d+(?:\.\d*)?)", text)
    if not code or not cycles:
        print(f"nominal_line: no code or cycle count in {path}", file=sys.stderr)
        return 1
    code, cycles = float(code.group(1)), float(cycles.group(1))
    print(f"code {code:.0f} of {cycles:.0f} cycles reads {temperature(code, cycles):.1f} C on the nominal line")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
