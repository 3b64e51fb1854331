#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from letra import bench, blocks, logic  # noqa: E402

RTL = ROOT / "rtl/letra_trim_search.sv"
SEARCH = ROOT / "tb/letra_trim_search_tb.sv"
RESET = ROOT / "tb/letra_trim_search_reset_tb.sv"
SEED = 1
SEARCHES = 40
SPREAD_UV = 15000
TIMEOUT = 300


def comparator_figures():
    """Trim step and decision noise of one slice, in volts.

    The step is the design's, and the noise the model's .noise estimate of a tracking slice at typical.
    """
    return 1.5e-3, blocks.noise(bench.Corner())[0]


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"{command[0]} failed: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, name, bench, plusargs, names):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(bench), str(RTL)], folder / f"{name}_compile.log")
    text = run(["vvp", "-n", str(image)] + plusargs, folder / f"{name}.log")
    try:
        return text, logic.counts(text, names)
    except ValueError as error:
        raise SystemExit(f"{name} bench, {folder / name}.log: {error}")


def benches(folder, step, noise):
    """Run the search bench and the reset test; return their figures and the failures to show."""
    step_uv, noise_uv = round(step * 1e6), round(noise * 1e6)
    plusargs = [f"+seed={SEED}", f"+step_uv={step_uv}", f"+noise_uv={noise_uv}", f"+searches={SEARCHES}",
                f"+spread_uv={SPREAD_UV}"]
    search_text, search = simulate(folder, "search", SEARCH, plusargs,
                                   ["failures", "searches", "split_votes", "step_uv", "noise_uv"])
    reset_text, reset = simulate(folder, "reset", RESET, [], ["reset_unknowns"])
    if (search["step_uv"], search["noise_uv"]) != (step_uv, noise_uv):
        raise SystemExit(f"the bench ran at {search['step_uv']} uV steps and {search['noise_uv']} uV noise, "
                         f"not {step_uv} and {noise_uv}")
    if search["searches"] < SEARCHES:
        raise SystemExit(f"{search['searches']} searches, fewer than {SEARCHES}")
    shown = [line for line in search_text.splitlines() if line.startswith("failure at")]
    shown += [line for line in reset_text.splitlines() if line.startswith("unknown at")]
    return search | reset, shown


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("SIGNOFF_DIR is unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    step, noise = comparator_figures()
    figures, shown = benches(folder, step, noise)
    for line in shown[:20]:
        print(f"* {line}")
    if len(shown) > 20:
        print(f"* {len(shown) - 20} more in {folder}")
    for name in ("failures", "reset_unknowns", "searches", "split_votes", "noise_uv", "step_uv"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
