#!/usr/bin/env python3
"""Quarter-step rerun of a bench"""

import argparse
import contextlib
import functools
import io
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kilhist import MeasurementError, budget, model, post  # noqa: E402

THRESHOLD_LIMIT_MV = 0.5
MARKER = "step_check.txt"
BUDGET_DECKS = ("kickback", "settling", "steps", "bisection", "track_noise", "comparator_noise")
MODEL_DECKS = {"entropy": ("characterisation", "track_noise", "comparator_noise", "decision"),
               "agreement": ("characterisation", "track_noise", "comparator_noise", "decision", "agreement")}
MODEL_SEARCHES = {"entropy": ("characterisation",), "agreement": ("characterisation", "agreement")}

TIME_LIMIT_NS = 0.01
BITS_LIMIT = 0.01
RELATIVE_LIMIT = 0.01
LEVEL_LIMIT_V = 0.01

# Figure tolerances, by name and then by the end of the name
# A figure that neither names is refused, so a new figure needs its own line here.

# counts
COUNTS = ("bubbles", "missing_codes", "monotonic", "code_errors", "checked", "edges", "threshold_errors",
          "codes_used")

# differences of two thresholds, each of which may move by the threshold limit
DIFFERENCES = ("step_min_mv", "step_max_mv", "gain_error_mv", "step_error_mv", "max_error_mv")

# edges of the decision bench's meas lines, in seconds
EDGE_TIMES = ("tpos", "tneg", "track_fall", "dac_rise", "clk_eq_rise", "cmp_rise", "q_valid", "track_rise")

# Q at the decision bench's checks, which sits at a rail unless the decision changes
LATCH_LEVELS = ("qpos", "qneg")

# The budget's total may move by the sum of its terms' limits, noise counted three times.
TOTAL_LIMIT_MV = THRESHOLD_LIMIT_MV + THRESHOLD_LIMIT_MV + 2 * THRESHOLD_LIMIT_MV + 2 * THRESHOLD_LIMIT_MV \
    + 3 * THRESHOLD_LIMIT_MV

FIGURE_LIMITS = {
    **{name: 0 for name in COUNTS},
    **{name: 2 * THRESHOLD_LIMIT_MV for name in DIFFERENCES},
    **{name: TIME_LIMIT_NS * 1e-9 for name in EDGE_TIMES},
    **{name: LEVEL_LIMIT_V for name in LATCH_LEVELS},
    "total_mv": TOTAL_LIMIT_MV,
}
ENDING_LIMITS = (("_ns", TIME_LIMIT_NS), ("_mv", THRESHOLD_LIMIT_MV), ("_bits", BITS_LIMIT))

# power in mW and source currents in A, as a share of the run's own value
RELATIVE_ENDINGS = ("_mw", "_ma")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
TRAN = re.compile(r"^(\s*\.?tran\s+)(.*?)\s*$", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.IGNORECASE | re.MULTILINE)
INCLUDE_LINE = re.compile(INCLUDE.pattern + r".*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(.*)$")
INTEGER = re.compile(r"[-+]?\d+")
TRANSITIONS = re.compile(r"^code transitions \(mV\):(.*)$", re.MULTILINE)


def progress(text):
    print(f"step_check: {text}", flush=True)


# Time-step ceilings

def spice_value(word):
    match = SPICE_NUMBER.fullmatch(word)
    if not match:
        raise MeasurementError(f"{word!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def picoseconds(seconds):
    return f"{seconds * 1e12:.6g}p"


def quarter_ceilings(text, source="deck"):
    """Deck text with the ceiling of every transient divided by four, and the number changed.

    A transient without a ceiling gets one, a quarter of the ceiling that ngspice would
    take, the smaller of its step and a fiftieth of its span.
    """
    changed = 0

    def quarter(match):
        nonlocal changed
        words = match.group(2).split()
        uic = [word for word in words if word.lower() == "uic"]
        words = [word for word in words if word.lower() != "uic"]
        if len(words) < 2 or len(words) > 4:
            raise MeasurementError(f"{source}: cannot read the transient {match.group(0).strip()!r}")
        if len(words) == 4:
            ceiling = spice_value(words[3])
        else:
            try:
                step, stop = spice_value(words[0]), spice_value(words[1])
                start = spice_value(words[2]) if len(words) == 3 else 0.0
            except MeasurementError:
                raise MeasurementError(f"{source}: the transient {match.group(0).strip()!r} states no ceiling, "
                                       "and its own is not known before the run") from None
            ceiling = min(step, (stop - start) / 50)
        if not ceiling > 0:
            raise MeasurementError(f"{source}: the transient {match.group(0).strip()!r} has no positive ceiling")
        start_word = words[2] if len(words) >= 3 else "0"
        changed += 1
        return f"{match.group(1)}{words[0]} {words[1]} {start_word} {picoseconds(ceiling / 4)}" + "".join(f" {word}" for word in uic)

    return TRAN.sub(quarter, text), changed


def inline_transients(text, base, source="deck", depth=0):
    """Deck text with each included file that runs a transient read in at its .include line.

    The budget and the model include the bisection's control script, whose transient would
    otherwise keep its ceiling.
    """
    if depth > 8:
        raise MeasurementError(f"{source}: the includes nest too deep")

    def read_in(match):
        name = next(word for word in match.groups() if word)
        path = Path(name) if os.path.isabs(name) else Path(base) / name
        if not path.is_file():
            raise MeasurementError(f"{source} includes {path}, which does not exist")
        content = path.read_text(errors="replace")
        if not TRAN.search(content):
            return match.group(0)
        return f"* {match.group(0).strip()}\n" + inline_transients(content, path.parent, str(path), depth + 1).rstrip("\n")

    return INCLUDE_LINE.sub(read_in, text)


def quarter_deck(text, base, source="deck"):
    """quarter_ceilings of the deck with its included transients read in."""
    return quarter_ceilings(inline_transients(text, base, source), source)


# Figures

def read_figures(*paths):
    """{name: word} of every 'name = value' line; a value must be a number or 'failed'."""
    found = {}
    for path in paths:
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE.match(line)
            if not match:
                continue
            word = match.group(2).rstrip(",")
            if word.lower() == "failed":
                found[match.group(1).lower()] = "failed"
                continue
            if not post.NUMBER.fullmatch(word) or not math.isfinite(float(word)):
                raise MeasurementError(f"{path} line {number} gives {match.group(1)} as {word!r}, which is not a number")
            found[match.group(1).lower()] = word
    if not found:
        raise MeasurementError(f"no figure in {' '.join(str(path) for path in paths)}")
    return found


def read_thresholds(folder):
    """{label: volts} from the bisection brackets or the ramp transitions, or {} where a bench has neither."""
    path = folder / "bisection.txt"
    if path.is_file():
        codes, lows, highs = post.parse_bisection(path.read_text(errors="replace"), str(path))
        return {f"code {code}": (low + high) / 2 for code, low, high in zip(codes, lows, highs)}
    log = folder / "post.log"
    if log.is_file():
        found = TRANSITIONS.findall(log.read_text(errors="replace"))
        if found:
            words = found[-1].split()
            if len(words) != 7 or not all(post.NUMBER.fullmatch(word) for word in words):
                raise MeasurementError(f"{log} holds a garbled line of code transitions")
            return {f"transition {index}": float(word) * 1e-3 for index, word in enumerate(words, start=1)}
    return {}


def read_searches(folder, names):
    """{label: volts} of the bracketed codes and {label: side} of the unbracketed ones, from NAME_bisection.txt."""
    thresholds = {}
    edges = {}
    for name in names:
        path = folder / f"{name}_bisection.txt"
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
        codes, lows, highs, unbracketed = post.parse_bisection(path.read_text(errors="replace"), str(path),
                                                               unbracketed_ok=True)
        for code, low, high in zip(codes, lows, highs):
            thresholds[f"{name} code {code}"] = (low + high) / 2
        for code, (side, _) in unbracketed.items():
            edges[f"{name} code {code}"] = side
    return thresholds, edges


def settle_edges(thresholds_before, thresholds_after, edges_before, edges_after):
    """Thresholds bracketed in both runs, and the codes that changed between bracketed, below and above."""
    if set(thresholds_before) | set(edges_before) != set(thresholds_after) | set(edges_after):
        raise MeasurementError("the two runs searched different thresholds")
    changed = []
    for key in sorted(set(edges_before) | set(edges_after)):
        first, second = edges_before.get(key, "bracketed"), edges_after.get(key, "bracketed")
        if first != second:
            changed.append(f"{key} ({first} to {second})")
    both = set(thresholds_before) & set(thresholds_after)
    return ({key: value for key, value in thresholds_before.items() if key in both},
            {key: value for key, value in thresholds_after.items() if key in both}, changed)


def figure_limit(name, value):
    """Largest move allowed to the figure `name` that the run gave as `value`."""
    if name in FIGURE_LIMITS:
        return FIGURE_LIMITS[name]
    for end, limit in ENDING_LIMITS:
        if name.endswith(end):
            return limit
    if name.endswith(RELATIVE_ENDINGS):
        return RELATIVE_LIMIT * abs(float(value))
    raise MeasurementError(f"no tolerance for figure {name}")


def check_tolerances(figures):
    """Fail on the first figure that has no tolerance, before any rerun is started."""
    for name, value in figures.items():
        figure_limit(name, "0" if value == "failed" else value)


def compare(before, after, thresholds_before, thresholds_after):
    """Rows of the side-by-side table, the largest threshold move in mV and the changed counts."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise MeasurementError(f"the figure(s) {' '.join(missing)} appear in one run only")
    rows = []
    counts = []
    for name in before:
        first, second = before[name], after[name]
        if "failed" in (first, second):
            rows.append((name, first, second, "" if first == second else "changed"))
            if first != second:
                counts.append(name)
            continue
        change = float(second) - float(first)
        is_count = INTEGER.fullmatch(first) and INTEGER.fullmatch(second)
        if is_count and change != 0:
            counts.append(name)
        limit = figure_limit(name, first)
        rows.append((name, first, second, f"{change:+.4g} (limit {limit:.4g})"))

    if set(thresholds_before) != set(thresholds_after):
        raise MeasurementError("the two runs searched different thresholds")
    moves = [abs(thresholds_after[key] - thresholds_before[key]) * 1e3 for key in thresholds_before]
    return rows, (max(moves) if moves else None), counts


def beyond_limits(before, after):
    """Figures that moved by more than their own limit."""
    found = []
    for name, first in before.items():
        if "failed" in (first, after[name]):
            continue
        limit = figure_limit(name, first)
        # Allow for rounding in the difference, so a move of exactly the limit passes
        first_value, second_value = float(first), float(after[name])
        if abs(second_value - first_value) - limit > 1e-9 * max(abs(first_value), abs(second_value)):
            found.append(name)
    return found


def report(rows, largest, counts, thresholds_before, thresholds_after, beyond=(), edges=()):
    width = max(len(row[0]) for row in rows)
    print(f"{'figure':<{width}}  {'as run':>14}  {'quarter step':>14}  change")
    for name, first, second, change in rows:
        print(f"{name:<{width}}  {first:>14}  {second:>14}  {change}")
    if thresholds_before:
        worst = max(thresholds_before, key=lambda key: abs(thresholds_after[key] - thresholds_before[key]))
        print(f"thresholds: {len(thresholds_before)}, the largest move {largest:.3f} mV at {worst} "
              f"({thresholds_before[worst] * 1e3:.3f} to {thresholds_after[worst] * 1e3:.3f} mV)")
    else:
        print("thresholds: none in this bench")
    if edges:
        print(f"unbracketed at the same side in both runs: {', '.join(edges)}")
    print("counts changed: " + (", ".join(counts) if counts else "none"))
    print("figures beyond their limit: " + (", ".join(beyond) if beyond else "none"))
    within = (largest is None or largest <= THRESHOLD_LIMIT_MV) and not counts and not beyond
    print(f"step ceiling {'holds' if within else 'too coarse'}: a threshold may move by at most "
          f"{THRESHOLD_LIMIT_MV} mV, no count may change and no figure may pass its limit")
    return within


# Runs

def deck_parameters(text):
    """SIGNOFF_ variables of a run, from its deck: the last value of each .param and .temp."""
    found = {}
    for name, value in re.findall(r"^\.param\s+(vdd|vcm)\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE):
        found[f"SIGNOFF_{name.upper()}"] = value
    temperatures = re.findall(r"^\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if temperatures:
        found["SIGNOFF_TEMP"] = temperatures[-1]
    return found


def post_command(folder):
    """The post command of a run, from the command line that signoff kept, or None."""
    path = folder / "post.log.cmd"
    if not path.is_file():
        return None
    words = shlex.split(path.read_text())
    if "-c" not in words:
        raise MeasurementError(f"{path} holds no 'bash -c' command")
    return words[words.index("-c") + 1]


def fresh_folder(folder):
    if folder.exists():
        if not (folder / MARKER).is_file():
            raise MeasurementError(f"{folder} exists and was not made by this script")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARKER).write_text("quarter-step rerun\n")


def start_up(folder):
    """Folder of the .spiceinit that signoff gave the run, which sets how ngspice reads the kit."""
    for parent in folder.parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise MeasurementError(f"no spice/.spiceinit above {folder}, so a rerun would not start ngspice as the run did")


def run_ngspice(deck, folder, init):
    started = time.monotonic()
    progress(f"running ngspice on {deck.name} in {folder}")

    # Keep stderr apart, because its messages can land in the middle of a printed figure
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, errors="replace",
                              env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    except OSError as error:
        raise MeasurementError(f"ngspice does not start: {error}") from None
    log = folder / "run.log"
    log.write_text(done.stdout)
    (folder / "run.err").write_text(done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {log}")
    for text, path in ((done.stdout, log), (done.stderr, folder / "run.err")):
        failure = budget.FAILURE.search(text)
        if failure:
            raise MeasurementError(f"ngspice reported {failure.group(0)!r}; see {path}")
    progress(f"ngspice done in {time.monotonic() - started:.0f} s")


def included(text):
    """Paths of the deck's .include lines, without the quotes that signoff puts round its own."""
    return [next(word for word in match if word) for match in INCLUDE.findall(text)]


def rerun_deck(folder, out):
    deck = folder / "run.sp"
    text, changed = quarter_ceilings(deck.read_text(errors="replace"), str(deck))
    if changed == 0:
        raise MeasurementError(f"{deck} runs no transient")
    progress(f"{changed} transient(s) with a quarter of their ceiling")
    (out / "run.sp").write_text(text)

    # Copy the files that the deck includes from its own folder
    for name in included(text):
        if not os.path.isabs(name):
            source = folder / name
            if not source.is_file():
                raise MeasurementError(f"{source}, which the deck includes, does not exist")
            shutil.copy(source, out / name)
    run_ngspice(out / "run.sp", out, start_up(folder))

    # Run the same post on the new folder
    command = post_command(folder)
    if command is None:
        return [out / "run.log"]
    environment = {**os.environ, **deck_parameters(text), "SIGNOFF_DIR": str(out)}
    progress(f"running the post: {command}")
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (out / "post.log").write_text(done.stdout)
    if done.returncode != 0:
        raise MeasurementError(f"the post exited with {done.returncode}; see {out / 'post.log'}")
    return [out / "run.log", out / "post.log"]


class Copy(io.StringIO):
    """Text stream that keeps what is written and passes it on, so progress shows as it runs."""

    def __init__(self, stream):
        super().__init__()
        self.stream = stream

    def write(self, text):
        self.stream.write(text)
        self.stream.flush()
        return super().write(text)


def run_environment(folder, out, levels):
    """SIGNOFF_ variables of a command run, from its decks and its log."""
    includes = included((folder / "comparator_noise.sp").read_text(errors="replace"))
    if len(includes) < 2:
        raise MeasurementError(f"{folder / 'comparator_noise.sp'} does not include the header and the netlist")
    values = budget.read_values(folder / levels, ["vdd", "vcm", "vr"])
    log = folder / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log} does not exist")
    corner = re.search(r"^(?:budget|model): corner (\w+),", log.read_text(errors="replace"), re.MULTILINE)
    return {"SIGNOFF_DIR": str(out), "SIGNOFF_HEADER": includes[0], "SIGNOFF_NETLIST": includes[1],
            "SIGNOFF_VDD": repr(values["vdd"]), "SIGNOFF_VCM": repr(values["vcm"]),
            "SPICE_USERINIT_DIR": str(start_up(folder)), "SIGNOFF_CORNER": corner.group(1) if corner else "?"}


def run_command(function, out, environment, simulate):
    """Run a bench command in this process with budget.simulate replaced, and keep its output in command.log."""
    saved = {key: os.environ.get(key) for key in environment}
    output = Copy(sys.stdout)
    original = budget.simulate, budget.TIMEOUT
    start = Path.cwd()
    os.environ.update(environment)
    budget.simulate = simulate

    # Allow each deck four times its time-out, because it runs with a quarter of its ceiling
    budget.TIMEOUT = 4 * original[1]
    try:
        os.chdir(ROOT)
        with contextlib.redirect_stdout(output):
            function()
    finally:
        os.chdir(start)
        budget.simulate, budget.TIMEOUT = original
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
        (out / "command.log").write_text(output.getvalue())


def require_decks(folder, names):
    for name in names:
        if not (folder / f"{name}.sp").is_file():
            raise MeasurementError(f"{folder / name}.sp does not exist")


def rerun_budget(folder, out):
    """Budget command again, each of its decks taken from the finished run with a quarter of its ceiling."""
    require_decks(folder, BUDGET_DECKS)
    environment = run_environment(folder, out, "kickback_levels.txt")
    changed = 0
    original = budget.simulate

    def quarter_simulate(name, text, work, outputs, noise=False):
        nonlocal changed
        deck = folder / f"{name}.sp"
        if not deck.is_file():
            raise MeasurementError(f"{deck} does not exist")
        scaled, count = quarter_deck(deck.read_text(errors="replace"), folder, str(deck))
        changed += count
        original(name, scaled, work, outputs, noise)

    run_command(budget.run, out, environment, quarter_simulate)
    if changed == 0:
        raise MeasurementError("no budget deck runs a transient")
    return [out / "command.log"]


def rerun_model(folder, out, bench):
    """Model bench again, each deck that it writes run with a quarter of its ceiling.

    The rerun writes its own decks, because the decision run and the agreement search are
    placed about thresholds that the rerun finds. Each must quarter as many transients as the
    run's own copy holds.
    """
    names = MODEL_DECKS[bench]
    require_decks(folder, names)
    environment = run_environment(folder, out, "track_noise_levels.txt")
    counts = {}
    original = budget.simulate

    def quarter_simulate(name, text, work, outputs, noise=False):
        if name not in names:
            raise MeasurementError(f"the {bench} bench runs a {name} deck, which the finished run does not hold")
        scaled, counts[name] = quarter_deck(text, work, f"{name} deck")
        original(name, scaled, work, outputs, noise)

    run_command(model.BENCHES[bench], out, environment, quarter_simulate)

    # Check that each deck ran, with every transient quartered
    for name in names:
        deck = folder / f"{name}.sp"
        held = quarter_deck(deck.read_text(errors="replace"), folder, str(deck))[1]
        if name not in counts:
            raise MeasurementError(f"the rerun did not run the {name} deck")
        if counts[name] != held:
            raise MeasurementError(f"the rerun quartered {counts[name]} transient(s) of the {name} deck, "
                                   f"and {deck} holds {held}")
    if not any(counts.values()):
        raise MeasurementError(f"no {bench} deck runs a transient")
    return [out / "command.log"]


def plain_thresholds(folder):
    return read_thresholds(folder), {}


def check(folder, out):
    folder = folder.resolve()
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is not a folder")
    out = (out or folder.with_name(folder.name + "_quarter")).resolve()
    start_up(folder)

    # Read the finished run first, because signoff empties its folder on the next run of the bench
    searches = plain_thresholds
    if (folder / "run.sp").is_file():
        before = read_figures(folder / "run.log", *([folder / "post.log"] if post_command(folder) else []))
        rerun = rerun_deck
    elif (folder / "bisection.sp").is_file() and (folder / "kickback.sp").is_file():
        before = read_figures(folder / "command.log")
        rerun = rerun_budget
    elif (folder / "characterisation.sp").is_file():
        bench = "agreement" if (folder / "agreement.sp").is_file() else "entropy"
        progress(f"{bench} bench of the model")
        before = read_figures(folder / "command.log")
        rerun = functools.partial(rerun_model, bench=bench)
        searches = functools.partial(read_searches, names=MODEL_SEARCHES[bench])
    else:
        raise MeasurementError(f"{folder} holds neither run.sp nor the decks of the budget or the model")
    check_tolerances(before)
    thresholds_before, edges_before = searches(folder)

    fresh_folder(out)
    after = read_figures(*rerun(folder, out))
    thresholds_after, edges_after = searches(out)
    thresholds_before, thresholds_after, moved = settle_edges(thresholds_before, thresholds_after,
                                                              edges_before, edges_after)
    rows, largest, counts = compare(before, after, thresholds_before, thresholds_after)
    kept = sorted(key for key, side in edges_before.items() if edges_after.get(key) == side)
    return report(rows, largest, counts + moved, thresholds_before, thresholds_after,
                  beyond_limits(before, after), kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun a finished bench with a quarter of its time-step ceiling.")
    parser.add_argument("folder", type=Path, help="run folder, such as build/signoff/kilhist.sim.codes/spec/codes/ss_hot")
    parser.add_argument("--out", type=Path, help="new folder for the rerun (default: FOLDER_quarter)")
    arguments = parser.parse_args(argv)
    try:
        within = check(arguments.folder, arguments.out)
    except (MeasurementError, OSError) as error:
        print(f"step_check: error: {error}", file=sys.stderr)
        return 2
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
