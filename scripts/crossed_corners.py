#!/usr/bin/env python3
"""Crossed-corner reruns"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"

# Crossings of the specification's ranges that the locked corners leave out
CROSSINGS = {
    "ff_low_hot": {"process": "ff", "vdd": 1.71, "temp": 85, "passives": "typical"},
    "ss_passives_low": {"process": "ss", "vdd": 1.71, "temp": 85, "passives": "low"},
    "ff_passives_high": {"process": "ff", "vdd": 1.89, "temp": -20, "passives": "high"},
}
PARAMETERS = {"typical": "nom", "low": "low", "high": "high"}
START = ".include cells.spice"


def header(name, crossing, kit=KIT):
    """Model and corner lines of a crossing, in the order of the sign-off run decks."""
    process = crossing["process"]
    passives = crossing["passives"]
    if process not in ("tt", "ss", "ff") or passives not in PARAMETERS:
        raise ValueError(f"crossing {name} has no process {process} or passives {passives} in the kit")
    rescap = f"res_{passives}__cap_{passives}"
    continuous = kit / "continuous"
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{PARAMETERS[passives]}.spice",
        f".include {continuous}/parameters_cap_{PARAMETERS[passives]}.spice",
    ]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
    ]
    return lines


def deck(run_text, name, crossing, kit=KIT):
    """The run's deck with its corner lines replaced by the crossing's."""
    if START not in run_text:
        raise ValueError(f"the deck has no line '{START}'")
    options = re.search(r"^\.option .*$", run_text, re.MULTILINE)
    if not options:
        raise ValueError("the deck has no .option line")
    lines = header(name, crossing, kit) + [
        options.group(0),
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']}",
    ]
    lines += [line for line in run_text[:run_text.index(START)].splitlines()
              if line.startswith(".param") and not line.startswith((".param vdd", ".param MC_", ".param corner",
                                                                    ".param process", ".param mismatch"))]
    # Set the supply and temperature again where the run repeats them after its cells
    rest = re.sub(r"^\.param vdd=\S+$", f".param vdd={crossing['vdd']}", run_text[run_text.index(START):],
                  flags=re.MULTILINE)
    rest = re.sub(r"^\.temp \S+$", f".temp {crossing['temp']}", rest, flags=re.MULTILINE)
    return "\n".join(lines) + "\n" + rest


def rerun(run_folder, out, names):
    run_folder = Path(run_folder)
    init = run_folder.parent.parent.parent / "spice" / ".spiceinit"
    for needed in (run_folder / "run.sp", run_folder / "cells.spice", init):
        if not needed.is_file():
            raise FileNotFoundError(f"{needed} does not exist")
    failed = 0
    for name in names:
        folder = Path(out) / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(run_folder / "cells.spice", folder)
        shutil.copy(init, folder / ".spiceinit")
        (folder / "run.sp").write_text(deck((run_folder / "run.sp").read_text(), name, CROSSINGS[name]))
        print(f"crossed_corners: running {name} in {folder}", flush=True)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace")
        (folder / "run.log").write_text(result.stdout)
        if result.returncode != 0 or re.search(r"^\s*error", result.stdout, re.IGNORECASE | re.MULTILINE):
            print(f"crossed_corners: {name} failed, see {folder / 'run.log'}")
            failed += 1
            continue
        for line in result.stdout.splitlines():
            if re.match(r"^\s*\w+\s*=\s*\S+", line) and "from=" not in line:
                print(f"{name}: {line.strip()}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun a finished sign-off run at the crossed corners.")
    parser.add_argument("run_folder", help="a finished run folder, such as build/signoff/kilhist.sim.decision/spec/decision/tt")
    parser.add_argument("--out", default="build/crossed", help="folder for the reruns")
    parser.add_argument("--only", nargs="*", choices=sorted(CROSSINGS), default=sorted(CROSSINGS))
    args = parser.parse_args(argv)
    try:
        failed = rerun(args.run_folder, args.out, args.only)
    except (OSError, ValueError) as error:
        print(f"crossed_corners: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
