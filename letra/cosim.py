import math
import subprocess
from pathlib import Path

from letra.bench import SLICES, edge

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb/letra_trim_search_cosim.sv", ROOT / "rtl/letra_trim_search.sv"]
TOP = "letra_trim_search_cosim"
BITS = 5
CONTROLS = ["rst_n", "start", "shift", "capture", "load", "sdi"]
FLAGS = ["busy", "done", "sdo"]
EDGE = 100e-12
# a level on a code pin within this fraction of VDDL from a rail reads as that rail
MARGIN = 0.1


def code_pins():
    """Code pins in the order of the logic's outputs: signs from slice 15, then magnitudes from bit 4."""
    down = range(max(SLICES), min(SLICES) - 1, -1)
    return [f"trim_sign{k}" for k in down] + [f"trim_mag{k}_{bit}" for k in down for bit in range(BITS - 1, -1, -1)]


def compile_logic(folder, sources=SOURCES):
    """The search logic and its wrapper compiled for Icarus, which d_cosim loads."""
    target = Path(folder) / f"{TOP}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"iverilog failed on the trim search:\n{result.stdout}{result.stderr}")
    return target


def logic_lines(vvp, threshold):
    """The search logic on the converter's pins, for a deck that ngspice runs in the folder of vvp.

    Each output drives its pin through 1 kohm from a source scaled by the vddl node, in series with a
    plain source of the pin's own name, so that alter can still set the pin while the logic holds it low.
    ngspice lowers the case of the file name in sim_args, so only the name goes in, which is lower case.
    """
    if Path(vvp).name != Path(vvp).name.lower():
        raise ValueError(f"{Path(vvp).name} has upper-case letters, which ngspice would lower")
    inputs = ["clk"] + [f"{name}_in" for name in CONTROLS] + [f"q{k}" for k in sorted(SLICES, reverse=True)]
    pins = ["trim_mode"] + code_pins()
    outputs = ["trim_mode"] + FLAGS + code_pins()
    digital_in = [f"{node}_logic" for node in inputs]
    digital_out = [f"{node}_logic" for node in outputs]
    lines = ["* trim search logic"]
    lines += [f"v{name} {name}_in 0 0" for name in CONTROLS]
    lines += [f"abridge_in [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in",
              f".model logic_in adc_bridge in_low={threshold:.6g} in_high={threshold:.6g} rise_delay=1p fall_delay=1p",
              f"asearch [{' '.join(digital_in)}] [{' '.join(digital_out)}] letra_trim_search",
              f'.model letra_trim_search d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=10p',
              f"abridge_out [{' '.join(digital_out)}] [{' '.join(f'{node}_bridge' for node in outputs)}] logic_out",
              f".model logic_out dac_bridge out_low=0 out_high=1 t_rise={EDGE:.3g} t_fall={EDGE:.3g}"]
    for pin in pins:
        lines += [f"b{pin} {pin}_drive 0 v=v(vddl)*v({pin}_bridge)",
                  f"v{pin} {pin}_source {pin}_drive 0",
                  f"r{pin} {pin}_source {pin} 1k"]
    lines.append(".save " + " ".join(f"v({node})" for node in pins + [f"{flag}_bridge" for flag in FLAGS]))
    return "\n".join(lines) + "\n"


def level_bit(pin, value, vddl):
    if not math.isfinite(value):
        raise ValueError(f"{pin} has no level")
    if abs(value) <= MARGIN * vddl:
        return 0
    if abs(value - vddl) <= MARGIN * vddl:
        return 1
    raise ValueError(f"{pin} at {value:.4g} V is neither low nor high at VDDL {vddl:.4g} V")


def codes_from_levels(levels, vddl):
    """Signed trim codes (sign, magnitude) of every slice from the voltages of its code pins."""
    missing = [pin for pin in code_pins() if pin not in levels]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    codes = {}
    for k in SLICES:
        sign = level_bit(f"trim_sign{k}", levels[f"trim_sign{k}"], vddl)
        magnitude = 0
        for bit in range(BITS):
            magnitude |= level_bit(f"trim_mag{k}_{bit}", levels[f"trim_mag{k}_{bit}"], vddl) << bit
        codes[k] = (sign, magnitude)
    return codes


def read_levels(simulator, pins):
    return {pin: simulator.last(f"v({pin})") for pin in pins}


class Logic:
    """The search logic of a loaded deck, run cycle by cycle in one transient.

    Controls change a pause after an edge, as the bench's other sources do, and act from the next
    edge.
    """

    def __init__(self, simulator, vddl, pause=4.5e-9, span=20e-6, step=100e-12):
        self.simulator = simulator
        self.vddl = vddl
        self.pause = pause
        self.span = span
        self.step = step
        self.cycle = 0

    def run(self):
        until = edge(self.cycle) + self.pause
        if self.cycle == 0:
            self.simulator.advance(until, self.step, self.span)
        else:
            self.simulator.advance(until)
        self.cycle += 1

    def flag(self, name):
        return self.simulator.last(f"v({name}_bridge)") > 0.5

    def drive(self, name, high):
        self.simulator.command(f"alter v{name} dc={self.vddl if high else 0:.9g}")

    def reset(self):
        """Power up with reset held, then release it."""
        self.run()
        self.drive("rst_n", True)
        self.run()
        if self.flag("busy") or self.flag("done"):
            raise RuntimeError("the trim search logic is busy or done before its start")

    def search(self, limit=64):
        """Pulse start and run until done; the codes on the pins and the cycles from the edge that
        takes start to the one that raises done, both included."""
        self.drive("start", True)
        self.run()
        taken = self.cycle - 1
        self.drive("start", False)
        if not self.flag("busy"):
            raise RuntimeError("the trim search logic did not start")
        while not self.flag("done"):
            if self.cycle - taken >= limit:
                raise RuntimeError(f"done did not rise within {limit} cycles of start")
            self.run()
        cycles = self.cycle - taken
        if self.flag("busy"):
            raise RuntimeError("the trim search logic is still busy after done")
        trim_mode = self.simulator.last("v(trim_mode)")
        if level_bit("trim_mode", trim_mode, self.vddl):
            raise RuntimeError(f"trim_mode is still high ({trim_mode:.3g} V) after done")
        return codes_from_levels(read_levels(self.simulator, code_pins()), self.vddl), cycles

    def release(self):
        """Hold the logic in reset, so that its outputs stay low and plain sources set the pins."""
        self.drive("rst_n", False)


def check_applied(simulator, codes, vddl):
    """The codes that the converter saw on its pins at the end of a run."""
    seen = codes_from_levels(read_levels(simulator, code_pins()), vddl)
    wrong = [k for k in SLICES if seen[k] != tuple(codes[k])]
    if wrong:
        raise RuntimeError("code pins differ from the searched codes on slices " + ", ".join(map(str, wrong)))
