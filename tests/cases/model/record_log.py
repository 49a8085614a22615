#!/usr/bin/env python3
# ============================================================================
# record_log.py  -  ngspice log of the wake figure's test deck
# ============================================================================

import subprocess
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
HEADER = "* Recorded by tests/cases/model/record_log.py from sleep_rc.sp with ngspice -b; do not edit.\n"


def main():
    done = subprocess.run(["ngspice", "-b", "sleep_rc.sp"], cwd=FOLDER, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=120)
    if done.returncode != 0:
        print(f"record_log: ngspice exited with {done.returncode}", file=sys.stderr)
        return 1
    (FOLDER / "sleep_rc.log").write_text(HEADER + done.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
