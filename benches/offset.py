#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure, trim  # noqa: E402

TAP = 8
VOTES = 3
HELD = [(temp, vdd) for temp in (-20, 85) for vdd in (3.135, 3.465)]


def body():
    text = bench.slice_body(TAP, "vsource vin_source 0 1.3\nrvin vin_source vin 400")
    text += f".save v(q) v(tap{TAP}) v(xslice.outp) v(xslice.outm)\n"
    return text


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "offset", body(), options="reltol=1e-3", levels=bench.LEVELS[:1])

    with bench.session(corner, "offset") as simulator:
        simulator.load(path)

        def draw_figure():
            """Preamp output difference with the input on its tap, which only the mismatch draw sets."""
            bench.apply(simulator, bench.TYPICAL)
            simulator.command("alter vtrim_mode dc=1.2")
            simulator.op()
            return simulator.last("v(xslice.outp)") - simulator.last("v(xslice.outm)")

        drawn = draw_figure()
        simulator.reset()
        again = draw_figure()

        def offset(stepper, span):
            tap = simulator.last(f"v(tap{TAP})")

            def decide(level):
                stepper.run({"vsource": level})
                return bool(stepper.run()[0])

            return measure.bisect(decide, tap - span, tap + span, 0.25e-3) - tap

        # before trim and the search, at 27 C and 3.3 V
        bench.apply(simulator, bench.TYPICAL)
        stepper = bench.Stepper(simulator, ["q"], 1.2)
        stepper.set(bench.code_levels({TAP: (0, 0)}, 1.2) | {"vtrim_mode": 0})
        stepper.run()
        before = offset(stepper, 40e-3)

        def decide(codes):
            stepper.set(bench.code_levels(codes, 1.2))
            return {TAP: trim.majority([bool(stepper.run()[0]) for _ in range(VOTES)])}

        stepper.set({"vtrim_mode": 1.2})
        code = trim.successive_approximation(decide, [TAP])[TAP]

        # the code held at the extremes of temperature and supply
        held = []
        for temp, vdd in HELD:
            bench.apply(simulator, {"vdd": vdd, "vddd": corner.vddd, "temp": temp})
            stepper = bench.Stepper(simulator, ["q"], corner.vddd)
            stepper.set(bench.code_levels({TAP: code}, corner.vddd) | {"vtrim_mode": 0})
            stepper.run()
            held.append(offset(stepper, 12e-3))

        simulator.reset()
        last = draw_figure()

    print(f"* trim code {trim.signed(code):+d}")
    for (temp, vdd), value in zip(HELD, held):
        print(f"* {temp:+.0f} C {vdd} V: {value * 1e3:+.3f} mV")
    print(f"* preamp output difference {drawn * 1e6:.3f}, {again * 1e6:.3f} and {last * 1e6:.3f} uV across resets")
    if np.ptp([drawn, again, last]) > 1e-9:
        bench.fail("the mismatch draw changed across reset")
    bench.figure("before_trim_mv", before * 1e3)
    bench.figure("after_trim_mv", abs(measure.worst(held)[0]) * 1e3)
    bench.figure("trim_code", trim.signed(code))
    bench.figure("draw_check_uv", drawn * 1e6)


if __name__ == "__main__":
    main()
