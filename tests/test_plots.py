import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CASE = ROOT / "tests/cases/model_trim_small"
SPREAD = ROOT / "tests/cases/model_trim_spread"


@pytest.fixture
def case(tmp_path):
    copy = tmp_path / "gostherm"
    shutil.copytree(CASE, copy)
    return copy


def trim_log(case, run="tt_sample_1"):
    return case / "spec/model_trim" / run / "command.log"


# MODEL TRIM LINES
def test_line_format():
    errors, codes = plots.parse_trim_log(trim_log(CASE, "slow_cold_sample_2"))
    assert errors[("fast", 2.97, -40)] == pytest.approx(1.3)
    assert errors[("lowpower", 3.63, 125)] == pytest.approx(0.03)
    assert codes[("fast", 3.3, 25)] == 1422
    assert len(errors) == 24


def test_spread_over_samples():
    runs = plots.read_trim_runs(CASE, plots.CORNERS)
    spread = plots.spread_over_samples(runs)
    assert spread[("slow_cold", "fast", 2.97, -40)] == pytest.approx((1.2, 1.3))
    assert spread[("fast_hot", "fast", 2.97, 125)] == pytest.approx((-0.65, -0.55))
    assert spread[("slow_cold", "lowpower", 3.63, -40)] == pytest.approx((1.38, 1.48))


def test_spread_keeps_both_signs():
    # The samples of this case fall on both sides of zero, so each bound comes from another sample
    spread = plots.spread_over_samples(plots.read_trim_runs(SPREAD, ("tt",)))
    assert spread[("tt", "fast", 2.97, -40)] == pytest.approx((-0.9, 0.6))
    assert spread[("tt", "lowpower", 3.63, 125)] == pytest.approx((-0.38, 0.32))
    temps, lowest, highest = plots.spread_lines(spread, "tt", "fast", 2.97)
    assert temps == [-40, 25, 125]
    assert lowest == pytest.approx([-0.9, -0.1, -0.5])
    assert highest == pytest.approx([0.6, 0.1, 0.2])


def test_spread_of_one_sample_is_its_value(case):
    for run in ("tt_sample_2", "slow_cold_sample_2", "fast_hot_sample_2"):
        shutil.rmtree(case / "spec/model_trim" / run)
    spread = plots.spread_over_samples(plots.read_trim_runs(case, plots.CORNERS))
    assert spread[("tt", "fast", 2.97, 125)] == pytest.approx((-0.35, -0.35))


@pytest.mark.parametrize("line", [
    "error_fast_v3p30_tm40_c = abc",
    "error_fast_v3p3_tm40_c = 0.1",
    "error_fast_v3p30_t40_c = 0.1",
    "error_fast_v3p30_tm40 = 0.1",
    "code_fast_v3p30_tm40_c = 1187",
    "code_fast_v3p30_tm40 = 1187.5",
    "code_fast_v3p30_tm40 = 5000",
    "error_fast_v3p30_tm40_c = nan",
    "error_lowpower_v3p30_tm40_c =",
])
def test_garbled_line_fails(case, line):
    log = trim_log(case)
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(plots.InputError):
        plots.parse_trim_log(log)


def test_other_figures_are_left_alone(case):
    log = trim_log(case)
    log.write_text(log.read_text() + "error_c = 1.2\ncode_span = 800\n")
    errors, _ = plots.parse_trim_log(log)
    assert len(errors) == 24


def test_missing_run_log_fails(case):
    trim_log(case).unlink()
    with pytest.raises(plots.InputError, match="no command.log"):
        plots.read_trim_runs(case, plots.CORNERS)


def test_sample_that_gave_no_value_is_left_out(case):
    trim_log(case, "tt_sample_2").write_text("model_trim: VBE packet is -7.348% off its capacitor ratio\n")
    runs = plots.read_trim_runs(case, plots.CORNERS)
    assert ("tt", 1) in runs and ("tt", 2) not in runs


def test_missing_corner_fails(case):
    shutil.rmtree(case / "spec/model_trim/fast_hot_sample_1")
    shutil.rmtree(case / "spec/model_trim/fast_hot_sample_2")
    with pytest.raises(plots.InputError, match="fast_hot"):
        plots.read_trim_runs(case, plots.CORNERS)


def test_missing_point_fails(case):
    log = trim_log(case)
    lines = [line for line in log.read_text().splitlines() if "lowpower_v3p63_tp125" not in line]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.InputError, match="other points"):
        plots.read_trim_runs(case, plots.CORNERS)


def test_code_without_error_fails(case):
    log = trim_log(case)
    lines = [line for line in log.read_text().splitlines() if line != "error_fast_v3p30_tm40_c = 0.95"]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.InputError, match="different points"):
        plots.parse_trim_log(log)


def test_missing_mode_fails(case):
    log = trim_log(case)
    lines = [line for line in log.read_text().splitlines() if "lowpower" not in line]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.InputError, match="lowpower"):
        plots.parse_trim_log(log)


def test_no_runs_fails(tmp_path):
    assert plots.main(["trim", "--reports", str(tmp_path), "--run", "test",
                       "--output", str(tmp_path / "trim.png")]) == 1
    assert not (tmp_path / "trim.png").exists()


@pytest.mark.parametrize("plot", ["trim", "code"])
def test_draws_model_plots(tmp_path, plot):
    output = tmp_path / f"{plot}.png"
    assert plots.main([plot, "--reports", str(CASE), "--run", "test", "--output", str(output)]) == 0
    assert output.stat().st_size > 1000


def test_draws_trim_plot_of_one_corner(tmp_path):
    output = tmp_path / "trim.png"
    assert plots.main(["trim", "--reports", str(SPREAD), "--run", "test", "--output", str(output),
                       "--corners", "tt"]) == 0
    assert output.stat().st_size > 1000


# OP-AMP LOOP GAIN
def write_loop(folder, mode, margin, pm_printed, crossing=1e6):
    """A one-pole loop of 60 dB with its phase set so that the margin at the crossing is known."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = ["frequency gain_db phase_deg"]
    for index in range(0, 91):
        frequency = 10 ** (index / 10)
        gain = 60 - 20 * math.log10(frequency / 1e3) if frequency > 1e3 else 60
        gain -= 60 - 20 * math.log10(crossing / 1e3)
        phase = -90 - (90 - margin) * min(1, frequency / crossing)
        rows.append(f"{frequency:.6e} {gain:.6e} {phase:.6e}")
    (folder / f"loop_gain_{mode}.dat").write_text("\n".join(rows) + "\n")
    log = folder / "run.log"
    text = log.read_text() if log.exists() else ""
    log.write_text(text + f"loop gain of state {mode}_reset_0 written to loop_gain_{mode}.dat\n"
                   f"pm_{mode}_deg = {pm_printed}\n")


def loop_reports(tmp_path, margins=(66.0, 64.0), printed=(66.0, 64.0)):
    for corner in plots.CORNERS:
        for mode, margin, pm in zip(plots.MODES, margins, printed):
            write_loop(tmp_path / "spec/opamp_ac" / corner, mode, margin, pm)
    return tmp_path


def test_phase_margin_known_answer():
    frequency = [1e5, 1e6, 1e7]
    gain = [20.0, 10.0, -10.0]
    phase = [-90.0, -100.0, -140.0]
    crossing, margin = plots.phase_margin(frequency, gain, phase)
    assert crossing == pytest.approx(5.5e6)
    assert margin == pytest.approx(60.0)


def test_no_crossing_fails():
    with pytest.raises(plots.InputError):
        plots.phase_margin([1, 10], [20.0, 10.0], [-90.0, -95.0])


def test_loop_reports(tmp_path):
    loops = plots.read_loop_runs(loop_reports(tmp_path), plots.CORNERS)
    state, _, _, _, crossing, margin = loops[("slow_cold", "lowpower")]
    assert state == ("reset", "0")
    assert margin == 64.0
    assert crossing == pytest.approx(1e6, rel=1e-3)
    output = tmp_path / "loop.png"
    assert plots.main(["loop", "--reports", str(tmp_path), "--run", "test", "--output", str(output)]) == 0


def test_loop_file_of_another_state_fails(tmp_path):
    with pytest.raises(plots.InputError, match="printed"):
        plots.read_loop_runs(loop_reports(tmp_path, printed=(66.0, 70.0)), plots.CORNERS)


def test_missing_loop_file_fails(tmp_path):
    reports = loop_reports(tmp_path)
    (reports / "spec/opamp_ac/fast_hot/loop_gain_fast.dat").unlink()
    with pytest.raises(plots.InputError, match="no loop-gain file"):
        plots.read_loop_runs(reports, plots.CORNERS)


def test_garbled_loop_file_fails(tmp_path):
    reports = loop_reports(tmp_path)
    path = reports / "spec/opamp_ac/tt/loop_gain_lowpower.dat"
    path.write_text(path.read_text() + "1e10 -60.0\n")
    with pytest.raises(plots.InputError, match="garbled"):
        plots.read_loop_runs(reports, plots.CORNERS)


def test_loop_run_without_file_line_fails(tmp_path):
    reports = loop_reports(tmp_path)
    log = reports / "spec/opamp_ac/tt/run.log"
    log.write_text(log.read_text().replace("written to loop_gain_fast.dat", "written"))
    with pytest.raises(plots.InputError, match="mode fast"):
        plots.read_loop_runs(reports, plots.CORNERS)
