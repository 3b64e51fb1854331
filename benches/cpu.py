#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench  # noqa: E402

TAP = 8
CYCLES = 10
LOW, HIGH = 0.8, 1.8
OPTIONS = {"ramp": ("reltol=1e-3", "klu"), "ramp_sparse": ("reltol=1e-3", "sparse"),
           "gear": ("reltol=1e-4 method=gear", "klu")}
SOURCE = f"vsource vin_source 0 {LOW}\nrvin vin_source vin 400"


def converter():
    outputs = [f"q{k}" for k in bench.SLICES]
    text = bench.supplies(SOURCE)
    text += bench.trim_pins() + bench.pins("trim_mode", "mode_on")
    text += bench.trim_parameters() + " mode_on=0\n"
    text += bench.flash_instance()
    text += "".join(bench.flip_flop_load(node) for node in outputs)
    text += ".save " + " ".join(f"v({node})" for node in outputs) + "\n"
    return text, bench.LEVELS, outputs


def one_slice():
    return bench.slice_body(TAP, SOURCE) + ".save v(q)\n", bench.LEVELS[:1], ["q"]


def seconds_per_cycle(corner, name, build, options, solver):
    """CPU time of a staircase over the full scale, stepped cycle by cycle as on the ramp."""
    body, levels, outputs = build()
    path = bench.deck(corner, name, body, options=options, levels=levels, solver=solver)
    with bench.session(corner, name) as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        stepper = bench.Stepper(simulator, outputs, corner.vddd)
        stepper.run()
        started = bench.cpu_seconds(simulator)
        for level in np.linspace(LOW, HIGH, CYCLES):
            stepper.run({"vsource": level})
        return (bench.cpu_seconds(simulator) - started) / CYCLES


def main():
    corner = bench.Corner()
    results = {}
    for design, build in (("flash", converter), ("slice", one_slice)):
        for label, (options, solver) in OPTIONS.items():
            results[design, label] = seconds_per_cycle(corner, f"cpu_{design}_{label}", build, options, solver)
            print(f"* {design} with {options} {solver}: {results[design, label]:.3f} s per cycle", flush=True)

    for label in OPTIONS:
        print(f"* flash over slice, {' '.join(OPTIONS[label])}: {results['flash', label] / results['slice', label]:.1f}")
    for (design, label), value in results.items():
        bench.figure(f"{design}_{label}_s_per_cycle", value)


if __name__ == "__main__":
    main()
