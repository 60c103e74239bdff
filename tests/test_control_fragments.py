"""Phase-time and source-power control scripts"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kilhist import budget, waves
from kilhist.post import parse_decision

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_deck(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "check.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output)}


# Phase times

def edge(node, start, end, rising, at):
    """PWL source that crosses 0.9 V at `at` ns with a 0.1 ns edge."""
    low, high = (0, 1.8) if rising else (1.8, 0)
    return f"V{node} {node} 0 PWL(0 {low} {at - 0.05:.3f}n {low} {at + 0.05:.3f}n {high} 19n {high})"


def phase_deck(clk_eq_at=10.5, q_at=11.7, qpos=1.8):
    return f"""phase times with known edges
.subckt phases
{edge("CLK", 0, 0, True, 10.0)}
VTRACK TRACK 0 PWL(0 1.8 10.15n 1.8 10.25n 0 12.15n 0 12.25n 1.8 19n 1.8)
{edge("DAC", 0, 0, True, 10.4)}
{edge("CLK_EQ", 0, 0, True, clk_eq_at)}
{edge("CMP", 0, 0, True, 11.4)}
.ends
XF phases
{edge("Q", 0, 0, True, q_at)}
.control
tran 10p 19n 0 10p
let half = 0.9
let qpos = {qpos}
.include {ROOT}/benches/lib/phase_times.control
.endc
.end
"""


def test_phase_times_of_known_edges(tmp_path):
    print("checking the phase times of known edges")
    code, output = run_deck(tmp_path, phase_deck())
    assert code == 0, output
    assert figures(output) == pytest.approx({
        "track_fall_ns": 0.2, "dac_rise_ns": 0.4, "clk_eq_rise_ns": 0.5, "cmp_rise_ns": 1.4,
        "q_valid_ns": 1.7, "track_rise_ns": 2.2}, abs=2e-3)


def test_phase_missing_from_the_conversion_is_not_printed(tmp_path):
    # CLK_EQ rises only in the next conversion, so its measure finds an edge too late
    code, output = run_deck(tmp_path, phase_deck(clk_eq_at=15.5))
    assert code == 0, output
    found = figures(output)
    assert "clk_eq_rise_ns" not in found
    assert "clk_eq_rise not measured in the conversion at 10 ns" in output
    assert found["cmp_rise_ns"] == pytest.approx(1.4, abs=2e-3)


def test_q_valid_needs_a_right_decision(tmp_path):
    code, output = run_deck(tmp_path, phase_deck(qpos=0.0))
    assert code == 0, output
    assert "q_valid_ns" not in figures(output)
    assert "q_valid not measured" in output


def test_phase_edge_that_never_comes_is_not_printed(tmp_path):
    code, output = run_deck(tmp_path, phase_deck(clk_eq_at=30.0))
    assert code == 0, output
    assert "clk_eq_rise_ns" not in figures(output)


# Source power

def power_deck(refp_ma=1.0, refn_ma=-0.2, common_ma=-0.1, sources=("VDD", "VRPS", "VRNS", "VCMS")):
    """Each source drives a current source load of known sign: positive delivers, negative absorbs."""
    levels = {"VDD": ("VDD", 1.8, 1.0), "VRPS": ("REFPSRC", 1.353, refp_ma),
              "VRNS": ("REFNSRC", 0.447, refn_ma), "VCMS": ("CMSRC", 0.9, common_ma)}
    lines = ["source power with known loads"]
    for name in sources:
        node, volts, milliamps = levels[name]
        lines += [f"{name} {node} 0 {volts}", f"I{name} {node} 0 {milliamps}m"]
    lines += [".control", "tran 1n 330n 0 1n", f".include {ROOT}/benches/lib/power_sum.control", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_power_counts_absorbing_sources_as_zero(tmp_path):
    print("checking the source power")
    code, output = run_deck(tmp_path, power_deck())
    assert code == 0, output
    assert figures(output) == pytest.approx({"supply_mw": 1.8, "vrefp_mw": 1.353, "vrefn_mw": -0.0894,
                                             "common_mode_mw": -0.09, "power_mw": 3.153}, abs=1e-4)
    assert "vrefn_mw absorbs power and is counted as zero" in output


def test_power_counts_either_reference_in_both_orders(tmp_path):
    code, output = run_deck(tmp_path, power_deck(refp_ma=-0.3, refn_ma=0.5, common_ma=0.2))
    assert code == 0, output
    found = figures(output)
    assert found["vrefp_mw"] == pytest.approx(-0.4059, abs=1e-4)
    assert found["power_mw"] == pytest.approx(1.8 + 0.2235 + 0.18, abs=1e-4)
    assert "vrefp_mw absorbs power" in output and "vrefn_mw absorbs" not in output


def test_power_fails_without_a_source(tmp_path):
    code, output = run_deck(tmp_path, power_deck(sources=("VDD", "VRPS", "VCMS")))
    assert "refn_ma not measured" in output
    assert not figures(output)


# Decision judgment

def decision_control():
    """Control block of the decision bench, without its phase-time include."""
    text = (ROOT / "benches" / "decision.sp").read_text()
    block = text[text.index("\n.control\n") + 1:text.index("\n.endc\n")]
    lines = [line for line in block.splitlines() if "phase_times.control" not in line]
    assert len(lines) == len(block.splitlines()) - 1, "the decision bench should include the phase times once"
    return "\n".join(lines)


def pwl(node, points):
    """PWL source through (ns, volts) points."""
    return f"V{node} {node} 0 PWL(" + " ".join(f"{at}n {level}" for at, level in points) + ")"


CMP_BOTH = [(0, 0), (11.35, 0), (11.45, 1.8), (12.5, 1.8), (12.6, 0), (16.35, 0), (16.45, 1.8), (17.5, 1.8),
            (17.6, 0), (19, 0)]
CMP_POS_ONLY = [(0, 0), (11.35, 0), (11.45, 1.8), (12.5, 1.8), (12.6, 0), (19, 0)]
Q_RIGHT = [(0, 0), (11.7, 0), (11.8, 1.8), (16.75, 1.8), (16.85, 0), (19, 0)]


def decision_deck(cmp, q):
    return f"""decision judgment with known edges
.subckt fixture
{pwl("CMP", cmp)}
.ends
XF fixture
{pwl("Q", q)}
VVDD VDD 0 1.8
{decision_control()}
.endc
.end
"""


def decision_times(folder, cmp, q):
    code, output = run_deck(folder, decision_deck(cmp, q))
    assert code == 0, output
    path = folder / "decision.txt"
    assert path.is_file(), output
    return parse_decision(path.read_text(), str(path))


def test_decision_of_known_edges(tmp_path):
    print("checking the decision bench's judgment on known edges")
    times = decision_times(tmp_path, CMP_BOTH, Q_RIGHT)
    assert times == pytest.approx({"pos": 0.35e-9, "neg": 0.40e-9}, abs=2e-12)


def test_decision_wrong_at_the_check_counts_a_period(tmp_path):
    # Q rises in time but is low again at 14.9 ns, then high before the negative conversion
    q = [(0, 0), (11.7, 0), (11.8, 1.8), (13.0, 1.8), (13.1, 0), (14.95, 0), (15.05, 1.8), (16.75, 1.8),
         (16.85, 0), (19, 0)]
    assert decision_times(tmp_path, CMP_BOTH, q) == pytest.approx({"pos": 5e-9, "neg": 0.40e-9}, abs=2e-12)


def test_decision_wrong_in_the_negative_conversion(tmp_path):
    # Q falls in time but is high again at 18.9 ns
    q = Q_RIGHT[:-1] + [(17.5, 0), (17.6, 1.8), (19, 1.8)]
    assert decision_times(tmp_path, CMP_BOTH, q) == pytest.approx({"pos": 0.35e-9, "neg": 5e-9}, abs=2e-12)


def test_decision_swapped_polarity_fails_both(tmp_path):
    q = [(0, 1.8), (11.7, 1.8), (11.8, 0), (16.75, 0), (16.85, 1.8), (19, 1.8)]
    assert decision_times(tmp_path, CMP_BOTH, q) == pytest.approx({"pos": 5e-9, "neg": 5e-9}, abs=2e-12)


def test_decision_without_a_cmp_edge(tmp_path):
    assert decision_times(tmp_path, CMP_POS_ONLY, Q_RIGHT) == pytest.approx({"pos": 0.35e-9, "neg": 5e-9},
                                                                            abs=2e-12)


# Code readback of the budget decks

def bit_source(bit, before, after):
    """Bit `bit` of code `before` until 5 ns, then of code `after`."""
    first, second = (1.8 * ((code >> bit) & 1) for code in (before, after))
    return f"VB{bit} B{bit} 0 PWL(0 {first} 4.95n {first} 5.05n {second} 10n {second})"


def code_deck(before, after):
    bits = "\n".join(bit_source(bit, before, after) for bit in range(5))
    return f"""budget code readback with known bits
.csparam vdd_level=1.8
.csparam vcm_level=0.9
.csparam vr_level=0.479
.subckt plates
VTOPP TOPP 0 0.9
VTOPN TOPN 0 0.9
.ends
.subckt fixture
XS plates
VTRACK TRACK 0 1.8
VCMP CMP 0 0
{bits}
.ends
XF fixture
VQ Q 0 0
.control
set num_threads=1
{budget.transient_control("codes", 10e-9, 10e-12)}
.endc
.end
"""


@pytest.mark.parametrize("before, after", [(13, 22), (22, 13), (1, 16)])
def test_budget_reads_each_code_bit_at_its_weight(tmp_path, before, after):
    print(f"checking the budget's code readback, {before} then {after}")
    code, output = run_deck(tmp_path, code_deck(before, after))
    assert code == 0, output
    data = waves.read_waves(tmp_path / "codes_waves.txt")
    assert budget.codes_at(data, [2e-9, 8e-9], 1.8).tolist() == [before, after]


# Threshold update from the replay

def replay_raw(codes, replayed):
    """Rawfile in the replay's layout, with codes {slice: code} and the number of codes replayed."""
    names = [f"bit{k}_{bit}" for k in range(1, 8) for bit in range(5)] + ["replayed"]
    values = [(codes.get(k, 0) >> bit) & 1 for k in range(1, 8) for bit in range(5)] + [replayed]
    lines = ["Title: equalizer replay", "Date: none", "Plotname: thresholds", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines += ["Values:"] + [f"{' 0' if index == 0 else ''}\t{value}" for index, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def replay_deck(edge):
    sources = "\n".join(f"VS{k}_{bit} S{k}_{bit} 0 DC 0\nR{k}_{bit} S{k}_{bit} 0 1k"
                        for k in range(1, 8) for bit in range(5))
    return f"""threshold update with a known replay
.csparam vdd_level=1.8
{sources}
.control
set num_threads=1
op
let edge = {edge}
.include {ROOT}/benches/lib/replay_update.control
op
let t4 = (v(S4_0) + 2*v(S4_1) + 4*v(S4_2) + 8*v(S4_3) + 16*v(S4_4))/1.8
let t1 = (v(S1_0) + 2*v(S1_1) + 4*v(S1_2) + 8*v(S1_3) + 16*v(S1_4))/1.8
echo "t4 = $&t4"
echo "t1 = $&t1"
.endc
.end
"""


def test_replay_moves_every_threshold_source(tmp_path):
    print("checking the threshold update from a fresh replay")
    (tmp_path / "replay.raw").write_text(replay_raw({4: 19, 1: 6}, replayed=3))
    code, output = run_deck(tmp_path, replay_deck(edge=3))
    assert code == 0, output
    assert figures(output) == pytest.approx({"t4": 19, "t1": 6})


@pytest.mark.parametrize("raw", [None, replay_raw({4: 17}, replayed=2)])
def test_replay_missing_or_stale_stops_the_run(tmp_path, raw):
    if raw is not None:
        (tmp_path / "replay.raw").write_text(raw)
    code, output = run_deck(tmp_path, replay_deck(edge=3))
    assert code != 0
    assert "replay failed at edge 3" in output
    assert "t4 =" not in output
