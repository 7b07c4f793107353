# ----------------------------------------------------------------------------
# runtimes.py      Run time of each bench at each corner
# ----------------------------------------------------------------------------
"""Print the wall time of every simulation run that a sign-off left behind.

A run's time is taken from its folder: the deck is written when the run
starts and the log is closed when ngspice ends.
"""

import sys
from pathlib import Path


def run_times(root):
    for log in sorted(Path(root).glob("**/run.log")):
        deck = log.with_name("run.sp")
        if deck.exists():
            yield log.parent, log.stat().st_mtime - deck.stat().st_mtime


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff/caeltone")
    rows = list(run_times(root))
    if not rows:
        print(f"runtimes: no runs under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<14} {'run':<22} {'seconds':>8}")
    for folder, seconds in rows:
        print(f"{folder.parent.name:<14} {folder.name:<22} {seconds:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
