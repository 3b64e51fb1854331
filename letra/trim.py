BITS = 5


def majority(votes):
    if len(votes) % 2 == 0 or not votes:
        raise ValueError("a majority needs an odd number of votes")
    return sum(bool(vote) for vote in votes) * 2 > len(votes)


def successive_approximation(decide, slices, bits=BITS):
    """Per-slice trim search, sign first, then magnitude from the top bit.

    decide(codes) returns, for each slice, whether the comparator decides high with
    its input tied to its own tap. A high decision means the threshold lies below
    the tap, so the threshold must rise, which is sign 1.
    """
    slices = list(slices)
    start = decide({k: (0, 0) for k in slices})
    sign = {k: int(start[k]) for k in slices}
    magnitude = dict.fromkeys(slices, 0)

    for bit in reversed(range(bits)):
        trial = {k: (sign[k], magnitude[k] | 1 << bit) for k in slices}
        result = decide(trial)
        for k in slices:
            if result[k] == start[k]:
                magnitude[k] |= 1 << bit
    return {k: (sign[k], magnitude[k]) for k in slices}


def signed(code):
    sign, magnitude = code
    return magnitude if sign else -magnitude
