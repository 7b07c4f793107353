# ----------------------------------------------------------------------------
# test_spectrum.py      Tone amplitudes and dB figures on known signals
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from caeltone import MeasureError
from caeltone import spectrum

FINAL  = (60e-9, 80e-9)
PRECAL = (20e-9, 40e-9)


# ============================================================================
# Synthetic signals
# ============================================================================

def uneven_time(stop, seed=7):
    # Steps between 0.2 and 1 ps, like ngspice's own step control.
    steps = np.random.default_rng(seed).uniform(0.2e-12, 1.0e-12, int(stop / 0.6e-12) + 1000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tones(time, parts):
    return sum(amplitude * np.cos(2 * math.pi * frequency * time + phase) for frequency, amplitude, phase in parts)


def upconverted(time):
    vant = tones(time, [(4.5e9, 0.1, 0.3), (4.0e9, 3e-3, 1.1), (5.5e9, 2e-3, -2.0), (500e6, 7e-3, 0.5)]) + 0.02
    vgate = tones(time, [(500e6, 91.2e-3, 0.8), (4.5e9, 5e-3, 0.0)]) - 0.01
    return vant, vgate


def db(ratio):
    return 20 * math.log10(ratio)


# ============================================================================
# Tone amplitude
# ============================================================================

def test_peak_amplitude_on_uneven_grid():
    time = uneven_time(100e-9)
    vant, vgate = upconverted(time)
    assert spectrum.tone_amplitude(time, vant, *FINAL, 4.5e9) == pytest.approx(0.1, rel=2e-4)
    assert spectrum.tone_amplitude(time, vant, *FINAL, 4.0e9) == pytest.approx(3e-3, rel=1e-3)
    assert spectrum.tone_amplitude(time, vant, *FINAL, 5.5e9) == pytest.approx(2e-3, rel=1e-3)
    assert spectrum.tone_amplitude(time, vgate, *FINAL, 500e6) == pytest.approx(91.2e-3, rel=2e-4)


def test_window_may_end_on_last_point():
    time = uneven_time(80e-9)
    vant, _ = upconverted(time)
    assert spectrum.tone_amplitude(time, vant, *FINAL, 4.5e9) == pytest.approx(0.1, rel=2e-4)


def test_off_grid_frequency():
    time = uneven_time(100e-9)
    with pytest.raises(MeasureError, match="grid"):
        spectrum.tone_amplitude(time, np.zeros_like(time), *FINAL, 4.51e9)


@pytest.mark.parametrize("window, reason", [
    ((60e-9, 70e-9),  "multiple"),
    ((60e-9, 60e-9),  "multiple"),
    ((80e-9, 60e-9),  "multiple"),
    ((60e-9, 80.1e-9), "multiple"),
    ((-20e-9, 0.0),   "outside"),
    ((90e-9, 110e-9), "outside"),
])
def test_bad_window(window, reason):
    time = uneven_time(100e-9)
    with pytest.raises(MeasureError, match=reason):
        spectrum.tone_amplitude(time, np.zeros_like(time), *window, 4.5e9)


# ============================================================================
# Figures
# ============================================================================

def test_upconvert_figures():
    time = uneven_time(100e-9)
    vant, vgate = upconverted(time)
    assert spectrum.gain_db(time, vant, vgate, FINAL) == pytest.approx(db(0.1 / 0.0912), abs=0.01)
    assert spectrum.im3_dbc(time, vant, FINAL) == pytest.approx(db(2e-3 / 0.1), abs=0.01)
    assert spectrum.ft_dbc(time, vant, FINAL) == pytest.approx(db(3e-3 / 0.1), abs=0.01)


@pytest.mark.parametrize("sideband, baseband", [(0.1, 0.0912), (0.05, 0.2)])
def test_gain_in_both_orders(sideband, baseband):
    time = uneven_time(100e-9)
    vant = tones(time, [(4.5e9, sideband, 0.0)])
    vgate = tones(time, [(500e6, baseband, 0.0)])
    assert spectrum.gain_db(time, vant, vgate, FINAL) == pytest.approx(db(sideband / baseband), abs=0.01)


def test_precal_carrier_over_final_sideband():
    time = uneven_time(100e-9)
    calibrating = time < 50e-9
    before = tones(time, [(4.0e9, 20e-3, 0.4)])
    after = tones(time, [(4.5e9, 0.1, 0.3), (4.0e9, 3e-3, 1.1)])
    vant = np.where(calibrating, before, after)
    assert spectrum.ft_precal_dbc(time, vant, PRECAL, FINAL) == pytest.approx(db(20e-3 / 0.1), abs=0.01)
    assert spectrum.ft_dbc(time, vant, FINAL) == pytest.approx(db(3e-3 / 0.1), abs=0.01)


def test_zero_reference():
    time = uneven_time(100e-9)
    vant, _ = upconverted(time)
    with pytest.raises(MeasureError, match="reference"):
        spectrum.gain_db(time, vant, np.zeros_like(time), FINAL)
    with pytest.raises(MeasureError, match="reference"):
        spectrum.ft_dbc(time, np.full_like(time, 0.02), FINAL)
