import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import supply_mismatch  # noqa: E402

LOG = """Circuit: gostherm supply spread
vdda_ua = 97.5
iu_ua = 0.9718
out_error_mv = 0.4
vdda_ua = 106.987
"""


def test_value_takes_the_last_print():
    assert supply_mismatch.value(LOG, "fast", "vdda_ua") == pytest.approx(106.987)
    assert supply_mismatch.value(LOG, "fast", "iu_ua") == pytest.approx(0.9718)


def test_value_refuses_a_missing_figure():
    with pytest.raises(supply_mismatch.BenchError):
        supply_mismatch.value(LOG, "fast", "flag_v")


def test_value_refuses_a_garbled_line():
    with pytest.raises(supply_mismatch.BenchError):
        supply_mismatch.value("flag_v = nan volts\n", "fast", "flag_v")


def test_value_does_not_take_a_longer_name():
    with pytest.raises(supply_mismatch.BenchError):
        supply_mismatch.value("seed_iu_ua = 0.97\n", "seed", "iu_ua")
