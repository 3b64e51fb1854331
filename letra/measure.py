import math
import re
from typing import NamedTuple

import numpy as np

LOW = 0.8
HIGH = 1.8
LSB = 0.0625
LEVELS = 15


class BracketMissed(ValueError):
    """A trip point lies outside the bracket that a bisection was given."""


class CapacitanceCurve(NamedTuple):
    maximum: float
    vin: float
    variation: float


# input checks

def _numbers(values, name, complex_allowed=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    kinds = "biufc" if complex_allowed else "biuf"
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} is not numeric (dtype {array.dtype})")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    if np.iscomplexobj(array):
        return array.astype(complex)
    return array.astype(float)


def _vector(values, name, length=None, complex_allowed=False):
    array = _numbers(values, name, complex_allowed)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} entries, expected {length}")
    return array


def _scalar(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (str, bytes, bool, np.bool_)) or np.ndim(value) != 0:
        raise ValueError(f"{name} must be a single number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a single number, got {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _positive(value, name):
    number = _scalar(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(value, name, smallest=1):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < smallest:
        raise ValueError(f"{name} must be at least {smallest}, got {value}")
    return int(value)


def _codes(codes, name, highest, length=None):
    array = _vector(codes, name, length)
    if np.any(array != np.round(array)):
        raise ValueError(f"{name} contains non-integer values")
    if array.min() < 0 or array.max() > highest:
        raise ValueError(f"{name} lies outside 0..{highest}")
    return array.astype(int)


def _ramp(vin):
    voltages = _vector(vin, "vin")
    if voltages.size < 2:
        raise ValueError("a ramp needs at least two samples")
    steps = np.diff(voltages)
    if np.all(steps > 0):
        return voltages, True
    if np.all(steps < 0):
        return voltages, False
    raise ValueError("vin is not strictly monotonic")


# output codes

def codes_from_bits(bits, levels=LEVELS):
    """Return the code of every sample and whether its bits form a thermometer code.

    Column 0 of bits is Q1.
    """
    levels = _count(levels, "levels")
    array = _numbers(bits, "bits")
    if array.ndim != 2 or array.shape[1] != levels:
        raise ValueError(f"bits must have shape (samples, {levels}), got {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must be 0 or 1")

    ones = array.astype(int)
    codes = ones.sum(axis=1)
    valid = np.all(ones == (np.arange(levels) < codes[:, None]), axis=1)
    return codes, valid


def ideal_codes(vin, low=LOW, lsb=LSB, levels=LEVELS):
    """Return the code of an ideal converter, with threshold k at low + k * lsb.

    An input exactly on a threshold is below it.
    """
    voltages = _numbers(vin, "vin")
    low = _scalar(low, "low")
    lsb = _positive(lsb, "lsb")
    levels = _count(levels, "levels")
    thresholds = low + lsb * np.arange(1, levels + 1)
    return np.sum(voltages[..., None] > thresholds, axis=-1)


def code_errors(vin, bits, low=LOW, lsb=LSB, levels=LEVELS):
    """Count samples that are no thermometer code or lie more than one code off ideal."""
    codes, valid = codes_from_bits(bits, levels)
    voltages = _vector(vin, "vin", length=codes.size)
    ideal = ideal_codes(voltages, low, lsb, levels)
    return int(np.count_nonzero(~valid | (np.abs(codes - ideal) > 1)))


def missing_codes(codes, levels=LEVELS + 1):
    """Count the codes 0..levels-1 that never occur."""
    levels = _count(levels, "levels")
    steps = _codes(codes, "codes", levels - 1)
    return int(levels - np.unique(steps).size)


# static linearity

def thresholds_from_ramp(vin, codes, levels=LEVELS):
    """Return the transition voltages T1..T15 from a rising or falling ramp.

    Threshold k is the midpoint between the highest sample below code k and the
    lowest sample at code k or above. These are neighbours on a clean ramp, and
    a code that flickers at the boundary places the threshold inside the flicker.
    The ramp must start below and end above every threshold.
    """
    levels = _count(levels, "levels")
    voltages, rising = _ramp(vin)
    steps = _codes(codes, "codes", levels, length=voltages.size)
    if not rising:
        voltages, steps = voltages[::-1], steps[::-1]

    thresholds = np.empty(levels)
    for k in range(1, levels + 1):
        above = steps >= k
        if above[0]:
            raise ValueError(f"the ramp starts above threshold {k}")
        if not above[-1]:
            raise ValueError(f"the ramp never reaches threshold {k}")
        below = np.flatnonzero(~above)[-1]
        first = np.flatnonzero(above)[0]
        thresholds[k - 1] = 0.5 * (voltages[below] + voltages[first])
    return thresholds


def ramp_resolution(vin):
    """Return the largest sample step of a ramp.

    A threshold from thresholds_from_ramp is known to half of this step.
    """
    voltages, _ = _ramp(vin)
    return float(np.max(np.abs(np.diff(voltages))))


def dnl(thresholds, levels=LEVELS):
    """Return the DNL in LSB of the inner codes 1..levels-1.

    The LSB is the endpoint average (T15 - T1) / 14.
    """
    levels = _count(levels, "levels", smallest=2)
    edges = _vector(thresholds, "thresholds", length=levels)
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("the last threshold must lie above the first")
    lsb = span / (levels - 1)
    return np.diff(edges) / lsb - 1.0


def worst_dnl(thresholds, levels=LEVELS):
    """Return the DNL of largest magnitude, with its sign."""
    value, _ = worst(dnl(thresholds, levels))
    return value


# input capacitance

def capacitance_from_ac(frequency, response, series_resistance):
    """Return the node capacitance per point of an AC response through a series resistor.

    The response is H = V(node) / V(source) = 1 / (1 + j w R C), and a
    conductance at the node only adds to the real part of 1/H.
    """
    frequencies = _numbers(frequency, "frequency")
    responses = _numbers(response, "response", complex_allowed=True)
    resistance = _positive(series_resistance, "series_resistance")
    if responses.shape != frequencies.shape:
        raise ValueError(
            f"response has shape {responses.shape}, frequency has {frequencies.shape}"
        )

    # a magnitude-only response would give zero capacitance, so refuse it
    if not np.iscomplexobj(responses):
        raise ValueError("response must be complex")
    if np.any(frequencies <= 0):
        raise ValueError("frequency must be positive")
    if np.any(responses == 0):
        raise ValueError("response contains zeros")

    omega = 2.0 * np.pi * frequencies
    return np.imag(1.0 / responses) / (omega * resistance)


def capacitance_curve(vin, capacitances, low=LOW, high=HIGH):
    """Return the largest capacitance, its input level and the variation over the input range.

    The variation is the largest minus the smallest value. Samples outside low..high
    are ignored, and the sweep must cover the whole range.
    """
    levels = _vector(vin, "vin")
    values = _vector(capacitances, "capacitances", length=levels.size)
    low = _scalar(low, "low")
    high = _scalar(high, "high")
    if not low < high:
        raise ValueError("low must lie below high")

    margin = 1e-9 * (high - low)
    if levels.min() > low + margin or levels.max() < high - margin:
        raise ValueError(
            f"vin spans {levels.min()} to {levels.max()} V, "
            f"which does not cover {low} to {high} V"
        )
    inside = (levels >= low - margin) & (levels <= high + margin)
    levels, values = levels[inside], values[inside]
    if np.any(values < 0):
        raise ValueError("capacitance is negative, check the response and its sign")

    index = int(np.argmax(values))
    return CapacitanceCurve(
        float(values[index]), float(levels[index]), float(values.max() - values.min())
    )


# trip point search

def _decision(decide, voltage):
    result = decide(voltage)
    if not isinstance(result, (bool, np.bool_)):
        raise ValueError(f"decide({voltage}) returned {result!r}, not a bool")
    return bool(result)


def bisect(decide, low, high, tolerance, limit=64):
    """Return the trip point of decide(v), which is False below it and True above.

    The end points are evaluated first. The search stops when the bracket is no
    wider than tolerance, and the number of evaluations must stay within limit.
    """
    if not callable(decide):
        raise ValueError("decide must be callable")
    low = _scalar(low, "low")
    high = _scalar(high, "high")
    tolerance = _positive(tolerance, "tolerance")
    limit = _count(limit, "limit", smallest=2)
    if not low < high:
        raise ValueError(f"low ({low}) must lie below high ({high})")

    # refuse before the first evaluation, because each one can be a simulation
    needed = 2 + max(0, math.ceil(math.log2((high - low) / tolerance)))
    if needed > limit:
        raise ValueError(f"the bracket needs {needed} evaluations, the limit is {limit}")

    if _decision(decide, low):
        raise BracketMissed(f"decide is already True at low ({low})")
    if not _decision(decide, high):
        raise BracketMissed(f"decide is still False at high ({high})")

    evaluations = 2
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if evaluations >= limit or not low < middle < high:
            raise ValueError(f"no convergence to {tolerance} within {evaluations} evaluations")
        if _decision(decide, middle):
            high = middle
        else:
            low = middle
        evaluations += 1
    return 0.5 * (low + high)



def bisect_many(decide, low, high, tolerance, limit=64):
    """Bisect many trip points at once, as when one run decides every comparator.

    decide(levels) takes an array of levels and returns an array of decisions,
    False below each trip point and True above. Every bracket halves per call.
    """
    if not callable(decide):
        raise ValueError("decide must be callable")
    low = _vector(low, "low").copy()
    high = _vector(high, "high", len(low)).copy()
    tolerance = _positive(tolerance, "tolerance")
    limit = _count(limit, "limit", smallest=2)
    if not np.all(low < high):
        raise ValueError("every low must lie below its high")

    needed = 2 + max(0, math.ceil(math.log2(np.max(high - low) / tolerance)))
    if needed > limit:
        raise ValueError(f"the brackets need {needed} evaluations, the limit is {limit}")

    def decisions(levels):
        result = np.asarray(decide(levels.copy()))
        if result.shape != levels.shape or result.dtype != bool:
            raise ValueError("decide must return one bool per level")
        return result

    below = decisions(low)
    if np.any(below):
        raise BracketMissed(f"decide is already True at low for entries {np.flatnonzero(below).tolist()}")
    above = decisions(high)
    if not np.all(above):
        raise BracketMissed(f"decide is still False at high for entries {np.flatnonzero(~above).tolist()}")

    for _ in range(needed - 2):
        middle = 0.5 * (low + high)
        result = decisions(middle)
        high = np.where(result, middle, high)
        low = np.where(result, low, middle)
    return 0.5 * (low + high)



def crossing(time, wave, level, rising):
    """Time of the first pass of wave through level in the given direction, interpolated."""
    time = _vector(time, "time")
    wave = _vector(wave, "wave", len(time))
    level = _scalar(level, "level")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    above = wave > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if not len(edges):
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    index = edges[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


# power

def average_power(time, supplies, period, start):
    """Return the power drawn from every supply and reference pin over whole clock periods.

    supplies holds a (voltage, current) pair per pin, with the voltage a scalar
    or an array and the current the one delivered by the source. The magnitude
    of V * I is taken per sample, so current flowing back into a pin counts as
    drawn power. The average runs from start to the last whole period in the record.
    """
    times = _vector(time, "time")
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("time must be strictly increasing")
    period = _positive(period, "period")
    start = _scalar(start, "start")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start ({start}) lies outside the record")

    # allow for rounding in the record end so the last whole period is kept
    periods = math.floor((times[-1] - start) / period + 1e-9)
    if periods < 1:
        raise ValueError("the record holds no whole period after start")
    end = start + periods * period

    if supplies is None or len(supplies) == 0:
        raise ValueError("supplies is missing or empty")
    power = np.zeros_like(times)
    for index, pair in enumerate(supplies):
        try:
            voltage, current = pair
        except (TypeError, ValueError) as error:
            raise ValueError(f"supply {index} is not a (voltage, current) pair") from error
        amperes = _vector(current, f"current of supply {index}", length=times.size)
        volts = _numbers(voltage, f"voltage of supply {index}")
        if volts.ndim != 0:
            volts = _vector(voltage, f"voltage of supply {index}", length=times.size)
        power += np.abs(volts * amperes)

    # trapezoid over start..end
    inside = (times > start) & (times < end)
    grid = np.concatenate(([start], times[inside], [end]))
    samples = np.interp(grid, times, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(energy / (end - start))


# worst case

def worst(values):
    """Return the entry of largest magnitude and its index; the first one wins a tie."""
    array = _vector(values, "values")
    index = int(np.argmax(np.abs(array)))
    return float(array[index]), index


# spectrum

def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherently sampled sine, in dB.

    The sine completes cycles periods in the record, so its power lies in that one bin; every
    other bin but DC counts as noise and distortion.
    """
    record = _vector(samples, "samples")
    cycles = _count(cycles, "cycles")
    if record.size < 8:
        raise ValueError("a spectrum needs at least eight samples")
    if cycles >= record.size / 2:
        raise ValueError(f"{cycles} cycles lie at or above Nyquist for {record.size} samples")
    if math.gcd(cycles, record.size) != 1:
        raise ValueError(f"{cycles} cycles in {record.size} samples repeat the same phases")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("the record holds no signal at its bin")
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(signal / rest))


# netlist values

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value such as 60f, 1.5p or 2e-12; letters after the scale are a unit and ignored."""
    match = SPICE_NUMBER.match(str(text).strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale
