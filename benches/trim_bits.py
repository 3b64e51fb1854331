#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench  # noqa: E402

SLICE = 8
BITS = 5
SUMMING = 0.5


def body():
    magnitude = " ".join(f"trim_mag{SLICE}_{bit}" for bit in range(BITS))
    text = f"""
vdda vdda 0 {{vdd}}
vddl vddl 0 {{vddd}}
vss vss 0 0
ibias vdda ibias 20u
vsp sp 0 {SUMMING}
vsm sm 0 {SUMMING}
xbias ibias vbp vbn vdda vddl vss letra_bias
xsign trim_sign{SLICE} signh signhb vddl vdda vddl vss letra_level_up
xtrim sp sm signh signhb {magnitude} vbn vdda vss letra_trim_dac
"""
    text += bench.trim_pins([SLICE]) + bench.trim_parameters([SLICE]) + "\n"
    return text


def currents(simulator, conditions):
    """VBN and the current drawn from SP with no bit on, then with each magnitude bit on alone."""
    values = []
    for magnitude in [0] + [1 << bit for bit in range(BITS)]:
        bench.apply(simulator, conditions, clocked=False)
        for source, level in bench.code_levels({SLICE: (1, magnitude)}, conditions["vddd"]).items():
            simulator.command(f"alter {source} dc={level:.9g}")
        simulator.op()
        values.append(-simulator.vector("i(vsp)")[0])
        if not magnitude:
            vbn = simulator.vector("v(vbn)")[0]
    return vbn, values[0], values[1:]


def main():
    corner = bench.Corner()
    path = bench.deck(corner, "trim_bits", body(), levels=[])

    # the trim is found at 27 C, 3.3 V and VDDL 1.2 V, so that point is also run on this corner's process
    trimmed = dict(bench.TYPICAL)
    with bench.session(corner, "trim_bits") as simulator:
        simulator.load(path)
        vbn, leakage, held = currents(simulator, corner.conditions())
        _, _, reference = currents(simulator, trimmed)

    print(f"* {corner.name}: {corner.temp:g} C, VDDA {corner.vdd:g} V, VDDL {corner.vddd:g} V, VBN {vbn * 1e3:.1f} mV")
    print(f"* SP current with every bit off {leakage * 1e9:.3f} nA")
    for bit, (value, base) in enumerate(zip(held, reference)):
        print(f"* bit {bit}  {value * 1e6:8.4f} uA  {value / (1.5e-6 * (1 << bit)):.4f} of nominal"
              f"  {100 * (value / base - 1):+.2f} % from 27 C on this process")
    for bit, value in enumerate(held):
        bench.figure(f"bit{bit}_ua", value * 1e6)
    for bit, value in enumerate(reference):
        bench.figure(f"bit{bit}_27c_ua", value * 1e6)
    bench.figure("drift_pct", max(abs(100 * (value / base - 1)) for value, base in zip(held, reference)))


if __name__ == "__main__":
    main()
