#!/usr/bin/env python3
"""Bench stimulus cases"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Import the package from the checkout, so no install is needed
sys.path.insert(0, str(ROOT))

from kilhist import stimulus  # noqa: E402

CASES = ROOT / "tests" / "cases"
GAUSSIAN = (("gauss768", 768, 768), ("gauss128", 128, 128), ("power64", 64, 64))


def cases():
    """{file name: (values, description)} for every case."""
    found = {}
    for name, conversions, seed in GAUSSIAN:
        values = stimulus.gaussian(conversions + 1, seed)
        found[f"{name}.spice"] = (values, f"zero-mean Gaussian input, sigma 132 mV, seed {seed}, {conversions} conversions")

    # Repeat the last ramp value for the extra sampling instant, which yields no conversion
    values = stimulus.ramp(-0.350, 0.350, 0.002)
    values = list(values) + [values[-1]]
    found["ramp351.spice"] = (values, "ramp from -350 mV to +350 mV in 2 mV steps, 351 conversions")
    return found


def main(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (values, description) in cases().items():
        path = folder / name
        path.write_text(stimulus.case_text(values, description))
        print(f"wrote {path} ({len(values)} sampling instants)")


if __name__ == "__main__":
    main(*sys.argv[1:])
