"""Measurements on ngspice results: settling, SFDR, sampled noise and offset referral."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS_TO_KELVIN = 273.15


class MeasurementError(Exception):
    """A result file or a waveform that cannot give the figure asked for."""


def read_table(path, columns=None):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such result file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name not in table:
            raise MeasurementError(f"{path}: no column {name!r} (has {', '.join(names)})")
    return table


def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal crosses the level."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    signal = np.asarray(signal, dtype=float)
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    """Signal interpolated at the given times, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasurementError("sample time outside the record")
    return np.interp(when, time, np.asarray(signal, dtype=float))


def period_mean(time, signal, period, inside):
    """Mean of the signal over the whole period that contains each of the given times.

    Periods start at whole multiples of the period, where the bench clock's edges put the
    simulator's own time points, so the trapezoid sum is the charge that the simulator
    integrated and the ringing of a source current between points cancels out.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    means = []
    for moment in np.atleast_1d(np.asarray(inside, dtype=float)):
        start = math.floor(moment / period + 1e-9) * period
        stop = start + period
        if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
            raise MeasurementError("period outside the record")
        inner = (time > start) & (time < stop)
        edges_time = np.array([start, stop])
        edges_value = np.interp(edges_time, time, signal)
        points = np.concatenate([[start], time[inner], [stop]])
        values = np.concatenate([[edges_value[0]], signal[inner], [edges_value[1]]])
        if points.size < 3:
            raise MeasurementError("period holds no simulator time point")
        means.append(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / period)
    return np.array(means)


def settling_error_pct(time, signal, edge, delay, final):
    """Error of the signal a delay after an edge, as a share of the final value."""
    if final == 0:
        raise MeasurementError("final value is zero, so a relative error has no meaning")
    if delay < 0:
        raise MeasurementError("delay before the edge")
    value = value_at(time, signal, edge + delay)[0]
    return 100.0 * abs(value - final) / abs(final)


def spectrum_db(samples):
    """Power spectrum of a coherent record in dB, bins 0 to N/2."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasurementError("a spectrum needs at least 8 samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    return 10.0 * np.log10(np.maximum(power, 1e-300))


def sfdr_db(samples, signal_bin):
    """Spurious-free dynamic range of a coherent record with its tone in signal_bin.

    Every bin but DC and the tone counts as a spur, so the worst harmonic or
    alias is found wherever it folds.
    """
    spectrum = spectrum_db(samples)
    if not 0 < signal_bin < spectrum.size:
        raise MeasurementError(f"signal bin {signal_bin} outside 1..{spectrum.size - 1}")
    spurs = np.delete(spectrum[1:], signal_bin - 1)
    return float(spectrum[signal_bin] - spurs.max())


def worst_spur_bin(samples, signal_bin):
    """Bin of the largest spur, for reports."""
    spectrum = spectrum_db(samples)
    candidates = [b for b in range(1, spectrum.size) if b != signal_bin]
    return max(candidates, key=lambda b: spectrum[b])


def integrate_noise(frequency, density):
    """Integrated noise power in V^2 from an output density in V/sqrt(Hz).

    The density squared is integrated piecewise as a power law between points, which
    is exact for the -20 dB/decade skirts of a sampled RC on a log-spaced sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise sweep needs increasing frequencies")
    if np.any(~np.isfinite(power)):
        raise MeasurementError("noise density has a non-finite point")
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if s0 <= 0 or s1 <= 0 or f0 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1.0) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1.0) * ((f1 / f0) ** (slope + 1.0) - 1.0)
    return total


def sampled_output_noise(phase1_v2, phase2_v2):
    """Differential output noise power of the two-phase stage.

    Phase 1 leaves its charge noise frozen on C2, phase 2 adds the amplifier and
    switch noise of the closed loop, and the two are uncorrelated, so they add.
    """
    if phase1_v2 < 0 or phase2_v2 < 0:
        raise MeasurementError("noise power is negative")
    return phase1_v2 + phase2_v2


def hand_output_noise(temp_c, beta, c2, c_ltot, alpha_gamma):
    """kT/beta (1/C2 + alpha gamma/C_Ltot) for one side."""
    kt = BOLTZMANN * (temp_c + CELSIUS_TO_KELVIN)
    return kt / beta * (1.0 / c2 + alpha_gamma / c_ltot)


def ktc(temp_c, capacitance):
    return BOLTZMANN * (temp_c + CELSIUS_TO_KELVIN) / capacitance


def input_referred_offset(reading, gain):
    """Offset at the input from the held output reading and the measured gain."""
    if not math.isfinite(gain) or abs(gain) < 1.0:
        raise MeasurementError(f"gain {gain} cannot refer an offset to the input")
    return reading / gain
