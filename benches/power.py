#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure  # noqa: E402

CYCLES = 8
LOW, HIGH = 0.83, 1.77


def body():
    # every comparator toggles every cycle, and every trim sinks its full current
    points = [f"0 {LOW}"]
    for cycle in range(1, CYCLES + 2):
        change = bench.edge(cycle - 1) + 2e-9
        points += [f"{change:.4e} {HIGH if cycle % 2 == 0 else LOW}", f"{change + 100e-12:.4e} {LOW if cycle % 2 == 0 else HIGH}"]
    text = bench.supplies(f"vsource vin_source 0 pwl({' '.join(points)})\nrvin vin_source vin 400")
    text += bench.trim_pins() + bench.pins("trim_mode", "mode_on")
    text += ".param " + " ".join([f"sign{k}={k % 2}" for k in bench.SLICES] + [f"mag{k}_{bit}=1" for k in bench.SLICES for bit in range(5)])
    text += " mode_on=0\n"
    text += bench.flash_instance()
    text += "".join(bench.flip_flop_load(f"q{k}") for k in bench.SLICES)
    text += ".save v(vdda) v(vddl) v(vrefp) v(vrefn) v(ibias) i(vdda) i(vddl) i(vrefp) i(vrefn)\n"
    return text


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "power", body(), options="reltol=1e-3")
    with bench.session(corner, "power") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        simulator.transient(100e-12, bench.edge(CYCLES) + bench.PERIOD / 2)
        time = simulator.vector("time")
        supplies = [(simulator.vector(f"v({pin})"), -simulator.vector(f"i({pin})")) for pin in ("vdda", "vddl")]
        supplies += [(simulator.vector(f"v({pin})"), simulator.vector(f"i({pin})")) for pin in ("vrefp", "vrefn")]
        supplies.append((simulator.vector("v(ibias)"), 20e-6 + 0 * time))
    total = measure.average_power(time, supplies, bench.PERIOD, bench.edge(1) + bench.PERIOD / 2)
    parts = {pin: measure.average_power(time, [pair], bench.PERIOD, bench.edge(1) + bench.PERIOD / 2)
             for pin, pair in zip(("vdda", "vddl", "vrefp", "vrefn", "ibias"), supplies)}
    for pin, value in parts.items():
        bench.figure(f"{pin}_mw", value * 1e3)
    bench.figure("total_mw", total * 1e3)


if __name__ == "__main__":
    main()
