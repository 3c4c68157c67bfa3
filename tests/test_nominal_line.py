import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("nominal_line", ROOT / "model/nominal_line.py")
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)


def test_ends_of_the_line():
    assert line.temperature(0.28 * 128, 128) == pytest.approx(-40.0)
    assert line.temperature(0.47 * 4096, 4096) == pytest.approx(125.0)


def test_room_temperature_code():
    # 46 of 128 is mu = 0.359, about 28.93 C
    assert line.temperature(46, 128) == pytest.approx(28.93, abs=0.01)


def test_log_without_code_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("conversion_fast tt: vbe_v=0.7\n")
    assert line.main(str(log)) == 1


def test_log_with_code(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("conversion_fast tt: code=46, cycles=128, vbe_v=0.7\n")
    assert line.main(str(log)) == 0
    assert "28.9 C" in capsys.readouterr().out
