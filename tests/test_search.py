"""Listed search deck and checks"""

import numpy as np
import pytest

from kilhist import MeasurementError, search
from kilhist.post import parse_bisection

SETUP = {"root": "/root", "header": "/h.spice", "netlist": "/n.spice", "support": "/s.spice"}


# Deck text

def test_listed_search_lines():
    print("checking the listed search lines")
    text = search.listed_search("/root", [0, 7, 31], [0.0, -0.2125, 1 / 3], 0.04, 7)
    lines = text.splitlines()
    assert lines[1:3] == [".control", "set listed_search"]
    assert "compose search_codes values 0 7 31 31" in lines
    assert "compose search_centres values (0.0) (-0.2125) (0.3333333333333333) (0.3333333333333333)" in lines
    assert "let window = 0.04" in lines and "let steps = 7" in lines
    assert lines[-2:] == [".endc", ".include /root/benches/lib/bisection.spice"]


def test_listed_deck_keeps_the_fixture_and_ends_once():
    deck = search.listed_deck(SETUP, [16], [0.0], 0.9, 12)
    assert deck.startswith("listed threshold search\n.include /h.spice\n.include /n.spice\n")
    assert "XF SRC CMSRC REFPSRC REFNSRC CLKSRC C0 C1 C2 C3 C4 Q VDD VDDL 0 slice_fixture" in deck
    assert deck.count(".control") == 1 and deck.count(".end\n") == 1 and deck.endswith(".end\n")
    assert deck.index("slice_fixture\n") < deck.index("set listed_search") < deck.index("bisection.spice")


@pytest.mark.parametrize("codes, centres, window, steps, message", [
    ([], [], 0.04, 7, "at least one"),
    ([1, 2], [0.0], 0.04, 7, "2 codes and 1 centres"),
    ([3, 3], [0.0, 0.0], 0.04, 7, "twice"),
    ([32], [0.0], 0.04, 7, "0 to 31"),
    ([1.5], [0.0], 0.04, 7, "0 to 31"),
    ([1], [float("nan")], 0.04, 7, "finite"),
    ([1], [0.0], 0.0, 7, "positive width"),
    ([1], [0.0], 0.04, 7.5, "whole number"),
    ([1], [0.0], 0.04, 0, "whole number"),
])
def test_listed_search_refuses_a_bad_plan(codes, centres, window, steps, message):
    with pytest.raises(MeasurementError, match=message):
        search.listed_search("/root", codes, centres, window, steps)


# Unbracketed codes

def test_parse_keeps_unbracketed_codes_apart():
    print("checking unbracketed codes")
    text = "0 -0.403811 -0.403498\n8 below 0.0803125\n31 0.374985 0.375297\n24 above 0.21\n"
    codes, lows, highs, unbracketed = parse_bisection(text, unbracketed_ok=True)
    assert codes.tolist() == [0, 31]
    assert lows == pytest.approx([-0.403811, 0.374985]) and highs == pytest.approx([-0.403498, 0.375297])
    assert unbracketed == {8: ("below", 0.0803125), 24: ("above", 0.21)}
    with pytest.raises(MeasurementError, match="code 8 decided high at every input tried, down to 80.3 mV"):
        parse_bisection(text)


def test_parse_takes_a_file_of_unbracketed_codes_only():
    codes, lows, highs, unbracketed = parse_bisection("5 above 0.1\n", unbracketed_ok=True)
    assert codes.size == 0 and lows.size == 0 and highs.size == 0
    assert unbracketed == {5: ("above", 0.1)}


@pytest.mark.parametrize("text, message", [
    ("", "no bracket"),
    ("8 left 0.08\n", "not a number"),
    ("8 below\n", "not 'code lo_v hi_v'"),
    ("8 below 0.08 0.09\n", "not 'code lo_v hi_v'"),
    ("8 below 80mV\n", "not a number"),
    ("8 below 0.08\n8 0.001 0.0012\n", "twice"),
    ("8 0.001 0.0012\n8 above 0.08\n", "twice"),
    ("-8 0.001 0.0012\n", "not 'code lo_v hi_v'"),
])
def test_parse_with_unbracketed_codes_refuses_garbage(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_bisection(text, unbracketed_ok=True)


# Bracket checks

def listed_bracket(centre, offset, window=0.04, steps=7):
    resolution = window / 2**steps
    low = centre - window / 2 + np.floor((offset + window / 2) / resolution) * resolution
    return low, low + resolution


def test_listed_thresholds_are_bracket_middles_of_either_sign():
    print("checking listed bracket middles")
    centres = {4: -0.2987654321, 20: 0.1012345678}
    brackets = [listed_bracket(centres[4], 0.0071), listed_bracket(centres[20], -0.0133)]
    lows, highs = np.array(brackets).T
    found = search.listed_thresholds(np.array([4, 20]), lows, highs, centres, 0.04, 7)
    assert found == pytest.approx([centres[4] + 0.006875 + 0.00015625, centres[20] - 0.0134375 + 0.00015625],
                                  abs=1e-12)


def test_listed_thresholds_with_a_wide_window():
    low, high = listed_bracket(0.0, -0.3001, 0.9, 12)
    found = search.listed_thresholds(np.array([0]), np.array([low]), np.array([high]), {0: 0.0}, 0.9, 12)
    assert found == pytest.approx([-0.3001], abs=0.9 / 2**13)


@pytest.mark.parametrize("low, high, message", [
    (0.0101, 0.0101 + 0.0003125, "grid"),
    (0.01, 0.01 + 0.000625, "2 grid steps"),
    (0.01, 0.01 - 0.0003125, "-1 grid steps"),
    (-0.02, -0.02 + 0.0003125, "edge"),
    (0.02 - 0.0003125, 0.02, "edge"),
    (0.0203125, 0.020625, "edge"),
    (0.01, np.inf, "finite"),
])
def test_listed_thresholds_refuse_a_bad_bracket(low, high, message):
    with pytest.raises(MeasurementError, match=message):
        search.listed_thresholds(np.array([16]), np.array([low]), np.array([high]), {16: 0.0}, 0.04, 7)


def test_listed_thresholds_need_a_centre_for_every_code():
    with pytest.raises(MeasurementError, match="no centre for code"):
        search.listed_thresholds(np.array([16]), np.array([0.01]), np.array([0.0103125]), {15: 0.0}, 0.04, 7)
