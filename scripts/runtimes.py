# ----------------------------------------------------------------------------
# runtimes.py      Run time of each bench at each corner, and their sum
# ----------------------------------------------------------------------------
"""Print the wall time of every run that sign-off runs left behind.

signoff writes each command's line to LOG.cmd as the command starts, and
the command's log LOG is closed when it ends, so the difference of their
times is the command's wall time. A run folder's time is the sum over its
commands (the simulation and its measurement). A fault's command runs the
patched copy, whose runs have folders of their own below it, so its time
is printed but not summed. Every run has one ngspice
thread, so the sum over the runs is the core-seconds that the runs took;
the flow bench's OpenROAD and the model bench's sub-runs are counted by
their wall time too.

    python3 -B scripts/runtimes.py build/signoff/caeltone build/signoff/dac ...
"""

import sys
from pathlib import Path

SHORT = 1.0     # runs under this many seconds are summed in one row


def commands(root):
    """(folder, start, end) of every command under root."""
    found = []
    for cmd in sorted(Path(root).glob("**/*.log.cmd")):
        log = cmd.with_suffix("")
        if not log.exists():
            raise FileNotFoundError(f"{cmd} has no log {log.name}: the run did not end")
        found.append((cmd.parent, cmd.stat().st_mtime, log.stat().st_mtime))
    return found


def holds_others(command, found):
    """True for a command that ran runs of its own in folders below its own,
    as a fault's run of its patched copy does, so that its time overlaps
    theirs."""
    folder, start, end = command
    return any(folder in other.parents and start <= other_start and other_end <= end
               for other, other_start, other_end in found)


def run_times(root):
    """(run folder, seconds, seconds of commands that hold other runs) for
    every folder under root holding a command."""
    found = commands(root)
    folders = {}
    for command in found:
        folder, start, end = command
        own, outer = folders.get(folder, (0.0, 0.0))
        if holds_others(command, found):
            outer += end - start
        else:
            own += end - start
        folders[folder] = (own, outer)
    return sorted((folder, own, outer) for folder, (own, outer) in folders.items())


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
        short = [own for _, own, _ in rows if own < SHORT]
        for folder, own, outer in rows:
            bench = folder.parent.relative_to(root).as_posix()
            if own >= SHORT:
                print(f"{root.name:<14} {bench:<18} {folder.name:<22} {own:8.1f}")
            if outer >= SHORT:
                print(f"{root.name:<14} {bench:<18} {folder.name:<22} {outer:8.1f}"
                      " (holds the runs below it, not summed)")
        if short:
            print(f"{root.name:<14} {'shorter':<18} {f'{len(short)} runs':<22} {sum(short):8.1f}")
        subtotal = sum(own for _, own, _ in rows)
        total += subtotal
        print(f"{root.name:<14} {'all runs':<18} {f'{len(rows)} runs':<22} {subtotal:8.1f}")
    print(f"core-seconds of all runs: {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
