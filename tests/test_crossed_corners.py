"""Crossed-corner decks"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossed_corners.py"
spec = importlib.util.spec_from_file_location("crossed_corners", SCRIPT)
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

RUN = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.option seed=1 klu bypass=1
.temp 27
.param vdd=1.8
.param vcm=0.9
.include cells.spice
XF a b slice_fixture
.param vdd=1.8
.end
"""


def test_deck_takes_the_crossing_and_keeps_the_bench():
    print("checking a crossed deck")
    text = crossed.deck(RUN, "ss_passives_low", crossed.CROSSINGS["ss_passives_low"], Path("/kit"))
    lines = text.splitlines()
    assert "/kit/continuous/parameters_fet_ss.spice" in text
    assert "/kit/rescap/res_low__cap_low.spice" in text
    assert "parameters_fet_tt" not in text
    assert ".temp 85" in lines and ".param vdd=1.71" in lines and ".param vcm=0.9" in lines
    assert ".temp 27" not in lines and ".param vdd=1.8" not in lines
    assert lines.count(".option seed=1 klu bypass=1") == 1
    assert text.endswith(".include cells.spice\nXF a b slice_fixture\n.param vdd=1.71\n.end\n")


def test_fast_corner_at_low_supply_is_hot():
    text = crossed.deck(RUN, "ff_low_hot", crossed.CROSSINGS["ff_low_hot"], Path("/kit"))
    assert "parameters_fet_ff.spice" in text and "res_typical__cap_typical" in text
    assert ".param vdd=1.71" in text.splitlines() and ".temp 85" in text.splitlines()


def test_garbled_deck_fails():
    with pytest.raises(ValueError):
        crossed.deck(RUN.replace(".include cells.spice", ""), "ff_low_hot", crossed.CROSSINGS["ff_low_hot"])
    with pytest.raises(ValueError):
        crossed.deck(RUN.replace(".option seed=1 klu bypass=1\n", ""), "ff_low_hot", crossed.CROSSINGS["ff_low_hot"])
    with pytest.raises(ValueError):
        crossed.header("bad", {"process": "nokit", "vdd": 1.8, "temp": 27, "passives": "typical"})
