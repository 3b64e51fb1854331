import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from letra.spice import Session, SpiceError

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = KIT / "osdi"
MODELS = KIT / "models"

NMOS_DECK = """\
one hv nmos at fixed bias
.lib {models}/cornerMOShv.lib {section}
{seed}
.param vgate=1.0 unrelated=1
vd d 0 1.5
vg g 0 {{vgate}}
vx x 0 1
rx x 0 {{unrelated*1k}}
xm d g 0 0 sg13_hv_nmos w=1u l=0.45u
.end
"""

RC_DECK = """\
rc low pass
vin in 0 {source}
r1 in out 1k
c1 out 0 1p
.end
"""

@pytest.fixture(autouse=True)
def startup(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"osdi '{OSDI}/psp103.osdi'\n"
        f"osdi '{OSDI}/r3_cmc.osdi'\n"
        f"osdi '{OSDI}/mosvar.osdi'\n"
    )
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def nmos_deck(folder, section="mos_tt", seed=None):
    line = f".option seed={seed}" if seed is not None else "*"
    return write(folder, f"nmos_{section}_{seed}.cir", NMOS_DECK.format(models=MODELS, section=section, seed=line))


def drain_current(session):
    session.op()
    return -session.vector("i(vd)")[0]


def threads(pid):
    for line in Path(f"/proc/{pid}/status").read_text().splitlines():
        if line.startswith("Threads:"):
            return int(line.split()[1])


# known answer

def test_rc_step_reaches_one_time_constant(tmp_path):
    deck = write(tmp_path, "rc.cir", """\
rc low pass
.param rval=1k
vin in 0 pulse(0 1 0 1f 1f 1 2)
r1 in out {rval}
c1 out 0 1p
.end
""")
    with Session() as session:
        session.load(deck)
        session.transient(1e-12, 3e-9)
        first = np.interp(1e-9, session.vector("time"), session.vector("v(out)"))
        assert first == pytest.approx(1 - math.exp(-1), rel=0.01)

        session.alter("rval", 2e3)
        session.reset()
        session.transient(1e-12, 3e-9)
        second = np.interp(1e-9, session.vector("time"), session.vector("v(out)"))
        assert second == pytest.approx(1 - math.exp(-0.5), rel=0.01)
        assert second / first == pytest.approx((1 - math.exp(-0.5)) / (1 - math.exp(-1)), rel=0.01)


def test_run_after_alter_needs_reset(tmp_path):
    deck = write(tmp_path, "r.cir", "divider\n.param rval=1k\nv1 a 0 1\nr1 a 0 {rval}\n.end\n")
    with Session() as session:
        session.load(deck)
        session.alter("rval", "2k")
        with pytest.raises(SpiceError, match="reset"):
            session.op()


# start-up file and threads

def test_start_up_file_loads_kit_models_like_command_line(tmp_path):
    deck = nmos_deck(tmp_path)
    batch = write(tmp_path, "batch.cir", deck.read_text().replace(
        ".end\n", ".control\nop\nprint -i(vd)\n.endc\n.end\n"))
    run = subprocess.run(["ngspice", "-b", str(batch)], capture_output=True, text=True, check=True)
    printed = [line for line in run.stdout.splitlines() if line.startswith("-i(vd) =")]
    assert len(printed) == 1
    command_line = float(printed[0].split("=")[1])

    with Session() as session:
        assert session.command("echo $num_threads") == "1"
        session.load(deck)
        current = drain_current(session)
        session.transient(1e-9, 2e-7)
        assert threads(session.process.pid) == 1

    assert current > 1e-6
    assert current == pytest.approx(command_line, rel=1e-5)


# mismatch

def test_mismatch_survives_alterparam_and_reset(tmp_path):
    with Session() as session:
        session.load(nmos_deck(tmp_path, "mos_tt"))
        nominal = drain_current(session)

        session.load(nmos_deck(tmp_path, "mos_tt_mismatch", seed=5))
        before = drain_current(session)
        assert -session.vector("i(vx)")[0] == pytest.approx(1e-3)

        session.alter("unrelated", 2)
        session.reset()
        after = drain_current(session)
        assert -session.vector("i(vx)")[0] == pytest.approx(0.5e-3)

    print(f"nominal {nominal:.9e} A, seed 5 before reset {before:.9e} A, after {after:.9e} A")
    assert before != pytest.approx(nominal, rel=1e-4)
    assert after == pytest.approx(before, rel=1e-9)


def test_seeds_draw_different_mismatch(tmp_path):
    currents = {}
    for seed in (5, 7):
        with Session() as session:
            session.load(nmos_deck(tmp_path, "mos_tt_mismatch", seed=seed))
            currents[seed] = drain_current(session)

    print(f"seed 5 {currents[5]:.9e} A, seed 7 {currents[7]:.9e} A")
    assert currents[5] != pytest.approx(currents[7], rel=1e-4)


def test_reset_draws_again_without_seed(tmp_path):
    # two draws of one device can land within 1e-4 of each other (1 of 100 runs did, 7e-5 apart),
    # while a repeated draw solves to the same current within 1e-9, so the bound is 1e-7
    with Session() as session:
        session.load(nmos_deck(tmp_path, "mos_tt_mismatch"))
        before = drain_current(session)
        session.reset()
        after = drain_current(session)

    print(f"no seed, before reset {before:.9e} A, after {after:.9e} A")
    assert after != pytest.approx(before, rel=1e-7)


# temperature

def test_temperature_holds_across_reset(tmp_path):
    deck = write(tmp_path, "tc.cir", """\
resistor with temperature coefficient
.param vsupply=1
v1 a 0 {vsupply}
r1 a 0 1k tc1=1e-3
.end
""")
    with Session() as session:
        session.load(deck)
        session.op()
        assert -session.vector("i(v1)")[0] == pytest.approx(1e-3, rel=1e-9)

        session.temperature(127)
        output = session.op()
        assert "TEMP = 127.0" in output
        assert -session.vector("i(v1)")[0] == pytest.approx(1 / 1.1e3, rel=1e-9)

        session.alter("vsupply", 3.3)
        session.reset()
        session.op()
        assert -session.vector("i(v1)")[0] == pytest.approx(3.3 / 1.1e3, rel=1e-9)


# errors

def test_unknown_model_raises(tmp_path):
    deck = write(tmp_path, "model.cir", "unknown model\nv1 a 0 1\nm1 a a 0 0 nokit_nmos w=1u l=1u\n.end\n")
    with Session() as session:
        with pytest.raises(SpiceError, match="model"):
            session.load(deck)
        with pytest.raises(SpiceError):
            session.op()


def test_syntax_error_raises(tmp_path):
    deck = write(tmp_path, "syntax.cir", "broken expression\n.param x=(1+\nv1 a 0 {x}\n.end\n")
    session = Session()
    with pytest.raises(SpiceError, match="ngspice ended"):
        session.load(deck)
    assert session.process is None
    assert any("Closing" in line for line in session.transcript)


def test_missing_deck_raises(tmp_path):
    deck = write(tmp_path, "r.cir", "divider\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    with Session() as session:
        with pytest.raises(SpiceError, match="no deck"):
            session.load(tmp_path / "absent.cir")
        session.load(deck)

        # a failed source is fatal to ngspice once interactive is unset
        with pytest.raises(SpiceError, match="No such file"):
            session.command(f"source {tmp_path / 'absent.cir'}")
        assert session.process is None


def test_missing_vector_raises(tmp_path):
    deck = write(tmp_path, "r.cir", "divider\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    with Session() as session:
        session.load(deck)
        session.op()
        assert session.vector("v(a)")[0] == pytest.approx(1)
        with pytest.raises(SpiceError, match="nonexistent"):
            session.vector("v(nonexistent)")


def test_failed_run_raises(tmp_path):
    deck = write(tmp_path, "loop.cir", "voltage loop\nv1 a 0 1\nv2 a 0 2\n.end\n")
    with Session() as session:
        with pytest.raises(SpiceError, match="circuits"):
            session.op()
        session.load(deck)
        with pytest.raises(SpiceError, match="singular matrix"):
            session.op()
        with pytest.raises(SpiceError, match="TSTEP"):
            session.transient(0, 1e-9)
        assert session.process is not None


def test_advance_pauses_and_alter_acts_from_the_pause(tmp_path):
    deck = write(tmp_path, "rc.cir", RC_DECK.format(source="dc 1"))
    with Session() as session:
        session.load(deck)
        session.advance(10e-9, 10e-12, 1e-6)
        assert session.last("time") == pytest.approx(10e-9, rel=1e-3)
        assert session.last("v(out)") == pytest.approx(1, abs=1e-6)

        session.command("alter vin dc=2")
        session.advance(11e-9)
        assert session.last("v(out)") == pytest.approx(2 - math.exp(-1), rel=0.01)


def test_last_reads_an_ac_expression(tmp_path):
    deck = write(tmp_path, "rc.cir", RC_DECK.format(source="dc 0 ac 1"))
    response = 1 / (1 + 2j * math.pi * 1e8 * 1e3 * 1e-12)
    with Session() as session:
        session.load(deck)
        session.ac(1e8, 1e8)
        assert session.last("real(v(out))") == pytest.approx(response.real, rel=1e-6)
        assert session.last("imag(v(out))") == pytest.approx(response.imag, rel=1e-6)
        with pytest.raises(SpiceError):
            session.last("v(nowhere)")


def test_loading_again_keeps_one_circuit_and_no_old_plots(tmp_path):
    deck = write(tmp_path, "rc.cir", RC_DECK.format(source="dc 1"))
    with Session() as session:
        for _ in range(3):
            session.load(deck)
            session.op()
        circuits = session.command("setcirc")
        plots = session.command("setplot")
        assert circuits.count("rc low pass") == 1
        assert sum("Operating Point" in line for line in plots.splitlines()) == 1
        assert session.last("v(out)") == pytest.approx(1, abs=1e-9)


# the session's reading of ngspice's messages, against a stand-in that prints typed-in output

FAKE = Path(__file__).resolve().parent / "cases/fake_ngspice.py"
SINGULAR = "Warning: singular matrix:  check node n.xdut.xclock.xp10.nsg13_hv_pmos#SI"
STEPPED = "Note: Dynamic gmin stepping completed"


def fake_op(tmp_path, monkeypatch, lines):
    canned = tmp_path / "output.txt"
    canned.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(canned))
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    script.chmod(0o755)
    with Session(executable=str(script)) as session:
        return session.command("op")


def test_singular_first_matrix_solved_by_gmin_stepping_passes(tmp_path, monkeypatch):
    output = fake_op(tmp_path, monkeypatch, [SINGULAR, "Note: Starting dynamic gmin stepping", STEPPED,
                                             "No. of Data Rows : 1"])
    assert STEPPED in output


def test_singular_matrix_without_stepping_fails(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="singular matrix"):
        fake_op(tmp_path, monkeypatch, [SINGULAR, "No. of Data Rows : 1"])


def test_singular_matrix_after_stepping_fails(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="singular matrix"):
        fake_op(tmp_path, monkeypatch, [STEPPED, SINGULAR, "No. of Data Rows : 1"])


def test_failed_stepping_after_singular_matrix_fails(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="singular matrix"):
        fake_op(tmp_path, monkeypatch, [SINGULAR, "Note: Dynamic gmin stepping failed",
                                        "Note: Source stepping completed but with garbled words"])


def test_aborted_run_fails_even_after_stepping(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="aborted"):
        fake_op(tmp_path, monkeypatch, [SINGULAR, STEPPED, "op simulation(s) aborted"])


def test_singular_first_matrix_solved_by_the_transient_operating_point_passes(tmp_path, monkeypatch):
    solved = "Note: Transient op finished successfully"
    output = fake_op(tmp_path, monkeypatch, [SINGULAR, "Note: Transient op started", solved, "No. of Data Rows : 1"])
    assert solved in output


def test_failed_transient_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="Transient op failed"):
        fake_op(tmp_path, monkeypatch, ["Note: Transient op started", "Error: Transient op failed, timestep too small",
                                        "No. of Data Rows : 1"])


def test_power_up_runs_before_every_analysis(tmp_path):
    deck = write(tmp_path, "rc.cir", RC_DECK.format(source="dc 1"))
    with Session() as session:
        session.load(deck)
        session.power_up(settle=20e-9, step=1e-9)
        first = session.op()
        session.reset()
        second = session.op()
        assert "Transient op finished successfully" in first
        assert "Transient op finished successfully" in second
        assert session.last("v(out)") == pytest.approx(1, abs=1e-6)


def test_operating_point_without_power_up_uses_newton(tmp_path):
    deck = write(tmp_path, "rc.cir", RC_DECK.format(source="dc 1"))
    with Session() as session:
        session.load(deck)
        assert "Transient op" not in session.op()


def fake_power_up(tmp_path, monkeypatch, outputs):
    files = []
    for index, lines in enumerate(outputs):
        canned = tmp_path / f"output{index}.txt"
        canned.write_text("\n".join(lines) + "\n")
        files.append(str(canned))
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", os.pathsep.join(files))
    commands = tmp_path / "commands.txt"
    monkeypatch.setenv("FAKE_NGSPICE_COMMANDS", str(commands))
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    script.chmod(0o755)
    with Session(executable=str(script)) as session:
        session.power_up(settle=1e-6, step=1e-9)
        try:
            return session.op()
        finally:
            fake_power_up.commands = [line for line in commands.read_text().splitlines()
                                      if line.startswith(("optran", "op"))]


POWER_UP_FAILED = ["Note: Transient op started", "Error: Transient op failed, timestep too small"]
POWER_UP_DONE = ["Doing analysis at TEMP = 27.000000", "Note: Transient op finished successfully",
                 "No. of Data Rows : 1"]


def test_failed_power_up_runs_again_from_a_finer_step(tmp_path, monkeypatch):
    output = fake_power_up(tmp_path, monkeypatch, [POWER_UP_FAILED, POWER_UP_DONE])
    assert "finished successfully" in output
    assert fake_power_up.commands == ["optran 0 0 0 1e-09 1e-06 0", "op", "optran 0 0 0 1e-10 1e-06 0", "op"]


def test_power_up_that_fails_twice_fails(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="Transient op failed"):
        fake_power_up(tmp_path, monkeypatch, [POWER_UP_FAILED, POWER_UP_FAILED])
    assert fake_power_up.commands.count("op") == 2


def test_other_failure_of_a_power_up_is_not_run_again(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="aborted"):
        fake_power_up(tmp_path, monkeypatch, [["op simulation(s) aborted"], POWER_UP_DONE])
    assert fake_power_up.commands == ["optran 0 0 0 1e-09 1e-06 0", "op"]
