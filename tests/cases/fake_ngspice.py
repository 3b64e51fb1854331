#!/usr/bin/env python3
"""Stands in for ngspice -p in tests of the session's reading of output.

Each line of stdin is a command. "echo X" prints X; "op" prints the lines of the file named by
$FAKE_NGSPICE_OUTPUT; "quit" ends; every other command prints nothing.
"""
import os
import sys

for raw in sys.stdin:
    command = raw.strip()
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "op":
        with open(os.environ["FAKE_NGSPICE_OUTPUT"]) as canned:
            sys.stdout.write(canned.read())
        sys.stdout.flush()
    elif command == "quit":
        break
