"""Bank model characterisation, entropy and agreement"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from kilhist import MeasurementError, budget, post, search
from kilhist import icarus as icarus_run

BITS = 5
SLICES = 7
LEVELS = 8
CODE_COUNT = 2**BITS
MID_CODE = 2 ** (BITS - 1)

# Weights about the middle code, and the codes that fit the plate's transfer
WEIGHT_PAIRS = tuple((MID_CODE + 2**bit, MID_CODE - 1 - 2**bit) for bit in range(BITS - 1))
TRANSFER_CODES = (0, 8, 15, 16, 24, 31)
CHARACTERISATION_CODES = tuple(sorted({code for pair in WEIGHT_PAIRS for code in pair}
                                      | {MID_CODE - 1, MID_CODE} | set(TRANSFER_CODES)))

# Searches
CHARACTERISATION_WINDOW = 1.3
CHARACTERISATION_STEPS = 13
AGREEMENT_HALF_WIDTH = 0.020
AGREEMENT_STEPS = 7

# Model bank
OFFSET_SIGMA = 0.010
OFFSET_SEED = 130
SHAPES = {"uniform": 11, "gaussian": 12, "exponential": 13}
ADAPTED = 65536
JUDGED = 65536
HELD = 16384

MODEL = "model/quantizer_model.sv"
EQUALIZER = "rtl/equalizer.sv"
ENTROPY_BENCH = "benches/lib/entropy_tb.sv"
THRESHOLD_BENCH = "benches/lib/model_thresholds_tb.sv"
DECISION_DECK = "benches/decision.sp"
TIMEOUT = 1800

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def progress(text):
    print(f"model: {text}", flush=True)


# Characterisation arithmetic

def code_bits(code):
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def require_codes(thresholds, codes):
    missing = [code for code in codes if code not in thresholds]
    if missing:
        raise MeasurementError(f"no threshold for code(s) {' '.join(map(str, missing))}")
    values = np.array([thresholds[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a threshold is not finite")


def bit_weights(thresholds):
    """Bit weights in volts about the middle code, from {code: threshold}.

    Bits below the top are the mean of the steps up from the middle code and down from the
    code below it. The top bit carries the step between those two codes.
    """
    require_codes(thresholds, CHARACTERISATION_CODES)
    weights = []
    for bit, (above, below) in enumerate(WEIGHT_PAIRS):
        rise = thresholds[above] - thresholds[MID_CODE]
        fall = thresholds[MID_CODE - 1] - thresholds[below]
        weights.append((rise + fall) / 2)
    weights.append(thresholds[MID_CODE] - thresholds[MID_CODE - 1] + sum(weights))
    weights = np.array(weights)
    if not np.all(weights > 0):
        raise MeasurementError("bit weights (mV) " + " ".join(f"{value * 1e3:.2f}" for value in weights)
                               + ", so the thresholds do not rise with every bit")
    return weights


def dac_word(code, weights):
    """DAC word about the middle code: the set bits' weights less the top weight."""
    return float(np.dot(code_bits(code), weights) - weights[-1])


def fit_transfer(thresholds, weights):
    """Offset, gain and cubic term of the plate's transfer, least squares at TRANSFER_CODES."""
    require_codes(thresholds, TRANSFER_CODES)
    words = np.array([dac_word(code, weights) for code in TRANSFER_CODES])
    measured = np.array([thresholds[code] for code in TRANSFER_CODES])
    matrix = np.column_stack([np.ones_like(words), words, words**3])
    (offset, gain, cubic), *_ = np.linalg.lstsq(matrix, measured, rcond=None)
    if not gain > 0:
        raise MeasurementError(f"the fitted gain is {gain:.4f}, so the thresholds do not rise with the code")
    return float(offset), float(gain), float(cubic)


def characterise(thresholds):
    """Model parameters of one slice from its characterisation thresholds."""
    weights = bit_weights(thresholds)
    offset, gain, cubic = fit_transfer(thresholds, weights)
    return {"offset": offset, "weights": weights, "gain": gain, "cubic": cubic}


def slice_offsets(count=SLICES, sigma=OFFSET_SIGMA, seed=OFFSET_SEED):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def parameter_text(slice_parameters, offsets, noise, delay):
    """Parameter file of the model, one line for each slice."""
    if not (math.isfinite(noise) and noise >= 0 and math.isfinite(delay) and delay > 0):
        raise MeasurementError(f"noise {noise} V and delay {delay} s must be finite, the delay positive")
    lines = ["# kilhist model parameters, written by kilhist.model",
             "# slice offset_v weight0_v .. weight4_v gain cubic_per_v2 noise_v delay_s",
             f"bits {BITS}", f"slices {len(offsets)}"]
    for index, extra in enumerate(offsets, start=1):
        values = [slice_parameters["offset"] + extra, *slice_parameters["weights"],
                  slice_parameters["gain"], slice_parameters["cubic"], noise, delay]
        lines.append(f"slice {index} " + " ".join(f"{value:.9e}" for value in values))
    return "\n".join(lines) + "\n"


# Model outputs

def entropy_from_counts(counts):
    counts = np.asarray(counts)
    if counts.shape != (LEVELS,) or np.any(counts < 0) or counts.sum() == 0:
        raise MeasurementError(f"a histogram needs {LEVELS} counts that are not negative and not all zero")
    share = counts[counts > 0] / counts.sum()
    return float(abs(np.sum(share * np.log2(share))))


def parse_histogram(text, name="histogram", total=None):
    """Counts of the one line 'NAME n0 .. n7'."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(rows) != 1:
        raise MeasurementError(f"the model printed {len(rows)} '{name}' lines, not one")
    words = rows[0][1:]
    if len(words) != LEVELS or not all(word.isdigit() for word in words):
        raise MeasurementError(f"the '{name}' line does not hold {LEVELS} counts: {' '.join(rows[0])!r}")
    counts = np.array([int(word) for word in words])
    if total is not None and counts.sum() != total:
        raise MeasurementError(f"the '{name}' line counts {counts.sum()} conversions, not {total}")
    return counts


def parse_thresholds(text, slice_index=1):
    """{code: volts} of one slice, from the lines 'threshold slice code volts'."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] != ["threshold"]:
            continue
        if len(words) != 4 or not words[1].isdigit() or not words[2].isdigit() or not NUMBER.fullmatch(words[3]):
            raise MeasurementError(f"model threshold line {number} is garbled: {line.strip()[:60]!r}")
        if int(words[1]) == slice_index:
            found[int(words[2])] = float(words[3])
    if sorted(found) != list(range(CODE_COUNT)):
        raise MeasurementError(f"the model printed thresholds for {len(found)} codes of slice {slice_index}, "
                               f"not {CODE_COUNT}")
    return found


def agreement_error(predicted, measured, unbracketed=(), half_width=AGREEMENT_HALF_WIDTH):
    """Largest |measured - predicted| over every code, in volts; an unbracketed code counts as half_width."""
    codes = set(predicted)
    if codes != set(range(CODE_COUNT)):
        raise MeasurementError(f"the prediction covers {len(codes)} codes, not {CODE_COUNT}")
    searched = set(measured) | set(unbracketed)
    if searched != codes or set(measured) & set(unbracketed):
        raise MeasurementError("every code must be searched exactly once, bracketed or not")
    errors = [abs(measured[code] - predicted[code]) for code in measured]
    errors += [half_width] * len(unbracketed)
    if not all(math.isfinite(error) for error in errors):
        raise MeasurementError("a threshold difference is not finite")
    return float(max(errors))


# Transistor runs

def setup_run():
    root = Path.cwd().resolve()
    folder = budget.environment_path("SIGNOFF_DIR", "folder")
    header = budget.environment_path("SIGNOFF_HEADER")
    netlist = budget.environment_path("SIGNOFF_NETLIST")
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, runs in {folder}")
    return {"root": root, "folder": folder, "header": header, "netlist": netlist,
            "support": budget.write_support(root, header, netlist, folder)}


def search_thresholds(setup, name, codes, centres, window, steps):
    """Listed bisection of the slice: {code: threshold} and the codes never bracketed."""
    deck = search.listed_deck(setup, codes, centres, window, steps, f"{name} threshold search")
    budget.simulate(name, deck, setup["folder"], ["bisection.txt"])
    path = setup["folder"] / f"{name}_bisection.txt"
    (setup["folder"] / "bisection.txt").replace(path)
    found, lows, highs, unbracketed = post.parse_bisection(path.read_text(errors="replace"), str(path),
                                                           unbracketed_ok=True)
    if sorted([*found.tolist(), *unbracketed]) != sorted(codes):
        raise MeasurementError(f"{path} does not hold each searched code once")
    middles = search.listed_thresholds(found, lows, highs, dict(zip(codes, centres)), window, steps)
    return dict(zip(found.tolist(), middles.tolist())), sorted(unbracketed)


def characterise_slice(setup):
    codes = list(CHARACTERISATION_CODES)
    found, unbracketed = search_thresholds(setup, "characterisation", codes, [0.0] * len(codes),
                                           CHARACTERISATION_WINDOW, CHARACTERISATION_STEPS)
    if unbracketed:
        raise MeasurementError("the characterisation did not bracket code(s) "
                               + " ".join(map(str, sorted(unbracketed)))
                               + f" within +-{CHARACTERISATION_WINDOW / 2 * 1e3:.0f} mV")
    parameters = characterise(found)
    progress("thresholds (mV) " + ", ".join(f"{code}: {found[code] * 1e3:.2f}" for code in codes))
    progress(f"offset {parameters['offset'] * 1e3:.3f} mV, weights (mV) "
             + " ".join(f"{weight * 1e3:.3f}" for weight in parameters["weights"])
             + f", gain {parameters['gain']:.5f}, cubic {parameters['cubic']:.4f} /V2")
    return parameters, found


def decision_delay(setup, centre):
    """Time from the CLK edge to a valid code, worst of both polarities, from the decision deck.

    The input steps 5 mV about the threshold found at code 16, so an offset of the slice does
    not turn the run into a wrong decision.
    """
    root = setup["root"]
    text = (root / DECISION_DECK).read_text()
    if text.count(".param centre=0\n") != 1:
        raise MeasurementError(f"{DECISION_DECK} does not set .param centre=0 once")
    text = text.replace(".param centre=0\n", f".param centre={centre!r}\n")
    title, body = text.split("\n", 1)
    includes = "".join(f".include {setup[key]}\n" for key in ("header", "netlist", "support"))
    deck = title + "\n" + includes + body.replace("$ROOT", str(root))
    budget.simulate("decision", deck, setup["folder"], ["decision.txt"])
    times = post.parse_decision((setup["folder"] / "decision.txt").read_text(errors="replace"))
    log = (setup["folder"] / "decision.log").read_text(errors="replace")
    found = re.findall(r"^cmp_rise_ns = (\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1 or not NUMBER.fullmatch(found[0]):
        raise MeasurementError("the decision deck printed no CMP rise time")
    if max(times.values()) >= 5e-9:
        raise MeasurementError("the decision deck decided wrong, so it gives no delay")
    return float(found[0]) * 1e-9 + max(times.values())


def model_noise(setup):
    return budget.measure_noise(setup, setup["folder"]) * 1e-3


def slice_model(setup):
    parameters, found = characterise_slice(setup)
    noise = model_noise(setup)
    delay = decision_delay(setup, found[MID_CODE])
    progress(f"noise {noise * 1e3:.3f} mV rms, code valid {delay * 1e9:.3f} ns after CLK")
    return parameters, found, noise, delay


# Icarus runs

def icarus(setup, name, sources, arguments):
    """Compile and run one testbench in the run folder; its output, checked."""
    return icarus_run.run(setup["folder"], name, [setup["root"] / source for source in sources], arguments,
                          timeout=TIMEOUT)


def write_parameters(setup, name, parameters, offsets, noise, delay):
    path = setup["folder"] / f"{name}.txt"
    path.write_text(parameter_text(parameters, offsets, noise, delay))
    return path


def run_shape(setup, parameter_path, shape):
    arguments = [f"+parameters={parameter_path}", f"+shape={shape}", f"+seed={SHAPES[shape]}",
                 f"+adapt={ADAPTED}", f"+judged={JUDGED}", f"+held={HELD}"]
    output = icarus(setup, f"entropy_{shape}", [MODEL, EQUALIZER, ENTROPY_BENCH], arguments)
    counts = parse_histogram(output, "histogram", JUDGED)
    held = parse_histogram(output, "histogram_held", HELD)
    return counts, held, output


def entropy():
    started = time.monotonic()
    setup = setup_run()
    parameters, _, noise, delay = slice_model(setup)
    offsets = slice_offsets()
    progress("slice offsets (mV) " + " ".join(f"{value * 1e3:+.2f}" for value in offsets))
    path = write_parameters(setup, "model_parameters", parameters, offsets, noise, delay)

    results = {}
    for shape in SHAPES:
        progress(f"running the model with the equalizer, {shape} input")
        counts, held, output = run_shape(setup, path, shape)
        results[shape] = entropy_from_counts(counts), entropy_from_counts(held)
        for line in output.splitlines():
            if line.split()[:1] in (["start_codes"], ["final_codes"], ["histogram_before"], ["held_codes"]):
                progress(f"{shape} {line.strip()}")
        progress(f"{shape} histogram {' '.join(map(str, counts))}, {results[shape][0]:.4f} bit")
        progress(f"{shape} histogram with the codes held {' '.join(map(str, held))}, {results[shape][1]:.4f} bit")

    progress(f"done in {time.monotonic() - started:.0f} s")
    for shape, (bits, held_bits) in results.items():
        print(f"{shape}_bits = {bits:.4f}")
    for shape, (bits, held_bits) in results.items():
        print(f"{shape}_held_bits = {held_bits:.4f}")


def predicted_thresholds(setup, parameters, noise, delay):
    path = write_parameters(setup, "agreement_parameters", parameters, np.zeros(SLICES), noise, delay)
    output = icarus(setup, "model_thresholds", [MODEL, THRESHOLD_BENCH], [f"+parameters={path}"])
    return parse_thresholds(output)


def agreement():
    started = time.monotonic()
    setup = setup_run()
    parameters, _, noise, delay = slice_model(setup)
    predicted = predicted_thresholds(setup, parameters, noise, delay)

    codes = list(range(CODE_COUNT))
    measured, unbracketed = search_thresholds(setup, "agreement", codes, [predicted[code] for code in codes],
                                              2 * AGREEMENT_HALF_WIDTH, AGREEMENT_STEPS)
    error = agreement_error(predicted, measured, unbracketed)
    for code in codes:
        found = f"{measured[code] * 1e3:8.2f}" if code in measured else f"{'edge':>8}"
        progress(f"code {code:2d}: model {predicted[code] * 1e3:8.2f} mV, slice {found} mV")
    progress(f"done in {time.monotonic() - started:.0f} s")
    print(f"max_error_mv = {error * 1e3:.4f}")
    print(f"codes_used = {len(CHARACTERISATION_CODES)}")


BENCHES = {"entropy": entropy, "agreement": agreement}


def main(argv=None):
    return post.run_bench(BENCHES, argv, "python3 -m kilhist.model", "Run a model bench.",
                          lambda bench: "model: error")


if __name__ == "__main__":
    sys.exit(main())
