import os
import re
import sys
from pathlib import Path

import numpy as np

from letra.spice import Session

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/letra_slice.spice", "spice/letra_array.spice", "spice/letra_flash.spice"]
SLICES = range(1, 16)
PERIOD = 10e-9
TYPICAL = {"vdd": 3.3, "vddd": 1.2, "temp": 27.0}


class Corner:
    """The corner that signoff hands to a command bench, read from its environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP", "SIGNOFF_VDDD", "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vddd = float(environ["SIGNOFF_VDDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")

    def conditions(self):
        return {"vdd": self.vdd, "vddd": self.vddd, "temp": self.temp}


# kit library sections that have a _mismatch twin; the diode library has none
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)((?:mos_(?:tt|ss|ff|sf|fs))|(?:(?:res|cap|hbt)_(?:typ|wcs|bcs)))\s*$",
                              re.IGNORECASE)


def mismatch_header(text, seed):
    """The corner's header with every MOS, resistor, capacitor and HBT section drawing mismatch.

    The seed is fixed, so each run and each reset draws the same devices.
    """
    lines, changed = [], set()
    for line in text.splitlines():
        match = MISMATCH_SECTION.match(line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            changed.add(match.group(2).split("_")[0].lower())
        elif re.match(r"^\.lib\s+\S+\s+(?:mos|res)_\S+", line, re.IGNORECASE):
            raise ValueError(f"the header's section cannot draw mismatch: {line}")
        if re.match(r"^\.option\s+seed\s*=", line, re.IGNORECASE):
            continue
        lines.append(line)
    missing = {"mos", "res"} - changed
    if missing:
        raise ValueError(f"the header has no {' or '.join(sorted(missing))} section to draw mismatch from")
    return "\n".join(lines + [f".option seed={int(seed)}"]) + "\n"


def deck(corner, name, body, options="reltol=1e-4 method=gear", levels=LEVELS, solver="klu", header=None,
         schematic=False):
    """Write a deck that loads the corner, the cells and the project's levels above them.

    KLU keeps its fill-in low at -20 C, where Sparse 1.3's pivoting filled the converter's
    matrix seven times over and each time point cost four times as much (design notes).
    Where signoff hands over an extracted letra_slice, it replaces the schematic level and each
    slice gets its drawn wells' junctions, unless the deck asks for the schematic slice.
    """
    netlist = corner.netlist
    levels = [str(level) for level in levels]
    extra = []
    cells = netlist.read_text()
    if extracted_slice(cells):
        # a well net missing from the extraction would leave the junctions on nodes of their own
        words = set(re.findall(r"\S+", cells.lower()))
        if not {"xpreamp_w1", "xpreamp_w2"} <= words:
            raise SystemExit(f"{netlist}: the extracted letra_slice has no net xpreamp_w1 or xpreamp_w2")
        if schematic:
            netlist = corner.folder / f"{name}_cells.spice"
            netlist.write_text(without_subcircuit(cells, "letra_slice"))
        else:
            levels = [level for level in levels if Path(level).name != "letra_slice.spice"]
            extra = [f".include {WELLS}"] + [f"xwells_{path.replace('.', '_')} {path}.xpreamp_w1 {path}.xpreamp_w2 "
                                              "vss letra_slice_wells" for path in slice_paths(body)]
            if not WELLS.is_file():
                raise SystemExit(f"{WELLS} is missing: run make layout")
    lines = [f"* {name}", f".include {header or corner.header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in levels] + extra
    lines += [f".option {options}", f".option {solver}", body, ".end"]
    path = corner.folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


WELLS = ROOT / "build/layout/letra_slice_wells.spice"
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def extracted_slice(text):
    """True where the cells' netlist defines letra_slice itself, as signoff does for a drawn slice."""
    return any(match.lower() == "letra_slice" for match in SUBCIRCUIT.findall(text))


def without_subcircuit(text, cell):
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def slice_paths(body):
    """Instance paths of every slice in a bench body, through letra_flash and letra_array."""
    paths = []
    for line in body.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].lower().startswith("x"):
            continue
        name, cell = words[0].lower(), words[-1].lower()
        if cell == "letra_slice":
            paths.append(name)
        elif cell == "letra_array":
            paths += [f"{name}.xslice{k}" for k in SLICES]
        elif cell == "letra_flash":
            paths += [f"{name}.xarray.xslice{k}" for k in SLICES]
    if not paths:
        raise SystemExit("the bench holds no letra_slice, letra_array or letra_flash")
    return paths


def session(corner, name):
    """An ngspice session whose operating points come from a power-up transient.

    Newton's homotopies found no operating point for the converter with its faster clock path
    and sense stage, because every shifter and latch starts at its metastable point (design
    notes), so each run powers up from zero as the chip does.
    """
    log = open(corner.folder / f"{name}.log", "a")
    simulator = Session(cwd=corner.folder, log=lambda line: print(line, file=log, flush=True))
    simulator.log_file = log
    simulator.power_up()
    return simulator


def apply(simulator, conditions, clocked=True):
    """Set the supplies, the clock swing and the temperature for the next run."""
    simulator.command(f"alter vdda dc={conditions['vdd']}")
    simulator.command(f"alter vddl dc={conditions['vddd']}")
    if clocked:
        simulator.command(f"alter @vclock[pulse] = [ 0 {conditions['vddd']} {PERIOD / 2 - 50e-12} 100e-12 100e-12 "
                          f"{PERIOD / 2 - 100e-12} {PERIOD} ]")
    simulator.temperature(conditions["temp"])


class Stepper:
    """One transient run cycle by cycle: sources are set before a cycle and the outputs read after it.

    Values set after cycle n act from 4.5 ns after its deciding edge (pause), through the next
    track phase, so the next decision sees them settled. Each condition costs one operating point only.
    """

    def __init__(self, simulator, outputs, level, span=20e-6, step=100e-12, pause=4.5e-9):
        self.simulator = simulator
        self.pause = pause
        self.outputs = list(outputs)
        self.level = level
        self.span = span
        self.step = step
        self.cycle = -1

    def set(self, values):
        for source, value in values.items():
            self.simulator.command(f"alter {source} dc={value:.9g}")

    def run(self, values=None):
        """Decide one cycle and return the outputs, sampled a pause after its edge."""
        if values:
            self.set(values)
        self.cycle += 1
        until = edge(self.cycle) + self.pause
        if self.cycle == 0:
            self.simulator.advance(until, self.step, self.span)
        else:
            self.simulator.advance(until)
        return np.array([self.simulator.last(f"v({node})") > self.level / 2 for node in self.outputs])


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise SystemExit(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def supplies(vin, clocked=True, ripple=False):
    """Bench sources: supplies, references through 10 ohm, bias current and clock through 1 kohm."""
    # the ripple source sits under the supply: stacked the other way, KLU found the first matrix
    # of the operating point singular (design notes)
    analog = "vdda vdda 0 {vdd}" if not ripple else (
        "vdda vdda vdda_ripple {vdd}\nvripple vdda_ripple 0 pulse({-0.025*ripple} {0.025*ripple} {phase} 1n 1n 19n 40n)")
    clock = f"pulse(0 {{vddd}} {PERIOD / 2 - 50e-12} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})" if clocked else "0"
    return f"""
{analog}
vddl vddl 0 {{vddd}}
vss vss 0 0
ibias vdda ibias 20u
vrefp refp 0 1.8
rrefp refp vrefp 10
vrefn refn 0 0.8
rrefn refn vrefn 10
vclock clock 0 {clock}
rclock clock clk 1k
{vin}
"""


def pins(pin, parameter):
    """A static 1.2 V control pin driven from a parameter (0 or 1) through 1 kohm."""
    return f"v{pin} {pin}_source 0 {{{parameter}*vddd}}\nr{pin} {pin}_source {pin} 1k\n"


def trim_pins(slices=SLICES):
    text = ""
    for k in slices:
        text += pins(f"trim_sign{k}", f"sign{k}")
        for bit in range(5):
            text += pins(f"trim_mag{k}_{bit}", f"mag{k}_{bit}")
    return text


def trim_parameters(slices=SLICES):
    return ".param " + " ".join([f"sign{k}=0" for k in slices] + [f"mag{k}_{bit}=0" for k in slices for bit in range(5)])


def code_levels(codes, vddd):
    """Pin levels of signed trim codes (sign 1 raises the threshold), keyed by their sources."""
    levels = {}
    for k, (sign, magnitude) in codes.items():
        if not 0 <= magnitude <= 31 or sign not in (0, 1):
            raise ValueError(f"slice {k}: trim code {sign} {magnitude} out of range")
        levels[f"vtrim_sign{k}"] = sign * vddd
        for bit in range(5):
            levels[f"vtrim_mag{k}_{bit}"] = vddd * ((magnitude >> bit) & 1)
    return levels


def flip_flop_load(node):
    """The D pin of the kit's sg13g2_dfrbp_1, as its two input devices."""
    return (f"xload_n_{node} vss {node} vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1\n"
            f"xload_p_{node} vddl {node} vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1\n")


def bits_at(simulator, nodes, times, level):
    """Logic values of nodes at given times, from a transient just run."""
    time = simulator.vector("time")
    values = []
    for node in nodes:
        wave = simulator.vector(f"v({node})")
        values.append(np.interp(times, time, wave) > level / 2)
    return np.array(values, dtype=int).T


def fail(message):
    print(message, file=sys.stderr)
    raise SystemExit(1)


def control_ports():
    down = range(15, 0, -1)
    return (["VREFP", "VREFN", "IBIAS", "CLK", "TRIM_MODE"] + [f"TRIM_SIGN{k}" for k in down]
            + [f"TRIM_MAG{k}_{bit}" for k in down for bit in range(4, -1, -1)]
            + [f"Q{k}" for k in down] + ["VDDA", "VDDL", "VSS"])


def flash_instance(name="xdut"):
    return f"{name} vin " + " ".join(port.lower() for port in control_ports()) + " letra_flash\n"


def array_instance(name="xdut"):
    return (f"{name} " + " ".join(f"vin{k}" for k in range(15, 0, -1)) + " "
            + " ".join(port.lower() for port in control_ports()) + " letra_array\n")


def edge(cycle):
    """Time of the rising CLK edge that decides sample cycle, at the pin."""
    return PERIOD / 2 + cycle * PERIOD


def cpu_seconds(simulator):
    """User and system time of the ngspice process so far, from /proc."""
    fields = Path(f"/proc/{simulator.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def slice_body(tap, vin):
    """One slice on its ladder tap, with bias, clock driver and the trim-mode shifter."""
    magnitude = " ".join(f"trim_mag{tap}_{bit}" for bit in range(5))
    text = supplies(vin)
    text += trim_pins([tap]) + pins("trim_mode", "mode_on")
    text += trim_parameters([tap]) + " mode_on=0\n"
    text += "xladder vrefp vrefn " + " ".join(f"tap{k}" for k in SLICES) + " vss letra_ladder\n"
    text += "xbias ibias vbp vbn vdda vddl vss letra_bias\n"
    text += "xclock clk clkl clklb clksb equ trk vdda vddl vss letra_clock_driver\n"
    text += "xmode trim_mode tm tmb vddl vdda vddl vss letra_level_up\n"
    text += (f"xslice vin tap{tap} q tm tmb clkl clklb clksb equ trk vbp vbn trim_sign{tap} {magnitude} "
             "vdda vddl vss letra_slice\n")
    text += flip_flop_load("q")
    return text


def array_body(common, ripple=False):
    """letra_array with its fifteen inputs fed from one node through 400 ohm, each behind its own source."""
    text = supplies(f"vsource vin_source 0 {common}\nrvin vin_source common 400", ripple=ripple)
    text += "".join(f"voffset{k} vin{k} common 0\n" for k in SLICES)
    text += trim_pins() + pins("trim_mode", "mode_on")
    text += trim_parameters() + " mode_on=0" + (" ripple=0 phase=0" if ripple else "") + "\n"
    text += array_instance()
    text += "".join(flip_flop_load(f"q{k}") for k in SLICES)
    text += ".save " + " ".join(f"v(q{k})" for k in SLICES) + "\n"
    return text
