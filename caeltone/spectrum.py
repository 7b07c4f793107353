# ----------------------------------------------------------------------------
# spectrum.py      Tone amplitudes from transient windows
# ----------------------------------------------------------------------------

import math

import numpy as np

from caeltone import MeasureError

# ============================================================================
# Frequency plan
# ============================================================================

LO       = 4.0e9
BASEBAND = 500e6
SIDEBAND = LO + BASEBAND
IM3      = LO + 3 * BASEBAND
GRID     = 50e6
PERIOD   = 1 / GRID
STEP     = 0.5e-12

# A window may miss a whole number of periods by this fraction of one period.
PERIOD_TOLERANCE = 1e-6

EMPTY_BIN        = 1e-12

# ngspice ends a run on its stop time to within rounding, so allow a femtosecond.
EDGE_TOLERANCE = 1e-15


# ============================================================================
# Window and resampling
# ============================================================================

def check_window(time, start, stop):
    length = stop - start
    periods = length / PERIOD
    if not (length > 0 and round(periods) >= 1 and abs(periods - round(periods)) <= PERIOD_TOLERANCE):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not a whole multiple of {PERIOD * 1e9:g} ns")
    if start < time[0] - EDGE_TOLERANCE or stop > time[-1] + EDGE_TOLERANCE:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")


def resample(time, values, start, stop, step=STEP):
    check_window(time, start, stop)
    count = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, values)


# ============================================================================
# Tone amplitude
# ============================================================================

def tone_phasor(time, values, start, stop, frequency):
    """Peak amplitude and phase of one tone, as a complex number, with the
    phase taken against the window's start."""
    harmonic = frequency / GRID
    if not (round(harmonic) >= 1 and abs(harmonic - round(harmonic)) <= 1e-9):
        raise MeasureError(f"{frequency:.6g} Hz is not on the {GRID / 1e6:g} MHz grid")
    samples = resample(time, values, start, stop)
    cycles = round(harmonic) * round((stop - start) / PERIOD)

    # Single-bin DFT, rectangular window
    count = len(samples)
    phase = 2 * math.pi * cycles * np.arange(count) / count
    phasor = 2 * np.dot(samples, np.exp(-1j * phase)) / count

    # Rounding leaves about 1e-16 of the peak in an empty bin, so a bin below
    # EMPTY_BIN of the peak is returned as exactly zero.
    if abs(phasor) <= EMPTY_BIN * np.max(np.abs(samples)):
        return 0j
    return complex(phasor)


def tone_amplitude(time, values, start, stop, frequency):
    return abs(tone_phasor(time, values, start, stop, frequency))


def ratio_db(numerator, denominator, what):
    if denominator == 0:
        raise MeasureError(f"{what}: reference amplitude is zero")
    if numerator == 0:
        raise MeasureError(f"{what}: amplitude is zero")
    return 20 * math.log10(numerator / denominator)


# ============================================================================
# Figures
# ============================================================================

def gain_db(time, vant, vgate, window):
    sideband = tone_amplitude(time, vant, *window, SIDEBAND)
    baseband = tone_amplitude(time, vgate, *window, BASEBAND)
    return ratio_db(sideband, baseband, "gain_db")


def im3_dbc(time, vant, window):
    product = tone_amplitude(time, vant, *window, IM3)
    sideband = tone_amplitude(time, vant, *window, SIDEBAND)
    return ratio_db(product, sideband, "im3_dbc")


def ft_dbc(time, vant, window):
    carrier = tone_amplitude(time, vant, *window, LO)
    sideband = tone_amplitude(time, vant, *window, SIDEBAND)
    return ratio_db(carrier, sideband, "ft_dbc")


def ft_precal_dbc(time, vant, precal, window):
    carrier = tone_amplitude(time, vant, *precal, LO)
    sideband = tone_amplitude(time, vant, *window, SIDEBAND)
    return ratio_db(carrier, sideband, "ft_precal_dbc")


def null_code(time, vant, low, high, codes=(32, 40)):
    """Code that nulls the carrier, from its phasors at two codes.

    The carrier is linear in the code, z(n) = z_low + (n - n_low) s with
    s = (z_high - z_low) / (n_high - n_low), and the code returned is the n
    where |z(n)| is least. Each window spans a whole number of grid periods,
    and the two must start a whole number of LO periods apart, so that
    their phases compare.
    """
    z_low = tone_phasor(time, vant, *low, LO)
    z_high = tone_phasor(time, vant, *high, LO)
    periods = (high[0] - low[0]) * LO
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"null windows start {high[0] - low[0]:.6g} s apart, not a whole number of LO periods")
    step = (z_high - z_low) / (codes[1] - codes[0])
    if step == 0:
        raise MeasureError("null_code: the carrier does not change between the two codes")
    return codes[0] - (z_low * step.conjugate()).real / abs(step) ** 2
