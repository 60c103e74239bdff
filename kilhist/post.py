"""Bench post-processing"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kilhist import MeasurementError, figures, waves

VCM_TOLERANCE = 0.05
NUMBER = waves.NUMBER


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"the environment variable {name} is not set")
    return value


def environment_number(name):
    value = environment(name)
    if not NUMBER.fullmatch(value):
        raise MeasurementError(f"the environment variable {name} holds {value!r}, which is not a number")
    return float(value)


def run_file(name):
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    return path


def _number(word, path, number):
    if not NUMBER.fullmatch(word):
        raise MeasurementError(f"{path} line {number} holds {word!r}, which is not a number")
    return float(word)


def parse_bisection(text, source="bisection", unbracketed_ok=False):
    """Codes and bracket ends of the lines 'code lo_v hi_v'.

    A line 'code below|above volts' is a code whose search never bracketed its threshold.
    It fails the file, unless unbracketed_ok is set; then a fourth item, {code: (side, volts)},
    gives those codes, and the brackets hold only the others.
    """
    rows = {}
    unbracketed = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or not words[0].isdigit():
            raise MeasurementError(f"{source} line {number} is not 'code lo_v hi_v': {line.strip()[:60]!r}")
        code = int(words[0])
        if code in rows or code in unbracketed:
            raise MeasurementError(f"{source} holds code {code} twice")
        if words[1] in ("below", "above"):
            unbracketed[code] = (words[1], _number(words[2], source, number))
            continue
        rows[code] = (_number(words[1], source, number), _number(words[2], source, number))

    # Refuse an unbracketed code unless asked for them
    if unbracketed and not unbracketed_ok:
        reasons = []
        for code, (side, last) in unbracketed.items():
            decided, way = ("high", "down") if side == "below" else ("low", "up")
            reasons.append(f"code {code} decided {decided} at every input tried, {way} to {last * 1e3:.1f} mV")
        raise MeasurementError(f"{source}: the search did not bracket every threshold: "
                               + "; ".join(reasons))
    if not rows and not unbracketed:
        raise MeasurementError(f"{source} holds no bracket")
    codes = np.array(list(rows), dtype=int)
    lows = np.array([low for low, _ in rows.values()], dtype=float)
    highs = np.array([high for _, high in rows.values()], dtype=float)
    if unbracketed_ok:
        return codes, lows, highs, unbracketed
    return codes, lows, highs


def parse_decision(text, source="decision"):
    """{polarity: seconds} of the lines 'polarity time_s'."""
    times = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in ("pos", "neg"):
            raise MeasurementError(f"{source} line {number} is not 'pos|neg time_s': {line.strip()[:60]!r}")
        if words[0] in times:
            raise MeasurementError(f"{source} holds polarity {words[0]} twice")
        times[words[0]] = _number(words[1], source, number)
    return times


def load_conversions(inputs=True, thresholds=True):
    path = run_file("waves.txt")
    vdd = environment_number("SIGNOFF_VDD")
    data = waves.read_waves(path)
    result = waves.conversions(data, vdd, inputs, thresholds)

    # Check that the vcm column is the bench common mode
    if inputs:
        vcm = environment_number("SIGNOFF_VCM")
        common = waves.sample(data["time"], data["vcm"], result.times)
        if np.max(np.abs(common - vcm)) > VCM_TOLERANCE:
            raise MeasurementError(f"the vcm column strays more than {VCM_TOLERANCE * 1e3:.0f} mV from SIGNOFF_VCM {vcm}")
    return result


def emit(name, value):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.4f}"
    print(f"{name} = {text}")


def millivolts(values):
    return " ".join(f"{value * 1e3:.1f}" for value in values)


def counts(histogram):
    return " ".join(str(count) for count in histogram)


def ramp():
    run = load_conversions()
    result = figures.ramp_figures(run.inputs, run.codes, run.thresholds)
    print(f"ramp of {len(run)} conversions from {run.inputs.min() * 1e3:.1f} mV to {run.inputs.max() * 1e3:.1f} mV")
    print(f"programmed thresholds (mV): {millivolts(result['programmed'])}")
    print(f"code transitions (mV): {millivolts(result['transitions'])}")
    for name in ("bubbles", "missing_codes", "transition_error_mv"):
        emit(name, result[name])


def loop():
    run = load_conversions()
    result = figures.loop_figures(run.inputs, run.thresholds, run.codes)
    print(f"{result['checked']} of {len(run)} conversions lie outside the guard band and were checked, "
          f"{result['wrong_codes']} with a wrong code")
    print(f"T4 moved by exactly one code at {result['edges'] - len(result['missed'])} of {result['edges']} "
          f"CLK_EQ edges")
    if len(result["missed"]):
        print(f"T4 did not move by one code in conversion(s) {' '.join(map(str, result['missed']))}")
    if len(result["stray"]):
        print(f"T4 moved between edges in conversion(s) {' '.join(map(str, result['stray']))}")
    emit("code_errors", result["code_errors"])
    emit("checked", result["checked"])
    emit("edges", result["edges"])
    emit("threshold_errors", result["threshold_errors"])


def equalize():
    run = load_conversions(inputs=False, thresholds=False)
    result = figures.equalize_figures(run.codes)
    print(f"histogram before (first 256 of {len(run)} conversions, codes 0 to 7): {counts(result['before'])}")
    print(f"histogram after (last 512 conversions, codes 0 to 7): {counts(result['after'])}")
    emit("entropy_bits", result["entropy_bits"])


def codes():
    path = run_file("bisection.txt")
    searched, lows, highs = parse_bisection(path.read_text(errors="replace"), str(path))
    result = figures.codes_figures(searched, lows, highs)
    for code in result["shifted"]:
        print(f"code {code} lies outside the window about its programmed threshold, at "
              f"{result['thresholds'][code] * 1e3:.1f} mV")
    print(f"thresholds (mV), codes 0 to 31: {millivolts(result['thresholds'])}")
    for name in ("monotonic", "step_min_mv", "step_max_mv"):
        emit(name, result[name])


def offset():
    path = run_file("bisection.txt")
    searched, lows, highs = parse_bisection(path.read_text(errors="replace"), str(path))
    result = figures.offset_figures(searched, lows, highs)
    if result["shifted"]:
        print("the offset was found outside the first search window")
    emit("offset_mv", result["offset_mv"])


def decision():
    path = run_file("decision.txt")
    times = parse_decision(path.read_text(errors="replace"), str(path))
    result = figures.decision_figures(times)
    print(f"decision time (ns): pos {times['pos'] * 1e9:.4f}, neg {times['neg'] * 1e9:.4f}")
    emit("time_ns", result["time_ns"])


BENCHES = {
    "ramp": ramp,
    "loop": loop,
    "equalize": equalize,
    "codes": codes,
    "offset": offset,
    "decision": decision,
}


def run_bench(benches, argv, prog, description, label):
    """Run the bench named on the command line; 1 and a message on stderr when it fails."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("bench", choices=sorted(benches))
    bench = parser.parse_args(argv).bench
    try:
        benches[bench]()
    except (MeasurementError, OSError) as error:
        print(f"{label(bench)}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run_bench(BENCHES, argv, "python3 -m kilhist.post", "Print a bench's figures.",
                     lambda bench: f"kilhist.post {bench} failed")


if __name__ == "__main__":
    sys.exit(main())
