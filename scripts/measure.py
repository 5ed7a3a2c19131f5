"""Waveform measurements for the hustune benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


# FILE READING

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} has no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_params(path):
    """Name and value pairs, one a line, as the bench writes them."""
    params = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 2:
                    raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
                params[fields[0].lower()] = float(fields[1])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: a value is not a number") from error
    return params


def column(waves, name):
    if name.lower() not in waves:
        raise MeasureError(f"no vector {name} in the waveforms")
    return waves[name.lower()]


# LOGIC LEVELS

def sample(time, values, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, values)


def word(time, bits, at, threshold):
    """Integer word at the given times from analog bit waveforms, least significant first."""
    code = np.zeros(len(np.atleast_1d(at)), dtype=int)
    for weight, bit in enumerate(bits):
        code += (sample(time, bit, at) > threshold).astype(int) << weight
    return code


def changes(times, codes):
    """(time, old, new) for each change between consecutive samples."""
    return [(times[index + 1], int(codes[index]), int(codes[index + 1]))
            for index in range(len(codes) - 1) if codes[index + 1] != codes[index]]


# EDGES AND PHASE

def crossings(time, values, threshold, rising=True):
    """Interpolated times where the waveform crosses the threshold in one direction."""
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index])


def paired_lags(edges_a, edges_b, start, stop):
    """B edges in [start, stop], and tA - tB for each, paired with its nearest A edge."""
    edges_b = edges_b[(edges_b >= start) & (edges_b <= stop)]
    if len(edges_b) == 0 or len(edges_a) == 0:
        raise MeasureError("no edges to compare in the lag window")
    return edges_b, np.array([edges_a[np.argmin(np.abs(edges_a - tb))] - tb for tb in edges_b])


def worst_lag(edges_a, edges_b, start, stop):
    """Largest |tA - tB| over the B edges in [start, stop], each paired with its nearest A edge."""
    _, lags = paired_lags(edges_a, edges_b, start, stop)
    return lags[np.argmax(np.abs(lags))]


def phasors(time, values, freqs, start, stop, points=20000):
    """Complex amplitude at each frequency over [start, stop], which should hold whole periods."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the analysis window lies outside the waveform")
    grid = np.linspace(start, stop, points, endpoint=False)
    wave = np.interp(grid, time, values)
    return np.array([2.0 * np.mean(wave * np.exp(-2j * math.pi * f * grid)) for f in freqs])


def cutoff(freqs, gains_db, level_db=-3.0103):
    """Frequency where the gain first falls through level_db.

    Between two points the gain is interpolated as a Butterworth response, in which
    log(10^(-G/10) - 1) is a straight line in log f, so tones 10 % apart give the
    crossing of a Butterworth filter of any order exactly. Returns (frequency,
    extrapolated); beyond the points the two nearest are extended.
    """
    freqs = np.asarray(freqs, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if len(freqs) < 2 or len(freqs) != len(gains_db) or np.any(np.diff(freqs) <= 0):
        raise MeasureError("cut-off needs two or more rising frequencies with a gain each")
    if np.any(gains_db >= 0) or np.any(np.diff(gains_db) >= 0):
        raise MeasureError("the gains must fall below 0 dB and with frequency")
    excess = np.log(10 ** (-gains_db / 10) - 1)
    level = math.log(10 ** (-level_db / 10) - 1)
    logf = np.log(freqs)
    index = int(np.searchsorted(excess, level))
    extrapolated = index == 0 or index == len(freqs)
    index = min(max(index, 1), len(freqs) - 1)
    (f0, f1), (e0, e1) = logf[index - 1:index + 1], excess[index - 1:index + 1]
    return math.exp(f0 + (level - e0) / (e1 - e0) * (f1 - f0)), extrapolated
