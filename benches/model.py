#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, blocks, model  # noqa: E402

# the trim shift is read off one code per slice in each calibration, lowering codes on the lower
# taps in the first and on the upper taps in the second; the check loads other codes on other slices
CALIBRATIONS = ([-31, -27, -22, -17, -12, -7, -3, 2, 6, 10, 14, 18, 23, 27, 31],
                [31, 27, 23, 18, 14, 10, 6, 2, -3, -7, -12, -17, -22, -27, -31])
CHECK = [+3, -5, +8, -12, +16, -20, +24, -31, +31, -27, +6, -9, +13, -18, +1]
STEP_LOW, STEP_HIGH = 0.9e-3, 2.3e-3


def main():
    corner = bench.Corner()

    # the one-slice blocks run in a second ngspice process beside the column
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = pool.submit(lambda: (blocks.ladder_taps(corner), blocks.noise(corner),
                                   blocks.input_capacitance_curve(corner), blocks.aperture(corner)))

        def parameters_from(taps, zero, calibrated):
            ladder, (noise, _, _), (cin_offsets, cin_values), delay = job.result()
            return model.Parameters(
                corner=corner.name, temp=corner.temp, taps=ladder.tolist(), offsets=(zero - taps).tolist(),
                trim_codes=[code for codes in CALIBRATIONS for code in codes],
                trim_taps=np.tile(taps, len(CALIBRATIONS)).tolist(),
                trim_shifts=np.concatenate([measured - zero for measured in calibrated]).tolist(),
                noise=float(noise), cin_offsets=cin_offsets.tolist(), cin_values=cin_values.tolist(),
                bus=blocks.bus_capacitance(), aperture=float(delay))

        taps, zero, calibrated, checked, parameters = blocks.column(corner, CALIBRATIONS, CHECK, parameters_from)
        _, (_, gain, output), _, _ = job.result()

    parameters.save(corner.folder / "model_parameters.json")
    predicted = model.thresholds(parameters, CHECK)
    error = predicted - checked
    steps = (checked - zero) / np.array(CHECK)
    wrong = int(np.sum((steps < STEP_LOW) | (steps > STEP_HIGH)))

    print("* slice  tap (V)  offset (mV)  code  model (V)  transistors (V)  error (mV)  step (mV)")
    for k, tap, offset, code, value, measured, miss, step in zip(
            bench.SLICES, parameters.taps, parameters.offsets, CHECK, predicted, checked, error, steps):
        print(f"* {k:5d}  {tap:.5f}  {offset * 1e3:+9.2f}  {code:+4d}  {value:.5f}  {measured:.5f}"
              f"  {miss * 1e3:+7.2f}  {step * 1e3:+.3f}")
    print("* trim shift at the calibration codes, measured and fitted:")
    fitted = model.trim_shift(parameters, parameters.trim_codes, parameters.trim_taps)
    for code, tap, shift, fit in zip(parameters.trim_codes, parameters.trim_taps, parameters.trim_shifts, fitted):
        print(f"*   {code:+3d} at {tap:.4f} V: {shift * 1e3:+8.2f} mV, fitted {fit * 1e3:+8.2f} mV")
    for sign, (step, tilt, bow, flip) in model.trim_coefficients(parameters).items():
        print(f"* {'raising' if sign > 0 else 'lowering'} codes: step {step * 1e3:.4f} mV, "
              f"tilt {tilt * 1e3:+.4f} mV/V, bow {bow * 1e6:+.3f} uV, flip {flip * 1e3:+.3f} mV")
    print(f"* noise: {output * 1e6:.1f} uV rms between the summing nodes from {blocks.NOISE_BAND[0]:g} to "
          f"{blocks.NOISE_BAND[1]:g} Hz over a gain of {gain:.2f} from VIN, tracking (.noise estimate)")
    levels = np.linspace(model.LOW, model.HIGH, 41)
    curve = model.input_capacitance(parameters, levels)
    for level, value in zip(levels[::4], curve[::4]):
        print(f"* C_in({level:.3f} V) = {value * 1e15:.1f} fF")

    codes = model.search(parameters, votes=3, noise=parameters.noise, random=np.random.default_rng(1))
    print("* codes of the model's search: " + " ".join(f"{code:+d}" for code in codes))
    lowering, raising = model.trim_step(parameters)

    bench.figure("threshold_error_mv", float(np.max(np.abs(error))) * 1e3)
    bench.figure("sndr_db", model.nyquist_sndr(parameters, codes))
    bench.figure("wrong_trim_slices", wrong)
    bench.figure("trim_step_lowering_mv", lowering * 1e3)
    bench.figure("trim_step_raising_mv", raising * 1e3)
    bench.figure("trim_flip_mv", model.trim_coefficients(parameters)[1][3] * 1e3)
    bench.figure("offset_mv", float(np.mean(parameters.offsets)) * 1e3)
    bench.figure("noise_uv", parameters.noise * 1e6)
    bench.figure("aperture_ps", parameters.aperture * 1e12)
    bench.figure("cin_max_pf", float(curve.max()) * 1e12)
    bench.figure("cin_variation_pf", float(np.ptp(curve)) * 1e12)


if __name__ == "__main__":
    main()
