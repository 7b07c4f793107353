# ----------------------------------------------------------------------------
# plot_system.py      Datasheet plots from a system bench run
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# The scripts run from a checkout rather than an installed package, so the
# project root goes on the path ahead of the caeltone imports.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from caeltone import MeasureError
from caeltone import spectrum
from caeltone.measure import Parser, window
from caeltone.rawfile import read_raw

TITLE    = "system bench, tt, nominal devices, mixer/dac/sense extracted"
SIZE     = (6, 3.5)
DPI      = 100
LOAD     = 100.0
TOP      = 12e9
FLOOR    = 140.0
AVERAGE  = 1e-9
SETTLED  = 4e-9
SUBSTEPS = 100

# key, label, frequency, label side
MARKED = [
    ("ft",       "LO feedthrough", spectrum.LO,       "right"),
    ("sideband", "sideband",       spectrum.SIDEBAND, "left"),
    ("im3",      "LO+3fbb",        spectrum.IM3,      "left"),
]

LOG_VALUE = re.compile(r"^\s*(t_release|t_done|code_final)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


# ============================================================================
# Helpers
# ============================================================================

def dbm(amplitude):
    return 10 * np.log10(np.square(amplitude) / (2 * LOAD) / 1e-3)


def check_span(time, start, stop):
    if not start < stop:
        raise MeasureError(f"span {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] - spectrum.EDGE_TOLERANCE or stop > time[-1] + spectrum.EDGE_TOLERANCE:
        raise MeasureError(f"span {start:.6g} to {stop:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")


def blocks(time, values, start, stop, length, reduce):
    count = int(round((stop - start) / length))
    grid = start + (stop - start) * np.arange(count * SUBSTEPS) / (count * SUBSTEPS)
    samples = np.interp(grid, time, values).reshape(count, SUBSTEPS)
    centres = start + length * (np.arange(count) + 0.5)
    return centres, reduce(samples, axis=1)


def read_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {name: float(value) for name, value in LOG_VALUE.findall(text)}
    missing = [name for name in ("t_release", "t_done", "code_final") if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in the log")
    return values


def save(figure, out):
    figure.tight_layout()
    try:
        figure.savefig(out, dpi=DPI)
    except OSError as error:
        raise MeasureError(f"{out}: {error.strerror}") from None
    plt.close(figure)


# ============================================================================
# Spectrum
# ============================================================================

def plot_spectrum(arguments):
    start, stop = window(arguments.window)
    raw = read_raw(arguments.raw)
    time, vant, vgate = raw.time, raw.vector("vant"), raw.vector("vgate")

    samples = spectrum.resample(time, vant, start, stop)
    count = len(samples)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    frequency = np.fft.rfftfreq(count, spectrum.STEP)
    keep = (frequency > 0) & (frequency <= TOP)
    frequency, level = frequency[keep], dbm(np.maximum(amplitude[keep], 1e-30))

    # marked tones, as the post script takes them
    tones = [(key, name, at, side, spectrum.tone_amplitude(time, vant, start, stop, at)) for key, name, at, side in MARKED]
    sideband = tones[1][4]
    if sideband == 0:
        raise MeasureError("sideband amplitude is zero")
    baseband = spectrum.tone_amplitude(time, vgate, start, stop, spectrum.BASEBAND)
    bottom = dbm(sideband) - FLOOR
    level = np.maximum(level, bottom)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency / 1e9, bottom, level, linewidth=1)
    for key, name, at, side, value in tones:
        mark = max(dbm(value), bottom) if value > 0 else bottom
        shift = -8 if side == "right" else 8
        axes.plot(at / 1e9, mark, "o", fillstyle="none")
        axes.annotate(f"{name}\n{mark:.1f} dBm", (at / 1e9, mark), textcoords="offset points", xytext=(shift, 0), fontsize=8, va="center", ha=side)
    axes.set_xlim(0, TOP / 1e9)
    axes.set_ylim(bottom, dbm(sideband) + 15)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 100 ohm (dBm)")
    axes.set_title(f"{arguments.title}\nantenna, {start * 1e9:g} to {stop * 1e9:g} ns", fontsize=10)
    axes.grid(True)
    save(figure, arguments.out)

    for key, name, at, side, value in tones:
        print(f"{key + '_dbm':<14} = {dbm(value) if value > 0 else -np.inf:.2f}")
    for key, name, at, side, value in tones[::2]:
        print(f"{key + '_dbc':<14} = {spectrum.ratio_db(value, sideband, key):.2f}")
    print(f"{'gain_db':<14} = {spectrum.ratio_db(sideband, baseband, 'gain_db'):.2f}")
    print(f"{'gate_mv':<14} = {baseband * 1e3:.2f}")


# ============================================================================
# Calibration
# ============================================================================

def plot_calibration(arguments):
    start, stop = window(arguments.span)
    raw = read_raw(arguments.raw)
    log = read_log(arguments.log)
    time, vant, vgate = raw.time, raw.vector("vant"), raw.vector("vgate")
    check_span(time, start, stop)

    inside = (time >= start) & (time <= stop)
    centres, mean = blocks(time, vgate, start, stop, AVERAGE, np.mean)
    final = np.mean(np.interp(np.linspace(stop - SETTLED, stop, 4001), time, vgate))
    envelope_time, envelope = blocks(time, np.abs(vant), time[0], time[-1], AVERAGE, np.max)

    figure, (gate, antenna) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2, 1))
    gate.plot(time[inside] * 1e9, vgate[inside] * 1e3, linewidth=0.5, color="0.75", label="vgate")
    gate.plot(centres * 1e9, mean * 1e3, linewidth=1, label="1 ns mean")
    for name, label in (("t_release", "reset release"), ("t_done", "done")):
        for axes in (gate, antenna):
            axes.axvline(log[name] * 1e9, linestyle="--", linewidth=0.8, color="k")
        gate.annotate(label, (log[name] * 1e9, 1), xycoords=("data", "axes fraction"), xytext=(3, -3), textcoords="offset points", fontsize=8, va="top")
    gate.set_ylabel("gp - gn (mV)")
    gate.set_title(f"{arguments.title}\nfinal code {int(log['code_final'])}, {final * 1e3:.3f} mV at {stop * 1e9:g} ns", fontsize=10)
    gate.legend(fontsize=8, loc="lower right")
    gate.grid(True)

    antenna.semilogy(envelope_time * 1e9, envelope * 1e3, linewidth=1)
    antenna.set_xlim(start * 1e9, time[-1] * 1e9)
    antenna.set_xlabel("time (ns)")
    antenna.set_ylabel("|vant| peak (mV)")
    antenna.grid(True)
    save(figure, arguments.out)

    print(f"t_release_ns   = {log['t_release'] * 1e9:.2f}")
    print(f"t_done_ns      = {log['t_done'] * 1e9:.2f}")
    print(f"code_final     = {int(log['code_final'])}")
    print(f"final_gate_mv  = {final * 1e3:.3f}")


# ============================================================================
# Command line
# ============================================================================

def parser():
    top = Parser(prog="python3 scripts/plot_system.py", description="Datasheet plots from a system bench raw file (vectors vant and vgate).")
    plots = top.add_subparsers(dest="plot", required=True, parser_class=Parser)

    spectrum_plot = plots.add_parser("spectrum", help="antenna spectrum after calibration")
    spectrum_plot.add_argument("raw", help="system.raw of the run")
    spectrum_plot.add_argument("out", help="PNG to write")
    spectrum_plot.add_argument("--window", nargs=2, default=["1020n", "1040n"], metavar=("START", "STOP"))
    spectrum_plot.add_argument("--title", default=TITLE)
    spectrum_plot.set_defaults(plot_function=plot_spectrum)

    calibration = plots.add_parser("calibration", help="gate difference through the search")
    calibration.add_argument("raw", help="system.raw of the run")
    calibration.add_argument("out", help="PNG to write")
    calibration.add_argument("--log", required=True, help="run.log of the same run, for the meas results")
    calibration.add_argument("--span", nargs=2, default=["60n", "1000n"], metavar=("START", "STOP"))
    calibration.add_argument("--title", default=TITLE)
    calibration.set_defaults(plot_function=plot_calibration)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        arguments.plot_function(arguments)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
