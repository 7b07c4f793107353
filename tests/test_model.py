# ----------------------------------------------------------------------------
# test_model.py      Tests of the behavioural model and its bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from caeltone import MeasureError
from caeltone import model
from caeltone import model_bench

# ============================================================================
# Package network
# ============================================================================

# Figures of the signal path budget in the architecture (130 fF a side)
BUDGET = {3.5e9: 58, 4.0e9: 90, 4.5e9: 136, 5.5e9: 50}


def capacitor(frequency, farads):
    return 2j * math.pi * np.asarray(frequency) * farads


def test_antenna_impedance_matches_the_budget():
    for frequency, ohms in BUDGET.items():
        _, z_antenna = model.half_circuit(frequency, capacitor(frequency, 130e-15))
        assert abs(z_antenna) == pytest.approx(ohms, abs=1)


def test_drain_impedance_matches_the_budget():
    z_drain, _ = model.half_circuit(4e9, capacitor(4e9, 130e-15))
    assert abs(z_drain) == pytest.approx(270, abs=2)
    assert math.degrees(np.angle(z_drain)) == pytest.approx(43, abs=1)


def test_chip_admittance_is_recovered():
    frequency = np.array([3e9, 4.5e9, 6e9])
    chip = 1e-4 + capacitor(frequency, 97e-15)
    z_drain, _ = model.half_circuit(frequency, chip)
    recovered = model.chip_admittance(frequency, z_drain)
    conductance, capacitance = model.lumped(4.5e9, recovered[1])
    assert conductance == pytest.approx(1e-4, rel=1e-6)
    assert capacitance == pytest.approx(97e-15, rel=1e-6)


def test_chip_admittance_rejects_a_zero_impedance():
    with pytest.raises(MeasureError):
        model.chip_admittance([4.5e9], [0.0])


# ============================================================================
# Fourier terms and switched transconductance
# ============================================================================

def square(time, duty=0.5):
    return ((time * model.LO) % 1 < duty).astype(float)


def test_square_wave_terms():
    time = np.linspace(0, 10e-9, 200001)
    terms = model.fourier_terms(time, square(time), 1e-9, 3e-9, model.LO, 3)
    assert terms[0].real == pytest.approx(0.5, abs=1e-3)
    assert abs(terms[1]) == pytest.approx(2 / math.pi, rel=1e-3)
    assert abs(terms[2]) == pytest.approx(0, abs=1e-3)
    assert abs(terms[3]) == pytest.approx(2 / (3 * math.pi), rel=1e-2)


def test_cosine_phase_and_sign():
    time = np.linspace(0, 4e-9, 40001)
    values = -0.3 * np.cos(2 * math.pi * model.LO * time + 0.4)
    term = model.fourier_terms(time, values, 0, 2e-9, model.LO, 1)[1]
    assert term == pytest.approx(0.3 * np.exp(1j * (0.4 + math.pi)), abs=1e-6)


def test_fourier_window_must_hold_whole_periods():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(MeasureError):
        model.fourier_terms(time, np.ones_like(time), 0, 1.1e-9, model.LO, 1)
    with pytest.raises(MeasureError):
        model.fourier_terms(time, np.ones_like(time), 3e-9, 5e-9, model.LO, 1)


def test_switched_transconductance_drops_the_offset():
    time = np.linspace(0, 8e-9, 160001)
    gate = np.where(time < 4e-9, 5e-3, -5e-3)
    switching = square(time)
    current = 12e-3 * switching * gate + 0.2e-3 * switching
    terms = model.switched_transconductance(time, current, gate, (1e-9, 3e-9), (5e-9, 7e-9), 1)
    assert terms[0].real == pytest.approx(6e-3, rel=1e-3)
    assert abs(terms[1]) == pytest.approx(12e-3 * 2 / math.pi, rel=1e-3)

    # windows given in the other order give the same terms
    swapped = model.switched_transconductance(time, current, gate, (5e-9, 7e-9), (1e-9, 3e-9), 1)
    assert swapped == pytest.approx(terms)


def test_switched_transconductance_needs_a_gate_step():
    time = np.linspace(0, 8e-9, 8001)
    with pytest.raises(MeasureError):
        model.switched_transconductance(time, np.ones_like(time), np.zeros_like(time),
                                        (1e-9, 3e-9), (5e-9, 7e-9), 1)


# ============================================================================
# Pair nonlinearity and tone figures
# ============================================================================

def cubic_pair(offset=0.0):
    gate = np.linspace(-0.15, 0.15, 601)
    return gate, 12e-3 * gate - 0.4 * gate ** 3 + offset


def test_odd_transfer_drops_the_even_part():
    gate, current = cubic_pair(offset=1e-3)
    transfer, reach = model.odd_transfer(gate, current + 0.5 * gate ** 2)
    assert reach == pytest.approx(0.15)
    assert float(transfer(0.05)) == pytest.approx(12e-3 * 0.05 - 0.4 * 0.05 ** 3, rel=1e-3)
    assert model.small_signal(transfer) == pytest.approx(12e-3, rel=1e-3)


def test_odd_transfer_sorts_its_input():
    gate, current = cubic_pair()
    transfer, _ = model.odd_transfer(gate[::-1], current[::-1])
    assert model.small_signal(transfer) == pytest.approx(12e-3, rel=1e-3)


def test_odd_transfer_must_straddle_zero_and_reach_the_tone():
    gate, current = cubic_pair()
    with pytest.raises(MeasureError):
        model.odd_transfer(gate[gate > 0], current[gate > 0])
    transfer, _ = model.odd_transfer(gate, current)
    with pytest.raises(MeasureError):
        model.tone_harmonics(transfer, 0.2)


def test_tone_harmonics_of_a_cubic():
    gate, current = cubic_pair()
    transfer, _ = model.odd_transfer(gate, current)
    amplitude = 0.0912
    tone = model.tone_harmonics(transfer, amplitude)
    assert tone[1] == pytest.approx(12e-3 * amplitude - 0.75 * 0.4 * amplitude ** 3, rel=1e-3)
    assert tone[3] == pytest.approx(0.25 * 0.4 * amplitude ** 3, rel=1e-2)


def test_conversion_gain_of_the_budget():
    # gm |Z_A| / pi for a square switch, 12 mS and 136 ohm
    gain = model.conversion_gain_db(136, 2 / math.pi, 12e-3 * model.AMPLITUDE)
    assert gain == pytest.approx(20 * math.log10(12e-3 * 136 / math.pi), abs=1e-9)


def test_feedthrough_of_the_budget():
    # 3.8 mV gives -25 dBc and 1.2 mV -35 dBc in the calibration budget
    fundamental = 12e-3 * model.AMPLITUDE
    assert model.feedthrough_dbc(90, 136, 12e-3, 3.8e-3, fundamental) == pytest.approx(-25, abs=0.5)
    assert model.feedthrough_dbc(90, 136, 12e-3, -1.2e-3, fundamental) == pytest.approx(-35, abs=0.5)


def test_product_against_the_sideband():
    assert model.product_dbc(50, 136, 1e-5, 1e-3) == pytest.approx(20 * math.log10(50e-5 / 136e-3))


# ============================================================================
# Pair transfer through the switched tail
# ============================================================================

PERIOD  = 1 / model.LO
SAMPLES = 800                 # raw samples a LO period


def window_term(first, last):
    """LO term of a window that is 1 from phase first to last of the period."""
    return (np.exp(-2j * math.pi * first) - np.exp(-2j * math.pi * last)) / (1j * math.pi)


def switched_sweep(pair, periods=400, span=0.3):
    """Drain current of a pair whose transfer pair(v, phase) follows the LO.

    The gate ramps over span during the window and carries a LO ripple, as
    the kickback of the tail leaves it.
    """
    time = np.arange((periods + 2) * SAMPLES + 1) * PERIOD / SAMPLES
    ramp = span * (time / time[-1] - 0.5)
    phase = (time * model.LO) % 1
    gate = ramp + 2e-3 * np.sin(2 * math.pi * phase)
    return time, pair(ramp, phase), gate, (PERIOD, (periods + 1) * PERIOD)


def test_switched_transfer_of_a_square_switch():
    time, current, gate, window = switched_sweep(lambda v, phase: 8e-3 * v * (phase < 0.5))
    gate_mean, term = model.switched_transfer(time, current, gate, *window)
    assert len(gate_mean) == 400
    assert np.all(np.diff(gate_mean) > 0)

    # on while the LO is high, so the term lags the LO by 90 deg
    transfer, _ = model.odd_transfer(gate_mean, term)
    gm = transfer(np.array([0.01, 0.05, 0.1])) / np.array([0.01, 0.05, 0.1])
    assert np.abs(gm) == pytest.approx(8e-3 * 2 / math.pi, rel=1e-3)
    assert np.degrees(np.angle(gm)) == pytest.approx(-90, abs=1)


# Cubic of the pair with the tail on, and a stronger cubic over the turn-off,
# where the tail node rises and the pair runs at a small current.
GM, ON_CUBIC, EDGE_CUBIC = 8e-3, 0.4, 1.2


def turn_off_pair(v, phase):
    on = (GM * v - ON_CUBIC * v ** 3) * (phase < 0.5)
    edge = -EDGE_CUBIC * v ** 3 * ((phase >= 0.5) & (phase < 0.625))
    return on + edge


def test_product_carries_the_phase_of_the_turn_off():
    time, current, gate, window = switched_sweep(turn_off_pair)
    gate_mean, term = model.switched_transfer(time, current, gate, *window)
    transfer, _ = model.odd_transfer(gate_mean, term)
    amplitude = 0.0912
    product = model.tone_harmonics(transfer, amplitude)

    # sin^3 = (3 sin - sin 3)/4, each cubic at its own LO term
    on, edge = window_term(0, 0.5), window_term(0.5, 0.625)
    first = on * (GM * amplitude - 0.75 * ON_CUBIC * amplitude ** 3) - edge * 0.75 * EDGE_CUBIC * amplitude ** 3
    third = 0.25 * (on * ON_CUBIC + edge * EDGE_CUBIC) * amplitude ** 3
    assert abs(product[1]) == pytest.approx(abs(first), rel=1e-3)
    assert product[3] / product[1] == pytest.approx(third / first, rel=1e-2)

    # the two cubics partly cancel, so adding them in phase is 10.5 dB out
    in_phase = abs(on) * 0.25 * (ON_CUBIC + EDGE_CUBIC) * amplitude ** 3
    assert 20 * math.log10(in_phase / abs(third)) > 10


def test_switched_transfer_needs_whole_periods_inside_the_data():
    time, current, gate, window = switched_sweep(turn_off_pair, periods=20)
    with pytest.raises(MeasureError):
        model.switched_transfer(time, current, gate, window[0], window[1] - 0.3 * PERIOD)
    with pytest.raises(MeasureError):
        model.switched_transfer(time, current, gate, window[0], window[0] + 4 * PERIOD)
    with pytest.raises(MeasureError):
        model.switched_transfer(time, current, gate, window[0], window[1] + 2 * PERIOD)


def test_switched_sweep_must_reach_the_tone():
    time, current, gate, window = switched_sweep(turn_off_pair, periods=100, span=0.1)
    transfer, reach = model.odd_transfer(*model.switched_transfer(time, current, gate, *window))
    assert reach < 0.05
    with pytest.raises(MeasureError):
        model.tone_harmonics(transfer, 0.0912)


def test_odd_transfer_needs_a_current_for_every_gate_voltage():
    gate, current = cubic_pair()
    with pytest.raises(MeasureError):
        model.odd_transfer(gate, current[:-1])


# ============================================================================
# Calibration
# ============================================================================

LSB = 0.666e-3


@pytest.mark.parametrize("direction", [1, -1])
def test_search_ends_within_one_lsb(direction):
    levels = direction * LSB * (np.arange(64) - 32)
    for offset in (-19.3e-3, -0.2e-3, 0.1e-3, 7.77e-3, 20.9e-3):
        code = model.search_code(levels, offset)
        residual = offset + levels[code]
        assert -LSB < direction * residual <= 0 or code in (0, 63)


def test_search_code_of_a_known_offset():
    levels = -LSB * (np.arange(64) - 32)
    # offset 3.5 LSB needs code 35.5, so the search stops at 35
    assert model.search_code(levels, 3.5 * LSB) == 35
    assert model.search_code(-levels, -3.5 * LSB) == 35


def test_worst_residual_is_one_lsb():
    levels = LSB * (np.arange(64) - 32)
    assert model.worst_residual(levels) == pytest.approx(LSB, rel=0.01)
    assert model.worst_residual(levels[::-1]) == pytest.approx(LSB, rel=0.01)


def test_worst_residual_sees_a_missing_code():
    levels = LSB * (np.arange(64) - 32)
    levels[32:] += LSB
    assert model.worst_residual(levels) == pytest.approx(2 * LSB, rel=0.02)


def test_search_needs_64_levels():
    with pytest.raises(MeasureError):
        model.search_code(np.zeros(32), 0.0)


# ============================================================================
# Bitstream spectrum
# ============================================================================

def test_prbs_is_maximal():
    bits = model.prbs()
    assert len(bits) == 32767
    assert np.sum(bits > 0) == 16384
    assert len(model.prbs(7)) == 127
    with pytest.raises(MeasureError):
        model.prbs(11)


def flat(ohms):
    return lambda frequency: np.full(np.shape(frequency), ohms, dtype=complex)


def test_psd_of_a_steady_carrier():
    # bits all high: a 1 mA level times cos(wt) into a flat 50 ohm
    centres, power = model.output_psd(np.ones(127), 1e-3, 0.0, [0, 1], flat(50))
    at = np.argmin(np.abs(centres - 4000.5e6))
    assert power[at] == pytest.approx(50 ** 2 * 1e-6 / (2 * model.LOAD), rel=1e-6)
    assert np.sum(power) - power[at] == pytest.approx(0, abs=1e-12)


def test_psd_of_the_bitstream_near_the_carrier():
    # one-sided density 2 (s/2)^2 L^2 T sinc^2 |Z|^2 / R, with s = 1
    bit = 1 / model.BIT_RATE
    centres, power = model.output_psd(model.prbs(), 1e-3, 0.0, [0, 1], flat(100))
    at = np.argmin(np.abs(centres - 4100.5e6))
    expected = 2 * 0.25 * 1e-6 * bit * np.sinc(0.1e9 * bit) ** 2 * 100 ** 2 / model.LOAD * model.BIN
    assert power[at] == pytest.approx(expected, rel=0.3)


def test_psd_carries_the_offset_line():
    centres, power = model.output_psd(model.prbs(7), 0.0, 1e-3, [0, 1], flat(50))
    at = np.argmin(np.abs(centres - 4000.5e6))
    assert power[at] == pytest.approx(50 ** 2 * 1e-6 / (2 * model.LOAD), rel=1e-6)


def test_peak_in_either_order():
    assert model.peak_dbm([1e-3, 2e-3]) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert model.peak_dbm([2e-3, 1e-3]) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_peak_needs_power():
    with pytest.raises(MeasureError):
        model.peak_dbm([])
    with pytest.raises(MeasureError):
        model.peak_dbm([1e-3, float("nan")])


# ============================================================================
# Bench
# ============================================================================

def test_code_sources_step_through_every_code():
    text = model_bench.code_sources()
    assert text.count("pwl(") == 6
    msb = next(line for line in text.splitlines() if line.startswith("vc5"))
    # mid-code during the bias settling, then low from code 0, high from code 32
    assert msb.count("{vdd}") == 3


def test_bench_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_without_the_switched_deck(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    for name in ("tone", "norton", "dac", "pair", "network"):
        (decks / f"{name}.sp").write_text(f"* {name}\n.end\n")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasureError, match="switched"):
        model_bench.run(run, "header.spice", "netlist.spice")


def test_bench_fails_on_a_garbled_network_file(tmp_path):
    (tmp_path / "network_on.txt").write_text("3e9 1 2\n")
    with pytest.raises(MeasureError):
        model_bench.impedances(tmp_path / "network_on.txt")
    with pytest.raises(MeasureError):
        model_bench.impedances(tmp_path / "missing.txt")
