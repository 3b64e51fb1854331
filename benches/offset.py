#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure, trim  # noqa: E402

TAP = 8
VOTES = 3
HELD = [(temp, vdd) for temp in (-20, 85) for vdd in (3.135, 3.465)]


def body():
    text = bench.slice_body(TAP, "vsource vin_source 0 {vin_level}\nrvin vin_source vin 400")
    text += ".param vin_level=1.3\n"
    text += f".save v(q) v(tap{TAP}) v(xslice.outp) v(xslice.outm)\n"
    return text


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "offset", body(), options="reltol=1e-3", levels=bench.LEVELS[:1])

    with bench.session(corner, "offset") as simulator:
        simulator.load(path)
        state = {"conditions": bench.TYPICAL}

        def run(cycles):
            bench.apply(simulator, state["conditions"])
            simulator.transient(100e-12, bench.edge(cycles) + 5e-9)

        def decide_at(level, cycle=1):
            simulator.alter("vin_level", level)
            run(cycle)
            return bool(bench.bits_at(simulator, ["q"], [bench.edge(cycle) + 4.5e-9], state["conditions"]["vddd"])[0, 0])

        def tap_voltage():
            bench.apply(simulator, state["conditions"])
            simulator.op()
            return float(simulator.vector(f"v(tap{TAP})")[0])

        def draw_figure():
            simulator.alter("mode_on", 1)
            bench.set_codes(simulator, {TAP: (0, 0)})
            bench.apply(simulator, state["conditions"])
            simulator.op()
            difference = simulator.vector("v(xslice.outp)")[0] - simulator.vector("v(xslice.outm)")[0]
            simulator.alter("mode_on", 0)
            return difference

        def offset(span):
            tap = tap_voltage()
            threshold = measure.bisect(decide_at, tap - span, tap + span, 0.25e-3)
            return threshold - tap

        drawn = draw_figure()
        bench.set_codes(simulator, {TAP: (0, 0)})
        before = offset(40e-3)

        def decide(codes):
            bench.set_codes(simulator, codes)
            run(VOTES)
            times = [bench.edge(cycle) + 4.5e-9 for cycle in range(1, VOTES + 1)]
            votes = bench.bits_at(simulator, ["q"], times, bench.TYPICAL["vddd"])[:, 0]
            return {TAP: trim.majority(list(votes))}

        simulator.alter("mode_on", 1)
        code = trim.successive_approximation(decide, [TAP])[TAP]
        simulator.alter("mode_on", 0)
        bench.set_codes(simulator, {TAP: code})
        held = []
        for temp, vdd in HELD:
            state["conditions"] = {"vdd": vdd, "vddd": corner.vddd, "temp": temp}
            held.append(offset(10e-3))

        state["conditions"] = bench.TYPICAL
        again = draw_figure()

    print(f"* trim code {trim.signed(code):+d}")
    for (temp, vdd), value in zip(HELD, held):
        print(f"* {temp:+.0f} C {vdd} V: {value * 1e3:+.3f} mV")
    print(f"* preamp output difference {drawn * 1e6:.3f} uV before and {again * 1e6:.3f} uV after the resets")
    if abs(drawn - again) > 1e-9:
        bench.fail("the mismatch draw changed across reset")
    bench.figure("before_trim_mv", before * 1e3)
    bench.figure("after_trim_mv", abs(measure.worst(held)[0]) * 1e3)
    bench.figure("trim_code", trim.signed(code))
    bench.figure("draw_check_uv", drawn * 1e6)


if __name__ == "__main__":
    main()
