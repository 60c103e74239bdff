"""Waveform reader tests"""

import shutil
import subprocess

import numpy as np
import pytest

from kilhist import MeasurementError
from kilhist.waves import conversions, falling_crossings, parse_waves, read_waves

VDD = 1.8


def wrdata_text(columns):
    """Text in the layout that ngspice wrdata writes with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    row = "% .8e " * len(names)
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    lines += [row % tuple(values) for values in data]
    return "\n".join(lines) + "\n"


def run_columns(codes, thresholds, inputs, vcm=0.9, period=5e-9, start=5e-9):
    """Columns of a run with one conversion per period, sampled 0.15 ns after each clock edge."""
    count = len(codes)
    # Place rows around every edge of the period only
    corners = np.array([0, 0.05, 0.1, 0.15, 0.2, 1.95, 2.0, 2.45, 2.5, 2.55, 2.6, 2.95, 3.0, 3.05, 4.5, 4.95]) * 1e-9
    rows = np.concatenate([[0.0], (start + period * np.arange(count + 1)[:, None] + corners[None, :]).ravel()])
    rows = rows[rows <= start + count * period + 1e-9]
    phase = (rows - start) % period
    running = rows >= start
    index = np.clip(np.floor((rows - start) / period).astype(int), 0, count)

    # Lower track from 0.1 ns to 0.2 ns after each clock edge and raise it at 2.6 ns
    track = np.full(len(rows), VDD)
    falling = running & (phase >= 0.1e-9) & (phase < 0.2e-9)
    track[falling] = VDD * (0.2e-9 - phase[falling]) / 0.1e-9
    track[running & (phase >= 0.2e-9) & (phase < 2.6e-9)] = 0.0

    # Show each code from 2 ns after its clock edge until 2 ns after the next
    shown = np.where(phase >= 2e-9, index, index - 1)
    shown = np.where(running, shown, -1)
    code = np.where(shown >= 0, np.asarray(codes)[np.clip(shown, 0, count - 1)], 0)
    code = np.where(shown >= count, codes[-1], code)

    # Load thresholds and inputs one period ahead of their sampling instant
    ahead = np.clip(np.where(phase >= 3e-9, index + 1, index), 0, count - 1)
    ahead = np.where(running, ahead, 0)
    columns = {"time": rows, "clk": np.where(running & (phase < 2.5e-9), VDD, 0.0), "track": track}
    columns["vin"] = vcm + np.asarray(inputs)[ahead]
    columns["vcm"] = np.full(len(rows), vcm)
    for bit, name in zip((4, 2, 1), ("d2", "d1", "d0")):
        columns[name] = np.where(code & bit, VDD, 0.0)
    for k in range(7):
        columns[f"t{k + 1}"] = np.asarray(thresholds, dtype=float)[ahead, k]
    return columns


# Parsing

def test_parse_reads_names_and_values():
    text = wrdata_text({"time": [0.0, 1e-9, 2e-9], "track": [1.8, 0.9, -0.25]})
    waves = parse_waves(text)
    assert sorted(waves) == ["time", "track"]
    assert waves["track"] == pytest.approx([1.8, 0.9, -0.25])
    assert waves["time"][-1] == pytest.approx(2e-9)


def test_parse_takes_plain_names_from_voltage_vectors():
    waves = parse_waves(" time  V(Track)\n 0 1\n 1e-9 0\n 2e-9 1\n")
    assert "track" in waves


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" time track\n", "too few"),
    (" clk track\n 0 1\n 1 0\n 2 1\n", "no time"),
    (" time track\n 0 1\n 1e-9\n 2e-9 1\n", "line 3 has 1 values"),
    (" time track\n 0 1\n 1e-9 0 5\n 2e-9 1\n", "line 3 has 3 values"),
    (" time track\n 0 1\n 1e-9 nan\n 2e-9 1\n", "'nan'"),
    (" time track\n 0 1\n 1e-9 1.0e-3x\n 2e-9 1\n", "not a number"),
    (" time track\n 0 1\n 2e-9 0\n 1e-9 1\n", "backwards"),
    (" time track track\n 0 1 1\n 1e-9 0 0\n 2e-9 1 1\n", "repeats"),
])
def test_parse_rejects_garbled_text(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_waves(text)


def test_read_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        read_waves(tmp_path / "waves.txt")


# Edges

def test_falling_crossings_are_interpolated_and_ignore_rising_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 0.6])
    crossings = falling_crossings(time, signal, 0.9)
    assert crossings == pytest.approx([1.5, 4.75])


# Conversions

def test_conversions_read_code_input_and_thresholds():
    generator = np.random.default_rng(5)
    codes = generator.integers(0, 8, 20)
    thresholds = generator.integers(0, 32, size=(20, 7))
    inputs = generator.normal(0, 0.1, 20)
    run = conversions(run_columns(codes, thresholds, inputs), VDD)
    assert len(run) == 20
    assert run.times[:2] == pytest.approx([5.15e-9, 10.15e-9])
    assert run.codes.tolist() == codes.tolist()
    assert run.thresholds.tolist() == thresholds.tolist()
    assert run.inputs == pytest.approx(inputs)


def test_conversions_read_the_code_just_before_the_next_sample():
    columns = run_columns([3, 5], np.full((2, 7), 16), [0.0, 0.0])

    # Lower d0 on either side of the read at 10.05 ns
    time = columns["time"]
    columns["d0"][((time > 9.6e-9) & (time < 9.95e-9)) | ((time > 10.08e-9) & (time < 10.3e-9))] = 0.0
    assert conversions(columns, VDD).codes.tolist() == [3, 5]


def test_conversions_reject_unsettled_thresholds():
    columns = run_columns([1, 2, 3], np.full((3, 7), 16), [0.0, 0.1, 0.2])
    columns["t5"] = columns["t5"] + 0.4
    with pytest.raises(MeasurementError, match="t5 reads 16.4"):
        conversions(columns, VDD)


def test_conversions_reject_a_missing_column():
    columns = run_columns([1, 2, 3], np.full((3, 7), 16), [0.0, 0.1, 0.2])
    del columns["d1"]
    with pytest.raises(MeasurementError, match="d1"):
        conversions(columns, VDD)
    columns = run_columns([1, 2, 3], np.full((3, 7), 16), [0.0, 0.1, 0.2])
    del columns["t3"]
    with pytest.raises(MeasurementError, match="t3"):
        conversions(columns, VDD)
    assert len(conversions(columns, VDD, thresholds=False)) == 3


def test_conversions_need_two_sampling_instants():
    columns = run_columns([1], np.full((1, 7), 16), [0.0])
    columns["track"] = np.full(len(columns["time"]), VDD)
    with pytest.raises(MeasurementError, match="no conversion"):
        conversions(columns, VDD)


# Real ngspice output

NGSPICE_DECK = """wrdata reader check
.param vdd=1.8
Vclk clkpin 0 PULSE(0 {vdd} 5n 100p 100p 2.4n 5n)
Vtrack trackpin 0 PULSE({vdd} 0 5.1n 100p 100p 2.4n 5n)
Vin vinpin 0 PWL(0 0.95 8n 0.95 8.1n 0.8 13n 0.8 13.1n 1.0)
Vcm vcmpin 0 0.9
Vd2 d2pin 0 PWL(0 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0)
Vd1 d1pin 0 PWL(0 0 12n 0 12.1n {vdd})
Vd0 d0pin 0 PWL(0 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0)
Vone one 0 {vdd}
Rload vinpin 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 16n
let clk = v(clkpin)
let track = v(trackpin)
let vin = v(vinpin)
let vcm = v(vcmpin)
let d2 = v(d2pin)
let d1 = v(d1pin)
let d0 = v(d0pin)
let t1 = 4 * v(one) / 1.8
let t2 = 8 * v(one) / 1.8
let t3 = 12 * v(one) / 1.8
let t4 = 16 * v(one) / 1.8
let t5 = 20 * v(one) / 1.8
let t6 = 24 * v(one) / 1.8
let t7 = 28 * v(one) / 1.8
wrdata waves.txt clk track vin vcm d2 d1 d0 t1 t2 t3 t4 t5 t6 t7
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_waves(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("wrdata")
    (folder / "check.cir").write_text(NGSPICE_DECK)
    done = subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "waves.txt"


def test_real_wrdata_header(ngspice_waves):
    header = ngspice_waves.read_text().splitlines()[0]
    assert header.split() == ["time", "clk", "track", "vin", "vcm", "d2", "d1", "d0",
                              "t1", "t2", "t3", "t4", "t5", "t6", "t7"]


def test_real_wrdata_gives_conversions(ngspice_waves):
    waves = read_waves(ngspice_waves)
    assert len(waves["time"]) > 100
    run = conversions(waves, VDD)

    # Sample at 5.15 ns and 10.15 ns, and read the last code at 15.05 ns
    assert run.times == pytest.approx([5.15e-9, 10.15e-9], abs=1e-12)
    assert run.inputs == pytest.approx([0.05, -0.1], abs=1e-9)
    assert run.codes.tolist() == [5, 2]
    assert run.thresholds.tolist() == [[4, 8, 12, 16, 20, 24, 28]] * 2


def test_input_and_thresholds_are_read_before_the_sampling_kick():
    print("checking a kick on the input and code bits just before TRACK falls")
    codes = [1, 2, 3]
    thresholds = [[4, 8, 12, 16, 20, 24, 28]] * 3
    inputs = [0.010, 0.020, 0.030]
    columns = run_columns(codes, thresholds, inputs)

    # Kick VIN by 30 mV and bit 0 of T7 by half a step in the 0.15 ns before each TRACK fall
    rows = columns["time"]
    phase = (rows - 5e-9) % 5e-9
    kicked = (rows >= 5e-9) & (phase >= 0.05e-9) & (phase < 0.2e-9)
    columns["vin"] = np.where(kicked, columns["vin"] + 0.030, columns["vin"])
    columns["t7"] = np.where(kicked, columns["t7"] + 0.5, columns["t7"])
    run = conversions(columns, VDD)
    assert run.inputs == pytest.approx(inputs[:len(run.inputs)], abs=1e-9)
    assert run.thresholds[:, 6].tolist() == [28] * len(run.thresholds)
