#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench  # noqa: E402

TAP = 8
STEPS = 4
DELAY, EDGE, WIDTH, REPEAT = 2e-9, 1e-9, 9e-9, 20e-9
PREAMP = "xslice.xpreamp"
SOURCES = {"xs1": "w1", "xs2": "w2"}


def device(name, quantity):
    return f"@n.{PREAMP}.{name}.nsg13_hv_pmos[{quantity}]"


def body():
    source = (f"vsource vin_source 0 pulse({{vin_low}} 1.8 {DELAY:g} {EDGE:g} {EDGE:g} {WIDTH:g} {REPEAT:g})\n"
              "rvin vin_source vin 400\n")
    text = bench.slice_body(TAP, source) + ".param vin_low=0.8\n"
    nodes = ["vin", "vdda", f"tap{TAP}", f"{PREAMP}.cs", f"{PREAMP}.w1", f"{PREAMP}.w2"]
    text += ".save " + " ".join(f"v({node})" for node in nodes) + "\n"
    text += ".save " + " ".join(device(name, quantity) for name in SOURCES for quantity in ("vds", "vdss")) + "\n"
    return text


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "well_step", body(), levels=bench.LEVELS[:1], schematic=True)

    with bench.session(corner, "well_step") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        simulator.transient(10e-12, DELAY + STEPS * REPEAT)
        time = simulator.vector("time")

        # the last two thirds of each 1.8 V plateau, once the wells have followed
        phase = (time - DELAY) % REPEAT
        plateau = (time > DELAY) & (phase > EDGE + WIDTH / 3) & (phase < EDGE + WIDTH)
        common, supply = simulator.vector(f"v({PREAMP}.cs)"), simulator.vector("v(vdda)")
        wells = {well: simulator.vector(f"v({PREAMP}.{well})") for well in SOURCES.values()}
        lifted = {well: common - wave for well, wave in wells.items()}
        headroom = {well: supply - wave for well, wave in wells.items()}
        tap = simulator.vector(f"v(tap{TAP})")[0]

        # the pulse starts from vin_low, so raising it holds VIN at 1.8 V through the operating point
        simulator.alter("vin_low", 1.8)
        simulator.reset()
        bench.apply(simulator, corner.conditions())
        simulator.op()
        held = {"vin": simulator.vector("v(vin)")[0], "cs": simulator.vector(f"v({PREAMP}.cs)")[0],
                "vdda": simulator.vector("v(vdda)")[0]}
        for well in SOURCES.values():
            held[well] = simulator.vector(f"v({PREAMP}.{well})")[0]
        saturation = {name: simulator.vector(device(name, "vdss"))[0] for name in SOURCES}
        drain = {name: simulator.vector(device(name, "vds"))[0] for name in SOURCES}

    print(f"* {corner.name}: {corner.temp:g} C, VDDA {corner.vdd:g} V, tap {tap * 1e3:.1f} mV, "
          f"VIN held at {held['vin']:.4f} V")
    for well, values in lifted.items():
        lowest = int(headroom[well].argmin())
        late = headroom[well][plateau]
        print(f"* {well}: source minus well {values.max() * 1e3:+.1f} mV at most during the steps, "
              f"VDDA minus well {headroom[well][lowest] * 1e3:.1f} mV at least ({time[lowest] * 1e9:.2f} ns), "
              f"{late.min() * 1e3:.1f} to {late.max() * 1e3:.1f} mV late on the 1.8 V plateaus")
    for name, well in SOURCES.items():
        print(f"* {name}: Vds {drain[name] * 1e3:.1f} mV, Vdsat {saturation[name] * 1e3:.1f} mV, "
              f"margin {(drain[name] - saturation[name]) * 1e3:+.1f} mV")
    for well, values in lifted.items():
        bench.figure(f"source_minus_{well}_mv", values.max() * 1e3)
    for name, well in SOURCES.items():
        bench.figure(f"{name}_vds_mv", (held["vdda"] - held[well]) * 1e3)
        bench.figure(f"{name}_vdsat_mv", saturation[name] * 1e3)
    for well in SOURCES.values():
        bench.figure(f"{well}_minus_source_mv", (held[well] - held["cs"]) * 1e3)


if __name__ == "__main__":
    main()
