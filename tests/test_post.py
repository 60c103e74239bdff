"""Post command tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kilhist import MeasurementError, figures
from kilhist.figures import tree_codes
from kilhist.post import main, parse_bisection, parse_decision
from test_stimulus import read_case
from test_waves import run_columns, wrdata_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UNIFORM = np.array([4, 8, 12, 16, 20, 24, 28])
STEP = 2 * figures.SEARCH_HALF_WIDTH / 2**figures.SEARCH_STEPS
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")


def case_values(name):
    return read_case((CASES / name).read_text())[1][::2]


def figures_of(output):
    """{name: value} of every line that reads as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def post(bench, capsys):
    code = main([bench])
    output = capsys.readouterr()
    assert code == 0, output.err
    return output.out


def fails(bench, capsys, message):
    code = main([bench])
    output = capsys.readouterr()
    assert code != 0
    assert re.search(message, output.err), output.err
    assert not figures_of(output.out)


def write_run(folder, codes, thresholds, inputs):
    (folder / "waves.txt").write_text(wrdata_text(run_columns(np.asarray(codes), thresholds, inputs)))


def ramp_run():
    inputs = case_values("ramp351.spice")[:351]
    thresholds = np.tile(UNIFORM, (351, 1))
    return tree_codes(inputs, thresholds)[0], thresholds, inputs


# Ramp

def test_ramp_of_an_ideal_quantizer(run_folder, capsys):
    write_run(run_folder, *ramp_run())
    output = post("ramp", capsys)
    assert figures_of(output) == pytest.approx({"bubbles": 0, "missing_codes": 0, "transition_error_mv": 1.0}, abs=1e-3)


def test_ramp_with_a_misplaced_threshold(run_folder, capsys):
    codes, thresholds, inputs = ramp_run()
    actual = thresholds.copy()
    actual[:, 4] = 21
    write_run(run_folder, tree_codes(inputs, actual)[0], thresholds, inputs)
    assert figures_of(post("ramp", capsys))["transition_error_mv"] == pytest.approx(25.0, abs=1e-3)


def test_ramp_with_a_bubble(run_folder, capsys):
    codes, thresholds, inputs = ramp_run()
    codes[200] = codes[199] - 1
    write_run(run_folder, codes, thresholds, inputs)
    found = figures_of(post("ramp", capsys))
    assert found["bubbles"] == 1
    assert found["missing_codes"] == 0


# Closed loop

def loop_run(seed=7, jump=None):
    """Random thresholds, with T4 up, up, down, down at every update, as the equalizer moves it."""
    inputs = case_values("gauss128.spice")[:128]
    thresholds = np.random.default_rng(seed).integers(0, 32, size=(128, 7))
    steps = np.zeros(128, dtype=int)
    steps[6::4] = np.resize([1, 1, -1, -1], 31)
    if jump is not None:
        steps[jump] = 2
    thresholds[:, 3] = 16 + np.cumsum(steps)
    codes, margin = tree_codes(inputs, thresholds)
    return codes, thresholds, inputs, margin


def test_loop_on_tree_codes(run_folder, capsys):
    codes, thresholds, inputs, margin = loop_run()
    write_run(run_folder, codes, thresholds, inputs)
    output = post("loop", capsys)
    found = figures_of(output)
    assert found == {"code_errors": 0, "checked": np.count_nonzero(margin >= 0.025), "edges": 31,
                     "threshold_errors": 0}
    assert 20 < found["checked"] < 128
    assert "T4 moved by exactly one code at 31 of 31 CLK_EQ edges" in output


def test_loop_counts_a_wrong_code(run_folder, capsys):
    codes, thresholds, inputs, margin = loop_run()
    wrong = np.flatnonzero(margin > 0.03)[[0, 5]]
    codes[wrong] ^= 1
    write_run(run_folder, codes, thresholds, inputs)
    assert figures_of(post("loop", capsys))["code_errors"] == 2


def test_loop_fails_on_frozen_thresholds(run_folder, capsys):
    print("checking the loop post on a record with frozen thresholds")
    inputs = case_values("gauss128.spice")[:128]
    thresholds = np.tile(UNIFORM, (128, 1))
    write_run(run_folder, tree_codes(inputs, thresholds)[0], thresholds, inputs)
    output = post("loop", capsys)
    assert figures_of(output)["code_errors"] == 31
    assert "T4 moved by exactly one code at 0 of 31 CLK_EQ edges" in output


def test_loop_fails_on_a_step_of_two(run_folder, capsys):
    codes, thresholds, inputs, _ = loop_run(jump=50)
    write_run(run_folder, codes, thresholds, inputs)
    output = post("loop", capsys)
    assert figures_of(output)["code_errors"] == 1
    assert "T4 did not move by one code in conversion(s) 50" in output


def test_loop_fails_without_the_middle_threshold(run_folder, capsys):
    codes, thresholds, inputs, _ = loop_run()
    columns = run_columns(codes, thresholds, inputs)
    del columns["t4"]
    (run_folder / "waves.txt").write_text(wrdata_text(columns))
    fails("loop", capsys, "t4")


def test_loop_rejects_a_stray_common_mode(run_folder, capsys):
    codes, thresholds, inputs, _ = loop_run()
    columns = run_columns(codes, thresholds, inputs, vcm=0.8)
    (run_folder / "waves.txt").write_text(wrdata_text(columns))
    fails("loop", capsys, "vcm")


# Equalization

def test_equalize_prints_entropy_and_histograms(run_folder, capsys):
    codes = np.concatenate([np.full(256, 3), np.tile(np.arange(8), 64)])
    write_run(run_folder, codes, np.tile(UNIFORM, (768, 1)), np.zeros(768))
    output = post("equalize", capsys)
    assert figures_of(output) == pytest.approx({"entropy_bits": 3.0}, abs=1e-4)
    assert "histogram before (first 256 of 768 conversions, codes 0 to 7): 0 0 0 256 0 0 0 0" in output
    assert "histogram after (last 512 conversions, codes 0 to 7): 64 64 64 64 64 64 64 64" in output


def test_equalize_needs_only_track_and_code(run_folder, capsys):
    codes = np.concatenate([np.full(256, 3), np.repeat([0, 7], 256)])
    columns = run_columns(codes, np.tile(UNIFORM, (768, 1)), np.zeros(768))
    kept = {name: columns[name] for name in ("time", "track", "d2", "d1", "d0")}
    (run_folder / "waves.txt").write_text(wrdata_text(kept))
    assert figures_of(post("equalize", capsys)) == pytest.approx({"entropy_bits": 1.0}, abs=1e-4)


# Bisection and decision files

def bisection_text(offsets):
    lines = []
    for code, offset in offsets.items():
        centre = 0.025 * (code - 16) + offset
        low = np.floor(centre / STEP + 1e-6) * STEP
        lines.append(f"{code} {low:.6e} {low + STEP:.6e}")
    return "\n".join(lines) + "\n"


def test_codes_of_ideal_steps(run_folder, capsys):
    (run_folder / "bisection.txt").write_text(bisection_text({code: 0.0 for code in range(32)}))
    found = figures_of(post("codes", capsys))
    assert found["monotonic"] == 1
    assert found["step_min_mv"] == pytest.approx(25.0, abs=0.2)
    assert found["step_max_mv"] == pytest.approx(25.0, abs=0.2)


def test_codes_refuse_a_bracket_at_a_window_edge(run_folder, capsys):
    # Place code 0 at the bottom edge of its window, as a search that never shifted would
    text = f"0 {-0.420:.6e} {-0.420 + STEP:.6e}\n" + bisection_text({code: 0.0 for code in range(1, 32)})
    (run_folder / "bisection.txt").write_text(text)
    fails("codes", capsys, "code 0 ends at a window edge")


def test_codes_take_a_following_bracket_at_a_window_edge(run_folder, capsys):
    # Code 0 lies 0.3125 mV above -420 mV, so code 1 is searched from -399.6875 mV and ends at -395 mV
    text = f"0 {-0.4196875:.7e} {-0.4196875 + STEP:.7e}\n1 {-0.395:.7e} {-0.395 + STEP:.7e}\n"
    (run_folder / "bisection.txt").write_text(text + bisection_text({code: 0.0 for code in range(2, 32)}))
    found = figures_of(post("codes", capsys))
    assert found["step_min_mv"] == pytest.approx(24.6875, abs=1e-3)
    assert found["step_max_mv"] == pytest.approx(45.0, abs=1e-3)


def test_codes_fail_on_a_code_never_bracketed(run_folder, capsys):
    text = bisection_text({code: 0.0 for code in range(31)}) + "31 above 0.514375\n"
    (run_folder / "bisection.txt").write_text(text)
    fails("codes", capsys, "code 31 decided low at every input tried, up to 514.4 mV")


def test_codes_name_a_code_found_in_a_shifted_window(run_folder, capsys):
    offsets = {code: 0.0 for code in range(32)}
    offsets[0] = -0.0432
    (run_folder / "bisection.txt").write_text(bisection_text(offsets))
    output = post("codes", capsys)
    assert "code 0 lies outside the window about its programmed threshold, at -443.3 mV" in output
    assert figures_of(output)["step_max_mv"] == pytest.approx(68.4375, abs=1e-3)


def test_offset_keeps_its_sign(run_folder, capsys):
    for offset, expected in ((0.0042, 4.21875), (-0.0042, -4.21875)):
        (run_folder / "bisection.txt").write_text(bisection_text({16: offset}))
        assert figures_of(post("offset", capsys))["offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_decision_takes_the_worst_polarity_in_both_orders(run_folder, capsys):
    for text in ("pos 1.21e-09\nneg 1.37e-09\n", "neg 1.21e-09\npos 1.37e-09\n"):
        (run_folder / "decision.txt").write_text(text)
        assert figures_of(post("decision", capsys)) == pytest.approx({"time_ns": 1.37})


@pytest.mark.parametrize("text, message", [
    ("", "no bracket"),
    ("16 0.001\n", "not 'code lo_v hi_v'"),
    ("16 0.001 0.0012\n16 0.001 0.0012\n", "twice"),
    ("x 0.001 0.0012\n", "not 'code lo_v hi_v'"),
    ("16 0.001 abc\n", "not a number"),
])
def test_bisection_garbage_raises(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_bisection(text)


@pytest.mark.parametrize("text, message", [
    ("pos 1e-9\npos 1.1e-9\nneg 1e-9\n", "twice"),
    ("up 1e-9\n", "not 'pos|neg time_s'"),
    ("pos 1ns\n", "not a number"),
])
def test_decision_garbage_raises(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_decision(text)


# Failures of the command

def test_missing_polarity_fails(run_folder, capsys):
    (run_folder / "decision.txt").write_text("pos 1.2e-9\n")
    fails("decision", capsys, "polarity neg")


def test_missing_code_line_fails(run_folder, capsys):
    (run_folder / "bisection.txt").write_text(bisection_text({code: 0.0 for code in range(31)}))
    fails("codes", capsys, "codes 0 to 31")


@pytest.mark.parametrize("bench, name", [("ramp", "waves.txt"), ("equalize", "waves.txt"),
                                         ("codes", "bisection.txt"), ("offset", "bisection.txt"),
                                         ("decision", "decision.txt")])
def test_missing_file_fails(run_folder, capsys, bench, name):
    fails(bench, capsys, f"{name} does not exist")


def test_garbled_or_empty_waves_fail(run_folder, capsys):
    write_run(run_folder, *ramp_run())
    path = run_folder / "waves.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    fails("ramp", capsys, "line 41 holds")
    path.write_text("")
    fails("ramp", capsys, "empty")


def test_missing_column_fails(run_folder, capsys):
    codes, thresholds, inputs = ramp_run()
    columns = run_columns(codes, thresholds, inputs)
    del columns["t7"]
    (run_folder / "waves.txt").write_text(wrdata_text(columns))
    fails("ramp", capsys, "t7")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCM"])
def test_missing_environment_fails(run_folder, capsys, monkeypatch, name):
    write_run(run_folder, *ramp_run())
    monkeypatch.delenv(name)
    fails("ramp", capsys, name)


def test_command_line_end_to_end(run_folder):
    write_run(run_folder, *ramp_run())
    done = subprocess.run([sys.executable, "-m", "kilhist.post", "ramp"], cwd=ROOT, env=os.environ.copy(),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert set(figures_of(done.stdout)) == {"bubbles", "missing_codes", "transition_error_mv"}

    # Refuse an unknown bench and an unset folder
    done = subprocess.run([sys.executable, "-m", "kilhist.post", "noise"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "kilhist.post", "ramp"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# A real ngspice run of the ramp

def code_source(name, codes, bit):
    """PWL of one output bit, changing 2 ns after each clock edge."""
    levels = (np.asarray(codes) & bit) > 0
    pairs = ["0 0"]
    for n, level in enumerate(levels):
        edge = 5 + 5 * n + 2.0
        previous = levels[n - 1] if n else False
        pairs.append(f"{edge:.2f}n {1.8 * previous:.1f} {edge + 0.1:.2f}n {1.8 * level:.1f}")
    return f"V{name} {name}pin 0 PWL(\n+ " + "\n+ ".join(pairs) + "\n+ )\n"


def test_ramp_post_reads_a_real_ngspice_run(run_folder, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    codes, thresholds, inputs = ramp_run()
    deck = ["ramp post check", ".param vcm=0.9", f".include {CASES / 'ramp351.spice'}",
            "Vcm vcmpin 0 {vcm}", "Vtrack trackpin 0 PULSE(1.8 0 5.1n 100p 100p 2.4n 5n)", "Vone one 0 1.8",
            "Rload vsrc 0 1k"]
    deck += [code_source(name, codes, bit) for name, bit in (("d2", 4), ("d1", 2), ("d0", 1))]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 0.1n 1762n 0 0.5n",
             "let track = v(trackpin)", "let vin = v(vsrc)", "let vcm = v(vcmpin)",
             "let d2 = v(d2pin)", "let d1 = v(d1pin)", "let d0 = v(d0pin)"]
    deck += [f"let t{k + 1} = {code} * v(one) / 1.8" for k, code in enumerate(UNIFORM)]
    deck += ["wrdata waves.txt track vin vcm d2 d1 d0 t1 t2 t3 t4 t5 t6 t7", ".endc", ".end"]
    (run_folder / "ramp.cir").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "ramp.cir"], cwd=run_folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    output = post("ramp", capsys)
    assert figures_of(output) == pytest.approx({"bubbles": 0, "missing_codes": 0, "transition_error_mv": 1.0}, abs=0.01)
    assert "ramp of 351 conversions" in output
