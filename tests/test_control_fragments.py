"""Phase-time and source-power control scripts"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
