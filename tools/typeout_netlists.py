#!/usr/bin/env python3
"""Types out the regular netlists letra_array and letra_flash."""
from pathlib import Path

SLICES = range(1, 16)
DOWN = range(15, 0, -1)


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def control_ports():
    return (["VREFP", "VREFN", "IBIAS", "CLK", "TRIM_MODE"] + [f"TRIM_SIGN{k}" for k in DOWN]
            + [f"TRIM_MAG{k}_{bit}" for k in DOWN for bit in range(4, -1, -1)]
            + [f"Q{k}" for k in DOWN] + ["VDDA", "VDDL", "VSS"])


def array():
    ports = [f"VIN{k}" for k in DOWN] + control_ports()
    out = ["* ladder, bias, clocks and fifteen slices, each slice input a port of its own",
           wrap(ports, ".subckt letra_array"),
           "xladder VREFP VREFN " + " ".join(f"TAP{k}" for k in SLICES) + " VSS letra_ladder",
           "xbias IBIAS VBP VBN VDDA VDDL VSS letra_bias",
           "xclock CLK CLKL CLKLB CLKSB EQU TRK VDDA VDDL VSS letra_clock_driver",
           "xmode TRIM_MODE TM TMB VDDL VDDA VDDL VSS letra_level_up"]
    for k in SLICES:
        magnitude = " ".join(f"TRIM_MAG{k}_{bit}" for bit in range(5))
        out.append(f"xslice{k} VIN{k} TAP{k} Q{k} TM TMB CLKL CLKLB CLKSB EQU TRK VBP VBN TRIM_SIGN{k} {magnitude} "
                   "VDDA VDDL VSS letra_slice")
    return out + [".ends"]


def flash():
    out = ["* the converter macro, fifteen slice inputs on one VIN bus",
           wrap(["VIN"] + control_ports(), ".subckt letra_flash"),
           wrap(["VIN"] * 15 + control_ports(), "xarray") + " letra_array",
           "XCBUS VIN VSS cparasitic C=60f ; VIN bus along the column, 0.3 to 0.6 mm",
           ".ends"]
    return out


def main():
    root = Path(__file__).resolve().parent.parent
    note = "* typed out by tools/typeout_netlists.py"
    for path, lines in (("spice/letra_array.spice", array()), ("spice/letra_flash.spice", flash())):
        Path(root, path).write_text("\n".join([lines[0], note] + lines[1:]) + "\n")


if __name__ == "__main__":
    main()
