"""Quantizer figures"""

import numpy as np

from kilhist import MeasurementError

STEP = 0.025
MID_CODE = 16
CODE_COUNT = 32
LEVELS = 8
GUARD = 0.025
SEARCH_HALF_WIDTH = 0.020
SEARCH_STEPS = 7
SEARCH_SHIFTS = 3
FOLLOW_HALF_WIDTH = 0.005
FOLLOW_STEPS = 5
OFFSET_HALF_WIDTH = 0.080
OFFSET_STEPS = 9
# CLK_EQ rises at conversion 1 in reset, then every fourth conversion, and each update
# reaches the slices' codes in the conversion after its edge.
EQ_PERIOD = 4
FIRST_UPDATE = 6


def threshold_volts(code):
    """Programmed threshold relative to VCM."""
    return STEP * (np.asarray(code, dtype=float) - MID_CODE)


def histogram(codes, levels=LEVELS):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasurementError("no codes to count")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= levels:
        raise MeasurementError(f"codes must be integers from 0 to {levels - 1}")
    return np.bincount(codes, minlength=levels)


def entropy_bits(codes, levels=LEVELS):
    """Shannon entropy of the code histogram in bits."""
    counts = histogram(codes, levels)
    share = counts[counts > 0] / counts.sum()
    return float(abs(np.sum(share * np.log2(share))))


def tree_codes(inputs, thresholds):
    """Code of the binary-search mux tree, and each input's distance from the thresholds on its path."""
    inputs = np.asarray(inputs, dtype=float)
    levels = threshold_volts(thresholds)
    if levels.shape != (len(inputs), 7):
        raise MeasurementError(f"thresholds must have shape ({len(inputs)}, 7), not {levels.shape}")
    rows = np.arange(len(inputs))

    # Walk the tree, T4 then T2 or T6 then T1, T3, T5 or T7
    top = levels[:, 3]
    d2 = inputs > top
    middle = np.where(d2, levels[:, 5], levels[:, 1])
    d1 = inputs > middle
    bottom = levels[rows, 4 * d2 + 2 * d1]
    d0 = inputs > bottom

    codes = 4 * d2.astype(int) + 2 * d1.astype(int) + d0.astype(int)
    path = np.column_stack([top, middle, bottom])
    return codes, np.min(np.abs(path - inputs[:, None]), axis=1)


def _matched(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.shape != codes.shape or inputs.ndim != 1:
        raise MeasurementError("inputs and codes must be 1-D arrays of equal length")
    return inputs, codes


def ramp_figures(inputs, codes, thresholds):
    """Bubbles, missing codes and transition error of a slow ramp."""
    inputs, codes = _matched(inputs, codes)
    thresholds = np.asarray(thresholds)
    if len(inputs) < 2:
        raise MeasurementError("a ramp needs at least two conversions")
    if thresholds.shape != (len(inputs), 7):
        raise MeasurementError(f"thresholds must have shape ({len(inputs)}, 7), not {thresholds.shape}")
    if np.any(thresholds != thresholds[0]):
        raise MeasurementError("the programmed thresholds change during the ramp")
    counts = histogram(codes)

    # Sort along the ramp
    order = np.argsort(inputs, kind="stable")
    ramp = inputs[order]
    along = codes[order]
    bubbles = int(np.count_nonzero(np.diff(along) < 0))

    # Place each transition by code density
    # A transition beyond either end of the ramp is placed at that end, which bounds its error from below.
    transitions = np.empty(7)
    for k in range(1, 8):
        below = int(np.count_nonzero(codes < k))
        if below == 0:
            transitions[k - 1] = ramp[0]
        elif below == len(ramp):
            transitions[k - 1] = ramp[-1]
        else:
            transitions[k - 1] = (ramp[below - 1] + ramp[below]) / 2

    programmed = threshold_volts(thresholds[0])
    return {
        "bubbles": bubbles,
        "missing_codes": int(np.count_nonzero(counts == 0)),
        "transition_error_mv": float(np.max(np.abs(transitions - programmed)) * 1e3),
        "transitions": transitions,
        "programmed": programmed,
    }


def middle_threshold_moves(thresholds, first=FIRST_UPDATE, period=EQ_PERIOD):
    """Edges where T4 should step, those where it did not step by exactly one, and its moves between edges.

    With training on, every update moves T4 one code toward the input's median, so a T4 that
    stands still or jumps at an edge is a dead or wrong update, even where every code is right.
    """
    thresholds = np.asarray(thresholds)
    if thresholds.ndim != 2 or thresholds.shape[1] != 7:
        raise MeasurementError(f"thresholds must have shape (conversions, 7), not {thresholds.shape}")
    steps = np.diff(thresholds[:, 3].astype(int))

    # Split the conversions into those where an update takes effect and the rest
    index = np.arange(1, len(thresholds))
    at_edge = (index >= first) & ((index - first) % period == 0)
    edges = int(np.count_nonzero(at_edge))
    if edges == 0:
        raise MeasurementError(f"the run holds {len(thresholds)} conversions, so no update of T4 takes effect "
                               f"(conversion {first}, then every {period})")
    return {
        "edges": edges,
        "missed": index[at_edge & (np.abs(steps) != 1)],
        "stray": index[~at_edge & (steps != 0)],
    }


def loop_figures(inputs, thresholds, codes, guard=GUARD):
    """Code errors against the mux tree at the thresholds in effect, outside the guard band.

    Each CLK_EQ edge where T4 did not move by exactly one code, and each move of T4 between
    edges, counts as one more code error.
    """
    inputs, codes = _matched(inputs, codes)
    expected, margin = tree_codes(inputs, thresholds)
    checked = margin >= guard
    if not np.any(checked):
        raise MeasurementError("every conversion lies inside the guard band, so none could be checked")
    moves = middle_threshold_moves(thresholds)
    wrong = int(np.count_nonzero(codes[checked] != expected[checked]))
    threshold_errors = len(moves["missed"]) + len(moves["stray"])
    return {
        "code_errors": wrong + threshold_errors,
        "checked": int(np.count_nonzero(checked)),
        "wrong_codes": wrong,
        "edges": moves["edges"],
        "threshold_errors": threshold_errors,
        "missed": moves["missed"],
        "stray": moves["stray"],
    }


def equalize_figures(codes, adapting=256, judged=512):
    """Entropy after adaptation, with the histograms before and after."""
    codes = np.asarray(codes)
    if len(codes) < adapting + judged:
        raise MeasurementError(f"{len(codes)} conversions, fewer than the {adapting + judged} needed")
    return {
        "entropy_bits": entropy_bits(codes[-judged:]),
        "before": histogram(codes[:adapting]),
        "after": histogram(codes[-judged:]),
    }


def bracket_arrays(codes, lows, highs):
    """Codes and bracket ends as 1-D arrays of equal length, every end finite."""
    codes = np.asarray(codes)
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if not (codes.shape == lows.shape == highs.shape) or codes.ndim != 1:
        raise MeasurementError("codes and brackets must be 1-D arrays of equal length")
    if not np.all(np.isfinite(lows) & np.isfinite(highs)):
        raise MeasurementError("every bracket must have finite ends")
    return codes, lows, highs


def bracket_thresholds(codes, lows, highs, half_width=SEARCH_HALF_WIDTH, steps=SEARCH_STEPS, shifts=SEARCH_SHIFTS,
                       follow=False):
    """Threshold of each searched code, the middle of its bisection bracket.

    Both ends of a bracket must be inputs that the search tried. Those lie on the grid of
    its windows and never on a window edge, which a bracket reaches only when every
    decision fell on one side. A bracket is one grid step wide, or two where the search
    closed across the edge between two windows. With follow set, a code whose predecessor
    was searched may instead hold one step inside the window that follows the predecessor's
    bracket, from STEP - FOLLOW_HALF_WIDTH above its low end.
    """
    codes, lows, highs = bracket_arrays(codes, lows, highs)

    # Place both ends on the grid of the first window
    span = 2**steps
    resolution = 2 * half_width / span
    first = threshold_volts(codes) - half_width
    places = np.column_stack([lows - first, highs - first]) / resolution
    grid = np.rint(places)
    off = np.any(np.abs(places - grid) > 0.125, axis=1)
    if np.any(off):
        code = codes[np.argmax(off)]
        raise MeasurementError(f"the bracket of code {code} is off the {resolution * 1e3:g} mV grid of its search")
    grid = grid.astype(int)

    # Find each following window on the same grid
    following = {}
    if follow:
        if len(set(codes.tolist())) != codes.size:
            raise MeasurementError("a following search holds a code twice")
        follow_span = 2**FOLLOW_STEPS
        if not np.isclose(2 * FOLLOW_HALF_WIDTH / follow_span, resolution, rtol=0, atol=1e-12):
            raise MeasurementError("a following window must keep the grid of the first window")
        lowest = dict(zip(codes.tolist(), lows.tolist()))
        for code in codes.tolist():
            if code - 1 in lowest:
                start = (lowest[code - 1] + STEP - FOLLOW_HALF_WIDTH - (threshold_volts(code) - half_width)) / resolution
                following[code] = int(np.rint(start))

    # Check each bracket against its windows
    for code, (low, high) in zip(codes.tolist(), grid):
        start = following.get(code)
        if start is not None and high - low == 1 and start < low and high < start + follow_span:
            continue
        if low < -shifts * span or high > (shifts + 1) * span:
            raise MeasurementError(f"the bracket of code {code} lies beyond its search window shifted {shifts} times")
        if low % span == 0 or high % span == 0:
            edge = (low if low % span == 0 else high) * resolution + threshold_volts(code) - half_width
            raise MeasurementError(f"the bracket of code {code} ends at a window edge ({edge * 1e3:.1f} mV), "
                                   "so the search did not bracket its threshold")
        if not (high - low == 1 or (high - low == 2 and (low + 1) % span == 0)):
            raise MeasurementError(f"the bracket of code {code} is {high - low} grid steps wide, not one")
    return (lows + highs) / 2


def codes_figures(codes, lows, highs):
    """Monotonicity and step range of the 32 programmed thresholds."""
    codes = np.asarray(codes)
    if sorted(codes.tolist()) != list(range(CODE_COUNT)):
        raise MeasurementError(f"the search must cover codes 0 to {CODE_COUNT - 1} once each")
    order = np.argsort(codes)
    thresholds = bracket_thresholds(codes, lows, highs, follow=True)[order]
    steps = np.diff(thresholds) * 1e3
    shifted = np.abs(thresholds - threshold_volts(np.arange(CODE_COUNT))) > SEARCH_HALF_WIDTH
    return {
        "monotonic": int(np.all(steps > 0)),
        "step_min_mv": float(steps.min()),
        "step_max_mv": float(steps.max()),
        "thresholds": thresholds,
        "shifted": np.flatnonzero(shifted),
    }


def offset_figures(codes, lows, highs):
    """Input-referred offset from the single search at code 16."""
    codes = np.asarray(codes)
    if codes.tolist() != [MID_CODE]:
        raise MeasurementError(f"the offset search must hold exactly one line, for code {MID_CODE}")
    threshold = bracket_thresholds(codes, lows, highs, OFFSET_HALF_WIDTH, OFFSET_STEPS)[0]
    return {"offset_mv": float(threshold * 1e3), "shifted": bool(abs(threshold) > OFFSET_HALF_WIDTH)}


def decision_figures(times):
    """Worst decision time of both polarities, from {polarity: seconds}."""
    missing = {"pos", "neg"} - set(times)
    if missing:
        raise MeasurementError(f"no decision time for polarity {' '.join(sorted(missing))}")
    if not all(np.isfinite(times[key]) and times[key] > 0 for key in ("pos", "neg")):
        raise MeasurementError("decision times must be positive numbers")
    return {"time_ns": max(times["pos"], times["neg"]) * 1e9}
