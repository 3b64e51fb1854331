#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure  # noqa: E402

TAP = 8
LOW, HIGH = 0.8, 1.8
SPAN = 40e-3
TOLERANCE = 0.25e-3
STEP = 20e-12


def body():
    text = bench.slice_body(TAP, "vsource vin_source 0 1.3\nrvin vin_source vin 400")
    text += f".save v(q) v(vin) v(tap{TAP})\n"
    return text


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "hysteresis", body(), levels=bench.LEVELS[:1])

    with bench.session(corner, "hysteresis") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        stepper = bench.Stepper(simulator, ["q"], corner.vddd, step=STEP)
        stepper.run()
        tap = simulator.last(f"v(tap{TAP})")

        # one cycle at the far level, then the test cycle
        def trip(first):
            def decide(level):
                stepper.run({"vsource": first})
                return bool(stepper.run({"vsource": level})[0])

            return measure.bisect(decide, tap - SPAN, tap + SPAN, TOLERANCE)

        rising = trip(LOW)
        falling = trip(HIGH)
        cycles = stepper.cycle

    print(f"* {corner.name}: {corner.temp:g} C, VDDA {corner.vdd:g} V, tap {tap * 1e3:.3f} mV, {cycles} cycles")
    print(f"* after a cycle at {LOW} V the slice trips {(rising - tap) * 1e3:+.3f} mV from its tap, "
          f"after a cycle at {HIGH} V {(falling - tap) * 1e3:+.3f} mV")
    bench.figure("from_below_mv", rising * 1e3)
    bench.figure("from_above_mv", falling * 1e3)
    bench.figure("hysteresis_mv", (rising - falling) * 1e3)


if __name__ == "__main__":
    main()
