import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches/logic_run.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_figure_reads_one_value():
    assert logic.figure("checks = 101\nfailures = 3\n", "failures", "bench") == 3


@pytest.mark.parametrize("text", ["checks = 101\n", "failures = 0\nfailures = 0\n", "failures = x\n", "failures = -1\n"])
def test_figure_rejects_missing_repeated_and_garbled_values(text):
    with pytest.raises(logic.BenchError, match="failures"):
        logic.figure(text, "failures", "bench")


def test_missing_source_fails(work):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.compile_bench("absent", [work / "absent.sv"])


def test_compile_error_fails(work):
    broken = work / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.compile_bench("broken", [broken])


def test_simulation_error_fails(work):
    source = work / "fatal.sv"
    source.write_text("module fatal; initial $fatal(1, \"stopped\"); endmodule\n")
    with pytest.raises(logic.BenchError, match="vvp"):
        logic.simulate(logic.compile_bench("fatal", [source]), "fatal")


def test_reset_test_finds_a_register_left_out_of_reset(work):
    # fast loses its reset, so it alone is unknown until the first start
    text = logic.RTL.read_text()
    line = "      fast        <= 1'b0;\n"
    assert text.count(line) == 1
    unreset = work / "conversion_control.sv"
    unreset.write_text(text.replace(line, ""))
    assert logic.reset_run("unreset", [unreset]) == 1
