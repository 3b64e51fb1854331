#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure  # noqa: E402

TAP = 8
LOW, HIGH = 0.8, 1.8
SPAN = 40e-3
TOLERANCE = 0.05e-3
STEP = 20e-12
LATE, EARLY = 4.5e-9, 1.5e-9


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

        # one cycle at the far level, then the test cycle; VIN moves a pause after the far decision
        def trip(first, pause):
            def decide(level):
                stepper.pause = pause
                stepper.run({"vsource": first})
                stepper.pause = LATE
                return bool(stepper.run({"vsource": level})[0])

            return measure.bisect(decide, tap - SPAN, tap + SPAN, TOLERANCE)

        # VIN moved 5.5 ns before the test edge, as in the ramp, then 8.5 ns before it, where the
        # input has settled and only the latch's own memory is left
        rising, falling = trip(LOW, LATE), trip(HIGH, LATE)
        settled_rising, settled_falling = trip(LOW, EARLY), trip(HIGH, EARLY)
        cycles = stepper.cycle

    print(f"* {corner.name}: {corner.temp:g} C, VDDA {corner.vdd:g} V, tap {tap * 1e3:.3f} mV, {cycles} cycles")
    print(f"* after a cycle at {LOW} V the slice trips {(rising - tap) * 1e3:+.3f} mV from its tap, "
          f"after a cycle at {HIGH} V {(falling - tap) * 1e3:+.3f} mV")
    bench.figure("from_below_mv", rising * 1e3)
    bench.figure("from_above_mv", falling * 1e3)
    bench.figure("hysteresis_mv", (rising - falling) * 1e3)
    bench.figure("settled_from_below_mv", settled_rising * 1e3)
    bench.figure("settled_from_above_mv", settled_falling * 1e3)
    bench.figure("memory_mv", (settled_rising - settled_falling) * 1e3)


if __name__ == "__main__":
    main()
