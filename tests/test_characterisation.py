"""Model characterisation arithmetic"""

import numpy as np
import pytest

from kilhist import MeasurementError, model

# Unequal weights, so a swapped bit order shows
UNITS = np.array([0.0251, 0.0497, 0.1012, 0.1989, 0.4003])


def word(code, units=UNITS):
    return float(np.dot(model.code_bits(code), units) - units[-1])


def thresholds(offset=0.012, gain=0.93, cubic=0.0, units=UNITS, codes=range(32)):
    return {code: offset + gain * word(code, units) + cubic * word(code, units) ** 3 for code in codes}


def test_characterisation_codes():
    assert model.CHARACTERISATION_CODES == (0, 7, 8, 11, 13, 14, 15, 16, 17, 18, 20, 24, 31)
    assert len(model.CHARACTERISATION_CODES) == 13


def test_dac_word_about_code_16():
    assert model.dac_word(16, UNITS) == 0
    assert model.dac_word(17, UNITS) == pytest.approx(UNITS[0])
    assert model.dac_word(15, UNITS) == pytest.approx(UNITS[:4].sum() - UNITS[4])
    assert model.dac_word(0, UNITS) == pytest.approx(-UNITS[4])
    assert model.dac_word(31, UNITS) == pytest.approx(UNITS[:4].sum())


def test_linear_slice_recovers_its_parameters():
    found = model.characterise(thresholds())
    assert found["weights"] == pytest.approx(0.93 * UNITS, abs=1e-12)
    assert found["offset"] == pytest.approx(0.012, abs=1e-12)
    assert found["gain"] == pytest.approx(1.0, abs=1e-9)
    assert found["cubic"] == pytest.approx(0.0, abs=1e-6)


def test_code_bits_start_from_the_least_significant():
    assert model.code_bits(1) == [1, 0, 0, 0, 0]
    assert model.code_bits(6) == [0, 1, 1, 0, 0]
    assert model.code_bits(16) == [0, 0, 0, 0, 1]


def test_weights_of_known_thresholds():
    print("checking the bit weights read from known thresholds")
    # Each threshold written out from its own bits, without model.code_bits
    values = {code: 0.012 - UNITS[4] + sum(UNITS[bit] for bit in range(5) if code >> bit & 1)
              for code in model.CHARACTERISATION_CODES}
    assert model.bit_weights(values) == pytest.approx(UNITS, abs=1e-12)

    # Bits 0 and 1 exchanged in the array show up as exchanged weights
    swapped = {code: 0.012 - UNITS[4] + sum(UNITS[[1, 0, 2, 3, 4][bit]] for bit in range(5) if code >> bit & 1)
               for code in model.CHARACTERISATION_CODES}
    assert model.bit_weights(swapped) == pytest.approx(UNITS[[1, 0, 2, 3, 4]], abs=1e-12)

    # A top bit of twice its weight
    doubled = {code: value + (UNITS[4] if code >= 16 else 0) for code, value in values.items()}
    assert model.bit_weights(doubled) == pytest.approx([*UNITS[:4], 2 * UNITS[4]], abs=1e-12)


def test_weights_take_the_mean_of_both_sides():
    values = thresholds(offset=0.0, gain=1.0)
    values[17] += 0.002
    values[14] += 0.001
    weights = model.bit_weights(values)
    assert weights[0] == pytest.approx(UNITS[0] + (0.002 - 0.001) / 2)


def test_cubic_sign_and_fit():
    # About 10 mV of cubic at the end codes
    for cubic in (0.15, -0.15):
        values = thresholds(cubic=cubic)
        found = model.characterise(values)
        assert found["cubic"] == pytest.approx(cubic, rel=0.3)
        for code in range(32):
            x = model.dac_word(code, found["weights"])
            fitted = found["offset"] + found["gain"] * x + found["cubic"] * x**3
            assert fitted == pytest.approx(values[code], abs=1e-3)


def test_missing_code_fails():
    values = thresholds()
    del values[24]
    with pytest.raises(MeasurementError, match="24"):
        model.characterise(values)


def test_falling_thresholds_fail():
    values = {code: -value for code, value in thresholds().items()}
    with pytest.raises(MeasurementError):
        model.characterise(values)


def test_parameter_text():
    found = model.characterise(thresholds())
    text = model.parameter_text(found, [0.001, -0.002], 0.0005, 1.7e-9)
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert lines[:2] == ["bits 5", "slices 2"]
    first = [float(word) for word in lines[2].split()[2:]]
    second = [float(word) for word in lines[3].split()[2:]]
    assert lines[2].split()[:2] == ["slice", "1"]
    assert len(first) == 10
    assert first[0] - second[0] == pytest.approx(0.003)
    assert first[8:] == pytest.approx([0.0005, 1.7e-9])
    with pytest.raises(MeasurementError):
        model.parameter_text(found, [0.0], 0.0005, 0.0)
    with pytest.raises(MeasurementError):
        model.parameter_text(found, [0.0], float("nan"), 1e-9)


def test_slice_offsets_are_fixed():
    first = model.slice_offsets()
    assert np.array_equal(first, model.slice_offsets())
    assert first.shape == (7,)
    assert 0.002 < np.std(first) < 0.03


def test_entropy_from_counts():
    assert model.entropy_from_counts([100] * 8) == pytest.approx(3.0)
    assert model.entropy_from_counts([50, 50, 0, 0, 0, 0, 0, 0]) == pytest.approx(1.0)
    assert model.entropy_from_counts([0, 0, 0, 7, 0, 0, 0, 0]) == 0
    for bad in ([1] * 7, [0] * 8, [1, 1, 1, 1, 1, 1, 1, -1]):
        with pytest.raises(MeasurementError):
            model.entropy_from_counts(bad)


def test_parse_histogram():
    text = "model: start\nhistogram 1 2 3 4 5 6 7 8\nfinal_codes 1 2 3 4 5 6 7\n"
    assert model.parse_histogram(text, total=36).tolist() == [1, 2, 3, 4, 5, 6, 7, 8]
    for bad in ("", "histogram 1 2 3\n", "histogram 1 2 3 4 5 6 7 x8\n", text + text):
        with pytest.raises(MeasurementError):
            model.parse_histogram(bad)
    with pytest.raises(MeasurementError):
        model.parse_histogram(text, total=35)


def test_parse_thresholds():
    lines = [f"threshold {k} {c} {0.025 * (c - 16) + k * 1e-3:.9f}" for k in (1, 2) for c in range(32)]
    found = model.parse_thresholds("\n".join(lines), 2)
    assert found[31] == pytest.approx(0.375 + 0.002)
    with pytest.raises(MeasurementError):
        model.parse_thresholds("\n".join(lines[:-1]), 2)
    with pytest.raises(MeasurementError):
        model.parse_thresholds("\n".join(lines + ["threshold 1 3 0.0x1"]), 1)


def test_agreement_error_picks_the_worst():
    predicted = {code: 0.025 * (code - 16) for code in range(32)}
    for worst, other in ((3, 9), (9, 3)):
        measured = dict(predicted)
        measured[worst] += 0.004
        measured[other] -= 0.0015
        assert model.agreement_error(predicted, measured) == pytest.approx(0.004)


def test_agreement_edge_counts_as_the_half_window():
    predicted = {code: 0.025 * (code - 16) for code in range(32)}
    measured = {code: value + 0.001 for code, value in predicted.items() if code != 5}
    assert model.agreement_error(predicted, measured, [5]) == pytest.approx(0.020)
    with pytest.raises(MeasurementError):
        model.agreement_error(predicted, measured)
    with pytest.raises(MeasurementError):
        model.agreement_error(predicted, dict(predicted), [5])


def test_bench_without_its_run_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["entropy"]) == 1
    assert "model: error: the environment variable SIGNOFF_DIR is not set" in capsys.readouterr().err
