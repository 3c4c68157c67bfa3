import re
import subprocess

HIGH = 3.3
EDGE = 1e-9


def pwl(name, node, edges, start_high):
    """A PWL source whose level crosses half supply at each of edges (s), alternating from start_high."""
    level = HIGH if start_high else 0.0
    points = [(0.0, level)]
    for time in sorted(edges):
        points.append((time - EDGE / 2, level))
        level = HIGH - level
        points.append((time + EDGE / 2, level))
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def run_deck(text, path):
    """Run an ngspice deck written to path and return its "name = number" figures and its output."""
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    output = run.stdout + run.stderr
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values, output
