#!/usr/bin/env python3
import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import measure, model  # noqa: E402

SAMPLES = 16384


def spectrum(parameters, codes):
    """SNDR against input frequency on long records, up to Nyquist."""
    print("input (MHz)  SNDR (dB)")
    for cycles in (163, 1637, 4093, 6553, 8191):
        sndr = model.nyquist_sndr(parameters, codes, samples=SAMPLES, cycles=cycles)
        print(f"{cycles / (SAMPLES * model.SampleAndHold().period) / 1e6:11.2f}  {sndr:9.2f}")


def draws(parameters, sigma, count, seed):
    """DNL and Nyquist SNDR of the trimmed converter over mismatch draws of each slice's offset."""
    random = np.random.default_rng(seed)
    worst, sndr, failing = [], [], 0
    for _ in range(count):
        drawn = replace(parameters, offsets=(np.asarray(parameters.offsets) + random.normal(0, sigma, 15)).tolist())
        codes = model.search(drawn, votes=3, noise=drawn.noise, random=random)
        dnl = measure.dnl(model.thresholds(drawn, codes))
        worst.append(float(np.max(np.abs(dnl))))
        failing += worst[-1] > 0.5
        sndr.append(model.nyquist_sndr(drawn, codes, seed=int(random.integers(1 << 30))))
    worst, sndr = np.array(worst), np.array(sndr)
    print(f"{count} draws of sigma {sigma * 1e3:.2f} mV: largest |DNL| mean {worst.mean():.3f}, "
          f"highest {worst.max():.3f} LSB, {failing} draws above 0.5 LSB")
    print(f"Nyquist SNDR: mean {sndr.mean():.2f} dB, lowest {sndr.min():.2f} dB")


def main():
    parser = argparse.ArgumentParser(description="long records of the converter's model")
    parser.add_argument("parameters", type=Path, help="model_parameters.json of a model bench run")
    parser.add_argument("--sigma-mv", type=float, required=True, help="offset sigma before trim, mV")
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    parameters = model.Parameters.load(arguments.parameters)
    print(f"model of the {parameters.corner} corner from {arguments.parameters}")
    codes = model.search(parameters, votes=3, noise=parameters.noise, random=np.random.default_rng(arguments.seed))
    spectrum(parameters, codes)
    draws(parameters, arguments.sigma_mv * 1e-3, arguments.draws, arguments.seed)


if __name__ == "__main__":
    main()
