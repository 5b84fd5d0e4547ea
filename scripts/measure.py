"""Figures of the excitation driver benches, computed from ngspice wrdata files."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, names.index(name)] for name in columns}


def _value_at(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return np.interp(at, x, y)


# small-signal

def flatness_pct(freq, response, f_ref=10e3, f_max=500e3):
    """Largest deviation of |response| from its f_ref value, f_ref to f_max, in percent."""
    magnitude = np.abs(response)
    reference = _value_at(freq, magnitude, f_ref)
    if reference <= 0:
        raise MeasureError("zero response at the reference frequency")
    band = (freq >= f_ref) & (freq <= f_max)
    if band.sum() < 2:
        raise MeasureError("fewer than two points in the band")
    edge = _value_at(freq, magnitude, f_max)
    deviation = np.append(magnitude[band], edge) / reference - 1
    return 100 * float(np.max(np.abs(deviation)))


def phase_delay_deg(freq, response, at=500e3):
    """Phase lag of the response at a frequency, against its low-frequency phase, in degrees."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    return float(phase[0] - _value_at(freq, phase, at))


def phase_margin_deg(freq, loop_gain):
    """Phase margin at the first unity crossing of a loop gain that is positive at DC."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below unity")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # interpolate on log magnitude and log frequency between the two points
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180 + crossing)


def phase_lag_deg(gain, reference):
    """Phase lag of a complex gain in degrees, with the polarity of a low-frequency reference gain removed."""
    if np.real(reference) == 0:
        raise MeasureError("the reference gain has no polarity")
    return float(-np.degrees(np.angle(np.sign(np.real(reference)) * gain)))


def magnitude_at(freq, response, at):
    return float(abs(_value_at(freq, np.real(response), at) + 1j * _value_at(freq, np.imag(response), at)))


# periodic transients

def resample_periods(time, signal, period, start, count, points=512):
    """Uniform samples of whole periods from start, for averages and spectra."""
    stop = start + count * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = start + np.arange(count * points) * (period / points)
    return np.interp(grid, time, signal)


def thd_db(samples, count):
    """THD of a signal sampled over exactly count periods, harmonics 2 to 10."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[count]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    harmonics = spectrum[[count * k for k in range(2, 11) if count * k < spectrum.size]]
    return float(20 * math.log10(math.sqrt(np.sum(harmonics ** 2)) / fundamental))


def fundamental(samples, count):
    """Complex peak amplitude of the fundamental of a signal sampled over exactly count periods."""
    samples = np.asarray(samples, dtype=float)
    if count < 1 or samples.size < 4 * count:
        raise MeasureError(f"{samples.size} samples cannot hold {count} periods")
    phase = 2 * np.pi * count * np.arange(samples.size) / samples.size
    value = 2 * np.sum(samples * np.exp(-1j * phase)) / samples.size
    if abs(value) <= 0:
        raise MeasureError("no fundamental")
    return complex(value)


def smallest_margin(margins):
    """Smallest value over all samples of several margin signals, and the signal's name."""
    if not margins:
        raise MeasureError("no margin signals")
    lowest = {name: float(np.min(samples)) for name, samples in margins.items()}
    name = min(lowest, key=lowest.get)
    return lowest[name], name


def peak_to_peak(samples):
    return float(np.max(samples) - np.min(samples))


def peak_magnitude(samples):
    return float(np.max(np.abs(samples)))


def peak_deviation(samples):
    return float(np.max(np.abs(samples - np.mean(samples))))


# logic events

def first_crossing(time, signal, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = signal[start:] > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = start + edges[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def cycles_between(time, first, second, level, period):
    """Clock periods from the rising edge of first to the next rising edge of second."""
    begin = first_crossing(time, first, level)
    end = first_crossing(time, second, level, after=begin)
    return (end - begin) / period


def code_at(time, bits, level, at):
    """Binary code of bit waveforms (most significant first) at a time."""
    code = 0
    for bit in bits:
        code = 2 * code + int(_value_at(time, bit, at) > level)
    return code
