# ----------------------------------------------------------------------------
# reduce.py      Parallel fingers merged in an extracted netlist
# ----------------------------------------------------------------------------
"""Merge the parallel fingers of a flat extracted netlist.

Magic writes every gate finger as a device of its own, and every shorted
dummy too, so a drawn block carries several times the devices of its
schematic. Fingers of one model and size on the same four nets (drain and
source in either order) become one instance with m and mult set to the
finger count; dummies whose drain, gate and source are one net are dropped.
Wires, capacitors and resistors pass unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

from caeltone import MeasureError

FET   = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PARAM = re.compile(r"(\w+)=(\S+)")
SIZES = ("w", "l")
SIDES = (("ad", "as"), ("pd", "ps"))


# ============================================================================
# Netlist lines
# ============================================================================

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_fet(line):
    words = line.split()
    if len(words) < 6 or not FET.fullmatch(words[5]):
        return None
    params = dict(PARAM.findall(" ".join(words[6:])))
    if len(params) != len(words) - 6:
        raise MeasureError(f"unreadable parameters: {line}")
    for key in (*SIZES, "ad", "as", "pd", "ps"):
        if key not in params:
            raise MeasureError(f"no {key} on device: {line}")
    if "m" in params or "mult" in params:
        raise MeasureError(f"device already multiplied: {line}")
    drain, gate, source, body = words[1:5]
    return {"name": words[0], "nets": [drain, gate, source, body],
            "model": words[5], "params": params}


# ============================================================================
# Merge
# ============================================================================

def shorted(fet):
    drain, gate, source, _ = fet["nets"]
    return drain == gate == source


def oriented(fet):
    """Drain on the smaller net name, with the sides swapped to follow."""
    drain, gate, source, body = fet["nets"]
    params = {key: float(value) for key, value in fet["params"].items()}
    if source < drain:
        drain, source = source, drain
        for side_d, side_s in SIDES:
            params[side_d], params[side_s] = params[side_s], params[side_d]
    return (drain, gate, source, body), params


def merged_line(name, nets, model, group):
    count = len(group)
    first = group[0]
    sizes = " ".join(f"{key}={first[key]:g}" for key in SIZES)
    sides = " ".join(
        f"{key}={sum(params[key] for params in group) / count:.6g}"
        for pair in SIDES for key in pair)
    line = f"{name} {' '.join(nets)} {model} {sides} {sizes}"
    # mult scales the kit's mismatch term by 1/sqrt(count), which is the
    # spread of the sum of count independent fingers
    if count > 1:
        line += f" m={count} mult={count}"
    return line


def reduce_netlist(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MeasureError("no .ends in the netlist")

    out, groups, order = [], {}, []
    dropped = fingers = 0
    place = None
    for line in lines:
        fet = parse_fet(line) if line[:1] in "Xx" else None
        if fet is None:
            if line.lower().startswith(".ends"):
                place = len(out)
            out.append(line)
            continue
        fingers += 1
        if shorted(fet):
            dropped += 1
            continue
        nets, params = oriented(fet)
        key = (nets, fet["model"], tuple(params[size] for size in SIZES))
        if key not in groups:
            groups[key] = {"name": fet["name"], "params": []}
            order.append(key)
        groups[key]["params"].append(params)

    devices = [merged_line(groups[key]["name"], key[0], key[1], groups[key]["params"])
               for key in order]
    out[place:place] = devices
    summary = (f"* reduced by caeltone.reduce: {fingers} fingers, {dropped} shorted "
               f"dummies dropped, {len(devices)} devices")
    return "\n".join([out[0], summary, *out[1:]]) + "\n", fingers, dropped, len(devices)


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="caeltone.reduce")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.source.is_file():
            raise MeasureError(f"no extracted netlist {args.source}")
        text, fingers, dropped, devices = reduce_netlist(args.source.read_text())
    except MeasureError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"{args.target}: {fingers} fingers -> {devices} devices, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
