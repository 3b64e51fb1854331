import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from letra import measure  # noqa: E402

LSB = 0.0625
IDEAL = 0.8 + LSB * np.arange(1, 16)


def thermometer(codes):
    return (np.arange(15) < np.asarray(codes)[:, None]).astype(int)


def ramp_codes(vin, thresholds):
    return np.sum(np.asarray(vin)[:, None] > np.asarray(thresholds), axis=1)


# ramp with 1 mV steps and every threshold halfway between two samples
RAMP = (700 + np.arange(1201)) / 1000
PLACED = (np.floor(800 + 62.5 * np.arange(1, 16)) + 0.5) / 1000
PLACED[2] += 0.007
PLACED[8] -= 0.005


# codes_from_bits

def test_codes_from_bits_reads_thermometer_codes():
    bits = np.zeros((6, 15), dtype=int)
    bits[1, :3] = 1
    bits[2, :] = 1
    bits[3, [0, 2]] = 1
    bits[4, 12:] = 1
    bits[5, 0] = 1
    codes, valid = measure.codes_from_bits(bits)
    assert codes.tolist() == [0, 3, 15, 2, 3, 1]
    assert valid.tolist() == [True, True, True, False, False, True]


def test_codes_from_bits_accepts_bool():
    codes, valid = measure.codes_from_bits(thermometer([4, 9]).astype(bool))
    assert codes.tolist() == [4, 9]
    assert valid.all()


@pytest.mark.parametrize(
    "bits",
    [
        None,
        np.zeros((0, 15)),
        np.zeros((3, 14)),
        np.zeros(15),
        np.full((2, 15), 2),
        np.where(np.eye(15)[:2] > 0, np.nan, 0.0),
        [["1"] * 15],
    ],
    ids=["missing", "empty", "narrow", "flat", "two", "nan", "text"],
)
def test_codes_from_bits_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        measure.codes_from_bits(bits)


# ideal_codes

def test_ideal_codes_at_known_inputs():
    vin = [0.7, 0.8, 0.86, 0.8626, 1.0, 1.2999, 1.3001, 1.7374, 1.7376, 1.9]
    assert measure.ideal_codes(vin).tolist() == [0, 0, 0, 1, 3, 7, 8, 14, 15, 15]


def test_ideal_codes_input_on_threshold_is_below():
    assert int(measure.ideal_codes(0.8 + 4 * 0.0625)) == 3


def test_ideal_codes_other_scale():
    codes = measure.ideal_codes([0.05, 0.15, 0.95], low=0.0, lsb=0.1, levels=7)
    assert codes.tolist() == [0, 1, 7]


@pytest.mark.parametrize(
    "vin, lsb, levels",
    [([], LSB, 15), ([1.0, np.nan], LSB, 15), ([1.0], 0.0, 15), ([1.0], -LSB, 15),
     ([1.0], LSB, 0), ([1.0], LSB, 2.5)],
    ids=["empty", "nan", "zero-lsb", "negative-lsb", "no-levels", "fractional-levels"],
)
def test_ideal_codes_refuses_garbled_input(vin, lsb, levels):
    with pytest.raises(ValueError):
        measure.ideal_codes(vin, lsb=lsb, levels=levels)


# code_errors

def test_code_errors_counts_bubbles_and_large_offsets():
    vin = RAMP
    codes = measure.ideal_codes(vin)
    assert measure.code_errors(vin, thermometer(codes)) == 0

    shifted = codes.copy()
    shifted[100] += 1
    shifted[600] -= 1
    assert measure.code_errors(vin, thermometer(shifted)) == 0

    shifted[300] += 2
    shifted[900] -= 3
    bits = thermometer(shifted)
    bits[500, 14] = 1 - bits[500, 14]
    assert measure.code_errors(vin, bits) == 3


def test_code_errors_refuses_mismatched_lengths():
    with pytest.raises(ValueError):
        measure.code_errors(RAMP[:-1], thermometer(measure.ideal_codes(RAMP)))


# thresholds_from_ramp and ramp_resolution

def test_thresholds_from_rising_ramp():
    found = measure.thresholds_from_ramp(RAMP, ramp_codes(RAMP, PLACED))
    assert found == pytest.approx(PLACED, abs=1e-9)


def test_thresholds_from_falling_ramp():
    falling = RAMP[::-1]
    found = measure.thresholds_from_ramp(falling, ramp_codes(falling, PLACED))
    assert found == pytest.approx(PLACED, abs=1e-9)


def test_thresholds_of_ideal_converter_within_resolution():
    vin = np.linspace(0.75, 1.85, 4401)
    found = measure.thresholds_from_ramp(vin, measure.ideal_codes(vin))
    step = measure.ramp_resolution(vin)
    assert step == pytest.approx(0.00025)
    assert np.all(np.abs(found - IDEAL) <= step / 2 + 1e-12)


def test_ramp_resolution_reports_largest_step():
    assert measure.ramp_resolution([1.0, 1.001, 1.003, 1.004]) == pytest.approx(0.002)
    assert measure.ramp_resolution([1.004, 1.003, 1.001, 1.0]) == pytest.approx(0.002)


def test_thresholds_refuse_a_ramp_that_misses_a_threshold():
    short = RAMP[RAMP < 1.7]
    with pytest.raises(ValueError, match="threshold 15"):
        measure.thresholds_from_ramp(short, ramp_codes(short, PLACED))


def test_thresholds_refuse_inverted_codes():
    with pytest.raises(ValueError, match="starts above"):
        measure.thresholds_from_ramp(RAMP, 15 - ramp_codes(RAMP, PLACED))


@pytest.mark.parametrize(
    "vin, codes",
    [
        ([], []),
        ([1.0], [0]),
        ([0.9, 1.1, 1.0, 1.2], [1, 4, 3, 6]),
        ([0.9, 1.0, 1.0, 1.2], [1, 3, 3, 6]),
        ([0.9, 1.0, 1.1], [1, 3]),
        ([0.9, 1.0, 1.1], [1, 2.5, 4]),
        ([0.9, 1.0, 1.1], [1, 3, 16]),
        ([0.9, np.nan, 1.1], [1, 3, 4]),
    ],
    ids=["empty", "single", "non-monotonic", "flat-step", "short-codes",
         "fractional-code", "code-too-high", "nan"],
)
def test_thresholds_refuse_garbled_ramp(vin, codes):
    with pytest.raises(ValueError):
        measure.thresholds_from_ramp(vin, codes)


# dnl and worst_dnl

def test_dnl_of_ideal_thresholds_is_zero():
    assert measure.dnl(IDEAL) == pytest.approx(np.zeros(14), abs=1e-12)


def test_dnl_of_moved_threshold():
    thresholds = IDEAL.copy()
    thresholds[7] += 0.3 * LSB
    expected = np.zeros(14)
    expected[6] = 0.3
    expected[7] = -0.3
    assert measure.dnl(thresholds) == pytest.approx(expected, abs=1e-12)


def test_dnl_uses_endpoint_lsb():
    thresholds = IDEAL.copy()
    thresholds[0] += 0.14 * LSB
    expected = np.full(14, 1 / 0.99 - 1)
    expected[0] = 0.86 / 0.99 - 1
    assert measure.dnl(thresholds) == pytest.approx(expected, abs=1e-12)


def test_dnl_ignores_offset_and_gain():
    assert measure.dnl(0.3 + 0.5 * IDEAL) == pytest.approx(np.zeros(14), abs=1e-12)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_worst_dnl_keeps_sign_of_largest(order, sign):
    errors = np.zeros(14)
    errors[2] = 0.4 * sign
    errors[5] = -0.15 * sign
    errors[10] = -0.25 * sign
    widths = (1 + errors)[::order]
    thresholds = 0.9 + LSB * np.concatenate(([0.0], np.cumsum(widths)))
    assert measure.worst_dnl(thresholds) == pytest.approx(0.4 * sign, abs=1e-12)


@pytest.mark.parametrize(
    "thresholds",
    [[], IDEAL[:14], IDEAL[::-1], np.where(np.arange(15) == 4, np.nan, IDEAL),
     IDEAL.reshape(3, 5)],
    ids=["empty", "fourteen", "falling", "nan", "two-dimensional"],
)
def test_dnl_refuses_garbled_thresholds(thresholds):
    with pytest.raises(ValueError):
        measure.dnl(thresholds)


# missing_codes

def test_missing_codes_counts_absent_codes():
    every = np.arange(16)
    assert measure.missing_codes(every) == 0
    assert measure.missing_codes(np.delete(every, [5, 9])) == 2
    assert measure.missing_codes([0, 0, 15, 15]) == 14


@pytest.mark.parametrize(
    "codes", [[], [0, 16], [-1, 3], [1, 2.5], [1, np.nan]],
    ids=["empty", "too-high", "negative", "fractional", "nan"],
)
def test_missing_codes_refuses_garbled_codes(codes):
    with pytest.raises(ValueError):
        measure.missing_codes(codes)


# capacitance_from_ac and capacitance_curve

def rc_response(frequency, resistance, capacitance, conductance=0.0):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (1 + resistance * (conductance + 1j * omega * capacitance))


def test_capacitance_from_rc_response():
    frequency = np.logspace(3, 9, 25)
    response = rc_response(frequency, 1e6, 150e-15)
    found = measure.capacitance_from_ac(frequency, response, 1e6)
    assert found == pytest.approx(np.full(25, 150e-15), rel=1e-9)


def test_capacitance_ignores_node_leakage():
    frequency = np.array([1e4, 1e6, 1e8])
    response = rc_response(frequency, 10e6, 1.2e-12, conductance=2e-7)
    found = measure.capacitance_from_ac(frequency, response, 10e6)
    assert found == pytest.approx(np.full(3, 1.2e-12), rel=1e-9)


@pytest.mark.parametrize(
    "frequency, response, resistance",
    [
        ([], [], 1e6),
        ([1e6], [0.5], 1e6),
        ([1e6], [0j], 1e6),
        ([-1e6], [0.5 - 0.5j], 1e6),
        ([1e6], [0.5 - 0.5j], 0.0),
        ([1e6, 2e6], [0.5 - 0.5j], 1e6),
        ([1e6], [complex(np.nan, 0)], 1e6),
    ],
    ids=["empty", "magnitude-only", "zero", "negative-frequency", "zero-resistance",
         "mismatched", "nan"],
)
def test_capacitance_refuses_garbled_response(frequency, response, resistance):
    with pytest.raises(ValueError):
        measure.capacitance_from_ac(frequency, response, resistance)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_capacitance_curve_picks_largest(order):
    vin = np.linspace(0.8, 1.8, 6)[::order]
    values = np.array([1.0, 1.4, 2.1, 1.7, 1.2, 1.1])[::order] * 1e-12
    curve = measure.capacitance_curve(vin, values)
    assert curve.maximum == pytest.approx(2.1e-12)
    assert curve.vin == pytest.approx(1.2)
    assert curve.variation == pytest.approx(1.1e-12)


def test_capacitance_curve_ignores_levels_outside_range():
    vin = np.array([0.7, 0.8, 1.3, 1.8, 1.9])
    values = np.array([5.0, 1.0, 1.5, 1.2, 0.1]) * 1e-12
    curve = measure.capacitance_curve(vin, values)
    assert curve.maximum == pytest.approx(1.5e-12)
    assert curve.variation == pytest.approx(0.5e-12)


@pytest.mark.parametrize(
    "vin, values",
    [([], []), ([0.9, 1.8], [1e-12, 2e-12]), ([0.8, 1.7], [1e-12, 2e-12]),
     ([0.8, 1.8], [1e-12]), ([0.8, 1.8], [1e-12, -2e-12])],
    ids=["empty", "starts-late", "ends-early", "mismatched", "negative"],
)
def test_capacitance_curve_refuses_garbled_sweep(vin, values):
    with pytest.raises(ValueError):
        measure.capacitance_curve(vin, values)


# bisect

def counted(trip):
    calls = []

    def decide(voltage):
        calls.append(voltage)
        return voltage > trip

    return decide, calls


def test_bisect_finds_trip_point():
    decide, calls = counted(1.2345)
    found = measure.bisect(decide, 0.8, 1.8, 1e-6)
    assert abs(found - 1.2345) <= 0.5e-6
    assert calls[:2] == [0.8, 1.8]
    assert len(calls) == 2 + math.ceil(math.log2(1.0 / 1e-6))


def test_bisect_wide_tolerance_returns_bracket_midpoint():
    decide, calls = counted(0.9)
    assert measure.bisect(decide, 0.8, 1.8, 2.0) == pytest.approx(1.3)
    assert len(calls) == 2


@pytest.mark.parametrize(
    "trip, low, high", [(0.7, 0.8, 1.8), (1.9, 0.8, 1.8)],
    ids=["trip-below-bracket", "trip-above-bracket"],
)
def test_bisect_refuses_bracket_without_trip_point(trip, low, high):
    decide, calls = counted(trip)
    with pytest.raises(ValueError):
        measure.bisect(decide, low, high, 1e-3)
    assert len(calls) <= 2


@pytest.mark.parametrize(
    "low, high, tolerance, limit",
    [(1.8, 0.8, 1e-3, 64), (1.0, 1.0, 1e-3, 64), (0.8, 1.8, 0.0, 64),
     (0.8, 1.8, -1e-3, 64), (np.nan, 1.8, 1e-3, 64), (0.8, 1.8, 1e-6, 10)],
    ids=["reversed", "zero-width", "zero-tolerance", "negative-tolerance", "nan",
         "over-limit"],
)
def test_bisect_refuses_garbled_search(low, high, tolerance, limit):
    decide, calls = counted(1.3)
    with pytest.raises(ValueError):
        measure.bisect(decide, low, high, tolerance, limit=limit)
    assert calls == []


def test_bisect_refuses_non_bool_decision():
    with pytest.raises(ValueError):
        measure.bisect(lambda voltage: None, 0.8, 1.8, 1e-3)


# average_power

TIME = np.linspace(0.0, 10.5e-9, 1051)
PERIOD = 1e-9


def test_average_power_of_supply_and_reference():
    core = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * TIME / PERIOD)
    reference = np.full_like(TIME, -0.2e-3)
    power = measure.average_power(TIME, [(1.2, core), (1.8, reference)], PERIOD, 2e-9)
    assert power == pytest.approx(1.2e-3 + 0.36e-3, rel=1e-9)


def test_average_power_keeps_to_whole_periods():
    current = np.full_like(TIME, 1e-3)
    current[:200] = 10e-3
    current[1001:] = 5e-3
    power = measure.average_power(TIME, [(1.2, current)], PERIOD, 2e-9)
    assert power == pytest.approx(1.2e-3, rel=1e-9)


def test_average_power_with_varying_voltage():
    voltage = 1.2 + 0.1 * np.sin(2 * np.pi * TIME / PERIOD)
    current = np.full_like(TIME, 2e-3)
    power = measure.average_power(TIME, [(voltage, current)], PERIOD, 0.0)
    assert power == pytest.approx(2.4e-3, rel=1e-9)


def test_average_power_counts_returned_current():
    current = 1e-3 * np.sin(2 * np.pi * TIME / PERIOD)
    power = measure.average_power(TIME, [(1.0, current)], PERIOD, 0.0)
    assert power == pytest.approx(2e-3 / np.pi, rel=1e-3)


def test_average_power_refuses_backward_time():
    time = TIME.copy()
    time[[400, 401]] = time[[401, 400]]
    with pytest.raises(ValueError, match="increasing"):
        measure.average_power(time, [(1.2, np.ones_like(time))], PERIOD, 0.0)


@pytest.mark.parametrize(
    "supplies, period, start",
    [
        ([], PERIOD, 0.0),
        (None, PERIOD, 0.0),
        ([(1.2, np.ones(10))], PERIOD, 0.0),
        ([(np.ones(10), np.ones_like(TIME))], PERIOD, 0.0),
        ([(1.2, np.where(TIME > 5e-9, np.nan, 1.0))], PERIOD, 0.0),
        ([(1.2, np.ones_like(TIME))], PERIOD, 9.6e-9),
        ([(1.2, np.ones_like(TIME))], 0.0, 0.0),
        ([(1.2, np.ones_like(TIME))], PERIOD, -1e-9),
        ([np.ones_like(TIME)], PERIOD, 0.0),
    ],
    ids=["no-supplies", "missing-supplies", "short-current", "short-voltage", "nan",
         "no-whole-period", "zero-period", "start-before-record", "not-a-pair"],
)
def test_average_power_refuses_garbled_record(supplies, period, start):
    with pytest.raises(ValueError):
        measure.average_power(TIME, supplies, period, start)


# worst

@pytest.mark.parametrize(
    "values, expected",
    [
        ([1.0, 2.0, -3.0], (-3.0, 2)),
        ([-3.0, 2.0, 1.0], (-3.0, 0)),
        ([-1.0, -2.0, 3.0], (3.0, 2)),
        ([3.0, -2.0, -1.0], (3.0, 0)),
        ([0.2, -0.7, 0.6], (-0.7, 1)),
    ],
)
def test_worst_picks_largest_magnitude(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize(
    "values", [None, [], [1.0, np.nan], [[1.0, 2.0]]],
    ids=["missing", "empty", "nan", "two-dimensional"],
)
def test_worst_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# bisecting many trip points in one run

def test_bisect_many_finds_each_trip_point():
    trips = np.array([1.2031, 0.9504, 1.6998])
    calls = []

    def decide(levels):
        calls.append(levels)
        return levels > trips

    found = measure.bisect_many(decide, trips - 0.04, trips + 0.05, 0.25e-3)
    assert np.all(np.abs(found - trips) <= 0.125e-3)
    assert len(calls) == 2 + math.ceil(math.log2(0.09 / 0.25e-3))


def test_bisect_many_keeps_entries_apart():
    trips = np.array([1.0, 1.5])
    found = measure.bisect_many(lambda levels: levels > trips, [0.9, 1.4], [1.1, 1.6], 1e-4)
    reversed_found = measure.bisect_many(lambda levels: levels > trips[::-1], [1.4, 0.9], [1.6, 1.1], 1e-4)
    assert np.allclose(found, trips, atol=1e-4)
    assert np.allclose(reversed_found, trips[::-1], atol=1e-4)


def test_bisect_many_refuses_a_bracket_that_misses():
    trips = np.array([1.0, 1.3])
    with pytest.raises(ValueError, match="already True at low"):
        measure.bisect_many(lambda levels: levels > trips, [0.9, 1.35], [1.1, 1.4], 1e-3)
    with pytest.raises(ValueError, match="still False at high"):
        measure.bisect_many(lambda levels: levels > trips, [0.9, 1.2], [1.1, 1.25], 1e-3)


def test_bisect_many_refuses_garbled_decisions():
    with pytest.raises(ValueError, match="one bool per level"):
        measure.bisect_many(lambda levels: np.array([True]), [0.9, 1.2], [1.1, 1.4], 1e-3)
    with pytest.raises(ValueError):
        measure.bisect_many(lambda levels: levels > 1, [0.9, np.nan], [1.1, 1.4], 1e-3)


# edge timing

def test_crossing_picks_the_asked_direction():
    time = np.linspace(0, 4e-9, 401)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0, 1.2, 1.2, 0])
    assert measure.crossing(time, wave, 0.6, rising=True) == pytest.approx(1.5e-9, abs=1e-13)
    assert measure.crossing(time, wave, 0.6, rising=False) == pytest.approx(3.5e-9, abs=1e-13)
    assert measure.crossing(time, wave, 0.3, rising=True) == pytest.approx(1.25e-9, abs=1e-13)


def test_crossing_refuses_a_missing_edge_or_garbled_time():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no falling crossing"):
        measure.crossing(time, time * 1e9, 0.5, rising=False)
    with pytest.raises(ValueError, match="time must increase"):
        measure.crossing(time[::-1], time * 1e9, 0.5, rising=True)
    with pytest.raises(ValueError):
        measure.crossing(time, np.full(11, np.nan), 0.5, rising=True)


def test_a_missed_bracket_is_told_apart_from_other_errors():
    with pytest.raises(measure.BracketMissed):
        measure.bisect(lambda level: level > 2.0, 0.0, 1.0, 0.01)
    with pytest.raises(measure.BracketMissed):
        measure.bisect_many(lambda levels: levels > -1.0, np.zeros(2), np.ones(2), 0.01)
    with pytest.raises(ValueError) as error:
        measure.bisect(lambda level: level > 0.5, 1.0, 0.0, 0.01)
    assert not isinstance(error.value, measure.BracketMissed)
