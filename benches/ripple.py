#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure  # noqa: E402

COMMON = 1.3
CYCLES = 4
PHASES = Path(__file__).resolve().parent / "ripple_phase.json"


def main():
    corner = bench.Corner()
    swept = os.environ.get("SIGNOFF_PHASE")
    phase = float(swept if swept else json.loads(PHASES.read_text())[corner.name]) * 1e-9
    path = bench.deck(corner, "ripple", bench.array_body(COMMON, ripple=True), options="reltol=1e-3 method=gear")
    nominal = np.array([0.8 + k * 0.0625 - COMMON for k in bench.SLICES])

    with bench.session(corner, "ripple") as simulator:
        simulator.load(path)
        outputs = [f"q{k}" for k in bench.SLICES]

        def thresholds(amplitude, low, high):
            """Bisect every slice in each cycle of one ripple period at once."""
            bench.apply(simulator, corner.conditions())
            simulator.command(f"alter @vripple[pulse] = [ {-amplitude} {amplitude} {phase} 1e-9 1e-9 19e-9 40e-9 ]")
            stepper = bench.Stepper(simulator, outputs, corner.vddd)
            for _ in range(CYCLES):
                stepper.run()

            def decide(levels):
                grid = levels.reshape(len(bench.SLICES), CYCLES)
                bits = [stepper.run({f"voffset{k}": grid[index, cycle] for index, k in enumerate(bench.SLICES)})
                        for cycle in range(CYCLES)]
                return np.array(bits).T.reshape(-1)

            return measure.bisect_many(decide, low, high, 0.25e-3)

        centre = np.repeat(nominal, CYCLES)
        quiet = thresholds(0, centre - 40e-3, centre + 40e-3)
        noisy = thresholds(0.025, quiet - 16e-3, quiet + 16e-3)

    shift = (noisy - quiet).reshape(len(bench.SLICES), CYCLES)
    for index, k in enumerate(bench.SLICES):
        print(f"* slice {k:2d}: " + " ".join(f"{value * 1e3:+6.2f}" for value in shift[index]) + " mV")
    bench.figure("shift_mv", abs(measure.worst(shift.reshape(-1))[0]) * 1e3)
    bench.figure("phase_ns", phase * 1e9)


if __name__ == "__main__":
    main()
