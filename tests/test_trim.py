import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import trim  # noqa: E402

STEP = 1.5e-3


def comparator(offsets, step=STEP):
    """Decisions with the input tied to the tap: high when the threshold lies below the tap."""
    def decide(codes):
        return {k: offsets[k] + trim.signed(codes[k]) * step < 0 for k in codes}
    return decide


def test_search_cancels_each_offset_within_one_step():
    offsets = {1: -7.3e-3, 2: 4.1e-3, 3: 0.2e-3, 4: -40e-3, 5: 44.0e-3}
    codes = trim.successive_approximation(comparator(offsets), offsets)
    assert codes[1] == (1, 4)
    assert codes[2] == (0, 2)
    assert codes[4] == (1, 26)
    assert codes[5] == (0, 29)
    for k, offset in offsets.items():
        assert abs(offset + trim.signed(codes[k]) * STEP) < STEP


def test_search_saturates_beyond_the_range():
    codes = trim.successive_approximation(comparator({1: -60e-3, 2: 60e-3}), [1, 2])
    assert codes == {1: (1, 31), 2: (0, 31)}


def test_a_reversed_sign_ends_at_full_code():
    def reversed_sign(codes):
        return {k: -2e-3 - trim.signed(codes[k]) * STEP < 0 for k in codes}
    assert trim.successive_approximation(reversed_sign, [1])[1] == (1, 31)


def test_majority():
    assert trim.majority([True, False, True])
    assert not trim.majority([False, False, True])
    assert trim.majority([1, 1, 0, 0, 1])
    with pytest.raises(ValueError):
        trim.majority([True, False])
    with pytest.raises(ValueError):
        trim.majority([])
