#!/usr/bin/env python3
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, measure  # noqa: E402
from letra.spice import SpiceError  # noqa: E402

# 12.5 mV steps, as the verification plan asks; the schematic comparison of the bootstrapped
# preamp with its bulk-tied copy takes 25 mV
LEVELS = np.linspace(0.8, 1.8, 81)
TIED_LEVELS = np.linspace(0.8, 1.8, 41)
SERIES = 1e6
FREQUENCY = 100e3


def body():
    text = bench.supplies(f"vsource vin_source 0 dc 1.3 ac 1\nrseries vin_source vin {SERIES:g}", clocked=False)
    text += bench.trim_pins() + bench.pins("trim_mode", "mode_on")
    text += bench.trim_parameters() + " mode_on=0\n"
    text += bench.flash_instance()
    return text


def bulk_tied_levels(corner):
    """The converter's own levels with every preamp swapped for its bulk-tied copy."""
    source = (bench.ROOT / "spice/letra_slice.spice").read_text()
    swapped = re.sub(r"(?m)^(xpreamp .*) letra_preamp$", r"\1 letra_preamp_bulk_tied", source)
    if swapped == source:
        bench.fail("letra_slice has no preamp instance to swap")
    path = corner.folder / "letra_slice_bulk_tied.spice"
    path.write_text(swapped)
    return [str(path)] + bench.LEVELS[1:]


def sweep(corner, name, levels, points, schematic=False):
    """C_in at each input level; each operating point after the first starts from nodesets of the level before."""
    nodesets = corner.folder / f"{name}_nodesets.spice"
    nodesets.write_text("")
    path = bench.deck(corner, name, body() + f".include {nodesets}\n", levels=levels, schematic=schematic)
    capacitance = []
    with bench.session(corner, name) as simulator:
        for index, level in enumerate(points):
            simulator.load(path)
            bench.apply(simulator, corner.conditions(), clocked=False)
            simulator.command(f"alter vsource dc={level:.6f}")

            # a failed Newton start leaves the power-up transient a poor first point, so that
            # level is loaded again and powered up from zero
            simulator.power_up(first_iteration=index > 0)
            try:
                simulator.op()
            except SpiceError:
                simulator.power_up()
                simulator.load(path)
                bench.apply(simulator, corner.conditions(), clocked=False)
                simulator.command(f"alter vsource dc={level:.6f}")
                simulator.op()
            nodesets.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in simulator.solution().items()))
            simulator.ac(FREQUENCY, FREQUENCY)
            response = complex(simulator.last("real(v(vin))"), simulator.last("imag(v(vin))"))
            capacitance.append(measure.capacitance_from_ac([FREQUENCY], [response], SERIES)[0])
    return np.array(capacitance)


def main():
    corner = bench.Corner()

    # the two schematic sweeps run in ngspice processes of their own beside the extracted one
    with ThreadPoolExecutor(max_workers=2) as pool:
        tied_job = pool.submit(sweep, corner, "cin_bulk_tied", bulk_tied_levels(corner), TIED_LEVELS, True)
        schematic_job = pool.submit(sweep, corner, "cin_schematic", bench.LEVELS, TIED_LEVELS, True)
        extracted = sweep(corner, "cin", bench.LEVELS, LEVELS)
        tied = tied_job.result()
        schematic = schematic_job.result()

    for level, value in zip(LEVELS, extracted):
        print(f"* {level:.4f} V  {value * 1e15:7.1f} fF")
    for level, value, tied_value in zip(TIED_LEVELS, schematic, tied):
        print(f"* {level:.4f} V  schematic {value * 1e15:7.1f} fF, bulk tied {tied_value * 1e15:7.1f} fF")
    curve = measure.capacitance_curve(LEVELS, extracted)
    bench.figure("max_pf", curve.maximum * 1e12)
    bench.figure("variation_pf", curve.variation * 1e12)
    for name, values in (("schematic", schematic), ("bulk_tied", tied)):
        curve = measure.capacitance_curve(TIED_LEVELS, values)
        bench.figure(f"{name}_max_pf", curve.maximum * 1e12)
        bench.figure(f"{name}_variation_pf", curve.variation * 1e12)


if __name__ == "__main__":
    main()
