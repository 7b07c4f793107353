# ----------------------------------------------------------------------------
# run_table.py      Figures of each run of one bench, a row each
# ----------------------------------------------------------------------------
"""Print a Markdown table of the figures that each run of a bench printed.

signoff sim leaves one folder for each corner and sample of a bench, under
OUT/spec/BENCH, with the deck's log (run.log) and the post script's
(post.log). Each line "name = number" of either is a figure; a run that
lacks a figure asked for shows "missing" in its cell.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


def figures(folder):
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = match.group(2)
    return found


def order(folder):
    match = SAMPLE.match(folder.name)
    return (match.group(1), int(match.group(2))) if match else (folder.name, 0)


def label(folder):
    match = SAMPLE.match(folder.name)
    return f"{match.group(1)} sample {match.group(2)}" if match else f"{folder.name} nominal"


def main(argv):
    if len(argv) < 3:
        print("usage: run_table.py OUT/spec/BENCH FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    bench, names = Path(argv[1]), argv[2:]
    runs = sorted((path for path in bench.iterdir() if path.is_dir()), key=order) if bench.is_dir() else []
    if not runs:
        print(f"no runs under {bench}", file=sys.stderr)
        return 1
    print("| Run | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for run in runs:
        found = figures(run)
        print(f"| {label(run)} | " + " | ".join(found.get(name, "missing") for name in names) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
