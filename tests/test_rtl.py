import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_conversion_control_sequences():
    bench = ROOT / "build/rtl/conversion_control_tb.vvp"
    assert bench.exists(), "run make logic first"
    result = subprocess.run(["vvp", "-n", str(bench)], capture_output=True, text=True)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, "the bench printed no summary:\n" + result.stdout[-2000:]
    passed, failed = map(int, summary.groups())
    assert passed > 0 and failed == 0, result.stdout[-4000:]
