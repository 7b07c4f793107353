# ----------------------------------------------------------------------------
# rawfile.py      Reader for ngspice binary raw files
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caeltone import MeasureError

MARKER = b"Binary:\n"


@dataclass
class RawFile:
    path:  Path
    names: list
    data:  np.ndarray

    @property
    def time(self):
        return self.data[:, 0]

    def vector(self, name):
        # ngspice writes a let copy of a node voltage (let vant = v(a)) as
        # v(vant), so that spelling is accepted when the bare name is absent.
        lowered = [entry.lower() for entry in self.names]
        for spelling in (name.lower(), f"v({name.lower()})"):
            if spelling in lowered:
                break
        else:
            raise MeasureError(f"{self.path}: no vector {name} (has {', '.join(self.names)})")
        values = self.data[:, lowered.index(spelling)]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.path}: vector {name} holds NaN or inf")
        return values


# ============================================================================
# Header
# ============================================================================

def parse_header(text, path):
    lines = text.split("\n")
    fields = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: garbled header line {line[:40]!r}")
        if key == "Variables":
            return fields, lines[number + 1:]
        fields[key.strip()] = value.strip()
    raise MeasureError(f"{path}: header has no Variables line")


def count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no valid '{key}' line") from None
    if value < 2:
        raise MeasureError(f"{path}: '{key}' is {value}, at least 2 are needed")
    return value


def parse_variables(lines, variables, path):
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != variables:
        raise MeasureError(f"{path}: {len(rows)} variable lines for {variables} variables")
    names = []
    for index, row in enumerate(rows):
        if len(row) < 3 or row[0] != str(index):
            raise MeasureError(f"{path}: garbled variable line {' '.join(row)!r}")
        names.append(row[1])
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first variable is {names[0]}, not time")
    return names


# ============================================================================
# File
# ============================================================================

def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    split = content.find(MARKER)
    if split < 0:
        raise MeasureError(f"{path}: not an ngspice binary raw file (no 'Binary:' line)")
    try:
        text = content[:split].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: header is not plain text") from None

    fields, rest = parse_header(text, path)
    flags = fields.get("Flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise MeasureError(f"{path}: flags are '{fields.get('Flags', '')}', a real transient plot is needed")
    variables = count(fields, "No. Variables", path)
    points = count(fields, "No. Points", path)
    names = parse_variables(rest, variables, path)

    body = content[split + len(MARKER):]
    expected = points * variables * 8
    if len(body) != expected:
        raise MeasureError(f"{path}: body has {len(body)} bytes, header promises {expected}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, variables)

    time = data[:, 0]
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not finite and ascending")
    return RawFile(path, names, data)
