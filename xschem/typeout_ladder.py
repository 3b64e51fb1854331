#!/usr/bin/env python3
import sys
from pathlib import Path

SEGMENTS = 16
PITCH = 140
PIN_X = 400
CAP_X = -300
BUS_X = -480


def wire(x1, y1, x2, y2):
    return f"N {x1} {y1} {x2} {y2} {{}}\n"


def schematic():
    texts = ["T {rppd ladder of sixteen equal segments, VREFN at the bottom} -560 -2400 0 0 0.35 0.35 {}\n",
             "T {typed out by xschem/typeout_ladder.py} -560 -2350 0 0 0.25 0.25 {}\n",
             "T {62.4 ohm, wide so\nthat 1 mA stays far\nbelow the current limit} -15 -75 0 1 0.2 0.2 {}\n"]
    wires, pins, devices = [], [], []

    # string from VREFN up to VREFP
    for k in range(1, SEGMENTS + 1):
        top, bottom = -PITCH * k, -PITCH * (k - 1)
        wires.append(wire(0, top + 40, 0, top) if k == SEGMENTS else wire(0, top + 40, 0, top + 20))
        wires.append(wire(0, top + 100, 0, bottom))
        if k > 1:
            texts.append(f"T {{matched segment}} -15 {top + 65} 0 1 0.2 0.2 {{}}\n")
        devices.append(f"C {{sg13g2_pr/rppd.sym}} 0 {top + 70} 0 0 "
                       f"{{name=R{k} w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}}\n")

    # taps, route capacitors and the VSS bus
    bus = [60]
    for k in range(1, SEGMENTS):
        y = -PITCH * k
        wires += [wire(0, y + 20, 0, y), wire(0, y, PIN_X, y), wire(0, y + 20, CAP_X, y + 20),
                  wire(CAP_X, y + 80, BUS_X, y + 80)]
        bus.append(y + 80)
        devices.append(f"C {{sg13g2_pr/cap_cpara.sym}} {CAP_X} {y + 50} 0 0 "
                       f"{{name=C{k} model=cparasitic C=6f spiceprefix=X}}\n")
        texts.append(f"T {{tap route to slice {k}}} {CAP_X + 80} {y + 25} 0 0 0.2 0.2 {{}}\n")
    bus.sort()
    wires += [wire(BUS_X, a, BUS_X, b) for a, b in zip(bus, bus[1:])]
    wires += [wire(0, 0, PIN_X, 0), wire(0, -PITCH * SEGMENTS, PIN_X, -PITCH * SEGMENTS), wire(BUS_X - 80, 60, BUS_X, 60)]

    pins.append(f"C {{iopin.sym}} {PIN_X} {-PITCH * SEGMENTS} 0 0 {{name=p1 lab=VREFP}}\n")
    pins.append(f"C {{iopin.sym}} {PIN_X} 0 0 0 {{name=p2 lab=VREFN}}\n")
    for k in range(1, SEGMENTS):
        pins.append(f"C {{opin.sym}} {PIN_X} {-PITCH * k} 0 0 {{name=p{k + 2} lab=TAP{k}}}\n")
    pins.append(f"C {{iopin.sym}} {BUS_X - 80} 60 0 1 {{name=p{SEGMENTS + 2} lab=VSS}}\n")

    header = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    return header + "".join(texts + wires + pins + devices)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    (folder / "letra_ladder.sch").write_text(schematic())
