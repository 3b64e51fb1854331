import math
from pathlib import Path

import pytest

from letra import cosim, trim
from letra.bench import PERIOD, SLICES, edge
from letra.spice import Session

CASES = Path(__file__).resolve().parent / "cases"
VDDL = 1.2
# every slice a different code, and magnitudes whose bits read differently in reverse order
CODES = {k: (k % 2, (7 * k + 3) % 32) for k in SLICES}
STEP = 1.5e-3


def levels(codes, low=0.03, high=1.17):
    values = {}
    for k, (sign, magnitude) in codes.items():
        values[f"trim_sign{k}"] = high if sign else low
        for bit in range(5):
            values[f"trim_mag{k}_{bit}"] = high if magnitude >> bit & 1 else low
    return values


def test_codes_read_from_pin_levels():
    assert cosim.codes_from_levels(levels(CODES), VDDL) == CODES
    assert cosim.codes_from_levels(levels({k: (1, 22) for k in SLICES}), VDDL)[9] == (1, 22)
    assert cosim.codes_from_levels(levels({k: (0, 1) for k in SLICES}), VDDL)[3] == (0, 1)


def test_code_pins_follow_the_logic_outputs():
    pins = cosim.code_pins()
    assert pins[:2] == ["trim_sign15", "trim_sign14"] and pins[14] == "trim_sign1"
    assert pins[15:21] == ["trim_mag15_4", "trim_mag15_3", "trim_mag15_2", "trim_mag15_1", "trim_mag15_0", "trim_mag14_4"]
    assert pins[-1] == "trim_mag1_0" and len(pins) == 90


def test_missing_pin_fails():
    values = levels(CODES)
    del values["trim_mag7_2"]
    with pytest.raises(ValueError, match="trim_mag7_2"):
        cosim.codes_from_levels(values, VDDL)


@pytest.mark.parametrize("value", [0.6, 0.2, 1.0, math.nan, -0.5])
def test_level_between_the_rails_fails(value):
    values = levels(CODES)
    values["trim_sign4"] = value
    with pytest.raises(ValueError, match="trim_sign4"):
        cosim.codes_from_levels(values, VDDL)


class Fake:
    """Answers the logic's reads: done rises at a given pause, trim_mode falls with it."""

    def __init__(self, done_at=None, mode_stays=False, busy_early=False):
        self.done_at = done_at
        self.mode_stays = mode_stays
        self.busy_early = busy_early
        self.stops = []
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def advance(self, until, step=None, stop=None):
        self.stops.append(until)

    def last(self, name):
        pause = len(self.stops) - 1
        started = any("vstart dc=1.2" in text for text in self.commands)
        done = self.done_at is not None and pause >= self.done_at
        if name == "v(done_bridge)":
            return float(done)
        if name == "v(busy_bridge)":
            return float((started and not done) or self.busy_early)
        if name == "v(trim_mode)":
            return VDDL if self.mode_stays or not done else 0.0
        return levels(CODES)[name[2:-1]]


def test_search_counts_from_the_start_edge_to_done():
    fake = Fake(done_at=33)
    logic = cosim.Logic(fake, VDDL)
    logic.reset()
    codes, cycles = logic.search()
    assert cycles == 32 and codes == CODES
    assert fake.stops[0] == pytest.approx(edge(0) + 4.5e-9) and fake.stops[-1] == pytest.approx(edge(33) + 4.5e-9)
    assert fake.commands[:3] == ["alter vrst_n dc=1.2", "alter vstart dc=1.2", "alter vstart dc=0"]


def test_done_never_rising_fails():
    fake = Fake(done_at=None)
    logic = cosim.Logic(fake, VDDL)
    logic.reset()
    with pytest.raises(RuntimeError, match="done"):
        logic.search(limit=40)
    assert len(fake.stops) == 3 + 39


def test_trim_mode_left_high_fails():
    logic = cosim.Logic(Fake(done_at=33, mode_stays=True), VDDL)
    logic.reset()
    with pytest.raises(RuntimeError, match="trim_mode"):
        logic.search()


def test_busy_before_start_fails():
    with pytest.raises(RuntimeError, match="before its start"):
        cosim.Logic(Fake(busy_early=True), VDDL).reset()


def test_applied_codes_that_differ_fail():
    fake = Fake()
    cosim.check_applied(fake, CODES, VDDL)
    wrong = dict(CODES)
    wrong[5] = (1 - CODES[5][0], CODES[5][1])
    with pytest.raises(RuntimeError, match="slices 5"):
        cosim.check_applied(fake, wrong, VDDL)


def test_garbled_logic_fails_to_compile(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog"):
        cosim.compile_logic(tmp_path, [CASES / "garbled_trim_search.sv"])
    assert not (tmp_path / f"{cosim.TOP}.vvp").exists()


def comparator_deck(folder, offsets):
    """The compiled logic on comparators that decide high when their trimmed threshold lies below the tap."""
    lines = ["* logic on ideal comparators", f"vddl vddl 0 {VDDL}",
             f"vclock clock 0 pulse(0 {VDDL} {PERIOD / 2 - 50e-12} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
             "rclock clock clk 1k", "cclk clk 0 50f", cosim.logic_lines(cosim.compile_logic(folder), VDDL / 2)]
    for k in SLICES:
        magnitude = " + ".join(f"(v(trim_mag{k}_{bit}) > 0.6)*{1 << bit}" for bit in range(5))
        lines += [f"bq{k} q{k}_raw 0 v=v(vddl)*(({offsets[k]:.6g} + ((v(trim_sign{k}) > 0.6) ? 1 : -1)*({magnitude})*{STEP})"
                  " < 0 ? 1 : 0)", f"rq{k} q{k}_raw q{k} 1k", f"cq{k} q{k} 0 20f"]
    lines += [f"c{pin} {pin} 0 20f" for pin in ["trim_mode"] + cosim.code_pins()]
    path = folder / "comparators.spice"
    path.write_text("\n".join(lines + [".end"]) + "\n")
    return path


def test_logic_finds_the_codes_of_the_python_search(tmp_path, monkeypatch):
    # ngspice lowers the case of the deck's strings, which once hid the compiled logic in such a folder
    tmp_path = tmp_path / "Run_Folder"
    tmp_path.mkdir()
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    offsets = {k: (-1) ** k * k * 3.1e-3 + (0.7e-3 if k % 3 == 0 else 0) for k in SLICES}
    offsets[14], offsets[15] = 60e-3, -60e-3
    deck = comparator_deck(tmp_path, offsets)

    def decide(codes):
        return {k: offsets[k] + trim.signed(codes[k]) * STEP < 0 for k in codes}

    with Session(cwd=tmp_path) as simulator:
        simulator.load(deck)
        logic = cosim.Logic(simulator, VDDL)
        logic.reset()
        codes, cycles = logic.search()
        assert cycles == 32
        assert codes == trim.successive_approximation(decide, SLICES)
        assert codes[15] == (1, 31) and codes[14] == (0, 31) and codes[4] == (0, 8)

        # released, the logic leaves the pins to the plain sources
        logic.release()
        simulator.command("alter vtrim_sign2 dc=1.2")
        logic.run()
        logic.run()
        levels_seen = cosim.read_levels(simulator, ["trim_sign2", "trim_sign3", "trim_mag4_3", "trim_mode"])
        assert levels_seen["trim_sign2"] == pytest.approx(VDDL, abs=0.01)
        assert max(abs(levels_seen[pin]) for pin in ["trim_sign3", "trim_mag4_3", "trim_mode"]) < 0.01
