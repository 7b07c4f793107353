# ----------------------------------------------------------------------------
# runtimes.py      Run time of each bench at each corner, and their sum
# ----------------------------------------------------------------------------
"""Print the wall time of every run that sign-off runs left behind.

signoff writes each command's line to LOG.cmd as the command starts, and
the command's log LOG is closed when it ends, so the difference of their
times is the command's wall time. A run folder's time is the sum over its
commands (the simulation and its measurement). Every run has one ngspice
thread, so the sum over the runs is the core-seconds that the runs took;
the flow bench's OpenROAD and the model bench's sub-runs are counted by
their wall time too.

    python3 -B scripts/runtimes.py build/signoff/caeltone build/signoff/dac ...
"""

import sys
from pathlib import Path

SHORT = 1.0     # runs under this many seconds are summed in one row


def run_times(root):
    """(run folder, seconds) for every folder under root holding a command."""
    folders = {}
    for cmd in sorted(Path(root).glob("**/*.log.cmd")):
        log = cmd.with_suffix("")
        if not log.exists():
            raise FileNotFoundError(f"{cmd} has no log {log.name}: the run did not end")
        seconds = log.stat().st_mtime - cmd.stat().st_mtime
        folders[cmd.parent] = folders.get(cmd.parent, 0.0) + seconds
    return sorted(folders.items())


def main(argv):
    roots = [Path(arg) for arg in argv[1:]] or [Path("build/signoff/caeltone")]
    total = 0.0
    print(f"{'configuration':<14} {'bench':<18} {'run':<22} {'seconds':>8}")
    for root in roots:
        try:
            rows = run_times(root)
        except FileNotFoundError as error:
            print(f"runtimes: {error}", file=sys.stderr)
            return 1
        if not rows:
            print(f"runtimes: no runs under {root}", file=sys.stderr)
            return 1
        short = [seconds for _, seconds in rows if seconds < SHORT]
        for folder, seconds in rows:
            if seconds >= SHORT:
                bench = folder.parent.relative_to(root).as_posix()
                print(f"{root.name:<14} {bench:<18} {folder.name:<22} {seconds:8.1f}")
        if short:
            print(f"{root.name:<14} {'shorter':<18} {f'{len(short)} runs':<22} {sum(short):8.1f}")
        subtotal = sum(seconds for _, seconds in rows)
        total += subtotal
        print(f"{root.name:<14} {'all runs':<18} {f'{len(rows)} runs':<22} {subtotal:8.1f}")
    print(f"core-seconds of all runs: {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
