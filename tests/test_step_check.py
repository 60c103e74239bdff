"""Quarter-step rerun script"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import step_check  # noqa: E402
from kilhist import MeasurementError  # noqa: E402


# Ceilings

@pytest.mark.parametrize("line, expected", [
    ("tran 100p $&tstop 0 100p", "tran 100p $&tstop 0 25p"),
    (".tran 10p 6.000n", ".tran 10p 6.000n 0 2.5p"),
    ("tran 500p 1761n", "tran 500p 1761n 0 125p"),
    ("tran 1n 20n", "tran 1n 20n 0 100p"),
    ("  tran 20p 21n 1n 0.2n uic", "  tran 20p 21n 1n 50p uic"),
])
def test_quarter_ceilings(line, expected):
    print(f"checking {line!r}")
    text, changed = step_check.quarter_ceilings(f"deck\n{line}\nmeas tran x avg v(a) from=1n to=2n\n")
    assert text == f"deck\n{expected}\nmeas tran x avg v(a) from=1n to=2n\n"
    assert changed == 1


def test_quarter_ceilings_refuse_an_unknown_ceiling():
    with pytest.raises(MeasurementError, match="states no ceiling"):
        step_check.quarter_ceilings("tran 100p $&tstop\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        step_check.quarter_ceilings("tran 100p\n")
    assert step_check.quarter_ceilings("op\nnoise v(a) vin dec 20 1k 1g\n")[1] == 0


# Figure files

def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder / name


def test_read_figures_takes_meas_echo_and_failed_lines(tmp_path):
    path = write(tmp_path, "run.log", "Circuit: x\ntpos                =  3.077332e-10 targ=  1.1e-08 trig=  1.1e-08\n"
                                      "power_mw = 1.52\n tneg = failed\nDoing analysis at TEMP = 27.000000\n")
    assert step_check.read_figures(path) == {"tpos": "3.077332e-10", "power_mw": "1.52", "tneg": "failed"}


@pytest.mark.parametrize("text", ["time_ns = 0.4x\n", "power_mw = nan\n", "Circuit: x\n"])
def test_read_figures_refuses_garbled_or_empty_files(tmp_path, text):
    with pytest.raises(MeasurementError):
        step_check.read_figures(write(tmp_path, "run.log", text))


def test_read_figures_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        step_check.read_figures(tmp_path / "run.log")


def test_thresholds_from_brackets_and_transitions(tmp_path):
    write(tmp_path / "codes", "bisection.txt", "16 -0.0025 -0.001875\n0 -0.40875 -0.408125\n")
    assert step_check.read_thresholds(tmp_path / "codes") == pytest.approx({"code 16": -0.0021875, "code 0": -0.4084375})
    write(tmp_path / "ramp", "post.log", "code transitions (mV): -299.0 -201.0 -99.0 1.0 101.0 199.0 301.0\nbubbles = 0\n")
    found = step_check.read_thresholds(tmp_path / "ramp")
    assert found["transition 1"] == pytest.approx(-0.299) and found["transition 7"] == pytest.approx(0.301)
    assert step_check.read_thresholds(tmp_path / "none") == {}


def test_thresholds_refuse_garbled_lines(tmp_path):
    write(tmp_path / "ramp", "post.log", "code transitions (mV): -299.0 -201.0 x 1.0 101.0 199.0 301.0\n")
    with pytest.raises(MeasurementError, match="garbled"):
        step_check.read_thresholds(tmp_path / "ramp")
    write(tmp_path / "codes", "bisection.txt", "0 below -0.514375\n")
    with pytest.raises(MeasurementError, match="did not bracket"):
        step_check.read_thresholds(tmp_path / "codes")


# Comparison

def test_compare_finds_the_largest_move_in_both_orders():
    print("checking the largest threshold move")
    figures = {"step_min_mv": "25.0000", "monotonic": "1"}
    for first, second in ((0.0003, -0.0007), (-0.0007, 0.0003)):
        before = {"code 0": -0.4, "code 1": -0.375}
        after = {"code 0": -0.4 + first, "code 1": -0.375 + second}
        rows, largest, counts = step_check.compare(figures, figures, before, after)
        assert largest == pytest.approx(0.7)
        assert counts == []


def test_compare_catches_a_changed_count_and_reports_signed_change():
    before = {"bubbles": "0", "missing_codes": "0", "transition_error_mv": "13.7000"}
    after = {"bubbles": "2", "missing_codes": "0", "transition_error_mv": "12.2000"}
    rows, largest, counts = step_check.compare(before, after, {}, {})
    assert counts == ["bubbles"]
    assert largest is None
    assert ("transition_error_mv", "13.7000", "12.2000", "-1.5") in rows


def test_compare_refuses_unmatched_figures_or_thresholds():
    with pytest.raises(MeasurementError, match="one run only"):
        step_check.compare({"a": "1"}, {"b": "1"}, {}, {})
    with pytest.raises(MeasurementError, match="different thresholds"):
        step_check.compare({"a": "1"}, {"a": "1"}, {"code 0": 0.0}, {"code 1": 0.0})


def test_report_verdict(capsys):
    rows = [("monotonic", "1", "1", "+0")]
    assert step_check.report(rows, 0.5, [], {"code 0": 0.0}, {"code 0": 0.0005})
    assert not step_check.report(rows, 0.625, [], {"code 0": 0.0}, {"code 0": 0.000625})
    assert not step_check.report(rows, None, ["bubbles"], {}, {})
    assert "too coarse" in capsys.readouterr().out


# Whole runs

DECK = """step check deck
V1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 20n 0 100p
meas tran rise_time trig v(b) val=0.2 rise=1 targ v(b) val=0.8 rise=1
let rise_ns = rise_time*1e9
echo "rise_ns = $&rise_ns"
.endc
.end
"""


def finished_run(tmp_path, deck=DECK):
    """Run folder laid out as signoff leaves it, with the start-up file two levels up."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    init = write(tmp_path / "spice", ".spiceinit", "set num_threads=1\nset ngbehavior=hsa\n").parent
    folder = tmp_path / "spec" / "bench" / "tt"
    write(folder, "run.sp", deck)
    step_check.run_ngspice(folder / "run.sp", folder, init)
    return folder


def test_whole_run_of_a_deck(tmp_path, capsys):
    print("checking a whole rerun")
    run = finished_run(tmp_path)
    assert step_check.main([str(run), "--out", str(tmp_path / "quarter")]) == 0
    output = capsys.readouterr().out
    assert "rise_ns" in output and "thresholds: none in this bench" in output
    assert "tran 10p 20n 0 25p" in (tmp_path / "quarter" / "run.sp").read_text()


def test_whole_run_copies_a_relative_include_and_reads_a_quoted_one(tmp_path, capsys):
    cells = write(tmp_path / "lib", "load.spice", "C2 b 0 1p\n")
    deck = DECK.replace("C1 b 0 1p", f'C1 b 0 1p\n.include "{cells}"\n.include part.spice')
    run = finished_run(tmp_path, deck=deck.replace(".include part.spice", ""))
    write(run, "part.spice", "R2 b 0 1meg\n")
    (run / "run.sp").write_text(deck)
    assert step_check.main([str(run), "--out", str(tmp_path / "quarter")]) == 0
    assert (tmp_path / "quarter" / "part.spice").read_text() == "R2 b 0 1meg\n"
    assert "rise_ns" in capsys.readouterr().out


def test_whole_run_fails_on_a_missing_folder_or_a_failed_rerun(tmp_path, capsys):
    assert step_check.main([str(tmp_path / "absent")]) == 2
    run = finished_run(tmp_path)
    (run / "run.sp").write_text(DECK.replace("R1 a b 1k", "R1 a b 1k\nXU1 a b missing_cell"))
    assert step_check.main([str(run), "--out", str(tmp_path / "quarter")]) == 2
    assert "error" in capsys.readouterr().err


def test_whole_run_needs_the_start_up_file_of_the_run(tmp_path, capsys):
    run = finished_run(tmp_path)
    (tmp_path / "spice" / ".spiceinit").unlink()
    assert step_check.main([str(run), "--out", str(tmp_path / "quarter")]) == 2
    assert ".spiceinit" in capsys.readouterr().err


def test_whole_run_keeps_a_foreign_folder(tmp_path):
    run = finished_run(tmp_path)
    write(tmp_path / "other", "notes.txt", "keep\n")
    assert step_check.main([str(run), "--out", str(tmp_path / "other")]) == 2
    assert (tmp_path / "other" / "notes.txt").is_file()
