import re

import numpy as np

from letra import bench, measure, model

COMMON = 1.3
TOLERANCE = 0.1e-3
SETTLE = 10
TAP = 8
CIN_LEVELS = np.linspace(0.8, 1.8, 41)
SERIES = 1e6
FREQUENCY = 100e3
RAMP = 0.1 / 1e-9
NOISE_BAND = (1e3, 1e11)


def signed_codes(values):
    return {k: (int(code > 0), abs(code)) for k, code in zip(bench.SLICES, values)}


# blocks

def ladder_taps(corner):
    """Tap voltages of the ladder alone, fed from the bench references through 10 ohm."""
    text = bench.supplies("", clocked=False)
    text += "xladder vrefp vrefn " + " ".join(f"tap{k}" for k in bench.SLICES) + " vss letra_ladder\n"
    path = bench.deck(corner, "model_ladder", text, levels=[], schematic=True)
    with bench.session(corner, "model_ladder") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions(), clocked=False)
        simulator.op()
        return np.array([simulator.last(f"v(tap{k})") for k in bench.SLICES])


def held_low(text):
    """The slice body with CLK held low, so that the preamp and latch track throughout."""
    clocked = [line for line in text.splitlines() if line.startswith("vclock ")]
    if len(clocked) != 1:
        bench.fail("slice_body has no single clock source to hold")
    return text.replace(clocked[0], "vclock clock 0 0")


def noise(corner):
    """Input-referred noise of one slice on tap 8 while it tracks: rms between the summing nodes over gain.

    This is an estimate from .noise, since ngspice has no periodic noise analysis and its devices are
    silent in transient; the regeneration's own noise is not in it. Returns (noise, gain, output noise).
    """
    text = held_low(bench.slice_body(TAP, "vsource vin_source 0 dc 1.3 ac 1\nrvin vin_source vin 400"))
    path = bench.deck(corner, "model_noise", text, levels=bench.LEVELS[:1], solver="sparse")
    with bench.session(corner, "model_noise") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions(), clocked=False)
        simulator.op()
        tap = simulator.last(f"v(tap{TAP})")
        simulator.command(f"alter vsource dc={tap:.6f}")
        simulator.ac(NOISE_BAND[0], NOISE_BAND[0])
        gain = abs(complex(simulator.last("real(v(xslice.sp)-v(xslice.sm))"),
                           simulator.last("imag(v(xslice.sp)-v(xslice.sm))")))

        # KLU breaks .noise, so this deck runs on the sparse solver
        simulator._start(f"noise v(xslice.sp,xslice.sm) vsource dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}")
        simulator.command("setplot noise2")
        output = simulator.last("onoise_total")
    if not np.isfinite(output) or output <= 0 or gain <= 0:
        bench.fail(f"no noise estimate: output {output} V rms, gain {gain}")
    return output / gain, gain, output


def input_capacitance_curve(corner):
    """C_in of one slice on tap 8 against VIN - tap, tracking, from AC through 1 Mohm."""
    # each operating point after the first starts from the one before, as in the cin bench
    nodesets = corner.folder / "model_cin_nodesets.spice"
    nodesets.write_text("")
    text = held_low(bench.slice_body(TAP, f"vsource vin_source 0 dc 1.3 ac 1\nrseries vin_source vin {SERIES:g}"))
    path = bench.deck(corner, "model_cin", text + f".include {nodesets}\n", levels=bench.LEVELS[:1])
    capacitance = []
    with bench.session(corner, "model_cin") as simulator:
        for index, level in enumerate(CIN_LEVELS):
            simulator.load(path)
            bench.apply(simulator, corner.conditions(), clocked=False)
            simulator.command(f"alter vsource dc={level:.6f}")
            simulator.power_up(first_iteration=index > 0)
            simulator.op()
            if index == 0:
                tap = simulator.last(f"v(tap{TAP})")
            nodesets.write_text("".join(f".nodeset v({node})={value:.9g}\n"
                                        for node, value in simulator.solution().items()))
            simulator.ac(FREQUENCY, FREQUENCY)
            response = complex(simulator.last("real(v(vin))"), simulator.last("imag(v(vin))"))
            capacitance.append(measure.capacitance_from_ac([FREQUENCY], [response], SERIES)[0])
    return CIN_LEVELS - tap, np.array(capacitance)


def aperture(corner):
    """Time after the CLK edge at which one slice samples a 100 mV/ns ramp through its threshold."""
    text = bench.slice_body(TAP, "vsource vin_source 0 pwl(0 1.3 1 1.3)\nrvin vin_source vin 400")
    path = bench.deck(corner, "model_aperture", text, options="reltol=1e-3", levels=bench.LEVELS[:1])
    with bench.session(corner, "model_aperture") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        stepper = bench.Stepper(simulator, ["q"], corner.vddd)
        stepper.run()
        tap = simulator.last(f"v(tap{TAP})")

        def steady(level):
            simulator.command(f"alter @vsource[pwl] = [ 0 {level:.7f} 1 {level:.7f} ]")
            return bool(stepper.run()[0])

        threshold = measure.bisect(steady, tap - 40e-3, tap + 40e-3, 0.05e-3)

        # each ramp starts 0.1 V low a whole track phase ahead of the next deciding edge
        def ramp(delay):
            edge = bench.edge(stepper.cycle + 1)
            low, high = threshold - 0.1, threshold + 0.1
            start = edge + delay - 0.1 / RAMP
            simulator.command(f"alter @vsource[pwl] = [ 0 {low:.7f} {start:.5e} {low:.7f} "
                              f"{start + 0.2 / RAMP:.5e} {high:.7f} 1 {high:.7f} ]")
            return not bool(stepper.run()[0])

        return measure.bisect(ramp, -1.5e-9, 1.0e-9, 2e-12)


def bus_capacitance():
    """The VIN bus load of letra_flash, as its netlist gives it."""
    found = re.findall(r"(?im)^xcbus\s+vin\s+vss\s+cparasitic\s+c=(\S+)", (bench.ROOT / "spice/letra_flash.spice").read_text())
    if len(found) != 1:
        bench.fail("letra_flash has no single VIN bus capacitor")
    return measure.spice_number(found[0])


# the converter's slices in their column

def column(corner, calibrations, check, parameters_from):
    """Thresholds of letra_array at code zero, under each calibration's codes and under the check codes.

    parameters_from(taps, zero, calibrated) gives the model's parameters, whose thresholds centre
    the check's brackets. Returns the array's taps, the three sets of thresholds and the parameters.
    """
    path = bench.deck(corner, "model_array", bench.array_body(COMMON), options="reltol=1e-3")
    with bench.session(corner, "model_array") as simulator:
        simulator.load(path)
        bench.apply(simulator, corner.conditions())
        stepper = bench.Stepper(simulator, [f"q{k}" for k in bench.SLICES], corner.vddd)
        stepper.run()
        taps = np.array([simulator.last(f"v(xdut.tap{k})") for k in bench.SLICES])

        def decide(levels):
            return stepper.run({f"voffset{k}": level - COMMON for k, level in zip(bench.SLICES, levels)})

        # a bracket that misses is widened, so that a slice far from the model is measured, not lost
        def bisect(guess, span):
            for width in (span, 80e-3, 250e-3):
                try:
                    return measure.bisect_many(decide, guess - width, guess + width, TOLERANCE)
                except measure.BracketMissed as error:
                    print(f"* bracket of {width * 1e3:.0f} mV missed ({error})")
            bench.fail("no bracket of up to 250 mV holds every threshold")

        # after every slice's code changed at once, the first runs at fast gave thresholds off by
        # several millivolts for some cycles, so 100 ns pass before the search
        def load(codes):
            stepper.set(bench.code_levels(signed_codes(codes), corner.vddd))
            for _ in range(SETTLE):
                stepper.run()

        zero = bisect(taps, 40e-3)
        calibrated = []
        for codes in calibrations:
            load(codes)
            calibrated.append(bisect(zero + 1.6e-3 * np.array(codes), 25e-3))

        parameters = parameters_from(taps, zero, calibrated)
        load(check)
        checked = bisect(model.thresholds(parameters, check), 8e-3)
    return taps, zero, calibrated, checked, parameters
