"""Listed threshold searches"""

import math

import numpy as np

from kilhist import MeasurementError, budget, figures

MAX_STEPS = 16


def _plan(codes, centres, window, steps):
    codes = list(codes)
    centres = [float(centre) for centre in centres]
    if not codes:
        raise MeasurementError("a listed search needs at least one code")
    if len(codes) != len(centres):
        raise MeasurementError(f"{len(codes)} codes and {len(centres)} centres")
    for code in codes:
        budget.code_bits(code)
    if len(set(int(code) for code in codes)) != len(codes):
        raise MeasurementError("a listed search holds a code twice")
    if not all(math.isfinite(centre) for centre in centres):
        raise MeasurementError("every centre must be finite")
    if not (math.isfinite(window) and window > 0):
        raise MeasurementError(f"the window must be a positive width, not {window}")
    if int(steps) != steps or not 1 <= steps <= MAX_STEPS:
        raise MeasurementError(f"the steps must be a whole number from 1 to {MAX_STEPS}, not {steps}")
    return [int(code) for code in codes], centres, float(window), int(steps)


def listed_search(root, codes, centres, window, steps):
    """Deck lines that search each code once, in a window of the given width about its centre.

    The lines go after the slice fixture's instance and before .end. Centres are in volts
    from VCM, and a code whose decisions all fall on one side is written as unbracketed.
    """
    codes, centres, window, steps = _plan(codes, centres, window, steps)
    # Repeat the last entry as the spare that the search skips, because ngspice cannot index
    # a vector of length one
    code_words = " ".join(str(code) for code in codes + codes[-1:])

    # Put each centre in brackets, because compose reads "a -b" as a difference
    centre_words = " ".join(f"({centre!r})" for centre in centres + centres[-1:])
    return f"""* listed search
.control
set listed_search
compose search_codes values {code_words}
compose search_centres values {centre_words}
let window = {window!r}
let steps = {steps}
.endc
.include {root}/{budget.BISECTION}
"""


def listed_deck(setup, codes, centres, window, steps, title="listed threshold search"):
    """Slice fixture deck, driven as the budget's decks are, that runs a listed search."""
    deck = budget.fixture_deck(title, setup, budget.code_sources([0]) + "\nVSRC SRC 0 DC {vcm}", "")
    return deck[:deck.index(".control")] + listed_search(setup["root"], codes, centres, window, steps) + ".end\n"


def listed_thresholds(codes, lows, highs, centres, window, steps):
    """Middle of each bracket of a listed search, checked against the window of its code.

    centres maps each code to the centre of its window. A bracket must be one grid step of
    its window, with both ends inside it, because a search that reached an edge has every
    decision on one side and is written as unbracketed.
    """
    codes, lows, highs = figures.bracket_arrays(codes, lows, highs)
    missing = [int(code) for code in codes if int(code) not in centres]
    if missing:
        raise MeasurementError(f"no centre for code(s) {' '.join(map(str, missing))}")

    # Place both ends on the grid of each window
    span = 2**int(steps)
    resolution = window / span
    bases = np.array([centres[int(code)] for code in codes], dtype=float) - window / 2
    places = np.column_stack([lows - bases, highs - bases]) / resolution
    grid = np.rint(places)
    off = np.any(np.abs(places - grid) > 0.125, axis=1)
    if np.any(off):
        raise MeasurementError(f"the bracket of code {codes[np.argmax(off)]} is off the "
                               f"{resolution * 1e3:g} mV grid of its window")

    for code, (low, high) in zip(codes, grid.astype(int)):
        if low <= 0 or high >= span:
            raise MeasurementError(f"the bracket of code {code} reaches or leaves the edge of its window")
        if high - low != 1:
            raise MeasurementError(f"the bracket of code {code} is {high - low} grid steps wide, not one")
    return (lows + highs) / 2
