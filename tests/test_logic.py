"""Logic bench command tests"""

import shutil

import pytest

from kilhist import MeasurementError, logic

ROOT = logic.ROOT


@pytest.fixture(autouse=True)
def tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")


def stub_bench(folder, top, lines):
    """A testbench that only prints the given lines."""
    path = folder / f"{top}.sv"
    displays = "".join(f'        $display("{line}");\n' for line in lines)
    path.write_text(f"module {top};\n    initial begin\n{displays}        $finish;\n    end\nendmodule\n")
    return path


# Count lines

def test_count_line_gives_each_count():
    text = "phase reset: 11 cycles\nlogic_tb: checks 193577 failures 12\n"
    assert logic.parse_counts(text, "logic_tb:", ("checks", "failures")) == {"checks": 193577, "failures": 12}


@pytest.mark.parametrize("text", [
    "",
    "phase reset: 11 cycles\n",
    "logic_tb: checks 10 failures 0\nlogic_tb: checks 10 failures 0\n",
    "logic_tb: checks 10 failures\n",
    "logic_tb: checks 10 failures -1\n",
    "logic_tb: checks 10 failures 0.5\n",
    "logic_tb: failures 0 checks 10\n",
    "logic_tb: checks ten failures 0\n",
    "logic_tb: checks 10 failures 0 extra\n",
])
def test_missing_or_garbled_count_line_fails(text):
    with pytest.raises(MeasurementError):
        logic.parse_counts(text, "logic_tb:", ("checks", "failures"))


# Icarus runs

def test_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "logic_tb.sv"
    broken.write_text((ROOT / logic.LOGIC_BENCH).read_text().replace("endtask", "endtsak", 1))
    with pytest.raises(MeasurementError, match="iverilog failed on logic"):
        logic.logic_counts(folder=tmp_path, bench=broken)


def test_missing_model_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError, match="vvp failed on logic"):
        logic.logic_counts(folder=tmp_path, parameters=tmp_path / "absent.txt")


def test_bench_without_its_count_line_fails(tmp_path):
    bench = stub_bench(tmp_path, "reset_tb", ["cycle 1: 0 unknown"])
    with pytest.raises(MeasurementError, match="printed 0 'reset_tb:' lines"):
        logic.reset_counts(folder=tmp_path, bench=bench)


def test_bench_that_checks_nothing_fails(tmp_path):
    bench = stub_bench(tmp_path, "logic_tb", ["logic_tb: checks 0 failures 0"])
    with pytest.raises(MeasurementError, match="no comparison"):
        logic.logic_counts(folder=tmp_path, bench=bench)


def test_command_prints_the_counts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "LOGIC_BENCH", stub_bench(tmp_path, "logic_tb", ["logic_tb: checks 40 failures 3"]))
    assert logic.main(["logic"]) == 0
    output = capsys.readouterr().out
    assert "failures = 3\n" in output and "checks = 40\n" in output


def test_command_fails_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RESET_BENCH", stub_bench(tmp_path, "reset_tb", ["reset_tb: cycles 12 bits 420"]))
    assert logic.main(["reset"]) == 1
    captured = capsys.readouterr()
    assert "unknown_outputs =" not in captured.out
    assert "logic: reset bench failed: the 'reset_tb:' line is garbled" in captured.err


def test_reset_bench_counts_unknown_bits(tmp_path):
    # Leave the averages out of reset, so that the hold after training loads x into every code
    text = (ROOT / logic.EQUALIZER).read_text()
    line = "                average   <= {UNIFORM, FRACTION'(0)};\n"
    assert text.count(line) == 1
    equalizer = tmp_path / "equalizer.sv"
    equalizer.write_text(text.replace(line, ""))
    counts = logic.reset_counts(folder=tmp_path, equalizer=equalizer)
    assert counts["bits"] == 12 * 35
    assert counts["unknown_outputs"] == 4 * 35
