#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from letra import bench, cosim, measure, trim  # noqa: E402

SAMPLES = 160
LOW, HIGH = 0.78, 1.82
SETTLE = 4.5e-9
# one fixed mismatch draw over every slice and the ladder, so that a trim that steps the wrong way
# leaves thresholds tens of millivolts off and the dnl row fails; make ramp-draws sets others
SEED = int(os.environ.get("RAMP_SEED", "1"))
OUTPUTS = [f"q{k}" for k in bench.SLICES]


def staircase(levels):
    """VIN steps 4.5 ns after each deciding edge, once the latch has fired, and holds through track."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels, start=0):
        change = bench.edge(cycle) + SETTLE
        points += [(change, level), (change + 100e-12, levels[min(cycle + 1, len(levels) - 1)])]
    return " ".join(f"{when:.4e} {value:.6f}" for when, value in points)


def ramp_deck(corner, name, levels, header, logic=None):
    body = bench.supplies(f"vsource vin_source 0 pwl({staircase(np.concatenate([levels[:1], levels]))})\n"
                          "rvin vin_source vin 400")
    if logic:
        body += cosim.logic_lines(logic, bench.TYPICAL["vddd"] / 2)
    else:
        body += bench.trim_pins() + bench.pins("trim_mode", "mode_on")
        body += bench.trim_parameters() + " mode_on=0\n"
    body += bench.flash_instance()
    body += "".join(bench.flip_flop_load(node) for node in OUTPUTS)
    body += ".save " + " ".join(f"v({node})" for node in OUTPUTS) + "\n"
    return bench.deck(corner, name, body, options="reltol=1e-3", header=header)


def convert(simulator, corner, codes, samples):
    """Bits of each step of the loaded staircase at the corner's own conditions, and the CPU time taken."""
    bench.apply(simulator, corner.conditions())
    for source, level in (bench.code_levels(codes, corner.vddd) | {"vtrim_mode": 0}).items():
        simulator.command(f"alter {source} dc={level:.9g}")
    started = bench.cpu_seconds(simulator)
    end = bench.edge(samples) + 4.6e-9
    simulator.advance(end - 0.05e-9, 100e-12, end)
    times = [bench.edge(cycle) + 4.4e-9 for cycle in range(1, samples + 1)]
    return bench.bits_at(simulator, OUTPUTS, times, corner.vddd), bench.cpu_seconds(simulator) - started


def convert_deck(corner, name, path, codes, samples):
    with bench.session(corner, name) as simulator:
        simulator.load(path)
        return convert(simulator, corner, codes, samples)


def main():
    corner = bench.Corner()
    levels = np.linspace(LOW, HIGH, SAMPLES)
    header = corner.folder / "header_mismatch.spice"
    try:
        header.write_text(bench.mismatch_header(corner.header.read_text(), SEED))
    except ValueError as error:
        bench.fail(str(error))

    # the upper half of the staircase runs in a second ngspice process beside the first, which shortens
    # the bench's wall time; both decks draw the same mismatch, because they differ only in their VIN
    # source and in the lower deck's search logic, which draws none
    lower, upper = np.array_split(levels, 2)
    try:
        compiled = cosim.compile_logic(corner.folder)
    except RuntimeError as error:
        bench.fail(str(error))
    lower_path = ramp_deck(corner, "ramp", lower, header, compiled)
    upper_path = ramp_deck(corner, "ramp_upper", upper, header)

    with bench.session(corner, "ramp") as simulator:
        simulator.load(lower_path)

        # search in the logic at 27 C and 3.3 V on this corner's process
        typical = bench.TYPICAL["vddd"]
        bench.apply(simulator, bench.TYPICAL)
        # ngspice drops trtol to 1 in a deck with XSPICE parts; the plain upper deck keeps 7
        simulator.command("set xtrtol=7")
        logic = cosim.Logic(simulator, typical)
        try:
            logic.reset()
            started = bench.cpu_seconds(simulator)
            codes, search_cycles = logic.search()
        except (RuntimeError, ValueError) as error:
            bench.fail(f"trim search: {error}")
        search_seconds = bench.cpu_seconds(simulator) - started

        # ngspice cannot start the Verilog run again in the next transient and holds the logic's outputs
        # low there; reset is held as well, and alter sets the lower deck's pins as it does the upper one's
        logic.release()

        # each half starts with one cycle at its first level, then steps once a cycle
        with ThreadPoolExecutor(max_workers=1) as pool:
            upper_job = pool.submit(convert_deck, corner, "ramp_upper", upper_path, codes, len(upper))
            lower_bits, lower_seconds = convert(simulator, corner, codes, len(lower))
            upper_bits, upper_seconds = upper_job.result()
        try:
            cosim.check_applied(simulator, codes, corner.vddd)
        except (RuntimeError, ValueError) as error:
            bench.fail(f"lower half: {error}")
    bits = np.concatenate([lower_bits, upper_bits])
    ramp_seconds = lower_seconds + upper_seconds

    codes_seen, _ = measure.codes_from_bits(bits)
    for level, code, row in zip(levels, codes_seen, bits):
        print(f"* {level:.4f} V  code {code:2d}  {''.join(map(str, row[::-1]))}")
    print(f"* mismatch draw of seed {SEED} over every slice and the ladder")
    for k in bench.SLICES:
        print(f"* slice {k:2d} trim {trim.signed(codes[k]):+d}")
    bench.figure("code_errors", measure.code_errors(levels, bits))
    bench.figure("missing_codes", measure.missing_codes(codes_seen))
    try:
        thresholds = measure.thresholds_from_ramp(levels, codes_seen)
    except ValueError as error:
        print(f"* no DNL: {error}")
    else:
        bench.figure("dnl_lsb", abs(measure.worst_dnl(thresholds)))
        for k, value in zip(bench.SLICES, thresholds):
            bench.figure(f"threshold{k}_mv", value * 1e3)
    bench.figure("resolution_lsb", measure.ramp_resolution(levels) / 0.0625)
    bench.figure("search_cpu_s", search_seconds)
    bench.figure("search_cycles", search_cycles)
    bench.figure("ramp_cpu_s_per_cycle", ramp_seconds / SAMPLES)


if __name__ == "__main__":
    main()
