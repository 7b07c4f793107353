# ----------------------------------------------------------------------------
# model.py      Behavioural model of the switched-tail upconverter
# ----------------------------------------------------------------------------

import math

import numpy as np

from caeltone import MeasureError

# ============================================================================
# Frequency plan and fixture
# ============================================================================

LO         = 4.0e9
TONE       = 500e6
BIT_RATE   = 500e6
AMPLITUDE  = 91.2e-3          # differential baseband amplitude at the inputs
LOAD       = 100.0            # antenna, differential

# bond wire, pad and antenna of the locked package model
WIRE_L     = 5.8e-9
WIRE_R     = 5.5
WIRE_C     = 121e-15          # at each end
PAD_C      = 50e-15

# PSD of the bitstream
PRBS_ORDER = 15
BIN        = 1e6
BAND       = (3e9, 6e9)
EDGE       = 200e-12          # 0 to 100% edge of the bitstream driver
HARMONICS  = 3                # LO harmonics carried in the PSD


# ============================================================================
# Package network
# ============================================================================

def wire_impedance(frequency):
    return WIRE_R + 2j * math.pi * np.asarray(frequency) * WIRE_L


def half_circuit(frequency, chip_admittance):
    """Drain and antenna transfer impedances of the differential half circuit.

    Node o is one drain with its pad, choke wire and antenna wire, node a the
    far end of the antenna wire, loaded by half the antenna. Both impedances
    are per unit of differential drain current.
    """
    omega = 2 * math.pi * np.asarray(frequency)
    wire = 1 / wire_impedance(frequency)
    y_oo = chip_admittance + 1j * omega * (PAD_C + 2 * WIRE_C) + 2 * wire
    y_aa = 1j * omega * WIRE_C + 2 / LOAD + wire
    y_oa = -wire
    det = y_oo * y_aa - y_oa ** 2
    return y_aa / det, -y_oa / det


def package_admittance(frequency):
    """Admittance that the package presents at one drain, chip excluded."""
    z_drain, _ = half_circuit(frequency, 0.0)
    return 1 / z_drain


def chip_admittance(frequency, z_drain):
    """On-chip admittance of one drain, from a drain impedance with the package."""
    z_drain = np.asarray(z_drain)
    if np.any(z_drain == 0) or not np.all(np.isfinite(z_drain)):
        raise MeasureError("drain impedance is zero or not finite")
    return 1 / z_drain - package_admittance(frequency)


def lumped(frequency, admittance):
    """Conductance and capacitance that give this admittance at this frequency."""
    return float(np.real(admittance)), float(np.imag(admittance) / (2 * math.pi * frequency))


# ============================================================================
# Switched transconductance
# ============================================================================

def fourier_terms(time, values, start, stop, frequency, harmonics):
    """One-sided complex amplitudes c[k], values = c0 + sum Re(c[k] exp(j k w t)).

    The window must hold whole periods of the frequency. Samples are taken on
    a uniform grid by linear interpolation.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not a whole number of periods")
    if len(time) < 2 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data")

    count = int(round(periods)) * 400
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    orders = np.arange(harmonics + 1)
    basis = np.exp(-2j * math.pi * frequency * np.outer(orders, grid))
    terms = 2 * basis @ samples / count
    terms[0] /= 2
    return terms


def switched_transconductance(time, current, gate, plus, minus, harmonics=HARMONICS):
    """Fourier terms of the small-signal transconductance under LO switching.

    The differential drain current is taken in two windows with opposite
    differential gate steps, so the offset of the pair drops out.
    """
    i_plus = fourier_terms(time, current, *plus, LO, harmonics)
    i_minus = fourier_terms(time, current, *minus, LO, harmonics)
    v_plus = fourier_terms(time, gate, *plus, LO, 0)[0]
    v_minus = fourier_terms(time, gate, *minus, LO, 0)[0]
    if abs(v_plus - v_minus) < 1e-6:
        raise MeasureError("the gate step between the two windows is below 1 uV")
    return (i_plus - i_minus) / np.real(v_plus - v_minus)


# ============================================================================
# Pair nonlinearity
# ============================================================================

def odd_transfer(gate, current):
    """Odd part of the pair's transfer, as a function of differential gate voltage.

    current may be complex, as the LO term of a switched transfer is.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current)
    current = current.astype(complex if np.iscomplexobj(current) else float)
    if len(gate) != len(current):
        raise MeasureError(f"{len(gate)} gate voltages for {len(current)} currents")
    order = np.argsort(gate)
    gate, current = gate[order], current[order]
    if len(gate) < 8 or gate[0] >= 0 or gate[-1] <= 0:
        raise MeasureError("the pair sweep does not straddle zero")
    reach = min(-gate[0], gate[-1])

    def interpolate(v):
        if np.iscomplexobj(current):
            return np.interp(v, gate, current.real) + 1j * np.interp(v, gate, current.imag)
        return np.interp(v, gate, current)

    def transfer(v):
        v = np.asarray(v, dtype=float)
        if np.any(np.abs(v) > reach):
            raise MeasureError(f"the pair sweep reaches {reach * 1e3:.1f} mV, less than asked")
        return 0.5 * (interpolate(v) - interpolate(-v))

    return transfer, reach


def switched_transfer(time, current, gate, start, stop):
    """LO term of the drain current in each LO period of a slow gate sweep.

    Returns the mean differential gate voltage of each period and the
    one-sided complex LO term of the current over it, so the tail's
    on-resistance and its waveform over the period are inside the transfer.
    """
    periods = (stop - start) * LO
    if round(periods) < 8 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"sweep {start:.6g} to {stop:.6g} s is not at least 8 whole LO periods")
    edges = start + np.arange(int(round(periods)) + 1) / LO
    gate_mean = np.array([fourier_terms(time, gate, first, last, LO, 0)[0].real
                          for first, last in zip(edges[:-1], edges[1:])])
    term = np.array([fourier_terms(time, current, first, last, LO, 1)[1]
                     for first, last in zip(edges[:-1], edges[1:])])
    return gate_mean, term


def small_signal(transfer, step=2e-3):
    return float((transfer(step) - transfer(-step)) / (2 * step))


def tone_harmonics(transfer, amplitude, orders=(1, 3)):
    """Sine amplitudes of the output for a sine of this amplitude at the input.

    A complex transfer gives complex amplitudes.
    """
    theta = 2 * math.pi * np.arange(4096) / 4096
    output = transfer(amplitude * np.sin(theta))
    return {n: 2 * np.mean(output * np.sin(n * theta)) for n in orders}


def two_sided(frequency, response):
    """Response at any frequency of either sign from samples at positive ones."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("a response needs rising positive frequencies")

    def at(f):
        f = np.asarray(f, dtype=float)
        magnitude = np.abs(f)
        value = (np.interp(magnitude, frequency, response.real)
                 + 1j * np.interp(magnitude, frequency, response.imag))
        return np.where(f < 0, np.conj(value), value)

    return at


# ============================================================================
# Tone figures
# ============================================================================

def conversion_gain_db(z_sideband, switching, fundamental, amplitude=AMPLITUDE):
    """Sideband across the antenna over the differential gate amplitude.

    switching is the one-sided LO term of the normalised switching function,
    fundamental the pair's output amplitude at the baseband tone.
    """
    return 20 * math.log10(abs(z_sideband) * abs(switching) * abs(fundamental) / 2 / amplitude)


def product_dbc(z_product, z_sideband, third, fundamental):
    """LO+3fbb against the sideband."""
    return 20 * math.log10(abs(z_product) * abs(third) / (abs(z_sideband) * abs(fundamental)))


def feedthrough_dbc(z_lo, z_sideband, transconductance, residual, fundamental):
    """LO line from a residual gate offset, against the sideband."""
    return 20 * math.log10(2 * abs(z_lo) * transconductance * abs(residual) / (abs(z_sideband) * abs(fundamental)))


# ============================================================================
# Calibration
# ============================================================================

def search_code(levels, offset, bits=6):
    """Final code of the successive-approximation search for one pair offset.

    levels[c] is the differential gate shift at code c. A trial bit is kept
    while the residual still needs more shift in the DAC's own direction.
    """
    levels = np.asarray(levels, dtype=float)
    if len(levels) != 2 ** bits:
        raise MeasureError(f"{len(levels)} DAC levels for {bits} bits")
    direction = 1.0 if levels[-1] > levels[0] else -1.0
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if direction * (offset + levels[trial]) < 0:
            code = trial
    return code


def residuals(levels, offsets):
    levels = np.asarray(levels, dtype=float)
    return np.array([offset + levels[search_code(levels, offset)] for offset in offsets])


def worst_residual(levels, count=4001):
    """Largest residual after the search, over offsets the DAC can reach."""
    levels = np.asarray(levels, dtype=float)
    low, high = sorted((-levels[0], -levels[-1]))
    offsets = np.linspace(low, high, count)[1:-1]
    return float(np.max(np.abs(residuals(levels, offsets))))


# ============================================================================
# Bitstream spectrum
# ============================================================================

def prbs(order=PRBS_ORDER):
    """Maximal-length sequence of x^15 + x^14 + 1, as +1 and -1."""
    taps = {7: (7, 6), 9: (9, 5), 15: (15, 14)}
    if order not in taps:
        raise MeasureError(f"no taps for a PRBS of order {order}")
    first, second = taps[order]
    state = (1 << order) - 1
    bits = np.empty(2 ** order - 1)
    for n in range(len(bits)):
        bits[n] = 1.0 if state & 1 else -1.0
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | feedback) & ((1 << order) - 1)
    return bits


def pulse(frequency, period=1 / BIT_RATE, edge=EDGE):
    """Spectrum of one bit with linear edges, over the bit period."""
    frequency = np.asarray(frequency, dtype=float)
    return np.sinc(frequency * period) * np.sinc(frequency * edge)


def output_psd(bits, level, offset, switching, z_antenna, noise=0.0, shaping=None,
               band=BAND, resolution=BIN, bit_rate=BIT_RATE):
    """Power into the antenna in each resolution bin of the band, in W.

    bits are +1 and -1, repeated. level is the pair's drain current for one
    bit over the switching function's peak, offset the current of the residual
    gate offset. switching holds the one-sided terms of the normalised
    switching function, from the mean up. z_antenna is a function of
    frequency. noise is added to every bin, in W per bin. shaping, a function
    of baseband frequency, takes the bitstream from the inputs to the gates.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    repeat = count / bit_rate
    lo_lines = LO * repeat
    if abs(lo_lines - round(lo_lines)) > 1e-6:
        raise MeasureError("the LO is not a line of the repeated bitstream")
    lo_lines = int(round(lo_lines))

    # baseband lines, two-sided
    spectrum = np.fft.fft(bits) / count
    lines = np.arange(int(math.ceil(band[0] * repeat)), int(math.floor(band[1] * repeat)) + 1)
    frequency = lines / repeat

    # each LO harmonic moves the baseband by its own frequency
    current = np.zeros(len(lines), dtype=complex)
    for order in range(-(len(switching) - 1), len(switching)):
        term = switching[abs(order)] / (1 if order == 0 else 2)
        if order < 0:
            term = np.conj(term)
        shifted = lines - order * lo_lines
        baseband = level * spectrum[shifted % count] * pulse(shifted / repeat, period=1 / bit_rate)
        if shaping is not None:
            baseband = baseband * shaping(shifted / repeat)
        baseband = np.where(shifted == 0, baseband + offset, baseband)
        current += term * baseband

    # one-sided amplitude 2|V|, power (2|V|)^2 / (2 R)
    power = 2 * np.abs(z_antenna(frequency) * current) ** 2 / LOAD
    # a line on a bin edge belongs to the bin above it
    bins = np.floor(frequency / resolution * (1 + 1e-12)).astype(int)
    first = bins.min()
    totals = np.bincount(bins - first, weights=power) + noise
    centres = (np.arange(len(totals)) + first + 0.5) * resolution
    return centres, totals


def peak_dbm(power):
    power = np.asarray(power, dtype=float)
    if len(power) == 0 or not np.all(np.isfinite(power)) or np.max(power) <= 0:
        raise MeasureError("no power in the band")
    return float(10 * math.log10(np.max(power) / 1e-3))
