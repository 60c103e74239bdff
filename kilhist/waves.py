"""Waveform reader and conversion extraction"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kilhist import MeasurementError

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
STRAY = re.compile(r"[^0-9.eE+\-\s]")
BAD_WORD = re.compile(r"(?<!\S)(?!" + NUMBER.pattern + r"(?!\S))\S+")
THRESHOLD_NAMES = tuple(f"t{k}" for k in range(1, 8))
CODE_NAMES = ("d2", "d1", "d0")
CODE_READ_LEAD = 0.1e-9
# Input and thresholds are read 0.4 ns before TRACK falls, ahead of the CLK edge at every corner.
# The sampling phases of seven slices kick VIN, VCMS and the code bits by some 30 mV from
# 0.15 ns before TRACK crosses half the supply, and a read there took the kick for the input.
SAMPLE_LEAD = 0.4e-9
SETTLED_TOLERANCE = 0.25


@dataclass
class Conversions:
    """Per-conversion sampling time, input, thresholds in effect and output code."""

    times: np.ndarray
    inputs: np.ndarray | None
    thresholds: np.ndarray | None
    codes: np.ndarray

    def __len__(self):
        return len(self.codes)


def _column_name(word):
    name = word.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def parse_waves(text, source="waves"):
    """Return {column name: array} from the text that ngspice wrdata writes."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{source} is empty")

    # Read the header
    names = [_column_name(word) for word in lines[0].split()]
    if "time" not in names:
        raise MeasurementError(f"{source} has no time column in its first line (found {' '.join(names[:10])})")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{source} repeats a column name in its first line")
    if len(lines) < 3:
        raise MeasurementError(f"{source} has {len(lines) - 1} data rows, too few for a waveform")

    # Read the rows
    body = lines[1:]
    for number, line in enumerate(body, start=2):
        count = len(line.split())
        if count != len(names):
            raise MeasurementError(f"{source} line {number} has {count} values for {len(names)} columns")
    text = "\n".join(body)

    # Screen for stray characters first, because a full match of every word is slow on long runs
    try:
        if STRAY.search(text):
            raise ValueError
        data = np.array(text.split(), dtype=float).reshape(len(body), len(names))
    except ValueError:
        bad = BAD_WORD.search(text)
        number = text.count("\n", 0, bad.start()) + 2 if bad else "?"
        word = bad.group() if bad else "?"
        raise MeasurementError(f"{source} line {number} holds {word!r}, which is not a number") from None
    columns = {name: data[:, index] for index, name in enumerate(names)}

    # Check the time axis
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{source} has a time column that goes backwards")
    return columns


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    return parse_waves(path.read_text(errors="replace"), str(path))


def require(waves, names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasurementError(f"waveform lacks the column(s) {' '.join(missing)}")


def falling_crossings(time, signal, level):
    """Interpolated times at which signal falls through level."""
    above = signal > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError(
            f"sampling instant outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(instants, time, signal)


def threshold_codes(waves, instants):
    """Threshold codes T1..T7 at each instant, as an array of shape (len(instants), 7)."""
    require(waves, THRESHOLD_NAMES)
    values = np.column_stack([sample(waves["time"], waves[name], instants) for name in THRESHOLD_NAMES])
    codes = np.rint(values)

    # Reject bits caught mid-transition
    distance = np.abs(values - codes)
    if np.any(distance > SETTLED_TOLERANCE):
        row, column = np.unravel_index(np.argmax(distance), distance.shape)
        raise MeasurementError(
            f"t{column + 1} reads {values[row, column]:.3f} at {instants[row] * 1e9:.3f} ns, so its bits are not settled")
    if np.any((codes < 0) | (codes > 31)):
        raise MeasurementError("a threshold code lies outside 0 to 31")
    return codes.astype(int)


def conversions(waves, vdd, inputs=True, thresholds=True):
    """Split a run into conversions at the falling edges of track."""
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, not {vdd}")
    require(waves, ["track", *CODE_NAMES, *(["vin", "vcm"] if inputs else [])])
    time = waves["time"]

    # Find sampling instants
    instants = falling_crossings(time, waves["track"], vdd / 2)
    if len(instants) < 2:
        raise MeasurementError(f"track falls {len(instants)} time(s), so the run holds no conversion")
    starts = instants[:-1]

    # Read each code just before the next sampling instant
    reads = instants[1:] - CODE_READ_LEAD
    bits = [sample(time, waves[name], reads) > vdd / 2 for name in CODE_NAMES]
    codes = 4 * bits[0].astype(int) + 2 * bits[1].astype(int) + bits[2].astype(int)

    # Sample input and thresholds
    held = None
    if inputs:
        held = sample(time, waves["vin"], starts - SAMPLE_LEAD) - sample(time, waves["vcm"], starts - SAMPLE_LEAD)
    programmed = threshold_codes(waves, starts - SAMPLE_LEAD) if thresholds else None
    return Conversions(starts, held, programmed, codes)
