# ----------------------------------------------------------------------------
# measure.py      Spectral figures of the upconvert and system benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from caeltone import MeasureError
from caeltone import spectrum
from caeltone.rawfile import read_raw

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TIME  = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", re.IGNORECASE)


# ============================================================================
# Arguments
# ============================================================================

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def seconds(word):
    match = TIME.fullmatch(word.strip())
    if not match:
        raise MeasureError(f"'{word}' is not a time (60n, 1.02u, 6e-8)")
    return float(match[1]) * SCALE[match[2].lower()]


def window(words):
    start, stop = map(seconds, words)
    return start, stop


def locate(name):
    # The sign-off tool starts a post script in the project root, so a bare
    # name is taken from the run folder that SIGNOFF_DIR names.
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def parser():
    top = Parser(prog="python3 -m caeltone.measure", description="Spectral figures from an ngspice binary raw file (vectors vant and vgate).")
    benches = top.add_subparsers(dest="bench", required=True, parser_class=Parser)

    upconvert = benches.add_parser("upconvert", help="gain_db and im3_dbc")
    upconvert.add_argument("--raw", required=True, help="raw file, relative to SIGNOFF_DIR when that is set")
    upconvert.add_argument("--window", required=True, nargs=2, metavar=("START", "STOP"))

    system = benches.add_parser("system", help="gain_db, ft_dbc, ft_precal_dbc and im3_dbc")
    system.add_argument("--raw", required=True, help="raw file, relative to SIGNOFF_DIR when that is set")
    system.add_argument("--precal", required=True, nargs=2, metavar=("START", "STOP"))
    system.add_argument("--window", required=True, nargs=2, metavar=("START", "STOP"))
    return top


# ============================================================================
# Figures
# ============================================================================

def figures(arguments):
    final = window(arguments.window)
    raw = read_raw(locate(arguments.raw))
    time, vant, vgate = raw.time, raw.vector("vant"), raw.vector("vgate")

    if arguments.bench == "upconvert":
        return {
            "gain_db": spectrum.gain_db(time, vant, vgate, final),
            "im3_dbc": spectrum.im3_dbc(time, vant, final),
        }

    precal = window(arguments.precal)
    return {
        "gain_db":       spectrum.gain_db(time, vant, vgate, final),
        "ft_dbc":        spectrum.ft_dbc(time, vant, final),
        "ft_precal_dbc": spectrum.ft_precal_dbc(time, vant, precal, final),
        "im3_dbc":       spectrum.im3_dbc(time, vant, final),
    }


def main(argv=None):
    try:
        values = figures(parser().parse_args(argv))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
