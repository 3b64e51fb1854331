import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
FAILURE = re.compile(
    r"\berror\b|singular matrix|timestep too small|simulation\(s\) aborted"
    r"|no such command|not available or has zero length|too (?:few|many) args",
    re.IGNORECASE,
)
SINGULAR = re.compile(r"^Warning: singular matrix", re.IGNORECASE)
STEPPED = re.compile(r"^Note: (?:(?:Dynamic gmin|True gmin|spice3 gmin|Source) stepping completed|Transient op finished successfully)$")
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
ROWS = re.compile(r"No\. of Data Rows : (\d+)")


class SpiceError(RuntimeError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def _recovered(lines, index):
    """A singular first matrix of an operating point that stepping or a transient then solved.

    KLU reports the failed first Newton attempt as a singular matrix, where Sparse 1.3 stays
    silent; ngspice then steps gmin or the sources, or runs its transient operating point, and
    says so when that succeeds.
    """
    if not SINGULAR.search(lines[index]):
        return False
    return any(STEPPED.search(line) for line in lines[index + 1:])


def _number(value):
    if isinstance(value, str):
        return value
    return repr(float(value))


class Session:
    """One interactive ngspice process driven over its pipe mode (ngspice -p).

    The process reads its start-up file exactly as a command-line run does, from
    $SPICE_USERINIT_DIR when set and otherwise from the current folder (cwd).
    Every printed line is kept in transcript and passed to log when given.
    """

    def __init__(self, executable="ngspice", cwd=None, log=None):
        self.transcript = []
        self.celsius = None
        self.log = log
        self._pending = []
        self._power_up = None
        self._count = 0
        self._loaded = False
        self._folder = tempfile.mkdtemp(prefix="letra-spice-")
        self.process = subprocess.Popen(
            [executable, "-p"],
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            cwd=cwd,
            text=True,
            errors="replace",
            bufsize=1,
        )

        # with interactive set, a numparam error asks y/n on stdin and eats the next command.
        # num_threads is read when a deck is sourced, so setting it here holds for every load.
        try:
            self.command(
                "unset interactive\n"
                "unset askquit\n"
                "unset wr_vecnames\n"
                "set nomoremode\n"
                "set num_threads=1\n"
                "set numdgt=17"
            )
        except SpiceError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def command(self, text):
        if self.process is None:
            raise SpiceError("the ngspice session is closed")
        self._count += 1
        mark = f"letra-sync-{self._count}"
        sent = [line.strip() for line in text.splitlines() if line.strip()]
        echoes = set(sent) | {f"echo {mark}"}

        try:
            self.process.stdin.write("\n".join(sent) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except OSError:
            self._abandon()
            raise SpiceError(f"ngspice has ended before {text!r}")

        # ngspice echoes each command after its prompt, and the echo is dropped here
        lines = []
        while True:
            raw = self.process.stdout.readline()
            if not raw:
                self._abandon()
                output = "\n".join(lines)
                raise SpiceError(f"ngspice ended during {text!r}:\n{output}", output)
            line = PROMPT.sub("", raw.rstrip("\n")).rstrip()
            if line == mark:
                break
            if not line or line in echoes:
                continue
            lines.append(line)
            self._keep(line)

        output = "\n".join(lines)
        failures = [line for index, line in enumerate(lines) if FAILURE.search(line) and not _recovered(lines, index)]
        if failures:
            raise SpiceError(f"{text!r} failed:\n" + "\n".join(failures), output)
        return output

    def load(self, path):
        path = Path(path).resolve()
        if not path.is_file():
            raise SpiceError(f"no deck at {path}")
        self._pending.clear()

        # every source keeps the circuits and plots before it in memory, and at some
        # gigabytes ngspice prints warnings between the lines read back, so they go first
        if self._loaded:
            self.command("destroy all")
            self.command("remcirc")
        output = self.command(f"source {path}")
        if "Circuit:" not in output:
            raise SpiceError(f"{path} did not load a circuit:\n{output}", output)
        self._loaded = True
        return output

    def power_up(self, settle=1e-6, step=1e-9, first_iteration=False):
        """Find every later operating point as silicon does, by a transient from zero.

        The supplies and sources stand at their values from time zero and the circuit runs for
        settle seconds, with no gmin or source stepping. With first_iteration, plain Newton from
        the deck's nodesets is tried first. ngspice forgets this after each analysis, so it is
        sent again before every one.
        """
        self._power_up = (int(bool(first_iteration)), float(step), float(settle))

    def _operating_point(self, refine=1):
        if self._power_up:
            first, step, settle = self._power_up
            self.command(f"optran {first} 0 0 {_number(step / refine)} {_number(settle)} 0")

    def _start(self, analysis):
        """Run an analysis after its power-up, once more from a ten times finer step if that fails.

        The power-up from zero stopped at its first time point with "timestep too small" for some
        mismatch draws and tolerances, and a 0.1 ns step then ran through (design notes).
        """
        self._operating_point()
        try:
            return self.command(analysis)
        except SpiceError as error:
            if not self._power_up or "Transient op failed" not in error.output:
                raise
        self._operating_point(refine=10)
        return self.command(analysis)

    def alter(self, name, value):
        output = self.command(f"alterparam {name}={_number(value)}")
        self._pending.append(name)
        return output

    def reset(self):
        """Rebuild the circuit from the deck, so that parameter changes take effect.

        The deck is expanded again, and every agauss is drawn again. The draw is
        repeated exactly only when the deck fixes the seed (.option seed=5).
        """
        output = self.command("reset")
        self._pending.clear()
        return output

    def temperature(self, celsius):
        self.celsius = float(celsius)
        return self.command(f"option temp={_number(self.celsius)}")

    def op(self):
        return self._run("op")

    def transient(self, step, stop, start=0):
        return self._run(f"tran {_number(step)} {_number(stop)} {_number(start)}")

    def advance(self, until, step=None, stop=None):
        """Run the transient to the first time point after until, starting it when step and stop are given.

        Sources changed with alter between calls act from the time where the run paused, so one
        transient can serve a whole search without another operating point.
        """
        self.command("delete all")
        self.command(f"stop when time > {_number(until)}")
        if step is not None:
            if self._pending:
                raise SpiceError("alterparam takes effect only after reset()")
            if self.celsius is not None:
                self.command(f"option temp={_number(self.celsius)}")
            output = self._start(f"tran {_number(step)} {_number(stop)}")
        else:
            output = self.command("resume")
        if "interrupted" not in output:
            raise SpiceError(f"the transient ended before {until}:\n{output}", output)
        return output

    def last(self, name):
        """The value of a vector or expression at the last point of the current plot."""
        self.command(f"let letra_last = {name}")
        output = self.command("print length(letra_last)")
        size = re.search(r"^length\(letra_last\) = (\S+)$", output, re.M)
        if not size:
            raise SpiceError(f"no length for {name}:\n{output}", output)
        points = int(float(size.group(1)))
        output = self.command("print letra_last" if points == 1 else f"print letra_last[{points - 1}]")
        match = re.search(r"^letra_last(?:\[\d+\])? = (\S+)$", output, re.M)
        if not match:
            raise SpiceError(f"no value for {name}:\n{output}", output)
        return float(match.group(1))

    def solution(self):
        """Node voltages of the last operating point, for nodesets."""
        output = self.command("print all")
        return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", output, re.M)
                if "#" not in name and "(" not in name}

    def ac(self, start, stop, points=1):
        return self._run(f"ac lin {points} {_number(start)} {_number(stop)}")

    def vector(self, name):
        target = Path(self._folder) / "vector.txt"
        target.unlink(missing_ok=True)
        self.command(f"wrdata {target} {name}")
        if not target.is_file() or target.stat().st_size == 0:
            raise SpiceError(f"ngspice wrote no data for vector {name}")

        # wrdata writes the scale beside the value, so a real vector gives two columns
        data = np.loadtxt(target, ndmin=2)
        if data.shape[1] != 2:
            raise SpiceError(f"{name} is not a single real vector ({data.shape[1]} columns)")
        return data[:, 1]

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        for raw in self.process.stdout:
            line = PROMPT.sub("", raw.rstrip("\n")).rstrip()
            if line and line != "quit":
                self._keep(line)
        self._abandon()

    def _run(self, analysis):
        if self._pending:
            names = ", ".join(self._pending)
            raise SpiceError(f"alterparam of {names} takes effect only after reset()")

        # reset and source fall back to the deck temperature, so it is set before each run
        if self.celsius is not None:
            self.command(f"option temp={_number(self.celsius)}")
        output = self._start(analysis)
        temperatures = [float(value) for value in ANALYSIS.findall(output)]
        rows = [int(value) for value in ROWS.findall(output)]
        if not temperatures or not rows or rows[-1] == 0:
            raise SpiceError(f"{analysis!r} did not run:\n{output}", output)
        if self.celsius is not None and any(abs(value - self.celsius) > 1e-6 for value in temperatures):
            raise SpiceError(f"{analysis!r} ran at TEMP = {temperatures} instead of {self.celsius}", output)
        return output

    def _keep(self, line):
        self.transcript.append(line)
        if self.log:
            self.log(line)

    def _abandon(self):
        self.process.wait()
        self.process.stdout.close()
        if not self.process.stdin.closed:
            try:
                self.process.stdin.close()
            except OSError:
                pass
        self.process = None
        shutil.rmtree(self._folder, ignore_errors=True)
