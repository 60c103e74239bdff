"""Bisection deck with an ideal comparator"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kilhist import MeasurementError, figures
from kilhist.post import parse_bisection

ROOT = Path(__file__).resolve().parent.parent
RESOLUTION = 2 * figures.SEARCH_HALF_WIDTH / 2**figures.SEARCH_STEPS

# Planted threshold offsets from the programmed thresholds, in volts
PLANTED = {1: -0.300, 3: 0.050, 7: -0.0123, 16: -0.0203, 30: 0.200}


def comparator_deck():
    """Codes bench with the slice replaced by a comparator that decides at once."""
    terms = " + ".join(f"(abs(v(codev)-{code}) < 0.5 ? {offset} : 0)" for code, offset in PLANTED.items())
    return f"""bisection with an ideal comparator
.csparam first_code=0
.csparam last_code=31
.csparam window={2 * figures.SEARCH_HALF_WIDTH}
.csparam steps={figures.SEARCH_STEPS}
.csparam vdd_level=1.8
.csparam vcm_level=0.9
VC0 C0 0 DC 0
VC1 C1 0 DC 0
VC2 C2 0 DC 0
VC3 C3 0 DC 0
VC4 C4 0 DC 0
VSRC SRC 0 DC 0.9
BCODE CODEV 0 V = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4))/1.8
BTHR THRV 0 V = 0.025*(v(codev)-16) + {terms}
BQ Q 0 V = v(src) - 0.9 > v(thrv) ? 1.8 : 0
RQ Q 0 1k
.include {ROOT}/benches/lib/bisection.spice
.end
"""


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("bisection")
    (folder / "check.sp").write_text(comparator_deck())
    print("running the bisection deck on an ideal comparator")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = (folder / "bisection.txt").read_text().splitlines()
    return {int(line.split()[0]): line.split()[1:] for line in lines}, "\n".join(lines)


def test_every_code_is_written_once(searched):
    rows, _ = searched
    assert sorted(rows) == list(range(32))


def test_brackets_hold_their_thresholds(searched):
    rows, _ = searched
    for code in (0, 3, 7, 16, 31):
        low, high = map(float, rows[code])
        threshold = 0.025 * (code - 16) + PLANTED.get(code, 0.0)
        assert low <= threshold + 1e-9 and threshold <= high + 1e-9, code
    assert float(rows[7][1]) - float(rows[7][0]) == pytest.approx(RESOLUTION, abs=1e-6)


def test_search_shifts_its_window_once_for_50_mv(searched):
    rows, _ = searched
    assert list(map(float, rows[3])) == pytest.approx([-0.2753125, -0.275], abs=1e-6)


def test_search_closes_across_the_edge_of_two_windows(searched):
    rows, _ = searched
    assert list(map(float, rows[16])) == pytest.approx([-0.0203125, -0.0196875], abs=1e-6)
    low, high = map(float, rows[16])
    assert figures.bracket_thresholds(np.array([16]), np.array([low]), np.array([high])) == pytest.approx([-0.020])


def test_search_gives_up_after_three_shifts(searched):
    rows, _ = searched
    assert rows[1][0] == "below" and float(rows[1][1]) == pytest.approx(-0.5146875, abs=1e-6)
    assert rows[30][0] == "above" and float(rows[30][1]) == pytest.approx(0.4896875, abs=1e-6)


def test_post_refuses_the_codes_never_bracketed(searched):
    _, text = searched
    with pytest.raises(MeasurementError, match="code 1 decided high .* down to -514.7 mV; code 30 decided low .* up to 489.7 mV"):
        parse_bisection(text)
