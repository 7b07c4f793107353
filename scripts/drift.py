# ----------------------------------------------------------------------------
# drift.py      Restored code against temperature, then recalibrated
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

CONFIG  = "signoff/caeltone.toml"
FIGURE  = re.compile(r"(\w+)=(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)")
COLUMNS = ["code_held", "ft_held_dbc", "ft_recal_dbc", "code_final", "recal_cycles", "gain_db"]


# ============================================================================
# Runs
# ============================================================================

def simulate(corner, settings, out):
    command = ["signoff", "sim", CONFIG, "recal", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    with open(f"{out}.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    return status, figures(Path(f"{out}.log").read_text(), corner)


def figures(text, corner):
    # the bench's own line, 'recal CORNER SETTINGS: name=value, ...'
    values = {}
    for line in text.splitlines():
        if line.startswith(f"recal {corner}") and ": " in line:
            values.update((name, float(value)) for name, value in FIGURE.findall(line.split(": ", 1)[1]))
    return values


def drift(corner, out):
    search_status, search = simulate(corner, ["temp=27", "load=0"], out / f"{corner}_search")
    if "code_held" not in search:
        return corner, search_status, search, None, {}
    code = int(search["code_held"])
    status, held = simulate(corner, [f"code_in={code}"], out / f"{corner}_held")
    return corner, search_status, search, status, held


# ============================================================================
# Report
# ============================================================================

def cell(values, name):
    return f"{values[name]:.2f}".rstrip("0").rstrip(".") if name in values else "missing"


def report(results, jobs):
    lines = [
        "# Feedthrough drift with a restored code",
        "",
        f"Written by make drift on {date.today():%Y-%m-%d}. At each corner the recal bench",
        "(12 mV offset at bbp) was run twice with nominal devices. The first run is at 27 C",
        "with the corner's process and supply and load low, so the power-up search finds",
        "the code, which is held and measured at 27 C and then recalibrated. The second",
        "run is at the corner's own temperature with that code restored through load,",
        "held and measured, then recalibrated and measured again. The commands were",
        f"`signoff sim {CONFIG} recal --corner CORNER --samples 0 --at temp=27 --at load=0`",
        f"and `... --at code_in=CODE`, {jobs} corners at a time." if jobs > 1 else "and `... --at code_in=CODE`.",
        "",
        "## 1. Results",
        "",
        "The following table gives the feedthrough relative to the 4.5 GHz sideband.",
        "",
        "| Corner | Code at 27 C | At 27 C (dBc) | Held at the corner (dBc) | After recal (dBc) | Code after recal | Recal cycles | Exit status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner, search_status, search, status, held in results:
        code = cell(search, "code_held")
        lines.append(f"| {corner} | {code} | {cell(search, 'ft_held_dbc')} | {cell(held, 'ft_held_dbc')} "
                     f"| {cell(held, 'ft_recal_dbc')} | {cell(held, 'code_final')} | {cell(held, 'recal_cycles')} "
                     f"| {search_status}, {'not run' if status is None else status} |")
        missing = [name for name in COLUMNS if name not in held]
        if search_status or status or missing:
            failures.append(f"- {corner}: search run exit {search_status}, held run "
                            f"{'not run' if status is None else f'exit {status}'}"
                            + (f", missing {', '.join(missing)}" if missing else "") + ".")
    lines += ["", "## 2. Failures", ""]
    lines += failures or ["Every run ended with exit status 0 and printed every figure."]
    return "\n".join(lines) + "\n"


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [corner for corner, *_ in results]
    position = range(len(names))
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for key, label, marker in (("ft_held_dbc", "code from 27 C held", "o"),
                               ("ft_recal_dbc", "after recalibration", "s")):
        values = [held.get(key, float("nan")) for *_, held in results]
        axes.plot(position, values, marker, label=label)
    axes.axhline(-35, color="gray", linestyle="--", label="recal_feedthrough row")
    axes.set_xticks(list(position), names)
    axes.set_ylabel("LO feedthrough (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("report")
    arguments.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold")
    arguments.add_argument("--out", default="build/drift")
    arguments.add_argument("--jobs", type=int, default=2)
    arguments.add_argument("--plot", help="PNG of the held and recalibrated feedthrough")
    options = arguments.parse_args(argv)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda corner: drift(corner, out), options.corners.split(",")))
    Path(options.report).write_text(report(results, options.jobs))
    if options.plot:
        plot(results, options.plot)
    return 0 if all(status == 0 and search_status == 0 and all(name in held for name in COLUMNS)
                    for _, search_status, _, status, held in results) else 1


if __name__ == "__main__":
    sys.exit(main())
