# ----------------------------------------------------------------------------
# test_measure.py      Command line on synthetic and ngspice raw files
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caeltone import MeasureError
from caeltone.measure import main, seconds
from tests.test_rawfile import write_raw
from tests.test_spectrum import tones, uneven_time

ROOT = Path(__file__).resolve().parents[1]

UPCONVERT = ["upconvert", "--raw", "upconvert.raw", "--window", "60n", "80n"]
NULL      = ["--null", "100n", "120n", "120n", "140n"]
SYSTEM    = ["system", "--raw", "system.raw", "--precal", "20n", "40n", "--window", "60n", "80n"] + NULL


def db(ratio):
    return 20 * math.log10(ratio)


# ============================================================================
# Synthetic benches
# ============================================================================

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    # Tone from 50 ns on, carrier alone before it
    time = uneven_time(100e-9)
    tone = time >= 50e-9
    vant = np.where(tone, tones(time, [(4.5e9, 0.1, 0.3), (4.0e9, 3e-3, 1.1), (5.5e9, 2e-3, -2.0)]), tones(time, [(4.0e9, 20e-3, 0.4)]))
    vgate = np.where(tone, tones(time, [(500e6, 91.2e-3, 0.8)]), 0.0)
    write_raw(tmp_path / "upconvert.raw", {"time": time, "vant": vant, "vgate": vgate})
    write_raw(tmp_path / "system.raw", system_columns())
    return tmp_path


# The system bench's raw file: as above to 100 ns with the search's code 33,
# then the code held at 32 and at 40 for 20 ns each, the tone running. The
# carrier is 1 mV a code from a null at 32.6 along one phase, with 0.2 mV
# that no code cancels at right angles to it.
NULL_AT = 32.6


def system_columns():
    time = uneven_time(140e-9)
    tone = time >= 50e-9
    held = time >= 100e-9
    high = time >= 120e-9
    code = np.where(high, 40.0, np.where(held, 32.0, 33.0))

    def carrier(level):
        along = 1e-3 * (level - NULL_AT)
        return tones(time, [(4.0e9, along, 0.7), (4.0e9, 0.2e-3, 0.7 + math.pi / 2)])

    sideband = tones(time, [(4.5e9, 0.1, 0.3), (5.5e9, 2e-3, -2.0)])
    vant = np.where(held, sideband + carrier(code), np.where(tone, sideband + tones(time, [(4.0e9, 3e-3, 1.1)]), tones(time, [(4.0e9, 20e-3, 0.4)])))
    vgate = np.where(tone, tones(time, [(500e6, 91.2e-3, 0.8)]), 0.0)
    return {"time": time, "vant": vant, "vgate": vgate, "code": code}


# Held burst 20 to 70 ns, recalibrated burst 120 to 200 ns. Each burst
# settles to other levels before its last 20 ns, and the carrier alone runs
# between them, so a window in the wrong place reads a different figure.
RECAL = ["recal", "--raw", "recal.raw"]


@pytest.fixture
def recal_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    write_raw(tmp_path / "recal.raw", recal_columns(uneven_time(200e-9), [(20e-9, 70e-9), (120e-9, 200e-9)]))
    return tmp_path


def recal_columns(time, burst_times):
    tone_on = np.zeros_like(time)
    for start, stop in burst_times:
        tone_on[(time >= start) & (time < stop)] = 1.0
    tone_on[-1] = tone_on[-2]
    regions = [time < 50e-9, time < 70e-9, time < 160e-9, time <= 200e-9]
    vant = np.select(regions, [
        tones(time, [(4.5e9, 0.1, 0.3), (4.0e9, 40e-3, 1.1)]),
        tones(time, [(4.5e9, 0.1, 0.3), (4.0e9, 10e-3, 1.1), (5.5e9, 6e-3, 0.2)]),
        tones(time, [(4.5e9, 0.05, 0.3), (4.0e9, 30e-3, 0.4)]),
        tones(time, [(4.5e9, 0.08, 0.7), (4.0e9, 1e-3, -0.6), (5.5e9, 2e-3, -2.0)]),
    ])
    vgate = np.select(regions, [
        tones(time, [(500e6, 40e-3, 0.8)]),
        tones(time, [(500e6, 60e-3, 0.8)]),
        tones(time, [(500e6, 20e-3, 0.8)]),
        tones(time, [(500e6, 91.2e-3, 0.8)]),
    ])
    return {"time": time, "vant": vant * tone_on, "vgate": vgate * tone_on, "tone_on": tone_on}


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


# ============================================================================
# Figures
# ============================================================================

def test_upconvert(run_folder, capsys):
    assert main(UPCONVERT) == 0
    out = capsys.readouterr().out
    assert [line.split()[0] for line in out.splitlines()] == ["gain_db", "im3_dbc"]
    figures = printed(out)
    assert figures["gain_db"] == pytest.approx(db(0.1 / 0.0912), abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(db(2e-3 / 0.1), abs=0.01)


def test_system(run_folder, capsys):
    assert main(SYSTEM) == 0
    out = capsys.readouterr().out
    assert [line.split()[0] for line in out.splitlines()] == ["gain_db", "ft_dbc", "ft_precal_dbc", "im3_dbc", "null_code", "code_gap"]
    figures = printed(out)
    assert figures["gain_db"] == pytest.approx(db(0.1 / 0.0912), abs=0.01)
    assert figures["ft_dbc"] == pytest.approx(db(3e-3 / 0.1), abs=0.01)
    assert figures["ft_precal_dbc"] == pytest.approx(db(20e-3 / 0.1), abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(db(2e-3 / 0.1), abs=0.01)
    assert figures["null_code"] == pytest.approx(NULL_AT, abs=0.01)
    assert figures["code_gap"] == pytest.approx(33 - NULL_AT, abs=0.01)


def test_raw_taken_from_signoff_dir(run_folder, tmp_path_factory, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path_factory.mktemp("root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert main(UPCONVERT) == 0
    assert "gain_db" in capsys.readouterr().out


def test_recal(recal_folder, capsys):
    assert main(RECAL) == 0
    out = capsys.readouterr().out
    assert [line.split()[0] for line in out.splitlines()] == ["ft_held_dbc", "ft_recal_dbc", "gain_db", "im3_dbc"]
    figures = printed(out)
    assert figures["ft_held_dbc"] == pytest.approx(db(10e-3 / 0.1), abs=0.01)
    assert figures["ft_recal_dbc"] == pytest.approx(db(1e-3 / 0.08), abs=0.01)
    assert figures["gain_db"] == pytest.approx(db(0.08 / 0.0912), abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(db(2e-3 / 0.08), abs=0.01)


@pytest.mark.parametrize("word, value", [("60n", 60e-9), ("1.02u", 1.02e-6), ("60000p", 60e-9), ("6e-8", 60e-9), ("60ns", 60e-9), ("0.5", 0.5)])
def test_seconds(word, value):
    assert seconds(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["60x", "n", "", "6e-8n5"])
def test_seconds_rejects(word):
    with pytest.raises(MeasureError):
        seconds(word)


# ============================================================================
# Failures
# ============================================================================

def truncate(folder):
    path = folder / "upconvert.raw"
    path.write_bytes(path.read_bytes()[:-100])


def garble(folder):
    path = folder / "upconvert.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))


def remove(folder):
    (folder / "upconvert.raw").unlink()


def without_vgate(folder):
    time = uneven_time(100e-9)
    write_raw(folder / "upconvert.raw", {"time": time, "vant": np.zeros_like(time), "vgat": np.zeros_like(time)})


def with_nan(folder):
    time = uneven_time(100e-9)
    vant = tones(time, [(4.5e9, 0.1, 0.0)])
    vant[len(time) // 2] = np.nan
    write_raw(folder / "upconvert.raw", {"time": time, "vant": vant, "vgate": tones(time, [(500e6, 0.1, 0.0)])})


def fractional_code(folder):
    columns = system_columns()
    columns["code"] = columns["code"] + 0.3
    write_raw(folder / "system.raw", columns)


def silent_gate(folder):
    time = uneven_time(100e-9)
    write_raw(folder / "upconvert.raw", {"time": time, "vant": tones(time, [(4.5e9, 0.1, 0.0)]), "vgate": np.zeros_like(time)})


@pytest.mark.parametrize("spoil, argv", [
    (remove,        UPCONVERT),
    (truncate,      UPCONVERT),
    (garble,        UPCONVERT),
    (without_vgate, UPCONVERT),
    (with_nan,      UPCONVERT),
    (silent_gate,   UPCONVERT),
    (fractional_code, SYSTEM),
    (None,          ["upconvert", "--raw", "upconvert.raw", "--window", "90n", "110n"]),
    (None,          ["upconvert", "--raw", "upconvert.raw", "--window", "60n", "70n"]),
    (None,          ["system", "--raw", "system.raw", "--precal", "20n", "30n", "--window", "60n", "80n"] + NULL),
    (None,          ["system", "--raw", "system.raw", "--window", "60n", "80n"] + NULL),
    (None,          ["system", "--raw", "system.raw", "--precal", "20n", "40n", "--window", "60n", "80n"]),
    (None,          ["system", "--raw", "system.raw", "--precal", "20n", "40n", "--window", "90n", "110n"] + NULL),
    (None,          ["system", "--raw", "system.raw", "--precal", "20n", "40n", "--window", "60n", "80n",
                     "--null", "100n", "120n", "119.9n", "139.9n"]),
    (None,          ["system", "--raw", "system.raw", "--precal", "20n", "40n", "--window", "60n", "80n",
                     "--null", "100n", "120n", "100n", "120n"]),
    (None,          ["upconvert", "--raw", "upconvert.raw", "--window", "60n", "80q"]),
])
def test_failure_prints_no_figure(run_folder, capsys, spoil, argv):
    if spoil:
        spoil(run_folder)
    assert main(argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.err.startswith("error: ")


def recal_raw(folder, columns):
    write_raw(folder / "recal.raw", columns)


def recal_absent(folder):
    (folder / "recal.raw").unlink()


def recal_garbled(folder):
    path = folder / "recal.raw"
    path.write_bytes(path.read_bytes().replace(b"Variables:", b"Varables:", 1))


def recal_truncated(folder):
    path = folder / "recal.raw"
    path.write_bytes(path.read_bytes()[:-100])


def recal_without_bursts(folder):
    columns = recal_columns(uneven_time(200e-9), [(20e-9, 70e-9), (120e-9, 200e-9)])
    del columns["tone_on"]
    recal_raw(folder, columns)


def recal_one_burst(folder):
    recal_raw(folder, recal_columns(uneven_time(200e-9), [(120e-9, 200e-9)]))


def recal_three_bursts(folder):
    recal_raw(folder, recal_columns(uneven_time(200e-9), [(20e-9, 70e-9), (80e-9, 110e-9), (120e-9, 200e-9)]))


def recal_short_burst(folder):
    recal_raw(folder, recal_columns(uneven_time(200e-9), [(40e-9, 70e-9), (120e-9, 200e-9)]))


@pytest.mark.parametrize("spoil", [recal_absent, recal_garbled, recal_truncated, recal_without_bursts,
                                   recal_one_burst, recal_three_bursts, recal_short_burst])
def test_recal_failure_prints_no_figure(recal_folder, capsys, spoil):
    spoil(recal_folder)
    assert main(RECAL) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.err.startswith("error: ")


# ============================================================================
# Module entry
# ============================================================================

def entry(folder, argv):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment |= {"PYTHONPATH": str(ROOT), "PYTHONDONTWRITEBYTECODE": "1"}
    return subprocess.run([sys.executable, "-m", "caeltone.measure", *argv], cwd=folder, env=environment, capture_output=True, text=True, timeout=60)


def test_entry_writes_nothing(run_folder):
    before = sorted(run_folder.iterdir())
    done = entry(run_folder, UPCONVERT)
    assert done.returncode == 0, done.stderr
    assert len(done.stdout.splitlines()) == 2
    assert sorted(run_folder.iterdir()) == before


def test_entry_fails_on_missing_file(run_folder):
    done = entry(run_folder, ["upconvert", "--raw", "absent.raw", "--window", "60n", "80n"])
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_ngspice_raw(tmp_path):
    deck = """tone sources for the raw reader
va1 a  m1 sin(0 0.1 4.5g 0 0 30)
va2 m1 m2 sin(0 3m 4g 0 0 70)
va3 m2 0  sin(0 2m 5.5g 0 0 10)
vg1 gp gn sin(0 91.2m 500meg 0 0 45)
vg2 gn 0  dc 0.6
ra  a  0  1k
rg  gp 0  1k
.tran 1p 40n 0 1p
.control
set filetype=binary
run
let vant = v(a)
let vgate = v(gp) - v(gn)
write upconvert.raw vant vgate
.endc
.end
"""
    (tmp_path / "tone.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    done = entry(tmp_path, ["upconvert", "--raw", "upconvert.raw", "--window", "20n", "40n"])
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["gain_db"] == pytest.approx(db(0.1 / 0.0912), abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(db(2e-3 / 0.1), abs=0.01)
