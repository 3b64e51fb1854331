#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure, trim  # noqa: E402

SAMPLES = 160
LOW, HIGH = 0.78, 1.82
VOTES = 3
SETTLE = 2e-9


def staircase(levels):
    """VIN steps 2 ns after each deciding edge, once the latch has fired, and holds through track."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels[1:], start=1):
        change = bench.edge(cycle - 1) + SETTLE
        points += [(change, levels[cycle - 1]), (change + 100e-12, level)]
    return " ".join(f"{when:.4e} {value:.6f}" for when, value in points)


def main():
    corner = bench.Corner()
    levels = np.linspace(LOW, HIGH, SAMPLES)
    outputs = [f"q{k}" for k in bench.SLICES]
    body = bench.supplies(f"vsource vin_source 0 pwl({staircase(levels)})\nrvin vin_source vin 400")
    body += bench.trim_pins() + bench.pins("trim_mode", "mode_on")
    body += bench.trim_parameters() + " mode_on=0\n"
    body += bench.flash_instance()
    body += "".join(bench.flip_flop_load(node) for node in outputs)
    body += ".save " + " ".join(f"v({node})" for node in outputs) + "\n"
    path = bench.deck(corner, "ramp", body, options="reltol=1e-3")

    with bench.session(corner, "ramp") as simulator:
        simulator.load(path)
        started = bench.cpu_seconds(simulator)

        def decide(codes):
            bench.set_codes(simulator, codes)
            bench.apply(simulator, bench.TYPICAL)
            simulator.transient(100e-12, bench.edge(VOTES) + 5e-9)
            times = [bench.edge(cycle) + 4.5e-9 for cycle in range(1, VOTES + 1)]
            votes = bench.bits_at(simulator, outputs, times, bench.TYPICAL["vddd"])
            return {k: trim.majority(list(votes[:, index])) for index, k in enumerate(bench.SLICES)}

        simulator.alter("mode_on", 1)
        codes = trim.successive_approximation(decide, bench.SLICES)
        search_seconds = bench.cpu_seconds(simulator) - started

        bench.set_codes(simulator, codes)
        simulator.alter("mode_on", 0)
        bench.apply(simulator, corner.conditions())
        started = bench.cpu_seconds(simulator)
        simulator.transient(100e-12, bench.edge(SAMPLES - 1) + 5e-9)
        ramp_seconds = bench.cpu_seconds(simulator) - started
        times = [bench.edge(cycle) + 4.5e-9 for cycle in range(SAMPLES)]
        bits = bench.bits_at(simulator, outputs, times, corner.vddd)

    codes_seen, _ = measure.codes_from_bits(bits)
    for level, code, row in zip(levels, codes_seen, bits):
        print(f"* {level:.4f} V  code {code:2d}  {''.join(map(str, row[::-1]))}")
    for k in bench.SLICES:
        print(f"* slice {k:2d} trim {trim.signed(codes[k]):+d}")
    errors = measure.code_errors(levels, bits)
    missing = measure.missing_codes(codes_seen)
    bench.figure("code_errors", errors)
    bench.figure("missing_codes", missing)
    try:
        thresholds = measure.thresholds_from_ramp(levels, codes_seen)
        bench.figure("dnl_lsb", abs(measure.worst_dnl(thresholds)))
        for k, value in zip(bench.SLICES, thresholds):
            bench.figure(f"threshold{k}_mv", value * 1e3)
    except ValueError as error:
        print(f"* no DNL: {error}")
    bench.figure("resolution_lsb", measure.ramp_resolution(levels) / 0.0625)
    bench.figure("search_cpu_s", search_seconds)
    bench.figure("ramp_cpu_s_per_cycle", ramp_seconds / SAMPLES)


if __name__ == "__main__":
    main()
