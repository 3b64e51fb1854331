#!/usr/bin/env python3
"""Stands in for ngspice -p in tests of the session's reading of output.

Each line of stdin is a command. "echo X" prints X; "op" prints the lines of the next file named
in $FAKE_NGSPICE_OUTPUT (several separated by the path separator, the last one repeating); "quit"
ends; every other command prints nothing. With $FAKE_NGSPICE_COMMANDS set, every command is
appended to that file.
"""
import os
import sys

outputs = os.environ.get("FAKE_NGSPICE_OUTPUT", "").split(os.pathsep)
record = os.environ.get("FAKE_NGSPICE_COMMANDS")
runs = 0
for raw in sys.stdin:
    command = raw.strip()
    if record:
        with open(record, "a") as commands:
            commands.write(command + "\n")
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "op":
        with open(outputs[min(runs, len(outputs) - 1)]) as canned:
            sys.stdout.write(canned.read())
        sys.stdout.flush()
        runs += 1
    elif command == "quit":
        break
