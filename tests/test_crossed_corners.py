"""Crossed-corner configuration"""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CROSSED = ROOT / "crossed" / "kilhist_crossed.toml"
LOCKED = ROOT / "signoff" / "kilhist.limits.toml"
MAIN = ROOT / "signoff" / "kilhist.toml"


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def test_rows_keep_the_specification_limits():
    print("checking the crossed rows against the locked limits")
    locked = {row["name"]: row for row in load(LOCKED)["spec"]}
    rows = load(CROSSED)["spec"]
    assert rows
    for row in rows:
        source = locked[row["name"]]
        for key in ("figure", "min", "max", "unit", "cell"):
            assert row.get(key) == source.get(key), f"{row['name']} {key}"


def test_benches_cells_and_solver_are_those_of_the_sign_off():
    main, crossed = load(MAIN), load(CROSSED)
    benches = {bench["name"]: bench for bench in main["bench"]}
    for bench in crossed["bench"]:
        assert bench == benches[bench["name"]]
    for key in ("library", "spice", "cell"):
        assert crossed[key] == main[key], key


@pytest.mark.parametrize("name, process, vdd, temp, passives", [
    ("ff_low_hot", "ff", 1.71, 85, None),
    ("ss_passives_low", "ss", 1.71, 85, "low"),
    ("ff_passives_high", "ff", 1.89, -20, "high"),
])
def test_crossings(name, process, vdd, temp, passives):
    corner = {corner["name"]: corner for corner in load(CROSSED)["corner"]}[name]
    assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
    assert corner.get("res") == corner.get("cap") == passives
    assert corner["params"] == {"vcm": 0.9}
