# ----------------------------------------------------------------------------
# measure.py      Spectral figures of the upconvert, system and recal benches
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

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

    system = benches.add_parser("system", help="gain_db, ft_dbc, ft_precal_dbc, im3_dbc, null_code and code_gap")
    system.add_argument("--raw", required=True, help="raw file, relative to SIGNOFF_DIR when that is set")
    system.add_argument("--precal", required=True, nargs=2, metavar=("START", "STOP"))
    system.add_argument("--window", required=True, nargs=2, metavar=("START", "STOP"))
    system.add_argument("--null", required=True, nargs=4, metavar=("START32", "STOP32", "START40", "STOP40"),
                        help="windows with the code held at 32 and at 40")

    recal = benches.add_parser("recal", help="ft_held_dbc, ft_recal_dbc, gain_db and im3_dbc (windows from tone_on)")
    recal.add_argument("--raw", required=True, help="raw file, relative to SIGNOFF_DIR when that is set")
    return top


# ============================================================================
# Figures
# ============================================================================

def bursts(time, tone_on):
    # Each tone burst ends on a whole picosecond in the deck, and its last
    # 20 ns are the window. Its first 20 ns let the gates settle.
    on = tone_on > 0.5
    starts = [time[0]] if on[0] else []
    stops = []
    for index in np.flatnonzero(on[1:] != on[:-1]):
        before, after = tone_on[index], tone_on[index + 1]
        crossing = time[index] + (0.5 - before) / (after - before) * (time[index + 1] - time[index])
        (starts if on[index + 1] else stops).append(crossing)
    if on[-1]:
        stops.append(time[-1])

    if len(starts) != 2:
        raise MeasureError(f"tone_on holds {len(starts)} tone bursts, 2 are needed")
    windows = []
    for start, stop in zip(starts, stops):
        if stop - start < 2 * spectrum.PERIOD - 1e-12:
            raise MeasureError(f"tone burst {start:.6g} to {stop:.6g} s is shorter than {2 * spectrum.PERIOD * 1e9:g} ns")
        stop = math.floor(stop / 1e-12 + 1e-3) * 1e-12
        windows.append((stop - spectrum.PERIOD, stop))
    return windows


def figures(arguments):
    raw = read_raw(locate(arguments.raw))
    time, vant, vgate = raw.time, raw.vector("vant"), raw.vector("vgate")

    if arguments.bench == "recal":
        held, final = bursts(time, raw.vector("tone_on"))
        return {
            "ft_held_dbc":  spectrum.ft_dbc(time, vant, held),
            "ft_recal_dbc": spectrum.ft_dbc(time, vant, final),
            "gain_db":      spectrum.gain_db(time, vant, vgate, final),
            "im3_dbc":      spectrum.im3_dbc(time, vant, final),
        }

    final = window(arguments.window)

    if arguments.bench == "upconvert":
        return {
            "gain_db": spectrum.gain_db(time, vant, vgate, final),
            "im3_dbc": spectrum.im3_dbc(time, vant, final),
        }

    precal = window(arguments.precal)
    low, high = window(arguments.null[:2]), window(arguments.null[2:])
    null = spectrum.null_code(time, vant, low, high)
    return {
        "gain_db":       spectrum.gain_db(time, vant, vgate, final),
        "ft_dbc":        spectrum.ft_dbc(time, vant, final),
        "ft_precal_dbc": spectrum.ft_precal_dbc(time, vant, precal, final),
        "im3_dbc":       spectrum.im3_dbc(time, vant, final),
        "null_code":     null,
        "code_gap":      found_code(time, raw.vector("code"), final) - null,
    }


def found_code(time, code, final):
    """The search's code over the window of the figures, a whole number."""
    inside = (time >= final[0]) & (time <= final[1])
    if not inside.any():
        raise MeasureError("code: no sample in the window")
    low, high = code[inside].min(), code[inside].max()
    if round(low) != round(high) or max(abs(low - round(low)), abs(high - round(high))) > 0.1:
        raise MeasureError(f"code: not one whole code over the window ({low:.3f} to {high:.3f})")
    return round(low)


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
