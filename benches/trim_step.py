#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure  # noqa: E402

COMMON = 1.3
CODES = [+3, -5, +8, -12, +16, -20, +24, -31, +31, -27, +6, -9, +13, -18, +1]
STEP_LOW, STEP_HIGH = 0.9e-3, 2.3e-3


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "trim_step", bench.array_body(COMMON), options="reltol=1e-3")
    nominal = np.array([0.8 + k * 0.0625 - COMMON for k in bench.SLICES])
    codes = {k: (int(code > 0), abs(code)) for k, code in zip(bench.SLICES, CODES)}

    with bench.session(corner, "trim_step") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        stepper = bench.Stepper(simulator, [f"q{k}" for k in bench.SLICES], corner.vddd)
        stepper.run()

        def decide(levels):
            stepper.run({f"voffset{k}": level for k, level in zip(bench.SLICES, levels)})
            return stepper.run()

        untrimmed = measure.bisect_many(decide, nominal - 40e-3, nominal + 40e-3, 0.25e-3)
        stepper.set(bench.code_levels(codes, corner.vddd))
        trimmed = measure.bisect_many(decide, untrimmed - 100e-3, untrimmed + 100e-3, 0.25e-3)

    steps = (trimmed - untrimmed) / np.array(CODES)
    wrong = 0
    for k, code, step in zip(bench.SLICES, CODES, steps):
        good = STEP_LOW <= step <= STEP_HIGH
        wrong += not good
        print(f"* slice {k:2d} code {code:+3d}: {step * 1e3:+.3f} mV per step{'' if good else '  out of range'}")
    bench.figure("wrong_slices", wrong)
    bench.figure("step_min_mv", steps.min() * 1e3)
    bench.figure("step_max_mv", steps.max() * 1e3)


if __name__ == "__main__":
    main()
