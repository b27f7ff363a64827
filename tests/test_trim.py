"""Tests of the production trim procedure"""

import cmath
import math

import numpy as np
import pytest

from atrium import trim
from atrium.measure import MeasurementError
from atrium.trim import InvalidReading, Reading, TrimFailure

PIN = 1e-3
PEAK_GAIN = 30.0
EXPECTED_GAIN = 24.0
IMAGE_DB = 30.0
DC = (1.2e-3, -0.7e-3)


def resonance(centre, width=6.0):
    """Gain against code of a match centred on a code."""
    return {code: PEAK_GAIN / math.sqrt(1 + ((code - centre) / width) ** 2) for code in range(16)}


def summed(gain, balance_db):
    """|A+| + |A-| of a code with a given gain and balance."""
    return PIN * gain * (10 ** (balance_db / 40) + 10 ** (-balance_db / 40))


class Part:
    """Tester readings of a synthetic part, with an optional fault at one code."""

    def __init__(self, gains, balances, phase=lambda code: 0.3 * code, fault=None, fault_code=None,
                 fault_signs=(1, -1)):
        self.gains = gains
        self.balances = balances
        self.phase = phase
        self.fault = fault
        self.fault_code = fault_code
        self.fault_signs = fault_signs
        self.calls = []

    def __call__(self, code, offset_hz):
        self.calls.append((code, offset_hz))
        gain = self.gains[code]
        balance = self.balances[code]
        leak = 10 ** (-IMAGE_DB / 20)
        rotation = cmath.exp(1j * self.phase(code))
        if offset_hz > 0:
            wanted = PIN * gain * 10 ** (balance / 40) * rotation
            reading = trim.reading_from_phasors(wanted, leak * wanted * 1j, dc=DC)
        else:
            wanted = PIN * gain * 10 ** (-balance / 40) * rotation
            reading = trim.reading_from_phasors(-leak * wanted, wanted, dc=DC)
        if code == self.fault_code and math.copysign(1, offset_hz) in self.fault_signs:
            reading = self.fault(reading)
        return reading


def run(part, codes=range(16), **options):
    return trim.trim_part(part, PIN, EXPECTED_GAIN, codes=codes, **options)


# Measurement

@pytest.mark.parametrize("plus, minus, step, periods", [
    (0.3 * cmath.exp(0.7j), 0.02 * cmath.exp(-1.1j), 1e-9, 4),
    (0.05 * cmath.exp(-2.9j), 0.11 * cmath.exp(2.2j), 0.5e-9, 2),
    (1.0, 0.0, 0.25e-9, 7),
])
def test_phasors_recovered(plus, minus, step, periods):
    reading = trim.reading_from_phasors(plus, minus, time_step=step, periods=periods, dc=DC)
    assert len(reading.i) == round(periods / (10e6 * step)) + 1
    read_plus, read_minus, dc = trim.read_phasors(reading)
    assert abs(read_plus) == pytest.approx(abs(plus), abs=1e-6)
    assert abs(read_minus) == pytest.approx(abs(minus), abs=1e-6)
    assert abs(read_plus - plus) < 1e-6
    assert abs(read_minus - minus) < 1e-6
    if abs(minus) > 0:
        assert cmath.phase(read_plus) == pytest.approx(cmath.phase(plus), abs=1e-6)
        assert cmath.phase(read_minus) == pytest.approx(cmath.phase(minus), abs=1e-6)
    assert abs(dc - complex(*DC)) < 1e-9


def test_phasor_convention():
    reading = trim.reading_from_phasors(1.0, 0.0)
    time = np.arange(len(reading.i)) * reading.time_step
    np.testing.assert_allclose(reading.i, np.cos(2 * math.pi * 10e6 * time), atol=1e-12)
    np.testing.assert_allclose(reading.q, np.sin(2 * math.pi * 10e6 * time), atol=1e-12)

    # Read a unit sine on I, lagging on Q, as amplitude 1 at +10 MHz
    sine = Reading(reading.time_step, np.sin(2 * math.pi * 10e6 * time), -np.cos(2 * math.pi * 10e6 * time))
    plus, minus, _ = trim.read_phasors(sine)
    assert abs(plus) == pytest.approx(1.0, abs=1e-9)
    assert abs(minus) < 1e-9


def test_gain_window():
    wanted = PIN * EXPECTED_GAIN
    inside = trim.reading_from_phasors(0.55 * wanted, 0.0)
    assert trim.validate_reading(inside, 1, PIN, EXPECTED_GAIN)[0] == pytest.approx(0.55 * wanted, abs=1e-12)
    for scale in (0.45, 2.2):
        with pytest.raises(InvalidReading, match="gain"):
            trim.validate_reading(trim.reading_from_phasors(scale * wanted, 0.0), 1, PIN, EXPECTED_GAIN)
    with pytest.raises(InvalidReading, match="gain"):
        trim.validate_reading(inside, 1, PIN, 2 * EXPECTED_GAIN, gain_window_db=3.0)


def test_lower_tone_must_turn_negative():
    wanted = PIN * EXPECTED_GAIN
    lower = trim.reading_from_phasors(0.01 * wanted, wanted)
    assert trim.validate_reading(lower, -1, PIN, EXPECTED_GAIN)[1] == pytest.approx(wanted, abs=1e-12)
    with pytest.raises(InvalidReading, match="image"):
        trim.validate_reading(lower, 1, PIN, EXPECTED_GAIN)
    assert issubclass(InvalidReading, MeasurementError)


# Choice of code

def test_picks_match_peak():
    balances = {code: 0.2 + 0.01 * (code - 8) for code in range(16)}
    part = Part(resonance(6), balances)
    result = run(part)
    assert result.code == 6
    assert part.calls == [(code, sign * 10e6) for code in range(16) for sign in (1, -1)]
    assert sorted(result.readings) == list(range(16))
    assert result.balance_db() == pytest.approx(0.18, abs=1e-6)
    assert result.balance_db(8) == pytest.approx(0.2, abs=1e-6)
    assert result.chosen.summed_magnitude == pytest.approx(summed(PEAK_GAIN, 0.18), rel=1e-6)
    assert abs(result.chosen.plus) == pytest.approx(PIN * PEAK_GAIN * 10 ** (0.18 / 40), rel=1e-6)
    assert abs(result.chosen.minus) == pytest.approx(PIN * PEAK_GAIN * 10 ** (-0.18 / 40), rel=1e-6)


def test_flat_balance_picks_match_not_balance():
    # Put the balance minimum at code 12 and the match peak at code 4
    balances = {code: 0.003 * (code - 12) for code in range(16)}
    assert max(abs(value) for value in balances.values()) <= 0.05
    result = run(Part(resonance(4), balances))
    assert result.code == 4
    assert result.balance_db(12) == pytest.approx(0.0, abs=1e-6)
    assert result.balance_db() == pytest.approx(-0.024, abs=1e-6)


def test_skips_largest_sum_outside_balance_limit():
    # Centre the match at 6.3, so that code 7 follows code 6
    balances = {code: 0.2 for code in range(16)}
    balances[6] = 1.3
    result = run(Part(resonance(6.3), balances))
    sums = {code: entry.summed_magnitude for code, entry in result.readings.items()}
    assert max(sums, key=sums.get) == 6
    assert result.code == 7
    assert result.balance_db(6) == pytest.approx(1.3, abs=1e-6)
    assert run(Part(resonance(6.3), balances), balance_limit_db=1.5).code == 6


def test_negative_balance_outside_limit():
    balances = {code: 0.2 for code in range(16)}
    balances[6] = -1.1
    assert run(Part(resonance(5.9), balances)).code == 5


@pytest.mark.parametrize("codes", [
    list(range(16)),
    list(range(15, -1, -1)),
    [9, 0, 14, 3, 7, 12, 1, 5, 15, 10, 2, 8, 4, 13, 6, 11],
])
def test_unequal_candidates_in_any_order(codes):
    balances = {code: 1.5 for code in range(16)}
    balances[3] = 0.4
    balances[9] = -0.4
    gains = {code: PEAK_GAIN for code in range(16)}
    gains[3] = 0.9 * PEAK_GAIN
    part = Part(gains, balances)
    result = run(part, codes=codes)
    assert result.code == 9
    assert [call[0] for call in part.calls[::2]] == codes
    assert result.chosen.summed_magnitude == pytest.approx(summed(PEAK_GAIN, 0.4), rel=1e-6)


@pytest.mark.parametrize("codes", [[3, 9], [9, 3]])
def test_exact_tie_goes_to_lower_code(codes):
    balances = {code: 0.3 for code in range(16)}
    gains = {code: PEAK_GAIN for code in range(16)}
    result = run(Part(gains, balances, phase=lambda code: 0.5), codes=codes)
    assert result.readings[3].summed_magnitude == result.readings[9].summed_magnitude
    assert result.code == 3


def test_no_code_within_limit():
    balances = {code: (1.2 if code % 2 else -1.5) for code in range(16)}
    balances[10] = -1.02
    with pytest.raises(TrimFailure, match="no code within 1 dB") as failure:
        run(Part(resonance(6), balances))
    assert failure.value.code is None
    assert failure.value.reason.endswith("closest is code 10 at -1.02 dB")


# Faulty readings

def truncated(reading):
    return Reading(reading.time_step, reading.i[:-1], reading.q[:-1])


def with_nan(reading):
    i = reading.i.copy()
    i[137] = np.nan
    return Reading(reading.time_step, i, reading.q)


def all_zero(reading):
    return Reading(reading.time_step, np.zeros_like(reading.i), np.zeros_like(reading.q))


def clipped(reading, level=0.6 * PIN * PEAK_GAIN * 10 ** (-0.3 / 40)):
    return Reading(reading.time_step, np.clip(reading.i, -level, level), np.clip(reading.q, -level, level))


def swapped(reading):
    return Reading(reading.time_step, reading.q, reading.i)


def uneven(reading):
    return Reading(reading.time_step, reading.i, reading.q[:-1])


def test_clipped_readings_look_balanced():
    balance = 0.3
    wanted = PIN * PEAK_GAIN
    upper = clipped(trim.reading_from_phasors(wanted * 10 ** (balance / 40), 0.0, dc=DC))
    lower = clipped(trim.reading_from_phasors(0.0, wanted * 10 ** (-balance / 40), dc=DC))
    plus = trim.read_phasors(upper)[0]
    minus = trim.read_phasors(lower)[1]
    assert abs(20 * math.log10(abs(plus) / abs(minus))) < 0.05


@pytest.mark.parametrize("fault, reason", [
    (truncated, "truncated capture"),
    (with_nan, "not finite"),
    (all_zero, "no tone"),
    (clipped, "residual"),
    (swapped, "I and Q swapped"),
    (uneven, "401 samples and q 400"),
])
def test_single_fault_fails_part(fault, reason):
    balances = {code: 0.3 for code in range(16)}
    part = Part(resonance(6), balances, fault=fault, fault_code=6)
    with pytest.raises(TrimFailure, match=reason) as failure:
        run(part)
    assert failure.value.code == 6
    assert "upper tone" in failure.value.reason


def test_fault_free_part_passes():
    balances = {code: 0.3 for code in range(16)}
    assert run(Part(resonance(6), balances)).code == 6


@pytest.mark.parametrize("fault, reason, fault_code", [(swapped, "I and Q swapped", 11), (clipped, "residual", 6)])
def test_fault_in_lower_tone_fails_part(fault, reason, fault_code):
    balances = {code: 0.3 for code in range(16)}
    part = Part(resonance(6), balances, fault=fault, fault_code=fault_code, fault_signs=(-1,))
    with pytest.raises(TrimFailure, match=reason) as failure:
        run(part)
    assert failure.value.code == fault_code
    assert "lower tone" in failure.value.reason
