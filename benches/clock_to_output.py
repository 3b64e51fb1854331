#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure  # noqa: E402

FAR = 15
OVERDRIVE = 2e-3
LOW, HIGH = 0.8, 1.8


def body():
    text = bench.supplies("vsource vin_source 0 1.7\nrvin vin_source vin 400")
    text += bench.trim_pins() + bench.pins("trim_mode", "mode_on")
    text += bench.trim_parameters() + " mode_on=0\n"
    text += bench.array_instance().replace(" ".join(f"vin{k}" for k in range(15, 0, -1)), " ".join(["vin"] * 15))
    text += "".join(bench.flip_flop_load(f"q{k}") for k in bench.SLICES if k != FAR)
    text += f"xflop far_q far_qn clk q{FAR} vddl vddl vss sg13g2_dfrbp_1\n"
    text += f".save v(q{FAR}) v(clk) v(xdut.tap{FAR})\n"
    return text


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "clock_to_output", body(), options="reltol=1e-3", levels=bench.LEVELS[:2])
    half = corner.vddd / 2

    with bench.session(corner, "clock_to_output") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        stepper = bench.Stepper(simulator, [f"q{FAR}"], corner.vddd)
        stepper.run()
        tap = simulator.last(f"v(xdut.tap{FAR})")

        # trip point after the same full-scale opposite decision that the measured cycle follows
        def trip(first):
            def decide(level):
                stepper.run({"vsource": first})
                return bool(stepper.run({"vsource": level})[0])

            return measure.bisect(decide, tap - 40e-3, tap + 40e-3, 0.25e-3)

        trips = {"rising": trip(LOW), "falling": trip(HIGH)}

        cycles = {}
        for name, first, second in (("rising", LOW, trips["rising"] + OVERDRIVE),
                                    ("falling", HIGH, trips["falling"] - OVERDRIVE)):
            stepper.run({"vsource": first})
            stepper.run({"vsource": second})
            cycles[name] = stepper.cycle
        time = simulator.vector("time")
        output = simulator.vector(f"v(q{FAR})")
        clock = simulator.vector("v(clk)")

    delays = {}
    for name, cycle in cycles.items():
        window = (time > bench.edge(cycle) - 2e-9) & (time < bench.edge(cycle) + 5e-9)
        start = measure.crossing(time[window], clock[window], half, rising=True)
        end = measure.crossing(time[window], output[window], half, rising=name == "rising")
        delays[name] = end - start
    print(f"* far slice tap {tap * 1e3:.2f} mV, trip {trips['rising'] * 1e3:.2f} mV after a low decision "
          f"and {trips['falling'] * 1e3:.2f} mV after a high one")
    for name, delay in delays.items():
        bench.figure(f"{name}_ns", delay * 1e9)
    bench.figure("delay_ns", max(delays.values()) * 1e9)


if __name__ == "__main__":
    main()
