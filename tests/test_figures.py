"""Figure function tests"""

import numpy as np
import pytest

from kilhist import MeasurementError
from kilhist.figures import (
    bracket_thresholds,
    codes_figures,
    decision_figures,
    entropy_bits,
    equalize_figures,
    loop_figures,
    offset_figures,
    ramp_figures,
    threshold_volts,
    tree_codes,
)
from kilhist.figures import EQ_PERIOD, FIRST_UPDATE, OFFSET_HALF_WIDTH, OFFSET_STEPS, SEARCH_HALF_WIDTH, SEARCH_STEPS

UNIFORM = np.array([4, 8, 12, 16, 20, 24, 28])
STEP = 2 * SEARCH_HALF_WIDTH / 2**SEARCH_STEPS


def ideal_codes(inputs, levels):
    """Thermometer count of ordered levels, for cross-checking the tree."""
    return np.sum(np.asarray(inputs)[:, None] > np.asarray(levels)[None, :], axis=1)


def ramp_inputs():
    """A 2 mV ramp placed 0.5 mV off the threshold grid, so no input sits on a threshold."""
    return -0.3495 + 0.002 * np.arange(351)


def repeat(codes, count):
    return np.tile(codes, (count, 1))


# Entropy

def test_entropy_of_uniform_codes_is_three_bits():
    assert entropy_bits(np.arange(8).repeat(5)) == pytest.approx(3.0, abs=1e-12)


def test_entropy_of_known_histograms():
    assert entropy_bits(np.zeros(100, dtype=int)) == pytest.approx(0.0, abs=1e-12)
    assert entropy_bits(np.array([0, 7] * 10)) == pytest.approx(1.0, abs=1e-12)
    assert entropy_bits(np.array([0, 0, 3, 5])) == pytest.approx(1.5, abs=1e-12)


def test_entropy_rejects_bad_codes():
    with pytest.raises(MeasurementError):
        entropy_bits(np.array([], dtype=int))
    with pytest.raises(MeasurementError):
        entropy_bits(np.array([0, 8]))
    with pytest.raises(MeasurementError):
        entropy_bits(np.array([0.0, 1.0]))


# Mux tree

def test_threshold_volts_is_25_mv_per_code_about_16():
    assert threshold_volts(16) == pytest.approx(0.0)
    assert threshold_volts(0) == pytest.approx(-0.400)
    assert threshold_volts(31) == pytest.approx(0.375)


def test_tree_matches_thermometer_for_ordered_thresholds():
    inputs = np.linspace(-0.39, 0.39, 157)
    codes, _ = tree_codes(inputs, repeat(UNIFORM, len(inputs)))
    assert np.array_equal(codes, ideal_codes(inputs, threshold_volts(UNIFORM)))


def test_tree_follows_its_path_when_thresholds_are_out_of_order():
    # Pick T6 below T4 and T7 high, so the tree and a thermometer count disagree
    thresholds = np.array([[20, 24, 12, 16, 4, 8, 28]])
    codes, margin = tree_codes(np.array([0.030]), thresholds)
    assert codes.tolist() == [6]
    assert margin[0] == pytest.approx(0.030)


def test_tree_codes_on_each_side_of_t4():
    inputs = np.array([0.05, 0.15, -0.05, -0.15])
    codes, margin = tree_codes(inputs, repeat(UNIFORM, 4))
    assert codes.tolist() == [4, 5, 3, 2]
    assert margin == pytest.approx([0.05, 0.05, 0.05, 0.05])


# Ramp

def test_ideal_ramp_has_no_bubble_or_missing_code():
    inputs = ramp_inputs()
    thresholds = repeat(UNIFORM, len(inputs))
    result = ramp_figures(inputs, ideal_codes(inputs, threshold_volts(UNIFORM)), thresholds)
    assert result["bubbles"] == 0
    assert result["missing_codes"] == 0
    assert result["transition_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["transitions"] == pytest.approx(threshold_volts(UNIFORM) - 0.0005)


def test_ramp_transition_error_takes_the_worst_in_both_orders():
    inputs = ramp_inputs()
    thresholds = repeat(UNIFORM, len(inputs))
    for shift_low, shift_high, worst in ((0.012, -0.005, 11.5), (0.005, -0.012, 12.5)):
        actual = threshold_volts(UNIFORM).copy()
        actual[1] += shift_low
        actual[5] += shift_high
        result = ramp_figures(inputs, ideal_codes(inputs, actual), thresholds)
        assert result["transition_error_mv"] == pytest.approx(worst, abs=1e-6)


def test_ramp_transition_moves_with_the_sign_of_the_shift():
    inputs = ramp_inputs()
    actual = threshold_volts(UNIFORM).copy()
    actual[2] += 0.010
    result = ramp_figures(inputs, ideal_codes(inputs, actual), repeat(UNIFORM, len(inputs)))
    assert result["transitions"][2] == pytest.approx(threshold_volts(12) + 0.0095)


def test_ramp_counts_bubbles_and_missing_codes():
    inputs = ramp_inputs()
    codes = ideal_codes(inputs, threshold_volts(UNIFORM))
    thresholds = repeat(UNIFORM, len(inputs))

    # Swap two codes around the T3 transition
    bubbled = codes.copy()
    index = np.flatnonzero(codes == 3)[0]
    bubbled[index - 1], bubbled[index] = bubbled[index], bubbled[index - 1]
    assert ramp_figures(inputs, bubbled, thresholds)["bubbles"] == 1

    # Drop code 5
    dropped = np.where(codes == 5, 4, codes)
    assert ramp_figures(inputs, dropped, thresholds)["missing_codes"] == 1


def test_ramp_sorts_a_falling_ramp():
    inputs = ramp_inputs()[::-1]
    codes = ideal_codes(inputs, threshold_volts(UNIFORM))
    result = ramp_figures(inputs, codes, repeat(UNIFORM, len(inputs)))
    assert result["bubbles"] == 0
    assert result["transition_error_mv"] == pytest.approx(0.5, abs=1e-6)


def test_ramp_transition_beyond_the_ramp_is_placed_at_its_end():
    inputs = np.linspace(-0.150, 0.350, 251)
    codes = ideal_codes(inputs, threshold_volts(UNIFORM))
    result = ramp_figures(inputs, codes, repeat(UNIFORM, len(inputs)))
    assert result["transitions"][0] == pytest.approx(-0.150)
    assert result["transition_error_mv"] == pytest.approx(150.0, abs=1e-6)


def test_ramp_rejects_moving_thresholds():
    inputs = ramp_inputs()
    thresholds = repeat(UNIFORM, len(inputs))
    thresholds[100, 3] = 17
    with pytest.raises(MeasurementError, match="change"):
        ramp_figures(inputs, ideal_codes(inputs, threshold_volts(UNIFORM)), thresholds)


# Closed loop

def middle_steps(count, jump=None):
    """T4 of an acting equalizer: up, up, down, down at the conversions where each update takes effect."""
    steps = np.zeros(count, dtype=int)
    edges = np.arange(FIRST_UPDATE, count, EQ_PERIOD)
    steps[edges] = np.resize([1, 1, -1, -1], len(edges))
    if jump is not None:
        steps[jump] *= 2
    return 16 + np.cumsum(steps)


def loop_case(seed=3, count=400, middle=None):
    generator = np.random.default_rng(seed)
    inputs = generator.normal(0, 0.132, count)
    thresholds = generator.integers(0, 32, size=(count, 7))
    thresholds[:, 3] = middle_steps(count) if middle is None else middle
    codes, margin = tree_codes(inputs, thresholds)
    return inputs, thresholds, codes, margin


def test_loop_counts_no_error_on_tree_codes():
    inputs, thresholds, codes, margin = loop_case()
    result = loop_figures(inputs, thresholds, codes)
    assert result["code_errors"] == 0
    assert result["checked"] == np.count_nonzero(margin >= 0.025)
    assert 0 < result["checked"] < len(inputs)
    assert result["edges"] == 99


def test_loop_counts_errors_outside_the_guard_band_only():
    inputs, thresholds, codes, margin = loop_case()
    wrong = codes.copy()
    outside = np.flatnonzero(margin >= 0.025)[:3]
    inside = np.flatnonzero(margin < 0.025)[:2]
    wrong[outside] = (wrong[outside] + 1) % 8
    wrong[inside] = (wrong[inside] + 1) % 8
    assert loop_figures(inputs, thresholds, wrong)["code_errors"] == 3


def test_loop_counts_every_edge_of_frozen_thresholds():
    print("checking the loop with an equalizer that never updates")
    inputs, thresholds, codes, _ = loop_case(middle=np.full(400, 16))
    result = loop_figures(inputs, thresholds, codes)
    assert result["wrong_codes"] == 0
    assert result["code_errors"] == result["threshold_errors"] == result["edges"] == 99


def test_loop_counts_a_step_of_two():
    inputs, thresholds, codes, _ = loop_case(middle=middle_steps(400, jump=30))
    result = loop_figures(inputs, thresholds, codes)
    assert result["code_errors"] == 1
    assert list(result["missed"]) == [30]


def test_loop_counts_a_move_between_edges():
    middle = middle_steps(400)
    middle[31:] += 1
    inputs, thresholds, codes, _ = loop_case(middle=middle)
    result = loop_figures(inputs, thresholds, codes)
    assert result["code_errors"] == 1
    assert list(result["stray"]) == [31]


def test_loop_fails_without_an_update():
    inputs, thresholds, codes, _ = loop_case(count=FIRST_UPDATE)
    with pytest.raises(MeasurementError, match="no update of T4"):
        loop_figures(inputs, thresholds, codes)


def test_loop_fails_when_nothing_can_be_checked():
    inputs = np.array([0.010, -0.010])
    thresholds = repeat(np.full(7, 16), 2)
    with pytest.raises(MeasurementError, match="guard band"):
        loop_figures(inputs, thresholds, np.array([7, 0]))


# Equalization

def test_equalize_judges_the_last_512_conversions():
    codes = np.concatenate([np.zeros(256, dtype=int), np.arange(8).repeat(64)])
    result = equalize_figures(codes)
    assert result["entropy_bits"] == pytest.approx(3.0)
    assert result["before"].tolist() == [256, 0, 0, 0, 0, 0, 0, 0]
    assert result["after"].tolist() == [64] * 8


def test_equalize_rejects_a_short_run():
    with pytest.raises(MeasurementError):
        equalize_figures(np.zeros(767, dtype=int))


# Bisection

def bracket(code, offset, half_width=SEARCH_HALF_WIDTH, steps=SEARCH_STEPS):
    """Bracket of grid steps that a search finds for a threshold at offset from the programmed one."""
    resolution = 2 * half_width / 2**steps
    first = threshold_volts(code) - half_width
    low = first + np.floor((offset + half_width) / resolution) * resolution
    return low, low + resolution


def ideal_brackets(offsets=None):
    codes = np.arange(32)
    offsets = np.zeros(32) if offsets is None else offsets
    lows, highs = np.array([bracket(code, offset) for code, offset in zip(codes, offsets)]).T
    return codes, lows, highs


def test_bracket_threshold_is_its_middle():
    print("checking bracket middles")
    lows, highs = np.array([bracket(16, 0.0021), bracket(20, -0.0152)]).T
    thresholds = bracket_thresholds(np.array([16, 20]), lows, highs)
    assert thresholds == pytest.approx([0.00203125, 0.1 - 0.01515625], abs=1e-12)


@pytest.mark.parametrize("low, high", [(-0.020, -0.020 + STEP), (0.020 - STEP, 0.020),
                                       (0.060 - STEP, 0.060), (-0.100, -0.100 + STEP)])
def test_bracket_at_a_window_edge_raises(low, high):
    with pytest.raises(MeasurementError, match="window edge"):
        bracket_thresholds(np.array([16]), np.array([low]), np.array([high]))


def test_bracket_across_the_edge_of_two_windows_is_accepted():
    thresholds = bracket_thresholds(np.array([16, 16]), np.array([-0.020 - STEP, 0.060 - STEP]),
                                    np.array([-0.020 + STEP, 0.060 + STEP]))
    assert thresholds == pytest.approx([-0.020, 0.060], abs=1e-12)


def test_bracket_in_a_shifted_window():
    print("checking shifted windows")
    low, high = bracket(0, -0.0437)
    assert bracket_thresholds(np.array([0]), np.array([low]), np.array([high])) == pytest.approx([-0.44359375], abs=1e-12)
    low, high = bracket(31, 0.1391)
    assert bracket_thresholds(np.array([31]), np.array([low]), np.array([high])) == pytest.approx([0.51421875], abs=1e-12)


def test_bracket_beyond_three_shifts_raises():
    for offset in (-0.1437, 0.1452):
        low, high = bracket(16, offset)
        with pytest.raises(MeasurementError, match="shifted 3 times"):
            bracket_thresholds(np.array([16]), np.array([low]), np.array([high]))


@pytest.mark.parametrize("low, high, message", [
    (0.0021, 0.0021 + STEP, "grid"),
    (0.0025, 0.0025 + 2 * STEP, "2 grid steps"),
    (0.0025, 0.0025 - STEP, "-1 grid steps"),
    (0.0025, np.nan, "finite"),
])
def test_bracket_off_grid_wide_inverted_or_nan_raises(low, high, message):
    with pytest.raises(MeasurementError, match=message):
        bracket_thresholds(np.array([16]), np.array([low]), np.array([high]))


def test_bracket_in_a_following_window_at_the_first_window_edge():
    # Code 15 lies 18.75 mV low, so the window after it runs from -23.75 to -13.75 mV
    print("checking following windows")
    codes = np.array([15, 16])
    lows = np.array([-0.04375, -0.020])
    thresholds = bracket_thresholds(codes, lows, lows + STEP, follow=True)
    assert thresholds == pytest.approx([-0.04359375, -0.01984375], abs=1e-12)
    with pytest.raises(MeasurementError, match="code 16 ends at a window edge"):
        bracket_thresholds(codes, lows, lows + STEP)
    with pytest.raises(MeasurementError, match="code 16 ends at a window edge"):
        bracket_thresholds(codes[1:], lows[1:], lows[1:] + STEP, follow=True)


def test_bracket_at_a_following_window_edge_comes_from_the_first_window():
    # The window after code 15 runs from -5.3125 to 4.6875 mV, so this bracket came from a fallback
    codes = np.array([15, 16])
    lows = np.array([-0.0253125, 0.0046875])
    assert bracket_thresholds(codes, lows, lows + STEP, follow=True) == pytest.approx([-0.02515625, 0.00484375])


@pytest.mark.parametrize("low, high, message", [
    (-0.0190625, -0.0184375, "2 grid steps"),
    (-0.0184375, -0.0190625, "-2 grid steps"),
    (-0.0190625, -0.0190625, "0 grid steps"),
])
def test_bracket_in_a_following_window_must_be_one_step(low, high, message):
    with pytest.raises(MeasurementError, match=message):
        bracket_thresholds(np.array([15, 16]), np.array([-0.04375, low]), np.array([-0.04375 + STEP, high]),
                           follow=True)


def test_following_search_refuses_a_code_twice():
    with pytest.raises(MeasurementError, match="twice"):
        bracket_thresholds(np.array([15, 15]), np.array([-0.0253125] * 2), np.array([-0.025] * 2), follow=True)


def test_codes_take_steps_found_in_following_windows():
    # Steps of 86 grid steps (26.875 mV) carry codes 11 to 31 outside their first windows
    codes = np.arange(32)
    lows = -0.4003125 + 0.026875 * codes
    result = codes_figures(codes, lows, lows + STEP)
    assert result["monotonic"] == 1
    assert result["step_min_mv"] == pytest.approx(26.875, abs=1e-9)
    assert result["step_max_mv"] == pytest.approx(26.875, abs=1e-9)
    assert result["shifted"].tolist() == list(range(11, 32))


def test_codes_accept_a_following_bracket_at_the_first_window_edge():
    codes, lows, highs = ideal_brackets()
    lows[:2] = [-0.4196875, -0.395]
    highs[:2] = lows[:2] + STEP
    result = codes_figures(codes, lows, highs)
    assert result["step_min_mv"] == pytest.approx(24.6875, abs=1e-9)
    assert result["step_max_mv"] == pytest.approx(45.0, abs=1e-9)


def test_codes_on_ideal_steps():
    result = codes_figures(*ideal_brackets())
    assert result["monotonic"] == 1
    assert result["step_min_mv"] == pytest.approx(25.0, abs=1e-9)
    assert result["step_max_mv"] == pytest.approx(25.0, abs=1e-9)
    assert result["shifted"].size == 0


def test_codes_step_extremes_and_monotonicity():
    offsets = np.zeros(32)
    offsets[10] = 0.005
    result = codes_figures(*ideal_brackets(offsets))
    assert result["step_max_mv"] == pytest.approx(30.0, abs=1e-9)
    assert result["step_min_mv"] == pytest.approx(20.0, abs=1e-9)

    # Push code 10 below code 9
    offsets[10] = -0.015
    offsets[9] = 0.015
    result = codes_figures(*ideal_brackets(offsets))
    assert result["monotonic"] == 0
    assert result["step_min_mv"] == pytest.approx(-5.0, abs=1e-9)


def test_codes_accept_lines_in_any_order():
    codes, lows, highs = ideal_brackets()
    order = np.random.default_rng(1).permutation(32)
    assert codes_figures(codes[order], lows[order], highs[order])["monotonic"] == 1


def test_codes_take_a_threshold_from_a_shifted_window():
    offsets = np.zeros(32)
    offsets[31] = 0.030
    result = codes_figures(*ideal_brackets(offsets))
    assert result["shifted"].tolist() == [31]
    assert result["step_max_mv"] == pytest.approx(55.0, abs=1e-9)


def test_codes_refuse_a_bracket_at_a_window_edge():
    codes, lows, highs = ideal_brackets()
    lows[0], highs[0] = -0.420, -0.420 + STEP
    with pytest.raises(MeasurementError, match="code 0 ends at a window edge"):
        codes_figures(codes, lows, highs)


def test_codes_missing_or_duplicated_raise():
    codes, lows, highs = ideal_brackets()
    with pytest.raises(MeasurementError):
        codes_figures(codes[:-1], lows[:-1], highs[:-1])
    codes[5] = 6
    with pytest.raises(MeasurementError):
        codes_figures(codes, lows, highs)


def offset_bracket(offset):
    low, high = bracket(16, offset, OFFSET_HALF_WIDTH, OFFSET_STEPS)
    return np.array([16]), np.array([low]), np.array([high])


def test_offset_keeps_its_sign():
    print("checking the offset sign")
    assert offset_figures(*offset_bracket(0.0031))["offset_mv"] == pytest.approx(2.96875, abs=1e-9)
    assert offset_figures(*offset_bracket(-0.0047))["offset_mv"] == pytest.approx(-4.84375, abs=1e-9)


def test_offset_window_is_wider_than_the_code_window():
    for offset, expected in ((0.0431, 42.96875), (-0.0617, -61.71875)):
        result = offset_figures(*offset_bracket(offset))
        assert result["offset_mv"] == pytest.approx(expected, abs=1e-9)
        assert not result["shifted"]


def test_offset_beyond_80_mv_comes_from_a_shifted_window():
    result = offset_figures(*offset_bracket(-0.0952))
    assert result["offset_mv"] == pytest.approx(-95.15625, abs=1e-9)
    assert result["shifted"]


def test_offset_at_its_window_edge_raises():
    step = 0.16 / 2**OFFSET_STEPS
    for low in (0.08 - step, -0.08):
        with pytest.raises(MeasurementError, match="window edge"):
            offset_figures(np.array([16]), np.array([low]), np.array([low + step]))


def test_offset_needs_exactly_code_16():
    low, high = bracket(15, 0.0)
    with pytest.raises(MeasurementError):
        offset_figures(np.array([15]), np.array([low]), np.array([high]))
    with pytest.raises(MeasurementError):
        offset_figures(np.array([16, 16]), np.array([0.0, 0.0]), np.array([STEP, STEP]))


# Decision time

def test_decision_time_is_the_worst_polarity_in_both_orders():
    assert decision_figures({"pos": 1.2e-9, "neg": 1.4e-9})["time_ns"] == pytest.approx(1.4)
    assert decision_figures({"pos": 1.4e-9, "neg": 1.2e-9})["time_ns"] == pytest.approx(1.4)


def test_decision_time_needs_both_positive_polarities():
    with pytest.raises(MeasurementError, match="neg"):
        decision_figures({"pos": 1.2e-9})
    with pytest.raises(MeasurementError):
        decision_figures({"pos": 1.2e-9, "neg": -1.0e-9})
