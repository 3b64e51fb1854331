import re

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
COUNT = re.compile(r"^\d+$")
FINISHED = re.compile(r"\$finish called at \d+")


def counts(text, names):
    """The counts that a bench printed as "name = N", from a run that reached its $finish.

    Each name must appear exactly once with a whole number. Lines of other names pass.
    """
    if not text:
        raise ValueError("the simulator printed nothing")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not COUNT.match(value.strip()):
            raise ValueError(f"garbled line: {line.strip()!r}")
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")

    if not any(FINISHED.search(line) for line in text.splitlines()):
        raise ValueError("the run ended before its $finish")
    return found
