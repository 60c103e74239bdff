"""Bisection deck with an ideal comparator"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kilhist import MeasurementError, figures, search
from kilhist.post import parse_bisection

ROOT = Path(__file__).resolve().parent.parent
RESOLUTION = 2 * figures.SEARCH_HALF_WIDTH / 2**figures.SEARCH_STEPS

# Planted threshold offsets from the programmed thresholds, in volts
PLANTED = {1: -0.300, 3: 0.050, 7: -0.0123, 16: -0.0203, 30: 0.200}

RANGE = f""".csparam first_code=0
.csparam last_code=31
.csparam window={2 * figures.SEARCH_HALF_WIDTH}
.csparam steps={figures.SEARCH_STEPS}
.csparam follow_window=0
.include {ROOT}/benches/lib/bisection.spice
"""

FOLLOWING = f""".csparam first_code={{first}}
.csparam last_code={{last}}
.csparam window={2 * figures.SEARCH_HALF_WIDTH}
.csparam steps={figures.SEARCH_STEPS}
.csparam follow_window={2 * figures.FOLLOW_HALF_WIDTH}
.csparam follow_steps={figures.FOLLOW_STEPS}
.include {ROOT}/benches/lib/bisection.spice
"""

CHARACTERISATION = (0, 7, 8, 11, 13, 14, 15, 16, 17, 18, 20, 24, 31)


def threshold(code):
    return 0.025 * (code - 16) + PLANTED.get(code, 0.0)


def comparator_deck(search_lines):
    """Search lines after a comparator that decides at once, in place of the slice."""
    terms = " + ".join(f"(abs(v(codev)-{code}) < 0.5 ? {offset} : 0)" for code, offset in PLANTED.items())
    return f"""bisection with an ideal comparator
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
{search_lines}.end
"""


def run_search(folder, search_lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "check.sp").write_text(comparator_deck(search_lines))
    print(f"running the bisection deck on an ideal comparator in {folder.name}")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    text = (folder / "bisection.txt").read_text()
    conversions = (done.stdout + done.stderr).count("condition met")
    return {int(line.split()[0]): line.split()[1:] for line in text.splitlines()}, text, conversions


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    return run_search(tmp_path_factory.mktemp("range"), RANGE)


@pytest.fixture(scope="module")
def followed(tmp_path_factory):
    return run_search(tmp_path_factory.mktemp("following"), FOLLOWING.format(first=0, last=31))


# Search about the programmed thresholds

def test_every_code_is_written_once(searched):
    rows, _, conversions = searched
    assert sorted(rows) == list(range(32))

    # Codes 3 and 16 shift once, codes 1 and 30 three times
    assert conversions == 28 * 7 + 2 * 2 * 7 + 2 * 4 * 7


def test_brackets_hold_their_thresholds(searched):
    rows, _, _ = searched
    for code in (0, 3, 7, 16, 31):
        low, high = map(float, rows[code])
        assert low <= threshold(code) + 1e-9 and threshold(code) <= high + 1e-9, code
    assert float(rows[7][1]) - float(rows[7][0]) == pytest.approx(RESOLUTION, abs=1e-6)


def test_search_shifts_its_window_once_for_50_mv(searched):
    rows, _, _ = searched
    assert list(map(float, rows[3])) == pytest.approx([-0.2753125, -0.275], abs=1e-6)


def test_search_closes_across_the_edge_of_two_windows(searched):
    rows, _, _ = searched
    assert list(map(float, rows[16])) == pytest.approx([-0.0203125, -0.0196875], abs=1e-6)
    low, high = map(float, rows[16])
    assert figures.bracket_thresholds(np.array([16]), np.array([low]), np.array([high])) == pytest.approx([-0.020])


def test_search_gives_up_after_three_shifts(searched):
    rows, _, _ = searched
    assert rows[1][0] == "below" and float(rows[1][1]) == pytest.approx(-0.5146875, abs=1e-6)
    assert rows[30][0] == "above" and float(rows[30][1]) == pytest.approx(0.4896875, abs=1e-6)


def test_post_refuses_the_codes_never_bracketed(searched):
    _, text, _ = searched
    with pytest.raises(MeasurementError, match="code 1 decided high .* down to -514.7 mV; code 30 decided low .* up to 489.7 mV"):
        parse_bisection(text)


# Following search

def test_following_finds_the_same_brackets(searched, followed):
    rows, _, _ = searched
    following, _, _ = followed
    assert list(following) == list(range(32))
    for code in range(32):
        if rows[code][0] in ("below", "above"):
            assert following[code][0] == rows[code][0], code
            assert float(following[code][1]) == pytest.approx(float(rows[code][1]), abs=1e-6), code
        else:
            assert list(map(float, following[code])) == pytest.approx(list(map(float, rows[code])), abs=2e-6), code


def test_following_saves_two_steps_a_code(tmp_path):
    rows, _, conversions = run_search(tmp_path, FOLLOWING.format(first=17, last=29))
    assert list(rows) == list(range(17, 30))
    assert conversions == 7 + 12 * 5


def test_following_falls_back_to_the_first_window(followed):
    # Codes 0, 2 and 31 start in their first window, because code 0 is first and codes 1 and
    # 30 are never bracketed. The planted codes and the codes after them fall back.
    _, _, conversions = followed
    fallback = {1: 4 * 7, 3: 2 * 7, 4: 7, 7: 7, 8: 7, 16: 2 * 7, 17: 7, 30: 4 * 7}
    assert conversions == 3 * 7 + 29 * 5 + sum(fallback.values())


def test_following_brackets_pass_their_check(followed):
    _, text, _ = followed
    kept = "\n".join(line for line in text.splitlines() if line.split()[1] not in ("below", "above"))
    codes, lows, highs = parse_bisection(kept)
    found = figures.bracket_thresholds(codes, lows, highs, follow=True)

    # Code 16 closes across the edge of two windows, so its middle may lie a whole step away
    assert found == pytest.approx([threshold(code) for code in codes], abs=RESOLUTION + 1e-6)


# Bench decks

@pytest.mark.parametrize("bench, window, steps, follow_window, follow_steps", [
    ("codes", 2 * figures.SEARCH_HALF_WIDTH, figures.SEARCH_STEPS, 2 * figures.FOLLOW_HALF_WIDTH, figures.FOLLOW_STEPS),
    ("offset", 2 * figures.OFFSET_HALF_WIDTH, figures.OFFSET_STEPS, 0, None),
])
def test_bench_searches_on_the_grid_that_its_post_checks(bench, window, steps, follow_window, follow_steps):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = dict(re.findall(r"^\.csparam (\w+)=(\S+)$", text, re.MULTILINE))
    assert float(found["window"]) == pytest.approx(window) and int(found["steps"]) == steps
    assert float(found["follow_window"]) == pytest.approx(follow_window)
    if follow_steps is not None:
        assert int(found["follow_steps"]) == follow_steps
        assert float(found["follow_window"]) / 2**follow_steps == pytest.approx(window / 2**steps)


# Listed search

def test_listed_search_about_zero(tmp_path):
    rows, text, conversions = run_search(tmp_path, search.listed_search(ROOT, CHARACTERISATION,
                                                                        [0.0] * len(CHARACTERISATION), 0.9, 12))
    assert list(rows) == list(CHARACTERISATION)
    assert conversions == 12 * len(CHARACTERISATION)
    codes, lows, highs, unbracketed = parse_bisection(text, unbracketed_ok=True)
    assert unbracketed == {}
    found = search.listed_thresholds(codes, lows, highs, {code: 0.0 for code in codes}, 0.9, 12)
    assert found == pytest.approx([threshold(code) for code in codes], abs=0.9 / 2**13 + 1e-9)


def test_listed_search_about_its_own_centres(tmp_path):
    # Centres off any grid, every code predicted 3.21 mV high, so each bracket lies 3.21 mV below centre
    codes = list(range(31, -1, -1))
    centres = {code: 0.025 * (code - 16) + 0.00321 for code in codes}
    rows, text, _ = run_search(tmp_path, search.listed_search(ROOT, codes, [centres[code] for code in codes], 0.04, 7))
    assert list(rows) == codes
    found, lows, highs, unbracketed = parse_bisection(text, unbracketed_ok=True)
    resolution = 0.04 / 2**7
    assert list(unbracketed) == [30, 16, 3, 1]
    for code, side in ((1, "below"), (3, "above"), (16, "below"), (30, "above")):
        last = centres[code] - 0.02 + resolution if side == "below" else centres[code] + 0.02 - resolution
        assert unbracketed[code][0] == side and unbracketed[code][1] == pytest.approx(last, abs=1e-6), code
    thresholds = search.listed_thresholds(found, lows, highs, centres, 0.04, 7)
    assert thresholds == pytest.approx([threshold(code) for code in found], abs=0.04 / 2**8 + 1e-9)
    assert sorted(found.tolist() + list(unbracketed)) == list(range(32))


def test_offset_search_of_one_code(tmp_path):
    lines = f""".csparam first_code=16
.csparam last_code=16
.csparam window={2 * figures.OFFSET_HALF_WIDTH}
.csparam steps={figures.OFFSET_STEPS}
.csparam follow_window=0
.include {ROOT}/benches/lib/bisection.spice
"""
    rows, text, conversions = run_search(tmp_path, lines)
    assert list(rows) == [16]
    assert conversions == figures.OFFSET_STEPS
    result = figures.offset_figures(*parse_bisection(text))
    assert result["offset_mv"] == pytest.approx(-20.3, abs=2 * figures.OFFSET_HALF_WIDTH / 2**figures.OFFSET_STEPS * 1e3)


def test_listed_search_of_one_code(tmp_path):
    rows, text, conversions = run_search(tmp_path, search.listed_search(ROOT, [7], [0.0], 0.9, 12))
    assert list(rows) == [7]
    assert conversions == 12
    codes, lows, highs, unbracketed = parse_bisection(text, unbracketed_ok=True)
    assert unbracketed == {}
    assert search.listed_thresholds(codes, lows, highs, {7: 0.0}, 0.9, 12)[0] == pytest.approx(threshold(7), abs=0.9 / 2**13)


def test_listed_search_warms_up_each_later_code(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "check.sp").write_text(comparator_deck(search.listed_search(ROOT, [3, 7, 16], [0.0] * 3, 0.9, 3)))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    stops = [float(value) for value in re.findall(r"condition met: stop\s+when time > (\S+)", done.stdout + done.stderr)]
    gaps = np.round(np.diff(stops) * 1e9, 3).tolist()
    assert stops[0] == pytest.approx(13e-9)
    assert gaps == [5, 5, 10, 5, 5, 10, 5, 5]

