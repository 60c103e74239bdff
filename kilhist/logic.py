"""Equalization logic benches in Icarus"""

import os
import re
import sys
from pathlib import Path

from kilhist import MeasurementError, post
from kilhist import icarus as icarus_run

ROOT = Path(__file__).resolve().parent.parent
MODEL = "model/quantizer_model.sv"
EQUALIZER = "rtl/equalizer.sv"
LOGIC_BENCH = "benches/lib/logic_tb.sv"
RESET_BENCH = "benches/lib/reset_tb.sv"
PARAMETERS = "tests/cases/logic_model.txt"
SEED = 5
TIMEOUT = 900
BENCH_ERROR = re.compile(r"^\S+: error:", re.MULTILINE)
DEFAULT_FOLDER = "build/logic"


def progress(text):
    print(f"logic: {text}", flush=True)


def run_folder():
    """$SIGNOFF_DIR, or build/logic when signoff does not run the bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def icarus(folder, name, top, sources, arguments=()):
    """Compile and run one testbench in folder; its output, or MeasurementError."""
    return icarus_run.run(folder, name, sources, arguments, top=top, error=BENCH_ERROR, timeout=TIMEOUT)


def parse_counts(text, prefix, names):
    """{name: count} of the one line 'PREFIX name1 N1 name2 N2 ...', in the order of names."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [prefix]]
    if len(rows) != 1:
        raise MeasurementError(f"the bench printed {len(rows)} '{prefix}' lines, not one")
    words = rows[0][1:]
    if words[0::2] != list(names) or len(words) != 2 * len(names) or not all(word.isdigit() for word in words[1::2]):
        raise MeasurementError(f"the '{prefix}' line is garbled: {' '.join(rows[0])!r}")
    return {name: int(word) for name, word in zip(names, words[1::2])}


def logic_counts(folder=None, bench=None, parameters=None, equalizer=None):
    """Checks and failures of the self-checking bench; paths default to the project's."""
    folder = folder or run_folder()
    parameters = ROOT / (parameters or PARAMETERS)
    progress(f"self-checking bench around the model, seed {SEED}, runs in {folder}")
    sources = [ROOT / MODEL, ROOT / (equalizer or EQUALIZER), ROOT / (bench or LOGIC_BENCH)]
    output = icarus(folder, "logic", "logic_tb", sources, [f"+parameters={parameters}", f"+seed={SEED}"])
    for line in output.splitlines():
        if line.startswith(("phase ", "sequence ", "miss ", "further ")):
            progress(line)
    counts = parse_counts(output, "logic_tb:", ("checks", "failures"))
    if counts["checks"] == 0:
        raise MeasurementError("the logic bench made no comparison")
    return counts


def reset_counts(folder=None, bench=None, equalizer=None):
    """Unknown output bits after reset, summed over the counted cycles."""
    folder = folder or run_folder()
    progress(f"reset from unknown inputs, runs in {folder}")
    sources = [ROOT / (equalizer or EQUALIZER), ROOT / (bench or RESET_BENCH)]
    output = icarus(folder, "reset", "reset_tb", sources)
    for line in output.splitlines():
        if line.startswith("cycle "):
            progress(line)
    counts = parse_counts(output, "reset_tb:", ("cycles", "bits", "unknown_outputs"))
    if counts["bits"] == 0:
        raise MeasurementError("the reset bench sampled no output bit")
    return counts


def logic():
    counts = logic_counts()
    print(f"failures = {counts['failures']}")
    print(f"checks = {counts['checks']}")


def reset():
    counts = reset_counts()
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    print(f"sampled_bits = {counts['bits']}")


BENCHES = {"logic": logic, "reset": reset}


def main(argv=None):
    return post.run_bench(BENCHES, argv, "python3 -m kilhist.logic", "Run a logic bench in Icarus.",
                          lambda bench: f"logic: {bench} bench failed")


if __name__ == "__main__":
    sys.exit(main())
