"""Quarter-step rerun script"""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import step_check  # noqa: E402
from kilhist import MeasurementError, budget, model  # noqa: E402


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
    assert ("transition_error_mv", "13.7000", "12.2000", "-1.5 (limit 0.5)") in rows


def test_compare_refuses_unmatched_figures_or_thresholds():
    with pytest.raises(MeasurementError, match="one run only"):
        step_check.compare({"bubbles": "1"}, {"edges": "1"}, {}, {})
    with pytest.raises(MeasurementError, match="different thresholds"):
        step_check.compare({"bubbles": "1"}, {"bubbles": "1"}, {"code 0": 0.0}, {"code 1": 0.0})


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
meas tran tpos trig v(b) val=0.2 rise=1 targ v(b) val=0.8 rise=1
let time_ns = tpos*1e9
echo "time_ns = $&time_ns"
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
    assert "time_ns" in output and "thresholds: none in this bench" in output
    assert "tran 10p 20n 0 25p" in (tmp_path / "quarter" / "run.sp").read_text()


def test_whole_run_copies_a_relative_include_and_reads_a_quoted_one(tmp_path, capsys):
    cells = write(tmp_path / "lib", "load.spice", "C2 b 0 1p\n")
    deck = DECK.replace("C1 b 0 1p", f'C1 b 0 1p\n.include "{cells}"\n.include part.spice')
    run = finished_run(tmp_path, deck=deck.replace(".include part.spice", ""))
    write(run, "part.spice", "R2 b 0 1meg\n")
    (run / "run.sp").write_text(deck)
    assert step_check.main([str(run), "--out", str(tmp_path / "quarter")]) == 0
    assert (tmp_path / "quarter" / "part.spice").read_text() == "R2 b 0 1meg\n"
    assert "time_ns" in capsys.readouterr().out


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


# Included transients

def test_quarter_deck_reads_in_an_included_transient(tmp_path):
    print("checking an included transient")
    search = write(tmp_path / "lib", "search.spice", ".control\n    tran 25p $&tstop 0 25p\n.endc\n")
    header = write(tmp_path, "header.spice", ".temp 100\n")
    deck = f"search\n.include {header}\n.include \"{search}\"\n.end\n"
    text, changed = step_check.quarter_deck(deck, tmp_path)
    assert changed == 1
    assert f".include {header}\n" in text
    assert f'* .include "{search}"\n.control\n    tran 25p $&tstop 0 6.25p\n.endc\n.end\n' in text
    assert step_check.quarter_deck("noise\n.include lib/search.spice\n", tmp_path)[1] == 1


def test_quarter_deck_refuses_a_missing_include(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        step_check.quarter_deck(f"search\n.include {tmp_path / 'absent.spice'}\n", tmp_path)


# Model searches

def test_read_searches_labels_both_searches(tmp_path):
    print("checking the labels of both searches")
    write(tmp_path, "characterisation_bisection.txt", "16 0.0017 0.0019\n0 -0.4039 -0.4037\n")
    write(tmp_path, "agreement_bisection.txt", "16 0.0016 0.0019\n31 above 0.3955\n")
    thresholds, edges = step_check.read_searches(tmp_path, ("characterisation", "agreement"))
    assert thresholds == pytest.approx({"characterisation code 16": 0.0018, "characterisation code 0": -0.4038,
                                        "agreement code 16": 0.00175})
    assert edges == {"agreement code 31": "above"}


@pytest.mark.parametrize("text", ["16 0.0017 x\n", "16 0.0017\n", "sixteen 0.0017 0.0019\n", "",
                                  "16 0.0017 0.0019\n16 0.0017 0.0019\n"])
def test_read_searches_refuses_a_garbled_file(tmp_path, text):
    write(tmp_path, "characterisation_bisection.txt", text)
    with pytest.raises(MeasurementError):
        step_check.read_searches(tmp_path, ("characterisation",))


def test_read_searches_refuses_a_missing_file(tmp_path):
    write(tmp_path, "characterisation_bisection.txt", "16 0.0017 0.0019\n")
    with pytest.raises(MeasurementError, match="does not exist"):
        step_check.read_searches(tmp_path, ("characterisation", "agreement"))


def test_settle_edges_in_both_orders():
    print("checking codes that reach a window edge")
    bracketed = {"agreement code 16": 0.0018, "agreement code 31": 0.3757}
    edged = {"agreement code 16": 0.0019}
    for first, second, first_edges, second_edges, expected in (
            (bracketed, edged, {}, {"agreement code 31": "above"}, "bracketed to above"),
            (edged, bracketed, {"agreement code 31": "above"}, {}, "above to bracketed")):
        before, after, changed = step_check.settle_edges(first, second, first_edges, second_edges)
        assert set(before) == set(after) == {"agreement code 16"}
        assert changed == [f"agreement code 31 ({expected})"]
    kept = step_check.settle_edges(edged, edged, {"agreement code 31": "below"}, {"agreement code 31": "below"})
    assert kept[2] == []
    moved = step_check.settle_edges(edged, edged, {"agreement code 31": "below"}, {"agreement code 31": "above"})
    assert moved[2] == ["agreement code 31 (below to above)"]
    with pytest.raises(MeasurementError, match="different thresholds"):
        step_check.settle_edges(edged, {}, {}, {})


def test_figure_limits_in_both_orders():
    print("checking the figure limits")
    for first, second in (("2.9900", "3.0000"), ("3.0000", "2.9900")):
        assert step_check.beyond_limits({"uniform_bits": first}, {"uniform_bits": second}) == []
    for first, second in (("2.9800", "3.0000"), ("3.0000", "2.9800")):
        assert step_check.beyond_limits({"uniform_bits": first}, {"uniform_bits": second}) == ["uniform_bits"]
    assert step_check.beyond_limits({"max_error_mv": "2.6564"}, {"max_error_mv": "3.6564"}) == []
    assert step_check.beyond_limits({"max_error_mv": "2.6564"}, {"max_error_mv": "3.7"}) == ["max_error_mv"]
    assert step_check.beyond_limits({"total_mv": "37.12"}, {"total_mv": "41.62"}) == []
    assert step_check.beyond_limits({"total_mv": "37.12"}, {"total_mv": "41.63"}) == ["total_mv"]
    rows = step_check.compare({"uniform_bits": "2.9997"}, {"uniform_bits": "2.9990"}, {}, {})[0]
    assert rows == [("uniform_bits", "2.9997", "2.9990", "-0.0007 (limit 0.01)")]


@pytest.mark.parametrize("first, second", [("0.4653", "1.4000"), ("1.4000", "0.4653")])
def test_decision_time_beyond_its_limit_in_both_orders(first, second, capsys):
    print(f"checking a decision time that moves from {first} to {second} ns")
    before, after = {"time_ns": first, "tpos": "3.1e-10"}, {"time_ns": second, "tpos": "3.1e-10"}
    beyond = step_check.beyond_limits(before, after)
    assert beyond == ["time_ns"]
    rows, largest, counts = step_check.compare(before, after, {}, {})
    assert not step_check.report(rows, largest, counts, {}, {}, beyond)
    assert "figures beyond their limit: time_ns" in capsys.readouterr().out


@pytest.mark.parametrize("name, first, within, beyond", [
    ("time_ns", "0.4653", "0.4753", "0.4764"),
    ("tpos", "4.653e-10", "4.753e-10", "4.764e-10"),
    ("offset_mv", "1.2500", "1.7500", "1.7600"),
    ("transition_error_mv", "8.0900", "7.5900", "7.5800"),
    ("step_min_mv", "24.4000", "23.4000", "23.3900"),
    ("power_mw", "1.5650", "1.5806", "1.5810"),
    ("vrefn_mw", "-0.0400", "-0.0404", "-0.0405"),
    ("supply_ma", "-7.5e-04", "-7.57e-04", "-7.6e-04"),
    ("gaussian_bits", "2.9600", "2.9700", "2.9710"),
    ("qpos", "1.8000", "1.7900", "1.7800"),
    ("bubbles", "0", "0", "1"),
    ("checked", "80", "80", "79"),
])
def test_every_figure_kind_has_its_tolerance(name, first, within, beyond):
    for second, expected in ((within, []), (beyond, [name])):
        assert step_check.beyond_limits({name: first}, {name: second}) == expected
        assert step_check.beyond_limits({name: second}, {name: first}) == expected


def test_a_figure_without_a_tolerance_fails():
    with pytest.raises(MeasurementError, match="no tolerance for figure rise_time"):
        step_check.beyond_limits({"rise_time": "1e-9"}, {"rise_time": "1e-9"})
    with pytest.raises(MeasurementError, match="no tolerance for figure gain_db"):
        step_check.compare({"gain_db": "40"}, {"gain_db": "40"}, {}, {})


def test_whole_run_refuses_a_figure_without_a_tolerance_before_the_rerun(tmp_path, capsys):
    run = finished_run(tmp_path, deck=DECK.replace("tpos", "rise_time"))
    assert step_check.main([str(run), "--out", str(tmp_path / "quarter")]) == 2
    assert "no tolerance for figure rise_time" in capsys.readouterr().err
    assert not (tmp_path / "quarter").exists()


# Whole model runs, with the ngspice runs and the bench replaced

MODEL_FIGURES = {"entropy": {"uniform_bits": "2.9997", "gaussian_bits": "3.0000", "exponential_bits": "2.9998"},
                 "agreement": {"max_error_mv": "2.6564", "codes_used": "13"}}
SEARCH = {"characterisation": "0 -0.403774 -0.403461\n16 0.001758 0.002071\n31 0.374917 0.37523\n",
          "agreement": "0 -0.403774 -0.403461\n16 0.001758 0.002071\n31 0.374917 0.37523\n"}


class FakeModel:
    """Finished model run and a bench that writes its decks again, with no simulator."""

    def __init__(self, tmp_path, bench):
        self.bench = bench
        self.init = write(tmp_path / "spice", ".spiceinit", "set num_threads=1\n").parent
        self.folder = tmp_path / "spec" / bench / "ss_hot"
        self.header = write(self.folder, "header.spice", "* ss_hot\n.temp 100\n")
        self.cells = write(self.folder, "cells.spice", "* slice\n")
        search = write(tmp_path / "lib", "search.spice", ".control\n    tran 25p 100n 0 25p\n.endc\n")
        top = f".include {self.header}\n.include {self.cells}\n"
        self.decks = {"characterisation": f"characterisation\n{top}.include {search}\n.end\n",
                      "track_noise": f"track noise\n{top}.control\nop\n.endc\n.end\n",
                      "comparator_noise": f"comparator noise\n{top}.control\nop\n.endc\n.end\n",
                      "decision": f"decision\n{top}.control\ntran 10p 19n 0 10p\n.endc\n.end\n",
                      "agreement": f"agreement\n{top}.include {search}\n.end\n"}
        self.order = step_check.MODEL_DECKS[bench]
        self.searches = step_check.MODEL_SEARCHES[bench]
        self.figures = dict(MODEL_FIGURES[bench])
        self.results = {name: SEARCH[name] for name in self.searches}
        self.ran = {}
        self.environment = {}

        # Leave the folder as the bench does
        for name in self.order:
            write(self.folder, f"{name}.sp", self.decks[name])
        for name in self.searches:
            write(self.folder, f"{name}_bisection.txt", self.results[name])
        write(self.folder, "track_noise_levels.txt", "vdd 1.6\nvcm 0.8\nvr 0.479\n")
        write(self.folder, "command.log", f"model: corner ss_hot, runs in {self.folder}\n" + self.printed())

    def printed(self):
        return "".join(f"{name} = {value}\n" for name, value in self.figures.items())

    def simulate(self, name, text, folder, outputs, noise=False):
        self.ran[name] = text
        (folder / f"{name}.sp").write_text(text)
        for output in outputs:
            (folder / output).write_text(self.results[name] if output == "bisection.txt" else "")

    def run(self):
        self.environment = {key: value for key, value in os.environ.items() if key.startswith(("SIGNOFF_", "SPICE_"))}
        folder = Path(os.environ["SIGNOFF_DIR"])
        for name in self.order:
            budget.simulate(name, self.decks[name], folder, ["bisection.txt"] if name in self.searches else [])
            if name in self.searches:
                (folder / "bisection.txt").replace(folder / f"{name}_bisection.txt")
        print(self.printed(), end="")


@pytest.fixture
def fake_model(tmp_path, monkeypatch):
    def make(bench):
        fake = FakeModel(tmp_path, bench)
        monkeypatch.setattr(budget, "simulate", fake.simulate)
        monkeypatch.setitem(model.BENCHES, bench, fake.run)
        return fake
    return make


def test_model_rerun_quarters_every_deck(fake_model, tmp_path, capsys):
    print("checking a model rerun")
    fake = fake_model("entropy")
    fake.results["characterisation"] = SEARCH["characterisation"].replace("0.001758 0.002071", "0.002071 0.002383")
    fake.figures["gaussian_bits"] = "2.9950"
    timeout = budget.TIMEOUT
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 0
    output = capsys.readouterr().out
    assert "largest move 0.312 mV at characterisation code 16" in output
    assert "gaussian_bits" in output and "step ceiling holds" in output
    assert set(fake.ran) == set(step_check.MODEL_DECKS["entropy"])
    assert "tran 25p 100n 0 6.25p" in fake.ran["characterisation"]
    assert "tran 10p 19n 0 2.5p" in fake.ran["decision"]
    assert fake.ran["track_noise"] == fake.decks["track_noise"]
    assert fake.environment["SIGNOFF_DIR"] == str(tmp_path / "quarter")
    assert fake.environment["SIGNOFF_HEADER"] == str(fake.header)
    assert fake.environment["SIGNOFF_NETLIST"] == str(fake.cells)
    assert (fake.environment["SIGNOFF_VDD"], fake.environment["SIGNOFF_VCM"]) == ("1.6", "0.8")
    assert fake.environment["SIGNOFF_CORNER"] == "ss_hot"
    assert fake.environment["SPICE_USERINIT_DIR"] == str(fake.init)
    assert budget.TIMEOUT == timeout and "SIGNOFF_DIR" not in os.environ
    assert "gaussian_bits = 2.9950" in (tmp_path / "quarter" / "command.log").read_text()


def test_model_rerun_fails_on_entropy_beyond_its_limit(fake_model, tmp_path, capsys):
    fake = fake_model("entropy")
    fake.figures["uniform_bits"] = "2.9800"
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 1
    output = capsys.readouterr().out
    assert "figures beyond their limit: uniform_bits" in output and "too coarse" in output


def test_agreement_rerun_keeps_both_searches_apart(fake_model, tmp_path, capsys):
    print("checking the agreement's two searches")
    fake = fake_model("agreement")
    fake.results["agreement"] = SEARCH["agreement"].replace("0.001758 0.002071", "0.002383 0.002696")
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 1
    output = capsys.readouterr().out
    assert "thresholds: 6, the largest move 0.625 mV at agreement code 16" in output
    assert "tran 25p 100n 0 6.25p" in fake.ran["agreement"]


def test_agreement_rerun_counts_a_code_that_reaches_an_edge(fake_model, tmp_path, capsys):
    fake = fake_model("agreement")
    fake.results["agreement"] = SEARCH["agreement"].replace("31 0.374917 0.37523", "31 above 0.394917")
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 1
    assert "counts changed: agreement code 31 (bracketed to above)" in capsys.readouterr().out


@pytest.mark.parametrize("where", ["run", "rerun"])
def test_model_rerun_fails_on_a_garbled_search(fake_model, tmp_path, capsys, where):
    print(f"checking a garbled search file in the {where}")
    fake = fake_model("agreement")
    garbled = SEARCH["agreement"].replace("0.001758 0.002071", "0.001758 0.00x")
    if where == "run":
        write(fake.folder, "agreement_bisection.txt", garbled)
    else:
        fake.results["agreement"] = garbled
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 2
    assert "agreement_bisection.txt line 2" in capsys.readouterr().err
    assert bool(fake.ran) == (where == "rerun")


def test_model_rerun_fails_on_a_missing_deck_or_an_unquartered_transient(fake_model, tmp_path, capsys):
    fake = fake_model("entropy")
    (fake.folder / "decision.sp").unlink()
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 2
    assert "decision.sp does not exist" in capsys.readouterr().err

    write(fake.folder, "decision.sp", fake.decks["decision"])
    fake.decks["decision"] = fake.decks["decision"].replace("tran 10p 19n 0 10p\n", "")
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 2
    assert "quartered 0 transient(s) of the decision deck" in capsys.readouterr().err


def test_model_rerun_fails_on_missing_figures(fake_model, tmp_path, capsys):
    fake = fake_model("entropy")
    write(fake.folder, "command.log", "model: corner ss_hot, runs in x\nmodel: error: the deck failed\n")
    assert step_check.main([str(fake.folder), "--out", str(tmp_path / "quarter")]) == 2
    assert "no figure" in capsys.readouterr().err


def test_budget_rerun_quarters_its_included_bisection(tmp_path, monkeypatch, capsys):
    print("checking the budget's included bisection")
    write(tmp_path / "spice", ".spiceinit", "set num_threads=1\n")
    folder = tmp_path / "spec" / "budget" / "ss_hot"
    header = write(folder, "header.spice", "* ss_hot\n")
    cells = write(folder, "cells.spice", "* slice\n")
    search = write(tmp_path / "lib", "search.spice", ".control\n    tran 25p 100n 0 25p\n.endc\n")
    for name in step_check.BUDGET_DECKS:
        body = f".include {search}\n" if name == "bisection" else ".control\ntran 10p 20n\n.endc\n"
        write(folder, f"{name}.sp", f"{name}\n.include {header}\n.include {cells}\n{body}.end\n")
    write(folder, "kickback_levels.txt", "vdd 1.6\nvcm 0.8\nvr 0.479\n")
    write(folder, "command.log", "budget: corner ss_hot, runs in x\ntotal_mv = 37.1200\n")
    ran = {}

    def simulate(name, text, work, outputs, noise=False):
        ran[name] = text

    def run():
        for name in step_check.BUDGET_DECKS:
            budget.simulate(name, "ignored", Path(os.environ["SIGNOFF_DIR"]), [])
        print("total_mv = 36.9100")

    monkeypatch.setattr(budget, "simulate", simulate)
    monkeypatch.setattr(budget, "run", run)
    assert step_check.main([str(folder), "--out", str(tmp_path / "quarter")]) == 0
    assert "tran 25p 100n 0 6.25p" in ran["bisection"]
    assert "tran 10p 20n 0 2.5p" in ran["kickback"]
    assert "total_mv" in capsys.readouterr().out
