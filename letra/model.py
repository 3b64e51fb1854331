import json
import math
from dataclasses import asdict, dataclass

import numpy as np

from letra import measure, trim

BOLTZMANN = 1.380649e-23
SLICES = 15
LOW, HIGH = 0.8, 1.8
MIDDLE = 0.5 * (LOW + HIGH)


@dataclass
class Parameters:
    """Figures of the converter's blocks at one corner, in volts, farads and seconds."""

    corner: str
    temp: float
    taps: list
    offsets: list
    trim_codes: list
    trim_taps: list
    trim_shifts: list
    noise: float
    cin_offsets: list
    cin_values: list
    bus: float
    aperture: float

    def __post_init__(self):
        for name in ("taps", "offsets"):
            measure._vector(getattr(self, name), name, SLICES)
        codes = measure._vector(self.trim_codes, "trim_codes")
        measure._vector(self.trim_taps, "trim_taps", len(codes))
        measure._vector(self.trim_shifts, "trim_shifts", len(codes))
        if np.any(np.abs(codes) > 31) or np.any(codes != np.round(codes)):
            raise ValueError("trim_codes lie in -31..31")
        for sign in (-1, 1):
            if np.unique(codes[np.sign(codes) == sign]).size < 3:
                raise ValueError("the trim needs three codes of each sign")
        offsets = measure._vector(self.cin_offsets, "cin_offsets")
        measure._vector(self.cin_values, "cin_values", len(offsets))
        if np.any(np.diff(offsets) <= 0):
            raise ValueError("cin_offsets must rise strictly")
        if measure._scalar(self.noise, "noise") < 0 or measure._scalar(self.bus, "bus") < 0:
            raise ValueError("noise and bus must not be negative")
        measure._scalar(self.aperture, "aperture")

    def save(self, path):
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls(**json.loads(path.read_text()))


# thresholds

def trim_terms(codes, taps):
    """Terms of the trim shift of signed code c at tap voltage V: c, c (V - V_mid), c |c| and [c > 0]."""
    codes = np.asarray(codes, dtype=float)
    return np.stack([codes, codes * (np.asarray(taps, dtype=float) - MIDDLE), codes * np.abs(codes),
                     (codes > 0).astype(float)], axis=-1)


def trim_coefficients(parameters):
    """Step, tilt against the tap, bow and sign offset, fitted for each sign to the measured shifts.

    shift(c, V) = c (step + tilt (V - V_mid) + bow |c|) + [c > 0] flip, with figures of their own for
    lowering (c < 0) and raising (c > 0) codes, because the two signs steer the trim current to
    opposite summing nodes. Code zero has sign 0, so flip is the move of a raising code's sign
    switch alone, and lowering codes have none.
    """
    codes = np.asarray(parameters.trim_codes, dtype=float)
    terms = trim_terms(codes, parameters.trim_taps)
    shifts = np.asarray(parameters.trim_shifts, dtype=float)
    fitted = {}
    for sign in (-1, 1):
        chosen = np.sign(codes) == sign
        fitted[sign], *_ = np.linalg.lstsq(terms[chosen], shifts[chosen], rcond=None)
    return fitted


def trim_shift(parameters, codes, taps=None):
    """Threshold shift of signed codes at their taps (the converter's own taps by default)."""
    codes = np.asarray(codes, dtype=float)
    if np.any(np.abs(codes) > 31) or np.any(codes != np.round(codes)):
        raise ValueError("signed trim codes lie in -31..31")
    taps = np.asarray(parameters.taps if taps is None else taps, dtype=float)
    fitted = trim_coefficients(parameters)
    terms = trim_terms(codes, taps)
    return np.where(codes < 0, terms @ fitted[-1], terms @ fitted[1])


def thresholds(parameters, codes):
    """Threshold k = tap k + systematic offset at tap k + trim shift of code k."""
    return np.asarray(parameters.taps) + np.asarray(parameters.offsets) + trim_shift(parameters, codes)


def trim_step(parameters):
    """Shift per step at the middle tap and mid-range code, as (lowering, raising) in volts."""
    fitted = trim_coefficients(parameters)
    return tuple(float(fitted[sign][0] + fitted[sign][2] * 16) for sign in (-1, 1))


# conversion

def decide(levels, thresholds_in_volts, noise=0.0, random=None):
    """Comparator decisions, one row per level: high where level + input noise lies above the threshold."""
    levels = np.asarray(levels, dtype=float)[..., None]
    margin = levels - np.asarray(thresholds_in_volts)
    if noise:
        margin = margin + random.normal(0.0, noise, margin.shape)
    return margin > 0


def search(parameters, votes=3, noise=0.0, random=None):
    """Signed codes that the trim search finds with every slice input on its own tap."""
    taps = np.asarray(parameters.taps)

    def comparators(codes):
        signed = [trim.signed(codes[k]) for k in range(1, SLICES + 1)]
        levels = thresholds(parameters, signed)
        results = np.array([np.diag(decide(taps, levels, noise, random)) for _ in range(votes)])
        return {k: trim.majority(list(results[:, k - 1])) for k in range(1, SLICES + 1)}

    codes = trim.successive_approximation(comparators, range(1, SLICES + 1))
    return [trim.signed(codes[k]) for k in range(1, SLICES + 1)]


def convert(levels, thresholds_in_volts, noise=0.0, random=None):
    """Output code of each level, the count of comparators that decide high."""
    return decide(levels, thresholds_in_volts, noise, random).sum(axis=-1)


# input capacitance

def input_capacitance(parameters, vin):
    """C_in(V) = sum over the taps of one slice's C_in at VIN - tap, plus the VIN bus.

    Beyond the measured span each slice's pair is fully steered, so the end values hold.
    """
    vin = np.asarray(vin, dtype=float)
    offsets = np.asarray(parameters.cin_offsets)
    values = np.asarray(parameters.cin_values)
    total = np.full(vin.shape, float(parameters.bus))
    for tap in parameters.taps:
        total += np.interp(vin - tap, offsets, values)
    return total


# sample-and-hold

@dataclass
class SampleAndHold:
    capacitance: float = 2e-12
    resistance: float = 400.0
    track: float = 5e-9
    period: float = 10e-9
    step: float = 5e-12


def sample_and_hold(parameters, source, count, circuit=SampleAndHold(), random=None, passes=60):
    """Levels that the converter sees: the hold capacitor after each track phase, loaded by C_in(V).

    Sample n tracks source(t) from n * period for circuit.track through the resistance into
    the hold capacitor and C_in(V), starting from the level held for sample n - 1, and holds to
    the deciding edge at (n + 1) * period. The converter takes its input at the edge plus the
    aperture; an aperture after the edge reaches into the next track phase. Every track phase
    runs at once from the previous pass's held levels, and the passes repeat until they agree.
    """
    if not 0 < circuit.track < circuit.period:
        raise ValueError("the track phase must lie inside the period")
    starts = np.arange(count + 1) * circuit.period
    steps = int(round(circuit.track / circuit.step))
    held = np.full(count + 1, float(np.mean(source(starts))))
    late = parameters.aperture > 0
    if late and parameters.aperture >= circuit.track:
        raise ValueError("an aperture past the track phase")
    for _ in range(passes):
        level = np.concatenate(([held[0]], held[:-1]))
        seen = None
        for index in range(steps):
            time = starts + (index + 0.5) * circuit.step
            target = source(time)
            capacitance = circuit.capacitance + input_capacitance(parameters, level)
            level = target + (level - target) * np.exp(-circuit.step / (circuit.resistance * capacitance))
            if late and seen is None and (index + 1) * circuit.step >= parameters.aperture:
                seen = level.copy()
        change = np.max(np.abs(level - held))
        held = level
        if change < 1e-7:
            break
    else:
        raise ValueError("the sample-and-hold passes did not settle")

    levels = seen[1:] if late else held[:count]

    # sampled thermal noise of the hold capacitor and the converter input
    if random is not None:
        kelvin = parameters.temp + 273.15
        total = circuit.capacitance + input_capacitance(parameters, levels)
        levels = levels + random.normal(0.0, 1.0, levels.shape) * np.sqrt(BOLTZMANN * kelvin / total)
    return levels


def nyquist_sndr(parameters, codes, samples=4096, cycles=2047, amplitude=0.49, seed=1, circuit=SampleAndHold()):
    """SNDR in dB of a sine near Nyquist through the sample-and-hold, with the given signed trim codes."""
    random = np.random.default_rng(seed)
    frequency = cycles / (samples * circuit.period)
    phase = 0.3

    def source(time):
        return MIDDLE + amplitude * np.sin(2 * math.pi * frequency * time + phase)

    levels = sample_and_hold(parameters, source, samples, circuit, random)
    output = convert(levels, thresholds(parameters, codes), parameters.noise, random)
    return measure.sndr_db(output, cycles)
