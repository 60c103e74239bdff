"""Slice error budget"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kilhist import MeasurementError, figures, post, stimulus, waves
from kilhist.stimulus import EDGE, PERIOD

SUPPLIES = Path(__file__).resolve().parents[1] / "benches" / "lib" / "supplies.spice"


def reference_span(path=SUPPLIES):
    """Reference half-span vr of the benches, from their supply include."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    found = re.findall(r"^\.param\s+vr\s*=\s*([0-9.eE+-]+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{path} must set .param vr exactly once")
    return float(found[0])


VR = reference_span()
FIRST_RISE = stimulus.START
INPUT_MOVE = stimulus.EDGE_DELAY
SAMPLE_DELAY = 20e-12
OVERDRIVE = 0.005
SWING = 0.380
UNIT_COUNT = 32
GROUPS = {"bot4": (16, 4), "bot3": (8, 3), "bot2": (4, 2), "bot1": (2, 1), "bot0": (1, 0), "bott": (1, None)}
DAC_CODES = (0, 16, 31)
GAIN_CODES = (0, 16, 31)
SETTLED_TOLERANCE = 0.25
NOISE_START = 1e3
TRACK_NOISE_STOP = 100e9
COMPARATOR_NOISE_STOP = 1 / (4 * 100e-12)
TIMEOUT = 900
PHASE_HIGH = 0.95
FIGURES = ("kickback_mv", "settling_mv", "gain_error_mv", "step_error_mv", "noise_mv")

# Track settling: the input steps at the first conversion of each pair, and the second held the
# same input and code after a conversion at that input. Two warm-up conversions come first.
SETTLING_CODES = (0, 31, 0, 31, 0, 31, 0, 31, 0, 31, 0)
SETTLING_INPUTS = (-1, -1, -1, 1, -1, 1, 1, 1, -1, -1, -1)
SETTLING_CASES = {3: 7, 5: 7, 4: 10, 8: 10}

FIXTURE = "benches/lib/slice_fixture.spice"
BISECTION = "benches/lib/bisection.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"
DEVICE_PREFIX = "sky130_fd_pr__"
KIT_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FAILURE = re.compile(
    r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|is not available|no such vector"
    r"|cannot (open|find)|unknown subckt|could not find|singular matrix",
    re.IGNORECASE | re.MULTILINE)
KLU = re.compile(r"using klu", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def progress(text):
    print(f"budget: {text}", flush=True)


# Figure arithmetic

def worst(values):
    """Largest magnitude of the values."""
    values = np.abs(np.asarray(list(values), dtype=float))
    if values.size == 0:
        raise MeasurementError("no case to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a case gave a value that is not finite")
    return float(values.max())


def total(parts):
    """Sum of the error terms with three times the rms noise, in mV."""
    missing = [name for name in FIGURES if name not in parts]
    if missing:
        raise MeasurementError(f"no value for {' '.join(missing)}")
    values = {name: float(parts[name]) for name in FIGURES}
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise MeasurementError("every error term must be a finite magnitude")
    return (values["kickback_mv"] + values["settling_mv"] + values["gain_error_mv"]
            + values["step_error_mv"] + 3 * values["noise_mv"])


def check_track_phase(phase, vdd):
    """Fail unless TRACK sits near vdd and CMP near 0, as in the track phase."""
    if not (phase["track"] > PHASE_HIGH * vdd and phase["cmp"] < (1 - PHASE_HIGH) * vdd):
        raise MeasurementError(f"the noise operating point is not in the track phase (TRACK {phase['track']:.3f} V, "
                               f"CMP {phase['cmp']:.3f} V at vdd {vdd:.3f} V)")


def rss(*values):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values) & (values > 0)):
        raise MeasurementError(f"noise terms must be finite and positive, not {values.tolist()}")
    return float(np.sqrt(np.sum(values**2)))


def code_bits(code):
    if not 0 <= code <= 31 or int(code) != code:
        raise MeasurementError(f"code {code} is not an integer from 0 to 31")
    return [(int(code) >> bit) & 1 for bit in range(5)]


def ideal_bottom_levels(code, vcm, vr):
    """Level of each group at the comparison: VREFN for a set bit, VREFP otherwise and for the termination."""
    bits = code_bits(code)
    return {group: (vcm - vr if bit is not None and bits[bit] else vcm + vr)
            for group, (units, bit) in GROUPS.items()}


def bottom_plate_error(levels, code, vcm, vr):
    """Unit-weighted error of the bottom plates of one array, as it reaches the top plate."""
    ideal = ideal_bottom_levels(code, vcm, vr)
    missing = [group for group in GROUPS if group not in levels]
    if missing:
        raise MeasurementError(f"no level for bottom plate(s) {' '.join(missing)}")
    return sum(units * (levels[group] - ideal[group]) for group, (units, bit) in GROUPS.items()) / UNIT_COUNT


def dac_error(main_levels, dummy_level, code, vcm, vr):
    """Bottom-plate error of the main array less that of the dummy, whose plates stay at VCM."""
    return bottom_plate_error(main_levels, code, vcm, vr) - (dummy_level - vcm)


def endpoint_residual(codes, estimates):
    """Worst deviation of the threshold estimates from the line through codes 0 and 31."""
    codes = np.asarray(codes, dtype=float)
    estimates = np.asarray(estimates, dtype=float)
    if codes.shape != estimates.shape or codes.ndim != 1:
        raise MeasurementError("codes and estimates must be 1-D arrays of equal length")
    if not np.all(np.isfinite(estimates)):
        raise MeasurementError("a threshold estimate is not finite")
    ends = []
    for end in (0, 31):
        found = np.flatnonzero(codes == end)
        if found.size != 1:
            raise MeasurementError(f"code {end} must appear exactly once among the estimates")
        ends.append(estimates[found[0]])
    line = ends[0] + (ends[1] - ends[0]) * codes / 31
    return worst(estimates - line)


def gain_error(thresholds):
    """Worst error of the spans from code 16 to codes 0 and 31, from {code: volts}."""
    missing = [code for code in GAIN_CODES if code not in thresholds]
    if missing:
        raise MeasurementError(f"no threshold for code(s) {' '.join(map(str, missing))}")
    middle = thresholds[16]
    low = (thresholds[0] - middle) - figures.threshold_volts(0)
    high = (thresholds[31] - middle) - figures.threshold_volts(31)
    return worst([low, high])


def track_settling(samples, cases=SETTLING_CASES):
    """Worst difference between a stepped sample and its held reference."""
    samples = np.asarray(samples, dtype=float)
    needed = max(max(cases), max(cases.values())) + 1
    if samples.size < needed:
        raise MeasurementError(f"{samples.size} samples for {needed} conversions")
    return worst(samples[stepped] - samples[held] for stepped, held in cases.items())


# Waveform extraction

def rising_crossings(time, signal, level):
    return waves.falling_crossings(time, -np.asarray(signal), -level)


def any_crossings(time, signal, level):
    return np.sort(np.concatenate([rising_crossings(time, signal, level),
                                   waves.falling_crossings(time, np.asarray(signal), level)]))


def kickback_excursions(time, diff, cmp, q, level, skip=1):
    """Largest move of the top-plate difference from each CMP rise until Q crosses.

    The first `skip` conversions start from an unknown latch state and are left out.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    rises = rising_crossings(time, cmp, level)
    falls = waves.falling_crossings(time, np.asarray(cmp), level)
    turns = any_crossings(time, q, level)
    if rises.size <= skip:
        raise MeasurementError(f"CMP rises {rises.size} time(s), too few for a judged conversion")

    excursions = []
    for index, start in enumerate(rises[skip:], start=skip):
        later_falls = falls[falls > start]
        end_of_window = later_falls[0] if later_falls.size else time[-1]
        decided = turns[(turns > start) & (turns < end_of_window)]
        if decided.size == 0:
            raise MeasurementError(f"Q does not cross vdd/2 after CMP rise {index + 1}, so that decision is wrong")
        stop = decided[0]

        # Include the interpolated ends of the window
        inside = (time > start) & (time < stop)
        values = np.concatenate([[np.interp(start, time, diff)], diff[inside], [np.interp(stop, time, diff)]])
        excursions.append(float(np.max(np.abs(values - values[0]))))
    return excursions


def codes_at(data, instants, vdd):
    """Code at the buffer outputs at each instant, checked to be settled."""
    waves.require(data, ["code"])
    values = waves.sample(data["time"], data["code"], instants) / vdd
    codes = np.rint(values)
    distance = np.abs(values - codes)
    if np.any(distance > SETTLED_TOLERANCE):
        index = int(np.argmax(distance))
        raise MeasurementError(f"the code reads {values[index]:.2f} at {instants[index] * 1e9:.2f} ns, so it is not settled")
    return codes.astype(int)


def check_codes(found, expected, what):
    found = list(found)
    expected = list(expected)
    if found != expected:
        raise MeasurementError(f"the {what} run applied codes {found}, not {expected}")


def instants(found, count, what):
    if len(found) < count:
        raise MeasurementError(f"{what} happens {len(found)} time(s), fewer than the {count} conversions")
    return np.asarray(found[:count])


# Files written by ngspice

def read_values(path, names):
    """{name: value} from lines 'name value', each name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in names:
            raise MeasurementError(f"{path} line {number} is not 'name value': {line.strip()[:60]!r}")
        if words[0] in values:
            raise MeasurementError(f"{path} holds {words[0]} twice")
        if not waves.NUMBER.fullmatch(words[1]):
            raise MeasurementError(f"{path} line {number} holds {words[1]!r}, which is not a number")
        value = float(words[1])
        if not math.isfinite(value):
            raise MeasurementError(f"{path} gives {words[0]} as {words[1]}")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {' '.join(missing)}")
    return values


def pwl(levels, start=FIRST_RISE, period=PERIOD, move=INPUT_MOVE, edge=EDGE):
    """PWL with one level for each conversion, moved in the track phase before it."""
    points = [f"0 {{{levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        moment = start + (index - 1) * period + move
        points.append(f"{moment * 1e9:.4f}n {{{levels[index - 1]}}} {(moment + edge) * 1e9:.4f}n {{{levels[index]}}}")
    return "PWL(" + " ".join(points) + ")"


def code_sources(codes):
    lines = []
    for bit in range(5):
        levels = ["vdd" if code_bits(code)[bit] else "0" for code in codes]
        if len(set(levels)) == 1:
            lines.append(f"VC{bit} C{bit} 0 DC {{{levels[0]}}}")
        else:
            lines.append(f"VC{bit} C{bit} 0 {pwl(levels)}")
    return "\n".join(lines)


def fixture_deck(title, setup, sources, control, extra=""):
    """Slice fixture driven as in the decision bench, with the given code and input sources."""
    return f"""{title}
.include {setup['header']}
.include {setup['netlist']}
.include {setup['support']}
.include {setup['root']}/{FIXTURE}
.param vr={VR}
.csparam vdd_level={{vdd}}
.csparam vcm_level={{vcm}}
.csparam vr_level={{vr}}

* supplies and references
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
VCMS CMSRC 0 DC {{vcm}} AC 1
VRPS REFPSRC 0 {{vcm+vr}}
VRNS REFNSRC 0 {{vcm-vr}}

* 200 MHz clock, first rise at 5 ns
VCK CLKSRC 0 PULSE(0 {{vdd}} 5n 100p 100p 2.4n 5n)

* code and input
{sources}

XF SRC CMSRC REFPSRC REFNSRC CLKSRC C0 C1 C2 C3 C4 Q VDD VDDL 0 slice_fixture
{extra}
.control
set num_threads=1
{control}
.endc
.end
"""


LEVEL_ECHO = """echo "vdd $&vdd_level" > {name}_levels.txt
echo "vcm $&vcm_level" >> {name}_levels.txt
echo "vr $&vr_level" >> {name}_levels.txt"""

SAVE_COMMON = "v(xf.xs.TOPP) v(xf.xs.TOPN) v(xf.TRACK) v(xf.CMP) v(Q) v(xf.B0) v(xf.B1) v(xf.B2) v(xf.B3) v(xf.B4)"

LET_COMMON = """let diff = v(xf.xs.TOPP) - v(xf.xs.TOPN)
let track = v(xf.TRACK)
let cmp = v(xf.CMP)
let q = v(Q)
let code = v(xf.B0) + 2*v(xf.B1) + 4*v(xf.B2) + 8*v(xf.B3) + 16*v(xf.B4)
set wr_singlescale
set wr_vecnames"""


def transient_control(name, stop, step, save="", lets="", columns=""):
    return f"""save {SAVE_COMMON} {save}
tran {step * 1e12:.0f}p {stop * 1e9:.3f}n
{LET_COMMON}
{lets}
wrdata {name}_waves.txt diff track cmp q code {columns}
{LEVEL_ECHO.format(name=name)}"""


def input_source(levels):
    return f"VSRC SRC 0 {pwl(levels)}"


def kickback_deck(setup):
    inputs = [f"vcm{sign * OVERDRIVE:+.4f}" for sign in (-1, 1, -1)]
    sources = code_sources([16] * 3) + "\n" + input_source(inputs)
    stop = FIRST_RISE + len(inputs) * PERIOD - 1e-9
    return fixture_deck("kickback at code 16", setup, sources, transient_control("kickback", stop, 10e-12))


def settling_deck(setup):
    inputs = [f"vcm{sign * SWING:+.3f}" for sign in SETTLING_INPUTS]
    sources = code_sources(SETTLING_CODES) + "\n" + input_source(inputs)
    stop = FIRST_RISE + (len(inputs) - 1) * PERIOD + 1e-9
    return fixture_deck("track settling with full-scale input steps", setup, sources,
                        transient_control("settling", stop, 20e-12))


def step_deck(setup):
    # A warm-up conversion at code 0 comes first, so code 0 follows a conversion like every other code
    codes = (0,) + DAC_CODES
    sources = code_sources(codes) + "\nVSRC SRC 0 DC {vcm}"
    stop = FIRST_RISE + (len(codes) - 1) * PERIOD + 2e-9
    nets = [f"v(xf.xs.xap.{group})" for group in GROUPS] + ["v(xf.xs.xan.bot)"]
    lets = [f"let m{group} = v(xf.xs.xap.{group})" for group in GROUPS] + ["let dbot = v(xf.xs.xan.bot)"]
    columns = " ".join(f"m{group}" for group in GROUPS) + " dbot"
    return fixture_deck("DAC settling at the input common mode", setup, sources,
                        transient_control("steps", stop, 20e-12, " ".join(nets), "\n".join(lets), columns))


def bisection_deck(setup):
    """All 32 codes by bisection, with the control script and the following windows of the codes bench."""
    deck = fixture_deck("threshold codes by bisection", setup,
                        code_sources([0]) + "\nVSRC SRC 0 DC {vcm}", "")
    search = f""".csparam first_code=0
.csparam last_code=31
.csparam window={2 * figures.SEARCH_HALF_WIDTH}
.csparam steps={figures.SEARCH_STEPS}
.csparam follow_window={2 * figures.FOLLOW_HALF_WIDTH}
.csparam follow_steps={figures.FOLLOW_STEPS}
.include {setup['root']}/{BISECTION}
.end
"""
    return deck[:deck.index(".control")] + search


def track_noise_deck(setup):
    # ngspice has no periodic noise, so the sampled noise is taken from the track phase at its
    # operating point: CLK low, sample switches closed, comparator in reset.
    sources = code_sources([16]) + "\nVSRC SRC 0 DC {vcm} AC 1"
    control = f"""* ngspice has no periodic noise, so the track phase stands in for the sampling
* KLU gives wrong .noise results, so the default solver is used
option sparse
op
let track_level = v(xf.TRACK)
let cmp_level = v(xf.CMP)
echo "track $&track_level" > track_noise_op.txt
echo "cmp $&cmp_level" >> track_noise_op.txt
{LEVEL_ECHO.format(name='track_noise')}
noise v(xf.xs.TOPP) vsrc dec 20 {NOISE_START:g} {TRACK_NOISE_STOP:g}
echo "topp $&onoise_total" > track_noise.txt
noise v(xf.xs.TOPN) vcms dec 20 {NOISE_START:g} {TRACK_NOISE_STOP:g}
echo "topn $&onoise_total" >> track_noise.txt"""
    # Guide the operating point into the track phase, because the clock generator's latches
    # let the solver settle on a point between the rails
    nodes = ("v(xf.xclk.done)=0 v(xf.xclk.done_b)={vdd} v(xf.TRACK)={vdd} v(xf.TRACKB)=0 "
             "v(xf.CMP)=0 v(xf.DAC)=0 v(xf.xclk.div0)=0 v(xf.xclk.div1)=0")
    return fixture_deck("sampled noise of both top plates", setup, sources, control, f".nodeset {nodes}\n")


def comparator_noise_deck(setup):
    return f"""StrongARM input-referred noise
.include {setup['header']}
.include {setup['netlist']}

* supplies, clock held high, inputs at the common mode
VDD VDD 0 {{vdd}}
VCK CLK 0 {{vdd}}
VCMS CM 0 {{vcm}}
VIN INP CM DC 0 AC 1

* outputs held at their precharged level and their currents sensed
* The outputs are held at vdd, as at the start of evaluation, because the free balanced point
* with CLK high is the metastable latch with its input pair in triode and almost no gain.
VOP OUTP 0 {{vdd}}
VON OUTN 0 {{vdd}}
HOP SENSEP 0 VOP 1
HON SENSEN 0 VON 1

XSA INP CM CLK OUTP OUTN VDD 0 strongarm

.control
set num_threads=1
option sparse
op
let tail_level = v(xsa.tail)
let drain_level = v(xsa.xp)
echo "tail $&tail_level" > comparator_op.txt
echo "drain $&drain_level" >> comparator_op.txt
noise v(SENSEP,SENSEN) vin dec 20 {NOISE_START:g} {COMPARATOR_NOISE_STOP:g}
echo "input $&inoise_total" > comparator_noise.txt
.endc
.end
"""


# Runs

def environment_path(name, kind="file"):
    path = Path(post.environment(name))
    if kind == "file" and not path.is_file():
        raise MeasurementError(f"{name} {path} is not a file")
    if kind == "folder" and not path.is_dir():
        raise MeasurementError(f"{name} {path} is not a folder")
    return path.resolve()


def kit_library(header_text):
    match = re.search(r"(\S+?)/libs\.tech/", header_text)
    candidates = []
    if match:
        candidates.append(Path(match.group(1).strip("'\"")) / KIT_LIBRARY)
    if os.environ.get("PDK_ROOT") and os.environ.get("PDK"):
        candidates.append(Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / KIT_LIBRARY)
    for path in candidates:
        if path.is_file():
            return path
    raise MeasurementError("the kit's standard-cell SPICE is not found from SIGNOFF_HEADER or PDK_ROOT")


def subckt_text(library_text, name):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b.*?$", library_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"the kit library has no subcircuit {name}")
    return match.group(0)


def fixture_cells(text):
    """Subcircuits that the fixture instantiates, in order."""
    cells = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1].lower() not in cells:
            cells.append(names[-1].lower())
    return cells


def write_support(root, header, netlist, folder):
    """Include file for the fixture's cells that SIGNOFF_NETLIST does not define.

    The project's own blocks come from circuits/CELL.spice and the standard cells from the kit.
    """
    fixture = root / FIXTURE
    if not fixture.is_file():
        raise MeasurementError(f"{fixture} does not exist")
    fixture_text = fixture.read_text(errors="replace")
    defined = {name.lower() for name in SUBCKT.findall(netlist.read_text(errors="replace"))}
    defined |= {name.lower() for name in SUBCKT.findall(fixture_text)}
    lines = ["* Fixture cells outside the slice netlist"]
    kit_cells = []
    for cell in fixture_cells(fixture_text):
        if cell in defined or cell.startswith(DEVICE_PREFIX):
            continue
        if cell.startswith(KIT_PREFIX):
            kit_cells.append(cell)
            continue
        path = root / "circuits" / f"{cell}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist, and the fixture needs {cell}")
        lines.append(f".include {path}")
    if kit_cells:
        library = kit_library(header.read_text(errors="replace")).read_text(errors="replace")
        lines.extend(subckt_text(library, cell) for cell in kit_cells)
    path = folder / "support.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(name, text, folder, outputs, noise=False):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    progress(f"running the {name} deck")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the {name} deck ran longer than {TIMEOUT} s") from None
    except OSError as error:
        raise MeasurementError(f"ngspice does not start: {error}") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout)

    # Check the run
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on the {name} deck; see {log}")
    failure = FAILURE.search(result.stdout)
    if failure:
        line = result.stdout[result.stdout.rfind("\n", 0, failure.start()) + 1:].splitlines()[0]
        raise MeasurementError(f"the {name} deck failed ({line.strip()[:100]}); see {log}")
    if noise and KLU.search(result.stdout):
        raise MeasurementError(f"the {name} deck ran .noise with KLU, which gives wrong noise; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasurementError(f"the {name} deck wrote no {output}; see {log}")
    progress(f"{name} deck done in {time.monotonic() - started:.1f} s")


def levels(folder, name):
    """Bench levels that a deck wrote, checked against the corner."""
    values = read_values(folder / f"{name}_levels.txt", ["vdd", "vcm", "vr"])
    for key in ("vdd", "vcm"):
        corner = post.environment_number(f"SIGNOFF_{key.upper()}")
        if abs(corner - values[key]) > 1e-6:
            raise MeasurementError(f"the {name} deck ran with {key} = {values[key]}, not the corner's {corner}")
    return values


def measure_kickback(setup, folder):
    simulate("kickback", kickback_deck(setup), folder, ["kickback_waves.txt", "kickback_levels.txt"])
    data = waves.read_waves(folder / "kickback_waves.txt")
    waves.require(data, ["diff", "cmp", "q"])
    vdd = levels(folder, "kickback")["vdd"]
    excursions = kickback_excursions(data["time"], data["diff"], data["cmp"], data["q"], vdd / 2)
    if len(excursions) < 2:
        raise MeasurementError(f"the kickback run judged {len(excursions)} conversion(s), not both polarities")
    progress("kickback " + ", ".join(f"{value * 1e3:.3f} mV" for value in excursions[:2]) + " (above, below)")
    return worst(excursions[:2]) * 1e3


def measure_track_settling(setup, folder):
    simulate("settling", settling_deck(setup), folder, ["settling_waves.txt", "settling_levels.txt"])
    data = waves.read_waves(folder / "settling_waves.txt")
    waves.require(data, ["diff", "track"])
    vdd = levels(folder, "settling")["vdd"]
    falls = instants(waves.falling_crossings(data["time"], data["track"], vdd / 2), len(SETTLING_CODES), "TRACK falling")
    check_codes(codes_at(data, falls, vdd), SETTLING_CODES, "settling")
    samples = waves.sample(data["time"], data["diff"], falls + SAMPLE_DELAY)
    return track_settling(samples) * 1e3


def measure_dac(setup, folder):
    """DAC settling and reference droop at the comparison, at codes 0, 16 and 31."""
    simulate("steps", step_deck(setup), folder, ["steps_waves.txt", "steps_levels.txt"])
    data = waves.read_waves(folder / "steps_waves.txt")
    bench = levels(folder, "steps")
    vdd, vcm, vr = bench["vdd"], bench["vcm"], bench["vr"]
    if abs(vr - VR) > 1e-9:
        raise MeasurementError(f"the steps deck ran with vr = {vr}, not {VR}")
    waves.require(data, ["diff", "cmp", "dbot"] + ["m" + group for group in GROUPS])
    codes = (0,) + DAC_CODES
    rises = instants(rising_crossings(data["time"], data["cmp"], vdd / 2), len(codes), "CMP rising")[1:]
    check_codes(codes_at(data, rises, vdd), DAC_CODES, "steps")

    # Bottom-plate error at the comparison
    errors = []
    for code, moment in zip(DAC_CODES, rises):
        main = {group: float(np.interp(moment, data["time"], data["m" + group])) for group in GROUPS}
        dummy = float(np.interp(moment, data["time"], data["dbot"]))
        errors.append(dac_error(main, dummy, code, vcm, vr))
    progress("DAC error " + ", ".join(f"{value * 1e3:.3f} mV at code {code}" for code, value in zip(DAC_CODES, errors)))
    return worst(errors) * 1e3


def threshold_errors(codes, lows, highs):
    """Gain error and step error, in volts, from the bisection brackets of all 32 codes."""
    codes = np.asarray(codes)
    if sorted(codes.tolist()) != list(range(UNIT_COUNT)):
        raise MeasurementError(f"the bisection must cover codes 0 to {UNIT_COUNT - 1} once each")
    thresholds = figures.bracket_thresholds(codes, lows, highs, follow=True)
    order = np.argsort(codes)
    codes, thresholds = codes[order], thresholds[order]
    gain = gain_error({int(code): float(value) for code, value in zip(codes, thresholds)})
    return gain, endpoint_residual(codes, thresholds), thresholds


def measure_thresholds(setup, folder):
    """Gain and step error from the thresholds that the comparator itself decides."""
    simulate("bisection", bisection_deck(setup), folder, ["bisection.txt"])
    path = folder / "bisection.txt"
    codes, lows, highs = post.parse_bisection(path.read_text(errors="replace"), str(path))
    gain, step, thresholds = threshold_errors(codes, lows, highs)
    progress(f"thresholds {thresholds[0] * 1e3:.2f} mV at code 0, {thresholds[16] * 1e3:.2f} mV at code 16, "
             f"{thresholds[31] * 1e3:.2f} mV at code 31")
    return gain * 1e3, step * 1e3


def measure_noise(setup, folder):
    simulate("track_noise", track_noise_deck(setup), folder, ["track_noise.txt", "track_noise_op.txt"], noise=True)
    vdd = levels(folder, "track_noise")["vdd"]
    phase = read_values(folder / "track_noise_op.txt", ["track", "cmp"])
    check_track_phase(phase, vdd)
    plates = read_values(folder / "track_noise.txt", ["topp", "topn"])
    sampled = rss(plates["topp"], plates["topn"])

    simulate("comparator_noise", comparator_noise_deck(setup), folder, ["comparator_noise.txt"], noise=True)
    comparator = read_values(folder / "comparator_noise.txt", ["input"])["input"]
    noise = rss(sampled, comparator)
    progress(f"noise {sampled * 1e3:.3f} mV sampled (top plates {plates['topp'] * 1e3:.3f} and "
             f"{plates['topn'] * 1e3:.3f} mV), {comparator * 1e3:.3f} mV comparator")
    return noise * 1e3


def run():
    started = time.monotonic()
    root = Path.cwd().resolve()
    folder = environment_path("SIGNOFF_DIR", "folder")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, runs in {folder}")
    setup = {"root": root, "header": header, "netlist": netlist,
             "support": write_support(root, header, netlist, folder)}

    parts = {"kickback_mv": measure_kickback(setup, folder)}
    track = measure_track_settling(setup, folder)
    dac = measure_dac(setup, folder)
    parts["settling_mv"] = track + dac
    progress(f"settling {track:.3f} mV of track and {dac:.3f} mV of DAC and reference droop")
    parts["gain_error_mv"], parts["step_error_mv"] = measure_thresholds(setup, folder)
    parts["noise_mv"] = measure_noise(setup, folder)
    parts["total_mv"] = total(parts)

    progress(f"done in {time.monotonic() - started:.0f} s")
    for name in FIGURES + ("total_mv",):
        print(f"{name} = {parts[name]:.4f}")


def main():
    try:
        run()
    except MeasurementError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
