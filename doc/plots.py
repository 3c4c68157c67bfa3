#!/usr/bin/env python3
"""Datasheet plots drawn from the signoff reports of the gostherm and core configurations."""
import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
MODES = ("fast", "lowpower")
MODE_NAMES = {"fast": "fast", "lowpower": "low-power"}
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
LINE_STYLES = ("-", "--", ":", "-.")
TRIM_LIMIT_C = 2.5
TRIM_STRETCH_C = 2.0
CODE_MAX = 4095

# Margin read back from the loop-gain file against the one the bench printed
MARGIN_TOLERANCE_DEG = 0.5

TRIM_LINE = re.compile(
    r"^(?P<kind>error|code)_(?P<mode>fast|lowpower)_v(?P<volts>\d+)p(?P<hundredths>\d{2})"
    r"_t(?P<sign>[mp])(?P<temp>\d+)(?P<unit>_c)?\s*=\s*(?P<value>\S+)\s*$"
)
TRIM_PREFIX = re.compile(r"^\s*(error|code)_(fast|lowpower)_")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_sample_(?P<sample>\d+)$")
FAILED_RUN = re.compile(r"^model_trim: ", re.M)
STATE_LINE = re.compile(r"^loop gain of state (?P<mode>fast|lowpower)_(?P<state>[a-z]+)_(?P<chop>[01]) "
                        r"written to loop_gain_(?P=mode)\.dat$")


class InputError(Exception):
    pass


# MODEL TRIM RUNS
def parse_trim_log(path):
    """Error and code of each (mode, supply, temperature) point in one model_trim command.log."""
    if not path.is_file():
        raise InputError(f"{path}: no command.log")
    errors, codes = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not TRIM_PREFIX.match(line):
            continue
        where = f"{path}:{number}"
        match = TRIM_LINE.match(line.strip())
        if not match:
            raise InputError(f"{where}: garbled line '{line.strip()}'")
        kind = match["kind"]
        if (kind == "error") != bool(match["unit"]):
            raise InputError(f"{where}: an error ends in _c and a code does not: '{line.strip()}'")
        supply = float(f"{match['volts']}.{match['hundredths']}")
        temp = int(match["temp"]) * (-1 if match["sign"] == "m" else 1)
        key = (match["mode"], supply, temp)
        try:
            value = float(match["value"])
        except ValueError:
            raise InputError(f"{where}: '{match['value']}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{where}: {match['value']} is not a finite number")
        if kind == "code":
            if value != int(value) or not 0 <= value <= CODE_MAX:
                raise InputError(f"{where}: code {match['value']} is not a 12-bit count")
            table = codes
        else:
            table = errors
        if key in table and table[key] != value:
            raise InputError(f"{where}: {kind} of {key} printed twice with different values")
        table[key] = value
    if not errors:
        raise InputError(f"{path}: no error_MODE_vSUPPLY_tTEMP_c lines")
    if set(errors) != set(codes):
        raise InputError(f"{path}: the error and code lines cover different points")
    missing = set(MODES) - {mode for mode, _, _ in errors}
    if missing:
        raise InputError(f"{path}: no points in mode {', '.join(sorted(missing))}")
    return errors, codes


def read_trim_runs(reports, corners):
    """Every model_trim run of the given corners, as {(corner, sample): (errors, codes)}."""
    folder = Path(reports) / "spec" / "model_trim"
    if not folder.is_dir():
        raise InputError(f"{folder}: no model_trim runs")
    runs = {}
    for run in sorted(folder.iterdir()):
        if not run.is_dir():
            continue
        match = RUN_FOLDER.match(run.name)
        corner, sample = (match["corner"], int(match["sample"])) if match else (run.name, 0)
        if corner not in corners:
            continue
        log = run / "command.log"
        # A sample whose bench stopped with its own message gave no value; it is left out and
        # the legend counts the samples drawn
        if log.is_file() and FAILED_RUN.search(log.read_text()) and "error_c =" not in log.read_text():
            print(f"plots: {corner} sample {sample} gave no value and is left out", file=sys.stderr)
            continue
        runs[(corner, sample)] = parse_trim_log(log)
    for corner in corners:
        if not any(key[0] == corner for key in runs):
            raise InputError(f"{folder}: no model_trim run at {corner}")
    points = {key: set(errors) for key, (errors, _) in runs.items()}
    first = next(iter(points))
    for key, keys in points.items():
        if keys != points[first]:
            raise InputError(f"{folder}: run {key[0]} sample {key[1]} has other points than "
                             f"{first[0]} sample {first[1]}")
    return runs


def spread_over_samples(runs):
    """{(corner, mode, supply, temp): (lowest, highest) error over the samples of that corner}."""
    gathered = {}
    for (corner, _), (errors, _) in runs.items():
        for (mode, supply, temp), value in errors.items():
            gathered.setdefault((corner, mode, supply, temp), []).append(value)
    return {key: (min(values), max(values)) for key, values in gathered.items()}


def spread_lines(spread, corner, mode, supply):
    """Temperatures with the lowest and the highest error at each, in rising temperature."""
    points = sorted((temp, low, high) for (c, m, s, temp), (low, high) in spread.items()
                    if c == corner and m == mode and s == supply)
    return [p[0] for p in points], [p[1] for p in points], [p[2] for p in points]


# OP-AMP LOOP GAIN
def read_loop_file(path):
    if not path.is_file():
        raise InputError(f"{path}: no loop-gain file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "gain_db", "phase_deg"]:
        raise InputError(f"{path}: the first line must name frequency, gain_db and phase_deg")
    frequency, gain, phase = [], [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: garbled line '{line.strip()}'")
        if frequency and values[0] <= frequency[-1]:
            raise InputError(f"{path}:{number}: frequency does not rise")
        frequency.append(values[0])
        gain.append(values[1])
        phase.append(values[2])
    if len(frequency) < 2:
        raise InputError(f"{path}: fewer than two points")
    return frequency, gain, phase


def phase_margin(frequency, gain, phase):
    """Unity-gain frequency and phase margin at the first downward crossing of 0 dB."""
    for index in range(1, len(frequency)):
        if gain[index - 1] > 0 >= gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            crossing = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return crossing, 180 + phase_at
    raise InputError("the loop gain never falls through 0 dB")


def printed_figure(text, name, path):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise InputError(f"{path}: expected one '{name} = ...' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise InputError(f"{path}: {name} = {found[0]} is not a number") from None


def read_loop_runs(reports, corners):
    """{(corner, mode): (state, frequency, gain, phase, crossing, margin)} from opamp_ac runs."""
    folder = Path(reports) / "spec" / "opamp_ac"
    loops = {}
    for corner in corners:
        run = folder / corner
        log = run / "run.log"
        if not log.is_file():
            raise InputError(f"{log}: no opamp_ac run at {corner}")
        text = log.read_text()
        states = {}
        for line in text.splitlines():
            match = STATE_LINE.match(line.strip())
            if match:
                states[match["mode"]] = (match["state"], match["chop"])
        for mode in MODES:
            if mode not in states:
                raise InputError(f"{log}: no loop-gain file written in mode {mode}")
            path = run / f"loop_gain_{mode}.dat"
            frequency, gain, phase = read_loop_file(path)
            try:
                crossing, margin = phase_margin(frequency, gain, phase)
            except InputError as error:
                raise InputError(f"{path}: {error}") from None
            printed = printed_figure(text, f"pm_{mode}_deg", log)
            if abs(margin - printed) > MARGIN_TOLERANCE_DEG:
                raise InputError(f"{path}: margin {margin:.2f} deg from the file, "
                                 f"{printed:.2f} deg printed in run.log")
            loops[(corner, mode)] = (states[mode], frequency, gain, phase, crossing, printed)
    return loops


# DRAWING
def footer(figure, source, run):
    figure.text(0.01, 0.01, f"Generated by doc/plots.py from {source}, {run}", fontsize=7,
                color="0.35")


def save(figure, output):
    # A 128-colour palette keeps each committed picture near 30 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90, format="png")
    plt.close(figure)
    output.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE).save(output, optimize=True)


def supply_styles(keys):
    supplies = sorted({supply for _, _, supply, _ in keys})
    return {supply: LINE_STYLES[index % len(LINE_STYLES)] for index, supply in enumerate(supplies)}


def draw_trim(runs, corners, source, run, output):
    spread = spread_over_samples(runs)
    styles = supply_styles(spread)
    samples = {corner: sum(1 for key in runs if key[0] == corner) for corner in corners}
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for axis, mode in zip(axes, MODES):
        for corner in corners:
            colour = COLOURS.get(corner)
            for supply, style in styles.items():
                temps, lowest, highest = spread_lines(spread, corner, mode, supply)
                if not temps:
                    continue
                axis.fill_between(temps, lowest, highest, color=colour, alpha=0.08, linewidth=0)
                axis.plot(temps, highest, style, marker=".", color=colour, label=f"{corner}, {supply:.2f} V")
                axis.plot(temps, lowest, style, marker=".", color=colour)
        for bound, pattern in ((TRIM_LIMIT_C, "-"), (TRIM_STRETCH_C, ":")):
            for sign in (1, -1):
                axis.axhline(sign * bound, color="0.5", linestyle=pattern, linewidth=0.8)
        axis.set_title(f"{MODE_NAMES[mode]} mode")
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("lowest and highest error after trim (C)")
    counts = ", ".join(f"{corner} {samples[corner]}" for corner in corners)
    axes[1].legend(fontsize=7, title=f"over the samples: {counts}", title_fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, source, run)
    save(figure, output)


def draw_code(runs, corners, source, run, output):
    keys = {(corner, mode, supply, temp) for (corner, _), (_, codes) in runs.items()
            for (mode, supply, temp) in codes}
    styles = supply_styles(keys)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for axis, mode in zip(axes, MODES):
        labelled = set()
        order = sorted(runs, key=lambda key: (corners.index(key[0]), key[1]))
        for corner, sample in order:
            codes = runs[(corner, sample)][1]
            for supply, style in styles.items():
                points = sorted((temp, code) for (m, s, temp), code in codes.items()
                                if m == mode and s == supply)
                label = f"{corner}, {supply:.2f} V"
                axis.plot([p[0] for p in points], [p[1] for p in points], style, linewidth=0.6,
                          color=COLOURS.get(corner), label=None if label in labelled else label)
                labelled.add(label)
        axis.set_title(f"{MODE_NAMES[mode]} mode, every sample")
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("code of a 4096-cycle conversion")
    axes[1].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, source, run)
    save(figure, output)


def draw_loop(loops, corners, source, run, output):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.4), sharex=True)
    for column, mode in enumerate(MODES):
        gain_axis, phase_axis = axes[0][column], axes[1][column]
        for corner in corners:
            state, frequency, gain, phase, crossing, margin = loops[(corner, mode)]
            colour = COLOURS.get(corner)
            name, chop = state
            label = f"{corner}, {name}, chop {chop}: {margin:.1f} deg at {crossing / 1e6:.2f} MHz"
            gain_axis.semilogx(frequency, gain, color=colour, linewidth=1, label=label)
            phase_axis.semilogx(frequency, phase, color=colour, linewidth=1)
            phase_axis.plot([crossing], [margin - 180], "o", color=colour, markersize=3)
        gain_axis.axhline(0, color="0.5", linewidth=0.8)
        phase_axis.axhline(-120, color="0.5", linestyle=":", linewidth=0.8)
        gain_axis.set_title(f"{MODE_NAMES[mode]} mode, state of lowest margin")
        gain_axis.legend(fontsize=7, loc="lower left")
        gain_axis.grid(alpha=0.3, which="both")
        phase_axis.grid(alpha=0.3, which="both")
        phase_axis.set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, source, run)
    save(figure, output)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("trim", "code", "loop"))
    parser.add_argument("--reports", required=True,
                        help="a configuration's signoff folder, such as build/signoff/gostherm")
    parser.add_argument("--run", required=True, help="the run the reports come from, named on the plot")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = tuple(corner for corner in args.corners.split(",") if corner)

    try:
        if args.plot == "loop":
            loops = read_loop_runs(args.reports, corners)
            draw_loop(loops, corners, f"{args.reports}/spec/opamp_ac", args.run, args.output)
        else:
            runs = read_trim_runs(args.reports, corners)
            draw = draw_trim if args.plot == "trim" else draw_code
            draw(runs, corners, f"{args.reports}/spec/model_trim", args.run, args.output)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
