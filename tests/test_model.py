"""Bank model and entropy testbench tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "quantizer_model.sv"
CASES = ROOT / "tests" / "cases"
ERROR = re.compile(r"^quantizer_model: error: ", re.MULTILINE)

IDEAL_WEIGHTS = [0.025 * 2 ** i for i in range(5)]
IDEAL = dict(offset=0.0, weights=IDEAL_WEIGHTS, gain=1.0, cubic=0.0, noise=0.0, delay=1.72e-9)

BENCHES = {
    "thresholds": ("model_thresholds_tb", [ROOT / "benches" / "lib" / "model_thresholds_tb.sv"]),
    "entropy": ("entropy_tb", [ROOT / "rtl" / "equalizer.sv", ROOT / "benches" / "lib" / "entropy_tb.sv"]),
    "probe": ("model_probe_tb", [CASES / "model_probe_tb.sv"]),
    "noise": ("model_noise_tb", [CASES / "model_noise_tb.sv"]),
}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Compile every testbench with the model once."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    compiled = {}
    for name, (top, sources) in BENCHES.items():
        output = folder / f"{name}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(output), str(MODEL), *map(str, sources)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
        compiled[name] = output
    return compiled


def parameter_text(slices, bits=5, count=7):
    lines = ["# bank model parameters", "", f"bits {bits}", f"slices {count}"]
    for k, row in enumerate(slices, start=1):
        numbers = [row["offset"], *row["weights"], row["gain"], row["cubic"], row["noise"], row["delay"]]
        lines.append(f"slice {k} " + " ".join(f"{value:.12g}" for value in numbers))
    return "\n".join(lines) + "\n"


def write_parameters(folder, slices=None, name="parameters.txt", **changes):
    """Seven ideal slices unless told otherwise, with `changes` applied to every slice."""
    slices = slices or [dict(IDEAL, **changes) for _ in range(7)]
    path = folder / name
    path.write_text(parameter_text(slices))
    return path


def run(bench, folder, *plusargs):
    done = subprocess.run(["vvp", "-n", str(bench), *plusargs], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr


def run_ok(bench, folder, *plusargs):
    code, output = run(bench, folder, *plusargs)
    assert code == 0, output
    return output


def thresholds(benches, folder, parameters):
    output = run_ok(benches["thresholds"], folder, f"+parameters={parameters}")
    table = {}
    for k, c, volts in re.findall(r"^threshold (\d+) (\d+) (\S+)$", output, re.MULTILINE):
        table[int(k), int(c)] = float(volts)
    assert len(table) == 7 * 32, output
    return table


def entropy(benches, folder, parameters, shape="uniform", seed=1, adapt=4096, judged=4096, held=1024):
    output = run_ok(benches["entropy"], folder, f"+parameters={parameters}", f"+shape={shape}", f"+seed={seed}",
                    f"+adapt={adapt}", f"+judged={judged}", f"+held={held}")
    lines = {}
    names = ("histogram", "start_codes", "final_codes") + (("held_codes", "histogram_held") if held else ())
    for name in names:
        found = re.findall(rf"^{name}((?: \d+)+)$", output, re.MULTILINE)
        assert len(found) == 1, output
        lines[name] = [int(word) for word in found[0].split()]
    return lines


# Thresholds

def test_ideal_slices_step_by_25_mv_about_code_16(benches, tmp_path):
    table = thresholds(benches, tmp_path, write_parameters(tmp_path))
    for k in range(1, 8):
        for c in range(32):
            assert table[k, c] == pytest.approx(0.025 * (c - 16), abs=1e-9)


def test_offset_gain_and_cubic_follow_the_equations(benches, tmp_path):
    # Slice 3 alone with unequal weights, so a swapped bit order or slice index shows
    odd = dict(offset=0.010, weights=[0.024, 0.051, 0.098, 0.203, 0.396], gain=0.9, cubic=2.0, noise=0.0,
               delay=1.72e-9)
    slices = [dict(IDEAL) for _ in range(7)]
    slices[2] = odd
    table = thresholds(benches, tmp_path, write_parameters(tmp_path, slices))

    # x = 0.376 at code 31, -0.396 at 0, -0.372 at 1, 0.024 at 17, -0.193 at 8
    expected = {16: 0.010, 31: 0.454714752, 0: -0.470598272, 1: -0.427757696, 17: 0.031627648, 8: -0.178078114}
    for c, volts in expected.items():
        assert table[3, c] == pytest.approx(volts, abs=1e-9)
    for k in (2, 4):
        assert table[k, 31] == pytest.approx(0.375, abs=1e-9)


# Decisions and timing

def probe(benches, folder, **changes):
    output = run_ok(benches["probe"], folder, f"+parameters={write_parameters(folder, **changes)}")
    codes = [(float(vin), int(code)) for vin, code in re.findall(r"^code (\S+) (\d+)$", output, re.MULTILINE)]
    edges = [float(time) for time in re.findall(r"^edge (\S+)$", output, re.MULTILINE)]
    moves = [float(time) for time, _ in re.findall(r"^change (\S+) (\d+)$", output, re.MULTILINE)]
    assert len(codes) == 12 and len(edges) == 12 and moves, output
    return codes, edges, moves


def test_tree_encodes_every_interval_and_saturates_beyond_the_range(benches, tmp_path):
    codes, _, _ = probe(benches, tmp_path)
    expected = {-0.6: 0, 0.6: 7, -0.35: 0, -0.25: 1, -0.15: 2, -0.05: 3, 0.05: 4, 0.15: 5, 0.25: 6, 0.35: 7,
                1.0: 7, -1.0: 0}
    assert {vin: code for vin, code in codes} == expected


@pytest.mark.parametrize("delay_ns", [1.72, 0.6])
def test_code_appears_its_delay_after_the_edge(benches, tmp_path, delay_ns):
    _, edges, changes = probe(benches, tmp_path, delay=delay_ns * 1e-9)
    for time in changes:
        edge = max(edge for edge in edges if edge <= time)
        assert time - edge == pytest.approx(delay_ns, abs=0.0015)


@pytest.mark.parametrize("level, fraction", [(0.010, 0.8413), (-0.020, 0.0228)])
def test_noise_has_its_sigma(benches, tmp_path, level, fraction):
    parameters = write_parameters(tmp_path, noise=0.010)
    output = run_ok(benches["noise"], tmp_path, f"+parameters={parameters}", f"+level={level}", "+count=4000")
    above, count = map(int, re.search(r"^above (\d+) of (\d+)", output, re.MULTILINE).groups())
    assert count == 4000
    assert above / count == pytest.approx(fraction, abs=0.025)


def test_noise_repeats_with_its_seed(benches, tmp_path):
    parameters = write_parameters(tmp_path, noise=0.010)
    outputs = [run_ok(benches["noise"], tmp_path, f"+parameters={parameters}", f"+seed={seed}", "+count=2000")
               for seed in (3, 3, 4)]
    counts = [re.search(r"^above (\d+)", output, re.MULTILINE).group(1) for output in outputs]
    assert counts[0] == counts[1] != counts[2]


# Equalization

@pytest.mark.parametrize("shape", ["uniform", "gaussian", "exponential"])
def test_equalized_histogram_uses_every_code(benches, tmp_path, shape):
    lines = entropy(benches, tmp_path, write_parameters(tmp_path), shape=shape)
    histogram = lines["histogram"]
    assert len(histogram) == 8 and sum(histogram) == 4096
    assert min(histogram) > 0
    if shape == "uniform":
        assert all(0.06 < count / 4096 < 0.19 for count in histogram), histogram
    for name in ("start_codes", "final_codes"):
        assert len(lines[name]) == 7 and all(0 <= code <= 31 for code in lines[name])


def test_held_codes_sit_near_the_uniform_codes_for_a_uniform_input(benches, tmp_path):
    print("holding the codes after a uniform input on ideal slices")
    lines = entropy(benches, tmp_path, write_parameters(tmp_path), adapt=8192, judged=1024, held=2048)
    uniform = [4, 8, 12, 16, 20, 24, 28]
    assert all(abs(code - target) <= 1 for code, target in zip(lines["held_codes"], uniform)), lines["held_codes"]
    assert sum(lines["histogram_held"]) == 2048
    # a bin between two codes each one off spans 2 to 6 codes of its nominal 4
    assert all(0.06 < count / 2048 < 0.19 for count in lines["histogram_held"]), lines["histogram_held"]


def test_exponential_held_codes_follow_the_input(benches, tmp_path):
    print("holding the codes after an exponential input on ideal slices")
    lines = entropy(benches, tmp_path, write_parameters(tmp_path), shape="exponential", adapt=8192, judged=1024)
    # medians of the partitions of an exponential of mean 160 mV from -400 mV, in 25 mV codes about 16
    expected = [16 + (-0.4 - 0.160 * math.log(1 - k / 8)) / 0.025 for k in range(1, 8)]
    assert all(abs(code - target) <= 2 for code, target in zip(lines["held_codes"], expected)), lines["held_codes"]


def test_no_held_histogram_without_held_conversions(benches, tmp_path):
    output = run_ok(benches["entropy"], tmp_path, f"+parameters={write_parameters(tmp_path)}", "+adapt=256",
                    "+judged=256", "+held=0")
    assert "histogram_held" not in output and "held_codes" not in output


def test_entropy_run_repeats_with_its_seed(benches, tmp_path):
    parameters = write_parameters(tmp_path)
    first, again, other = (entropy(benches, tmp_path, parameters, seed=seed, adapt=1024, judged=1024)
                           for seed in (7, 7, 8))
    assert first == again
    assert first["histogram"] != other["histogram"]
    assert first["start_codes"] != other["start_codes"]

    # Start codes come before the first input, so every shape starts alike
    gaussian = entropy(benches, tmp_path, parameters, shape="gaussian", seed=7, adapt=1024, judged=1024)
    assert gaussian["start_codes"] == first["start_codes"]


def test_entropy_refuses_an_unknown_shape(benches, tmp_path):
    code, output = run(benches["entropy"], tmp_path, f"+parameters={write_parameters(tmp_path)}", "+shape=cauchy")
    assert code != 0
    assert "entropy_tb: error: unknown shape cauchy" in output


# Parameter file failures

def broken_file(folder, fault):
    text = parameter_text([dict(IDEAL) for _ in range(7)])
    lines = text.splitlines(keepends=True)
    if fault == "short":
        text = "".join(lines[:-1])
    elif fault == "garbled":
        text = text.replace("slice 3 0 ", "slice 3 0.0x1 ")
    elif fault == "few":
        text = text.replace(" 1.72e-09\n", "\n", 1)
    elif fault == "bits":
        text = text.replace("bits 5", "bits 4")
    elif fault == "slices":
        text = text.replace("slices 7", "slices 8")
    elif fault == "gain":
        text = text.replace(" 1 0 0 1.72e-09", " 0 0 0 1.72e-09")
    elif fault == "noise":
        text = text.replace(" 1 0 0 1.72e-09", " 1 0 -0.001 1.72e-09")
    elif fault == "delay":
        text = text.replace(" 1.72e-09", " -1e-09")
    assert text != "".join(lines), fault
    path = folder / f"{fault}.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("fault", ["short", "garbled", "few", "bits", "slices", "gain", "noise", "delay"])
def test_broken_parameter_file_stops_the_run(benches, tmp_path, fault):
    code, output = run(benches["thresholds"], tmp_path, f"+parameters={broken_file(tmp_path, fault)}")
    assert code != 0
    assert ERROR.search(output), output
    assert "threshold 1 0" not in output


def test_missing_parameter_file_stops_the_run(benches, tmp_path):
    code, output = run(benches["thresholds"], tmp_path, f"+parameters={tmp_path / 'absent.txt'}")
    assert code != 0
    assert ERROR.search(output) and "absent.txt" in output


def test_missing_parameter_plusarg_stops_the_run(benches, tmp_path):
    code, output = run(benches["thresholds"], tmp_path)
    assert code != 0
    assert ERROR.search(output), output
