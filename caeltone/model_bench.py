# ----------------------------------------------------------------------------
# model_bench.py      Block runs, model figures and the transistor tone
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from caeltone import MeasureError
from caeltone import model
from caeltone import spectrum
from caeltone.rawfile import read_raw

ROOT    = Path(__file__).resolve().parent.parent
DECKS   = ROOT / "benches" / "model"
PACKAGE = ROOT / "benches" / "package.spice"
TOP     = ROOT / "circuits" / "caeltone.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# windows of the decks, in s
TONE_WINDOW  = (60e-9, 80e-9)
NORTON_PLUS  = (62e-9, 66e-9)
NORTON_MINUS = (68e-9, 72e-9)
PAIR_SWEEP   = (60e-9, 120e-9)
TAIL_SWEEP   = (61e-9, 119e-9)
DAC_FIRST    = 200e-9
DAC_CODE     = 40e-9
DAC_READ     = 5e-9
DAC_EDGE     = 0.2e-9
PARALLEL     = 2


# ============================================================================
# Decks
# ============================================================================

def code_sources(bits=6):
    """PWL sources of the code bits: 32 while the bias settles, then 0 to 63."""
    lines = []
    for bit in range(bits):
        level = 1 if bit == bits - 1 else 0
        points = [(0.0, 0), (10e-9, level)]
        for code in range(2 ** bits):
            start = DAC_FIRST + code * DAC_CODE
            new = (code >> bit) & 1
            if new != level:
                points += [(start, level), (start + DAC_EDGE, new)]
                level = new
        pwl = " ".join(f"{time:.4e} {'{vdd}' if value else 0}" for time, value in points)
        lines.append(f"vc{bit} c{bit}s 0 pwl({pwl})")
        lines.append(f"rc{bit} c{bit}s c{bit} 50")
    return "\n".join(lines)


def write_decks(folder, header, netlist):
    """Each deck in a run folder of its own, named after it."""
    names = {}
    for deck in sorted(DECKS.glob("*.sp")):
        text = deck.read_text()
        for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@PACKAGE@", PACKAGE),
                           ("@TOP@", TOP), ("@CODES@", code_sources()),
                           ("@CODE_TIME@", f"{DAC_CODE:g}"), ("@FIRST_CODE@", f"{DAC_FIRST:g}")):
            text = text.replace(key, str(value))
        run_folder = folder / deck.stem
        run_folder.mkdir(exist_ok=True)
        (run_folder / deck.name).write_text(text)
        (run_folder / ".spiceinit").write_text(SPICEINIT)
        names[deck.stem] = run_folder / deck.name
    return names


def simulate(deck):
    folder = deck.parent
    log = folder / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    # ngspice can exit 0 after an error in a .control block
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise MeasureError(f"ngspice failed on {deck}, see {log}")
    return log


# ============================================================================
# Block figures
# ============================================================================

def read_table(path, columns):
    if not path.exists():
        raise MeasureError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns, {columns} expected")
    return data


def impedances(path):
    """Frequency, drain and antenna impedance from a wrdata file of two complex vectors."""
    data = read_table(path, 6)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def dac_levels(raw):
    levels = []
    for code in range(64):
        stop = DAC_FIRST + (code + 1) * DAC_CODE
        inside = (raw.time >= stop - DAC_READ) & (raw.time <= stop)
        if not np.any(inside):
            raise MeasureError(f"dac run holds no samples for code {code}")
        levels.append(np.mean(raw.vector("vgate")[inside]))
    return np.array(levels)


def block_figures(folder):
    figures = {}

    # switched transconductance, LO terms
    norton = read_raw(folder / "norton" / "norton.raw")
    terms = model.switched_transconductance(norton.time, norton.vector("idiff"), norton.vector("vgate"),
                                            NORTON_PLUS, NORTON_MINUS)

    # pair transfer, tail on
    pair = read_raw(folder / "pair" / "pair.raw")
    inside = (pair.time >= PAIR_SWEEP[0]) & (pair.time <= PAIR_SWEEP[1])
    transfer, _ = model.odd_transfer(pair.vector("vgate")[inside], pair.vector("idiff")[inside])
    transconductance = model.small_signal(transfer)
    switching = terms / transconductance

    # inputs to gates, mean of tail on and off
    responses = []
    for state in ("on", "off"):
        data = read_table(folder / "network" / f"gate_{state}.txt", 3)
        responses.append(data[:, 1] + 1j * data[:, 2])
    gate_transfer = model.two_sided(data[:, 0], 0.5 * (responses[0] + responses[1]))
    gate_amplitude = abs(complex(gate_transfer(model.TONE))) * model.AMPLITUDE
    tone = model.tone_harmonics(transfer, gate_amplitude)
    compression = float(transfer(gate_amplitude)) / (transconductance * gate_amplitude)

    # network with the chip's own admittance, mean of tail on and off
    admittance = []
    for state in ("on", "off"):
        frequency, z_drain, _ = impedances(folder / "network" / f"network_{state}.txt")
        admittance.append(model.chip_admittance(frequency, z_drain))
    admittance = 0.5 * (admittance[0] + admittance[1])
    at = np.argmin(np.abs(frequency - (model.LO + model.TONE)))
    conductance, capacitance = model.lumped(frequency[at], admittance[at])

    def z_antenna(f):
        chip = conductance + 2j * np.pi * np.asarray(f) * capacitance
        return model.half_circuit(f, chip)[1]

    # noise estimate, tail held on
    noise = read_table(folder / "network" / "noise_on.txt", 2)[0, 1]
    noise_power = noise ** 2 * model.BIN / model.LOAD

    # DAC levels and the residual after the search
    levels = dac_levels(read_raw(folder / "dac" / "dac.raw"))
    residual = model.worst_residual(levels)

    # LO term of the pair transfer through the switched tail
    switched = read_raw(folder / "switched" / "switched.raw")
    gate, lo_term = model.switched_transfer(switched.time, switched.vector("idiff"),
                                            switched.vector("vgate"), *TAIL_SWEEP)
    lo_transfer, _ = model.odd_transfer(gate, lo_term)
    product = model.tone_harmonics(lo_transfer, gate_amplitude)

    z_lo, z_sideband, z_product = (z_antenna(f) for f in (model.LO, model.LO + model.TONE,
                                                          model.LO + 3 * model.TONE))
    figures["model_gain_db"] = model.conversion_gain_db(z_sideband, switching[1], tone[1], gate_amplitude)
    figures["model_im3_dbc"] = model.product_dbc(z_product, z_sideband, product[3], product[1])
    figures["model_ft_dbc"] = model.feedthrough_dbc(z_lo, z_sideband, transconductance, residual, tone[1])
    figures["switching_lo"] = abs(switching[1])
    figures["switching_mean"] = abs(switching[0])
    figures["pair_gm_ms"] = 1e3 * transconductance
    figures["gate_amplitude_mv"] = 1e3 * gate_amplitude
    figures["chip_cap_ff"] = 1e15 * capacitance
    figures["lsb_mv"] = 1e3 * abs(levels[63] - levels[0]) / 63
    figures["residual_mv"] = 1e3 * residual
    figures["noise_dbm_mhz"] = 10 * np.log10(noise_power / 1e-3)

    # PSD of the bitstream with the residual's LO line
    bit_level = compression * transconductance * model.AMPLITUDE
    centres, power = model.output_psd(model.prbs(), bit_level, transconductance * residual, switching,
                                      z_antenna, noise=noise_power, shaping=gate_transfer)
    figures["psd_peak_dbm_mhz"] = model.peak_dbm(power)
    figures["psd_peak_ghz"] = centres[np.argmax(power)] / 1e9
    np.savetxt(folder / "psd.txt", np.column_stack([centres, 10 * np.log10(power / 1e-3)]),
               header="bin centre (Hz), power into the antenna (dBm in 1 MHz)")
    return figures


def tone_figures(folder):
    raw = read_raw(folder / "tone" / "tone.raw")
    time, vant, vgate = raw.time, raw.vector("vant"), raw.vector("vgate")
    return {
        "transistor_gain_db": spectrum.gain_db(time, vant, vgate, TONE_WINDOW),
        "transistor_im3_dbc": spectrum.im3_dbc(time, vant, TONE_WINDOW),
    }


# ============================================================================
# Command
# ============================================================================

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run(folder, header, netlist):
    decks = write_decks(folder, header, netlist)
    order = ["tone", "switched", "norton", "dac", "pair", "network"]
    missing = set(order) - set(decks)
    if missing:
        raise MeasureError(f"missing decks: {', '.join(sorted(missing))}")
    with ThreadPoolExecutor(PARALLEL) as pool:
        for job in [pool.submit(simulate, decks[name]) for name in order]:
            job.result()

    figures = block_figures(folder)
    figures.update(tone_figures(folder))
    figures["gain_error_db"] = abs(figures["model_gain_db"] - figures["transistor_gain_db"])
    figures["im3_error_db"] = figures["model_im3_dbc"] - figures["transistor_im3_dbc"]

    # model and transistor figures side by side
    first = ["model_gain_db", "transistor_gain_db", "gain_error_db",
             "model_im3_dbc", "transistor_im3_dbc", "im3_error_db"]
    return {name: figures[name] for name in first + [name for name in figures if name not in first]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caeltone.model_bench",
                                     description="Model bench: block runs through the sign-off netlist, "
                                                 "the model's figures and a transistor tone run.")
    parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        figures = run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
