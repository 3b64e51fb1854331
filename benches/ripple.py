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


def offset_sources():
    """Each slice input sits behind its own source on the common node, one level per cycle."""
    text = ""
    for k in bench.SLICES:
        points = [f"0 {{o{k}_1}}"]
        for cycle in range(1, CYCLES):
            change = bench.edge(cycle) + 2e-9
            points += [f"{change:.4e} {{o{k}_{cycle}}}", f"{change + 100e-12:.4e} {{o{k}_{cycle + 1}}}"]
        text += f"voffset{k} vin{k} common pwl({' '.join(points)})\n"
    return text


def body():
    text = bench.supplies(f"vsource vin_source 0 {COMMON}\nrvin vin_source common 400", ripple=True)
    text += offset_sources()
    text += bench.trim_pins() + bench.pins("trim_mode", "mode_on")
    text += bench.trim_parameters() + " mode_on=0 ripple=0 phase=0\n"
    text += ".param " + " ".join(f"o{k}_{cycle}=0" for k in bench.SLICES for cycle in range(1, CYCLES + 1)) + "\n"
    text += bench.array_instance()
    text += "".join(bench.flip_flop_load(f"q{k}") for k in bench.SLICES)
    text += ".save " + " ".join(f"v(q{k})" for k in bench.SLICES) + "\n"
    return text


def main():
    corner = bench.Corner()
    swept = os.environ.get("SIGNOFF_PHASE")
    phase = float(swept if swept else json.loads(PHASES.read_text())[corner.name]) * 1e-9
    path = bench.deck(corner, "ripple", body(), options="reltol=1e-3")
    nominal = np.array([0.8 + k * 0.0625 - COMMON for k in bench.SLICES])
    times = [bench.edge(cycle) + 4.5e-9 for cycle in range(1, CYCLES + 1)]

    with bench.session(corner, "ripple") as simulator:
        simulator.load(path)
        simulator.alter("phase", phase)

        def decide(levels):
            grid = levels.reshape(len(bench.SLICES), CYCLES)
            for index, k in enumerate(bench.SLICES):
                for cycle in range(CYCLES):
                    simulator.alter(f"o{k}_{cycle + 1}", grid[index, cycle])
            bench.apply(simulator, corner.conditions())
            simulator.transient(100e-12, times[-1] + 0.1e-9)
            bits = bench.bits_at(simulator, [f"q{k}" for k in bench.SLICES], times, corner.vddd)
            return bits.T.reshape(-1).astype(bool)

        centre = np.repeat(nominal, CYCLES)
        simulator.alter("ripple", 0)
        quiet = measure.bisect_many(decide, centre - 40e-3, centre + 40e-3, 0.25e-3)
        simulator.alter("ripple", 1)
        noisy = measure.bisect_many(decide, quiet - 16e-3, quiet + 16e-3, 0.25e-3)

    shift = (noisy - quiet).reshape(len(bench.SLICES), CYCLES)
    for index, k in enumerate(bench.SLICES):
        print(f"* slice {k:2d}: " + " ".join(f"{value * 1e3:+6.2f}" for value in shift[index]) + " mV")
    bench.figure("shift_mv", abs(measure.worst(shift.reshape(-1))[0]) * 1e3)
    bench.figure("phase_ns", phase * 1e9)


if __name__ == "__main__":
    main()
