#!/usr/bin/env python3
"""Picks each corner's worst ripple phase from a phase sweep of the ripple bench."""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/letra_flash.sim.ripple/spec/ripple"
TARGET = ROOT / "benches/ripple_phase.json"


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise SystemExit(f"no {name} in the run")
    return float(match.group(1))


def main():
    worst, unfinished = {}, set()
    for folder in sorted(RUNS.glob("*_phase_*")):
        corner = folder.name.split("_phase_")[0]
        text = (folder / "command.log").read_text()
        if "shift_mv" not in text:
            unfinished.add(corner)
            continue
        shift, phase = figure(text, "shift_mv"), figure(text, "phase_ns")
        print(f"{corner:8s} phase {phase:4.1f} ns  shift {shift:.3f} mV")
        if corner not in worst or shift > worst[corner][0]:
            worst[corner] = (shift, phase)
    swept = {corner for corner in worst if corner not in unfinished}
    if not swept:
        raise SystemExit("no corner has a finished sweep")

    # a corner whose sweep did not finish takes the phase that was worst over the swept ones
    fallback = max((worst[corner] for corner in swept))[1]
    record = {"generated": "by tools/ripple_phase.py from make ripple-phase", "not swept": []}
    for corner in ("typical", "slow", "fast"):
        if corner in swept:
            record[corner] = worst[corner][1]
        else:
            record[corner] = fallback
            record["not swept"].append(corner)
    TARGET.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
