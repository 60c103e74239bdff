"""Error budget arithmetic"""

import numpy as np
import pytest

from kilhist import MeasurementError, budget, figures

VCM = 0.9
VR = 0.4
RESOLUTION = 2 * figures.SEARCH_HALF_WIDTH / 2**figures.SEARCH_STEPS


def ideal(code):
    return budget.ideal_bottom_levels(code, VCM, VR)


# Bottom-plate error

def test_ideal_levels_follow_the_code_bits():
    print("checking the ideal bottom-plate levels")
    assert ideal(0) == {group: VCM + VR for group in budget.GROUPS}
    levels = ideal(31)
    assert all(levels[group] == pytest.approx(VCM - VR) for group in ("bot4", "bot3", "bot2", "bot1", "bot0"))
    assert levels["bott"] == pytest.approx(VCM + VR)
    levels = ideal(16)
    assert levels["bot4"] == pytest.approx(VCM - VR)
    assert levels["bot3"] == pytest.approx(VCM + VR)


def test_bottom_plate_error_is_unit_weighted():
    print("checking the weighted bottom-plate error")
    levels = ideal(0)
    levels["bot4"] -= 0.032
    assert budget.bottom_plate_error(levels, 0, VCM, VR) == pytest.approx(-0.016)
    levels = ideal(0)
    levels["bot0"] += 0.032
    assert budget.bottom_plate_error(levels, 0, VCM, VR) == pytest.approx(0.001)


def test_dac_error_subtracts_the_dummy():
    print("checking main less dummy")
    main = ideal(31)
    main["bot3"] += 0.004
    assert budget.dac_error(main, VCM + 0.003, 31, VCM, VR) == pytest.approx(8 * 0.004 / 32 - 0.003)
    assert budget.dac_error(main, VCM - 0.003, 31, VCM, VR) == pytest.approx(8 * 0.004 / 32 + 0.003)
    assert budget.dac_error(ideal(16), VCM, 16, VCM, VR) == pytest.approx(0)


def test_bottom_plate_error_needs_every_group():
    levels = ideal(0)
    del levels["bott"]
    with pytest.raises(MeasurementError):
        budget.bottom_plate_error(levels, 0, VCM, VR)
    with pytest.raises(MeasurementError):
        budget.ideal_bottom_levels(32, VCM, VR)


# Step error

def test_endpoint_residual_removes_gain_and_offset():
    print("checking the endpoint-line residual")
    codes = np.arange(32)
    estimates = 0.003 + 0.0241 * (codes - 16)
    estimates[10] += 0.0025
    assert budget.endpoint_residual(codes, estimates) == pytest.approx(0.0025)
    estimates[10] -= 0.0050
    assert budget.endpoint_residual(codes, estimates) == pytest.approx(0.0025)


def test_endpoint_residual_uses_the_end_codes():
    codes = np.arange(32)
    estimates = 0.025 * (codes - 16.0)
    estimates[31] += 0.0031
    # The line moves with code 31, so code 30 is off by 30/31 of the shift
    assert budget.endpoint_residual(codes, estimates) == pytest.approx(0.0031 * 30 / 31)


def test_endpoint_residual_needs_both_ends():
    with pytest.raises(MeasurementError):
        budget.endpoint_residual(np.arange(31), np.zeros(31))
    with pytest.raises(MeasurementError):
        budget.endpoint_residual(np.arange(32), np.full(32, np.nan))


# Gain error

def test_gain_error_takes_the_worse_span():
    print("checking the gain error")
    assert budget.gain_error({0: -0.402, 16: 0.001, 31: 0.377}) == pytest.approx(0.003)
    assert budget.gain_error({0: -0.399, 16: 0.001, 31: 0.380}) == pytest.approx(0.004)
    assert budget.gain_error({0: -0.390, 16: 0.010, 31: 0.385}) == pytest.approx(0.0)


def test_gain_error_needs_three_codes():
    with pytest.raises(MeasurementError):
        budget.gain_error({0: -0.4, 31: 0.375})


def kickback_waves():
    time = np.linspace(0, 10e-9, 10001)
    cmp = np.where(((time > 2e-9) & (time < 4.5e-9)) | ((time > 7e-9) & (time < 9.5e-9)), 1.8, 0.0)
    q = np.where((time > 2.5e-9) & (time < 7.4e-9), 1.8, 0.0)
    diff = 0.005 + 0.002 * np.exp(-((time - 2.2e-9) / 0.05e-9) ** 2)
    diff -= 0.003 * np.exp(-((time - 7.2e-9) / 0.05e-9) ** 2)
    # A larger move after the decision must not count
    diff += 0.010 * np.exp(-((time - 8.0e-9) / 0.05e-9) ** 2)
    return time, diff, cmp, q


def test_kickback_stops_at_the_decision():
    print("checking kickback extraction")
    time, diff, cmp, q = kickback_waves()
    excursions = budget.kickback_excursions(time, diff, cmp, q, 0.9, skip=0)
    assert excursions == [pytest.approx(0.002, rel=1e-3), pytest.approx(0.003, rel=1e-3)]
    assert budget.kickback_excursions(time, diff, cmp, q, 0.9, skip=1) == [pytest.approx(0.003, rel=1e-3)]


def test_kickback_needs_a_decision():
    time, diff, cmp, q = kickback_waves()
    with pytest.raises(MeasurementError):
        budget.kickback_excursions(time, diff, cmp, np.zeros_like(q), 0.9, skip=0)
    with pytest.raises(MeasurementError):
        budget.kickback_excursions(time, diff, np.zeros_like(cmp), q, 0.9, skip=0)


# Track settling

def test_track_settling_compares_with_the_held_run():
    print("checking track settling")
    samples = np.zeros(11)
    samples[[3, 5, 7]] = [0.379, 0.3785, 0.3800]
    samples[[4, 8, 10]] = [-0.3790, -0.3770, -0.3800]
    assert budget.track_settling(samples) == pytest.approx(0.003)
    with pytest.raises(MeasurementError):
        budget.track_settling(samples[:9])


def settling_samples(errors):
    """Held samples at +-380 mV and each stepped sample off its reference by errors[stepped]."""
    samples = np.full(11, 0.5)
    for held in set(budget.SETTLING_CASES.values()):
        samples[held] = 0.38 * budget.SETTLING_INPUTS[held]
    for stepped, held in budget.SETTLING_CASES.items():
        samples[stepped] = samples[held] + errors.get(stepped, 0.001)
    return samples


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("stepped", sorted(budget.SETTLING_CASES))
def test_track_settling_finds_the_worst_case_in_every_position(stepped, sign):
    assert budget.track_settling(settling_samples({stepped: sign * 0.004})) == pytest.approx(0.004)


def test_track_settling_ignores_the_warm_up_and_keeps_the_sign_of_the_step():
    samples = settling_samples({})
    samples[[0, 1, 2, 6, 9]] = 0.9
    assert budget.track_settling(samples) == pytest.approx(0.001)

    # A stepped sample that lands on the other polarity is off by the whole swing
    samples[4] = -samples[4]
    assert budget.track_settling(samples) == pytest.approx(0.759)


# Worst case, noise and total

@pytest.mark.parametrize("values", [[1.0, -3.0], [-3.0, 1.0], [3.0, -1.0], [-1.0, 3.0]])
def test_worst_takes_the_largest_magnitude(values):
    assert budget.worst(values) == 3.0


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasurementError):
        budget.worst([])
    with pytest.raises(MeasurementError):
        budget.worst([1.0, np.nan])


def test_rss_needs_finite_positive_terms():
    assert budget.rss(3e-4, 4e-4) == pytest.approx(5e-4)
    for bad in (0.0, -1e-4, np.nan, np.inf):
        with pytest.raises(MeasurementError):
            budget.rss(3e-4, bad)


def test_total_weights_noise_three_times():
    print("checking the total")
    parts = {"kickback_mv": 1.0, "settling_mv": 2.0, "gain_error_mv": 3.0, "step_error_mv": 4.0, "noise_mv": 0.5}
    assert budget.total(parts) == pytest.approx(11.5)
    with pytest.raises(MeasurementError):
        budget.total({name: value for name, value in parts.items() if name != "noise_mv"})
    with pytest.raises(MeasurementError):
        budget.total({**parts, "settling_mv": -1.0})


# Code readback

def test_codes_at_refuses_a_moving_code():
    time = np.linspace(0, 4e-9, 401)
    code = np.where(time < 2e-9, 0.0, 31 * 1.8)
    data = {"time": time, "code": code}
    assert budget.codes_at(data, np.array([1e-9, 3e-9]), 1.8).tolist() == [0, 31]
    ramp = {"time": time, "code": np.linspace(0, 31 * 1.8, 401)}
    with pytest.raises(MeasurementError):
        budget.codes_at(ramp, np.array([7.5 / 31 * 4e-9]), 1.8)
    with pytest.raises(MeasurementError):
        budget.check_codes([0, 31], [0, 30], "test")


# Code bits

@pytest.mark.parametrize("code, bits", [(1, [1, 0, 0, 0, 0]), (6, [0, 1, 1, 0, 0]), (16, [0, 0, 0, 0, 1]),
                                        (22, [0, 1, 1, 0, 1]), (31, [1, 1, 1, 1, 1])])
def test_code_bits_start_from_the_least_significant(code, bits):
    assert budget.code_bits(code) == bits


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_code_bits_refuse_codes_outside_the_array(code):
    with pytest.raises(MeasurementError):
        budget.code_bits(code)


# Corner of the decks

def write_levels(folder, vdd=1.8, vcm=0.9):
    (folder / "steps_levels.txt").write_text(f"vdd {vdd}\nvcm {vcm}\nvr 0.479\n")


def test_levels_match_the_corner(tmp_path, monkeypatch):
    print("checking the corner check of the budget decks")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    write_levels(tmp_path, vdd=1.71)
    assert budget.levels(tmp_path, "steps") == {"vdd": 1.71, "vcm": 0.9, "vr": 0.479}


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", None, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VCM", None, "SIGNOFF_VCM is not set"),
    ("SIGNOFF_VDD", "", "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD", "1.8V", "not a number"),
    ("SIGNOFF_VCM", "vcm", "not a number"),
    ("SIGNOFF_VDD", "1.71", "vdd = 1.8, not the corner's 1.71"),
    ("SIGNOFF_VCM", "0.85", "vcm = 0.9, not the corner's 0.85"),
])
def test_levels_fail_on_a_missing_garbled_or_other_corner(tmp_path, monkeypatch, name, value, message):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    write_levels(tmp_path)
    with pytest.raises(MeasurementError, match=message):
        budget.levels(tmp_path, "steps")


# Files from ngspice

def test_read_values(tmp_path):
    print("checking result files")
    path = tmp_path / "levels.txt"
    path.write_text("vdd 1.8\nvcm 9.000000e-01\n")
    assert budget.read_values(path, ["vdd", "vcm"]) == {"vdd": 1.8, "vcm": 0.9}


@pytest.mark.parametrize("text", ["vdd 1.8\n", "vdd 1.8\nvcm abc\n", "vdd 1.8\nvcm 0.9 0.1\n",
                                  "vdd 1.8\nvcm nan\n", "vdd 1.8\nvdd 1.8\nvcm 0.9\n", "", "vdd 1.8\nvcx 0.9\n"])
def test_read_values_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        budget.read_values(path, ["vdd", "vcm"])


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        budget.read_values(tmp_path / "absent.txt", ["vdd"])


@pytest.mark.parametrize("line", ["Error: no such vector diff", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted", "Warning from checkvalid: vector q is not available",
                                  "Error: Could not find include file x.spice"])
def test_failure_lines_are_caught(line):
    assert budget.FAILURE.search("Circuit: test\n" + line + "\n")


def test_clean_log_passes():
    assert not budget.FAILURE.search("Circuit: test\nUsing SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 128\n")


# Decks

def test_pwl_moves_as_the_clock_falls():
    print("checking the stimulus")
    text = budget.pwl(["vcm-0.005", "vcm+0.005", "vcm+0.005", "vcm-0.005"])
    assert text == "PWL(0 {vcm-0.005} 7.5000n {vcm-0.005} 7.6000n {vcm+0.005} 17.5000n {vcm+0.005} 17.6000n {vcm-0.005})"


def test_code_sources_hold_constant_bits():
    lines = budget.code_sources([16, 17]).splitlines()
    assert lines[4] == "VC4 C4 0 DC {vdd}"
    assert lines[1] == "VC1 C1 0 DC {0}"
    assert lines[0].startswith("VC0 C0 0 PWL(0 {0} 7.5000n {0} 7.6000n {vdd}")


FIXTURE_TEXT = """.subckt slice_fixture SRC Q VDD VSS
XDEC VREFP VREFN VCM VSS reference_decap shares=1
XCLK CLK TRACK TRACKB DAC CMP CLK_EQ VDD VSS clock_generator
XB0 C0 VSS VSS VDDL VDDL B0 sky130_fd_sc_hd__buf_2
XB1 C1 VSS VSS VDDL VDDL B1 sky130_fd_sc_hd__buf_2
XS VIN VCM Q VDD VSS slice
.ends slice_fixture
"""


def test_fixture_cells_skip_parameters():
    assert budget.fixture_cells(FIXTURE_TEXT) == ["reference_decap", "clock_generator", "sky130_fd_sc_hd__buf_2", "slice"]


def test_support_adds_only_missing_cells(tmp_path):
    print("checking the support netlist")
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / budget.FIXTURE).parent.mkdir(parents=True)
    (root / budget.FIXTURE).write_text(FIXTURE_TEXT)
    for cell in ("clock_generator", "reference_decap"):
        (root / "circuits" / f"{cell}.spice").write_text("* cell\n")
    kit = tmp_path / "pdk" / budget.KIT_LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt sky130_fd_sc_hd__buf_1 A X\n.ends\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'pdk'}/libs.tech/combined/models.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice A B\n.ends\n.subckt clock_generator A\n.ends\n")
    text = budget.write_support(root, header, netlist, tmp_path).read_text()
    assert "clock_generator.spice" not in text and "slice.spice" not in text
    assert "reference_decap.spice" in text
    assert text.count(".subckt sky130_fd_sc_hd__buf_2 ") == 1 and "buf_1" not in text
    (root / "circuits" / "reference_decap.spice").unlink()
    with pytest.raises(MeasurementError):
        budget.write_support(root, header, netlist, tmp_path)


def ideal_bisection(gain=1.0, offset=0.0, bend=None):
    """Brackets on the search grid around thresholds of the given gain, offset and bend."""
    codes = np.arange(32)
    centres = (codes - 16) * 0.025 * gain + offset
    if bend is not None:
        centres = centres + bend(codes)
    lows = np.floor(centres / RESOLUTION + 1e-6) * RESOLUTION
    return codes, lows, lows + RESOLUTION


def test_threshold_errors_of_an_ideal_array_are_zero():
    gain, step, thresholds = budget.threshold_errors(*ideal_bisection())
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(0.0, abs=1e-9)
    assert thresholds[31] == pytest.approx(0.375 + RESOLUTION / 2)


def test_threshold_errors_remove_offset_but_keep_gain():
    # Each bracket middle is within half a grid step of its threshold, so a span within one step
    gain, step, _ = budget.threshold_errors(*ideal_bisection(gain=1.02, offset=0.007))
    assert gain == pytest.approx(0.008, abs=RESOLUTION)
    assert step == pytest.approx(0.0, abs=RESOLUTION)
    gain, _, _ = budget.threshold_errors(*ideal_bisection(gain=0.98))
    assert gain == pytest.approx(0.008, abs=RESOLUTION)
    gain, _, _ = budget.threshold_errors(*ideal_bisection(gain=1.04))
    assert gain == pytest.approx(0.016, abs=RESOLUTION)


def test_threshold_errors_find_a_bent_code_in_either_direction():
    for sign in (1, -1):
        _, step, _ = budget.threshold_errors(*ideal_bisection(bend=lambda codes: sign * 0.003125 * (codes == 20)))
        assert step == pytest.approx(0.003125, abs=1e-9)


def test_threshold_errors_refuse_an_edge_bracket_or_missing_code():
    codes, lows, highs = ideal_bisection()
    top = 0.025 * (31 - 16) + 0.02
    lows[31], highs[31] = top - RESOLUTION, top
    with pytest.raises(MeasurementError, match="window edge"):
        budget.threshold_errors(codes, lows, highs)
    codes, lows, highs = ideal_bisection()
    with pytest.raises(MeasurementError):
        budget.threshold_errors(codes[:-1], lows[:-1], highs[:-1])


def test_threshold_errors_take_a_following_bracket():
    # Code 30 lies 19.6875 mV low, so code 31 is searched from 350.3125 mV and ends at 355 mV
    codes, lows, highs = ideal_bisection()
    lows[30:] = [0.3303125, 0.355]
    highs[30:] = lows[30:] + RESOLUTION
    gain, step, thresholds = budget.threshold_errors(codes, lows, highs)
    assert thresholds[31] == pytest.approx(0.35515625)
    assert gain == pytest.approx(0.02, abs=1e-9)

    # The line through codes 0 and 31 drops by 20 mV over 31 codes, and code 29 keeps its place
    assert step == pytest.approx(0.02 * 29 / 31, abs=1e-9)


def test_bisection_deck_searches_with_the_figures_grid():
    setup = {"root": "/root", "header": "/h.spice", "netlist": "/n.spice", "support": "/s.spice"}
    deck = budget.bisection_deck(setup)
    assert f".csparam window={2 * figures.SEARCH_HALF_WIDTH}" in deck
    assert f".csparam steps={figures.SEARCH_STEPS}" in deck
    assert f".csparam follow_window={2 * figures.FOLLOW_HALF_WIDTH}" in deck
    assert f".csparam follow_steps={figures.FOLLOW_STEPS}" in deck
    assert deck.rstrip().endswith(".end") and ".include /root/benches/lib/bisection.spice" in deck


def test_track_phase_check_takes_only_a_settled_track_phase():
    print("checking the noise operating point")
    budget.check_track_phase({"track": 1.71, "cmp": 1e-6}, 1.71)
    for track, cmp in ((0.94, 0.62), (1.71, 0.62), (0.94, 0.0), (0.0, 1.71)):
        with pytest.raises(MeasurementError):
            budget.check_track_phase({"track": track, "cmp": cmp}, 1.71)
