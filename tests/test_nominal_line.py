import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("nominal_line", ROOT / "model/nominal_line.py")
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)


def test_ends_of_the_line():
    assert line.temperature(0.272 * 128, 128) == pytest.approx(-40.0)
    assert line.temperature(0.462 * 4096, 4096) == pytest.approx(125.0)


def test_room_temperature_code():
    # 44 of 128 is mu = 0.344, about 22.31 C
    assert line.temperature(44, 128) == pytest.approx(22.31, abs=0.01)


def test_log_without_code_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("conversion_fast tt: vbe_v=0.7\n")
    assert line.main(str(log)) == 1


def test_log_with_code(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("conversion_fast tt: code=44, cycles=128, vbe_v=0.7\n")
    assert line.main(str(log)) == 0
    assert "22.3 C" in capsys.readouterr().out
