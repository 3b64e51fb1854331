import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from letra import measure, model  # noqa: E402

TAPS = 0.8 + 0.0625 * np.arange(1, 16)
CODES = [-31, -27, -22, -17, -12, -7, -3, 2, 6, 10, 14, 18, 23, 27, 31]


def shifts_of(codes, taps, lowering=(1.6e-3, 0.1e-3, -3e-6, 0.0), raising=(1.5e-3, -0.15e-3, -1.5e-6, -1e-3)):
    codes = np.asarray(codes, dtype=float)
    terms = model.trim_terms(codes, taps)
    return np.where(codes < 0, terms @ np.array(lowering), terms @ np.array(raising))


def parameters(**changes):
    codes = CODES + CODES[::-1]
    taps = np.tile(TAPS, 2)
    base = model.Parameters(
        corner="typical", temp=27.0, taps=TAPS.tolist(), offsets=[0.0] * 15, trim_codes=codes,
        trim_taps=taps.tolist(), trim_shifts=shifts_of(codes, taps).tolist(), noise=0.0,
        cin_offsets=[-0.5, 0.0, 0.5], cin_values=[20e-15, 20e-15, 20e-15], bus=60e-15, aperture=-0.7e-9)
    return replace(base, **changes)


# parameters

def test_parameters_refuse_a_short_tap_list():
    with pytest.raises(ValueError, match="taps"):
        parameters(taps=TAPS[:14].tolist())


def test_parameters_refuse_a_garbled_shift():
    shifts = parameters().trim_shifts
    with pytest.raises(ValueError, match="trim_shifts"):
        parameters(trim_shifts=shifts[:-1] + [math.nan])


def test_parameters_need_three_codes_of_each_sign():
    with pytest.raises(ValueError, match="three codes"):
        parameters(trim_codes=[-31, 31, 5] * 10, trim_taps=[1.3] * 30, trim_shifts=[0.0] * 30)


def test_parameters_survive_a_save(tmp_path):
    before = parameters()
    before.save(tmp_path / "p.json")
    assert model.Parameters.load(tmp_path / "p.json") == before


# trim

def test_the_fit_recovers_known_coefficients():
    fitted = model.trim_coefficients(parameters())
    assert np.allclose(fitted[-1], [1.6e-3, 0.1e-3, -3e-6, 0.0])
    assert np.allclose(fitted[1], [1.5e-3, -0.15e-3, -1.5e-6, -1e-3])


def test_a_raising_code_raises_the_threshold():
    shift = model.trim_shift(parameters(), [10, -10, 0], [1.3, 1.3, 1.3])
    assert shift[0] == pytest.approx(10 * (1.5e-3 - 1.5e-6 * 10) - 1e-3)
    assert shift[1] == pytest.approx(-10 * (1.6e-3 - 3e-6 * 10))
    assert shift[2] == 0


def test_the_tilt_follows_the_tap():
    low, high = model.trim_shift(parameters(), [31, 31], [0.8, 1.8])
    assert low - high == pytest.approx(31 * 0.15e-3 * 1.0)


def test_codes_outside_the_range_fail():
    with pytest.raises(ValueError):
        model.trim_shift(parameters(), [32])
    with pytest.raises(ValueError):
        model.trim_shift(parameters(), [1.5])


def test_thresholds_add_tap_offset_and_trim():
    offsets = np.linspace(-5e-3, 5e-3, 15)
    codes = [0] * 14 + [20]
    levels = model.thresholds(parameters(offsets=offsets.tolist()), codes)
    expected = TAPS + offsets + np.r_[np.zeros(14), 20 * (1.5e-3 - 0.15e-3 * (TAPS[14] - 1.3) - 1.5e-6 * 20) - 1e-3]
    assert np.allclose(levels, expected)


def test_a_raising_sign_alone_moves_by_the_flip():
    lowest_raising = model.trim_shift(parameters(), [1], [1.3])[0]
    assert lowest_raising == pytest.approx(1.5e-3 - 1.5e-6 - 1e-3)


def test_trim_step_at_mid_range_code():
    lowering, raising = model.trim_step(parameters())
    assert lowering == pytest.approx(1.6e-3 - 3e-6 * 16)
    assert raising == pytest.approx(1.5e-3 - 1.5e-6 * 16)


# search and conversion

def test_the_search_cancels_known_offsets():
    offsets = np.array([-60, -20, -10, -5, -2, -1, 0, 0.5, 1, 2, 5, 10, 20, 30, 60]) * 1e-3
    codes = CODES + CODES[::-1]
    taps = np.tile(TAPS, 2)
    unflipped = shifts_of(codes, taps, raising=(1.5e-3, -0.15e-3, -1.5e-6, 0.0))
    chosen = parameters(offsets=offsets.tolist(), trim_shifts=unflipped.tolist())
    codes = np.array(model.search(chosen))
    residual = model.thresholds(chosen, codes) - TAPS
    assert np.all(codes[:5] > 0) and np.all(codes[9:] < 0) and codes[5:9].tolist() == [0, 0, 0, 0]
    assert np.all(residual * offsets >= 0)
    assert np.all(np.abs(residual[1:-1]) < 1.7e-3)
    assert codes[0] == 31 and codes[-1] == -31


def test_convert_counts_the_thresholds_below():
    levels = [0.79, 0.8626, 1.31, 1.81]
    assert model.convert(levels, TAPS).tolist() == [0, 1, 8, 15]


def test_noisy_decisions_repeat_with_the_seed():
    first = model.convert(np.full(200, 1.3), TAPS, 1e-3, np.random.default_rng(4))
    second = model.convert(np.full(200, 1.3), TAPS, 1e-3, np.random.default_rng(4))
    assert np.array_equal(first, second)
    assert set(first.tolist()) == {7, 8}


# input capacitance

def test_input_capacitance_sums_the_slices_and_the_bus():
    flat = parameters()
    assert np.allclose(model.input_capacitance(flat, [0.8, 1.3, 1.8]), 15 * 20e-15 + 60e-15)
    peaked = parameters(cin_offsets=[-0.1, 0.0, 0.1], cin_values=[0.0, 30e-15, 0.0], bus=0.0)
    assert model.input_capacitance(peaked, [TAPS[3]])[0] == pytest.approx(30e-15)
    assert model.input_capacitance(peaked, [TAPS[3] + 0.03125])[0] == pytest.approx(2 * 30e-15 * 0.6875)


# sample-and-hold

def test_the_hold_settles_as_one_time_constant_says():
    circuit = model.SampleAndHold(capacitance=2e-12, resistance=400.0, track=2e-9, period=10e-9, step=1e-12)
    bare = parameters(cin_values=[0.0, 0.0, 0.0], bus=0.0)
    held = model.sample_and_hold(bare, lambda time: np.where(time < 10e-9, 1.0, 1.5), 2, circuit)
    assert held[0] == pytest.approx(1.0, abs=1e-6)
    # two passes meet on the start level of sample 1, the held 1.0
    assert held[1] == pytest.approx(1.5 - 0.5 * math.exp(-2e-9 / (400 * 2e-12)), abs=1e-4)


def test_the_input_capacitance_slows_the_track():
    circuit = model.SampleAndHold(track=2e-9, step=1e-12)
    loaded = parameters(cin_values=[2e-12 / 15] * 3, bus=0.0)
    held = model.sample_and_hold(loaded, lambda time: np.where(time < 10e-9, 1.0, 1.5), 2, circuit)
    assert held[1] == pytest.approx(1.5 - 0.5 * math.exp(-2e-9 / (400 * 4e-12)), abs=1e-4)


def test_a_late_aperture_reaches_into_the_next_track():
    circuit = model.SampleAndHold(track=5e-9, step=1e-12)
    bare = parameters(cin_values=[0.0, 0.0, 0.0], bus=0.0)
    step = lambda time: np.where(time < 10e-9, 1.0, 1.5)  # noqa: E731
    early = model.sample_and_hold(replace(bare, aperture=-0.7e-9), step, 2, circuit)
    late = model.sample_and_hold(replace(bare, aperture=0.4e-9), step, 2, circuit)
    assert early[0] == pytest.approx(1.0, abs=1e-6)
    assert late[0] == pytest.approx(1.5 - 0.5 * math.exp(-0.4e-9 / 800e-12), abs=2e-3)


def test_an_aperture_past_the_track_fails():
    with pytest.raises(ValueError, match="aperture"):
        model.sample_and_hold(parameters(aperture=6e-9), lambda time: time * 0 + 1.0, 4)


def test_an_ideal_converter_gives_the_quantisation_limit():
    ideal = parameters(cin_values=[0.0, 0.0, 0.0], bus=0.0, aperture=-0.5e-9)
    sndr = model.nyquist_sndr(ideal, [0] * 15)
    assert 25.0 < sndr < 26.5


def test_misplaced_thresholds_lower_the_sndr():
    skewed = parameters(cin_values=[0.0, 0.0, 0.0], bus=0.0, offsets=[20e-3, -20e-3] * 7 + [20e-3])
    assert model.nyquist_sndr(skewed, [0] * 15) < 24.0


# spectrum and netlist values

def test_sndr_of_a_sine_with_known_noise():
    count, cycles = 4096, 2047
    time = np.arange(count)
    sine = np.sin(2 * math.pi * cycles * time / count)
    noise = np.random.default_rng(2).normal(0, 0.01, count)
    expected = 10 * math.log10(0.5 / 0.01 ** 2)
    assert measure.sndr_db(sine + noise, cycles) == pytest.approx(expected, abs=0.3)
    assert measure.sndr_db(sine + 2 * noise, cycles) == pytest.approx(expected - 6.02, abs=0.3)


def test_sndr_refuses_bad_records():
    sine = np.sin(2 * math.pi * 5 * np.arange(64) / 64)
    with pytest.raises(ValueError):
        measure.sndr_db(sine, 32)
    with pytest.raises(ValueError):
        measure.sndr_db(sine, 4)
    with pytest.raises(ValueError):
        measure.sndr_db(np.r_[sine[:-1], np.nan], 5)
    with pytest.raises(ValueError):
        measure.sndr_db(np.zeros(64), 5)


@pytest.mark.parametrize("text, value", [("60f", 60e-15), ("1.5p", 1.5e-12), ("2e-12", 2e-12), ("10meg", 1e7),
                                         ("3MEGohm", 3e6), ("5", 5.0), ("1m", 1e-3), ("-4u", -4e-6)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f60", "1..5p", "sixty"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        measure.spice_number(text)
