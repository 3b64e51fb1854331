#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("violations", "setup_slack_ns", "hold_slack_ns")


def main():
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        return result.returncode
    printed = set(re.findall(r"^(\w+) = \S+$", result.stdout, re.M))
    missing = [name for name in REQUIRED if name not in printed]
    if missing:
        print(f"flow printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
