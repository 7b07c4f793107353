# ----------------------------------------------------------------------------
# results_table.py      Datasheet results tables from sign-off runs
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def fail(message):
    raise SystemExit(f"results_table.py: {message}")


def spec_rows(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    path = Path(config)
    if not path.exists():
        fail(f"missing {path}")
    data = tomllib.loads(path.read_text())
    rows = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += spec_rows(include)
    return rows + data.get("spec", [])


def statuses(table):
    """Status column of signoff's table.md, by the row's about text."""
    if not table.exists():
        fail(f"missing {table}")
    result = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            fail(f"unparsed line in {table}: {line}")
        result[cells[0]] = cells[7]
    return result


def values(path):
    if not path.exists():
        fail(f"missing {path}")
    result = defaultdict(dict)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner, _, sample = record["where"].partition(" ")
            result[record["row"]].setdefault(corner, []).append((float(record["value"]), sample))
    return result


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "printed"


def worst(row, readings):
    numbers = [value for value, _ in readings]
    value = min(numbers) if "min" in row else max(numbers)
    text = f"{value:.4g}"
    return f"{text} ({len(numbers)} runs)" if len(numbers) > 1 else text


def table(config, folder):
    name = Path(config).stem
    rows = spec_rows(config)
    status = statuses(folder / name / "spec" / "table.md")
    measured = values(folder / name / "spec" / "values.csv")

    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 10 8 10 10 10 10 18", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Status"]
    for row in rows:
        readings = measured.get(row["name"], {})
        lines.append(f"   * - {row.get('about', row['name'])} (``{row['name']}``)")
        lines.append(f"     - {limit(row)}{' (stretch)' if row.get('stretch') else ''}")
        lines.append(f"     - {row.get('unit', '') or '-'}")
        for corner in CORNERS:
            lines.append(f"     - {worst(row, readings[corner]) if corner in readings else '-'}")
        lines.append(f"     - {status.get(row.get('about', ''), 'not in table')}")
    return "\n".join(lines)


def printed(config, folder, bench):
    """Every figure that a command bench printed, at each corner."""
    name = Path(config).stem
    figures = defaultdict(dict)
    for corner in CORNERS:
        log = folder / name / "spec" / bench / corner / "command.log"
        if not log.exists():
            fail(f"missing {log}")
        for line in log.read_text().splitlines():
            key, equals, number = line.partition(" = ")
            if equals and key.isidentifier():
                try:
                    figures[key][corner] = float(number)
                except ValueError:
                    fail(f"unparsed line in {log}: {line}")
    if not figures:
        fail(f"bench {bench} printed no figures")

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for key, by_corner in figures.items():
        lines.append(f"   * - ``{key}``")
        lines += [f"     - {by_corner[corner]:.4g}" if corner in by_corner else "     - -" for corner in CORNERS]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="RST tables of every row at every corner from signoff runs.")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="words naming the run, printed above the tables")
    parser.add_argument("--folder", default="build/signoff", help="signoff's output folder")
    parser.add_argument("--printed", action="append", default=[], metavar="CONFIG:BENCH",
                        help="also tabulate every figure a command bench printed")
    parser.add_argument("configs", nargs="+")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    text = [".. Written by scripts/results_table.py from the values and tables of",
            f".. {arguments.run}. Regenerate it, never edit it.", ""]
    for config in arguments.configs:
        name = Path(config).stem
        text += [f"Configuration ``{name}`` ({arguments.run}). A dash marks a corner where the row is not run,",
                 "and a figure over several runs is the worst of the mismatch samples.", "",
                 table(config, folder), ""]
    for item in arguments.printed:
        config, _, bench = item.partition(":")
        text += [f"Figures printed by the ``{bench}`` bench of ``{Path(config).stem}`` ({arguments.run}).", "",
                 printed(config, folder, bench), ""]
    Path(arguments.output).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
