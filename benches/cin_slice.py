#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, blocks, measure  # noqa: E402

TAP = 8
LEVELS = np.linspace(0.8, 1.8, 81)
SERIES = 1e6
FREQUENCY = 100e3


def body():
    # CLK held low, so the slice stays in track for the whole sweep
    return blocks.held_low(bench.slice_body(TAP, f"vsource vin_source 0 dc 1.3 ac 1\nrseries vin_source vin {SERIES:g}"))


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "cin_slice", body(), levels=bench.LEVELS[:1])

    capacitance = []
    with bench.session(corner, "cin_slice") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions(), clocked=False)
        simulator.op()
        tap = float(simulator.vector(f"v(tap{TAP})")[0])
        for level in LEVELS:
            simulator.command(f"alter vsource dc={level:.6f}")
            simulator.ac(FREQUENCY, FREQUENCY)
            real = simulator.vector("real(v(vin))")[0]
            imaginary = simulator.vector("imag(v(vin))")[0]
            capacitance.append(measure.capacitance_from_ac([FREQUENCY], [complex(real, imaginary)], SERIES)[0])
    capacitance = np.array(capacitance)

    print(f"* tap {TAP} at {tap * 1e3:.2f} mV")
    for level, value in zip(LEVELS, capacitance):
        print(f"* {(level - tap) * 1e3:+8.1f} mV  {value * 1e15:7.2f} fF")
    highest, lowest = int(np.argmax(capacitance)), int(np.argmin(capacitance))
    bench.figure("max_ff", capacitance[highest] * 1e15)
    bench.figure("max_at_mv", (LEVELS[highest] - tap) * 1e3)
    bench.figure("min_ff", capacitance[lowest] * 1e15)
    bench.figure("min_at_mv", (LEVELS[lowest] - tap) * 1e3)


if __name__ == "__main__":
    main()
