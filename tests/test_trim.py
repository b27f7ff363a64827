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
IMAGE_DB = 30.0
DC = (1.2e-3, -0.7e-3)
TILT_PER_CODE_DB = 0.3


def resonance(centre, width=6.0):
    """Gain against code of a match centred on a code."""
    return {code: PEAK_GAIN / math.sqrt(1 + ((code - centre) / width) ** 2) for code in range(16)}


def tilted(zero, slope=TILT_PER_CODE_DB):
    """Tester balance against code, moving with the match's tilt and zero at a code."""
    return {code: slope * (code - zero) for code in range(16)}


def summed(gain, balance_db):
    """|A+| + |A-| of a code with a given gain and balance."""
    return PIN * gain * (10 ** (balance_db / 40) + 10 ** (-balance_db / 40))


class Part:
    """Tester readings of a synthetic part, with an optional fault at one code.

    balances are the part's own, with a flat source. tilt_db raises the upper tone's source
    over the lower tone's, which the tester does not know about.
    """

    def __init__(self, gains, balances, phase=lambda code: 0.3 * code, fault=None, fault_code=None,
                 fault_signs=(1, -1), tilt_db=0.0):
        self.gains = gains
        self.balances = balances
        self.phase = phase
        self.fault = fault
        self.fault_code = fault_code
        self.fault_signs = fault_signs
        self.tilt_db = tilt_db
        self.calls = []

    def __call__(self, code, offset_hz):
        self.calls.append((code, offset_hz))
        gain = self.gains[code]
        balance = self.balances[code] + self.tilt_db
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
    return trim.trim_part(part, PIN, codes=codes, **options)


def capture(plus, minus, count, step):
    """A capture of count samples at a given step, built sample by sample."""
    time = np.arange(count) * step
    signal = (plus * np.exp(2j * math.pi * 10e6 * time) + minus * np.exp(-2j * math.pi * 10e6 * time)
              + complex(*DC))
    return Reading(step, signal.real, signal.imag)


# Measurement

@pytest.mark.parametrize("repeated_end", [False, True])
@pytest.mark.parametrize("plus, minus, step, periods", [
    (0.3 * cmath.exp(0.7j), 0.02 * cmath.exp(-1.1j), 1e-9, 4),
    (0.05 * cmath.exp(-2.9j), 0.11 * cmath.exp(2.2j), 0.5e-9, 2),
    (1.0, 0.0, 0.25e-9, 7),
])
def test_phasors_recovered(plus, minus, step, periods, repeated_end):
    reading = trim.reading_from_phasors(plus, minus, time_step=step, periods=periods, dc=DC,
                                        repeated_end=repeated_end)
    assert len(reading.i) == round(periods / (10e6 * step)) + repeated_end
    read_plus, read_minus, dc = trim.read_phasors(reading)
    assert abs(read_plus - plus) < 1e-12
    assert abs(read_minus - minus) < 1e-12
    assert abs(dc - complex(*DC)) < 1e-12


@pytest.mark.parametrize("count, step", [(400, 1e-9), (4096, 1 / 409.6e6), (401, 1e-9), (4097, 1 / 409.6e6)])
def test_standard_captures_exact(count, step):
    print(f"test: capture of {count} samples at {1e-6 / step:g} MS/s")
    plus, minus = 0.021 * cmath.exp(0.4j), 0.0013 * cmath.exp(-2.0j)
    reading = capture(plus, minus, count, step)
    read_plus, read_minus, dc = trim.read_phasors(reading)
    assert abs(read_plus - plus) < 1e-14
    assert abs(read_minus - minus) < 1e-14
    assert abs(dc - complex(*DC)) < 1e-14
    assert trim.validate_reading(reading, 1) == (read_plus, read_minus)


@pytest.mark.parametrize("count, step", [(399, 1e-9), (402, 1e-9), (4095, 1 / 409.6e6), (4000, 1 / 409.6e6)])
def test_partial_period_is_truncated(count, step):
    with pytest.raises(InvalidReading, match="truncated capture"):
        trim.read_phasors(capture(0.02, 0.0, count, step))


def test_short_capture_fails():
    with pytest.raises(InvalidReading, match="fewer than two"):
        trim.read_phasors(capture(0.02, 0.0, 150, 1e-9))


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


def test_lower_tone_must_turn_negative():
    wanted = PIN * PEAK_GAIN
    lower = trim.reading_from_phasors(0.01 * wanted, wanted)
    assert trim.validate_reading(lower, -1)[1] == pytest.approx(wanted, abs=1e-12)
    with pytest.raises(InvalidReading, match="image"):
        trim.validate_reading(lower, 1)
    assert issubclass(InvalidReading, MeasurementError)


# Gain window

def test_far_code_low_fails_nothing():
    gains = resonance(10)
    gains[15] *= 10 ** (-5 / 20)
    balances = tilted(6.1)
    result = run(Part(gains, balances))
    assert result.code == 8
    assert abs(result.readings[15].plus) == pytest.approx(PIN * gains[15] * 10 ** (balances[15] / 40), rel=1e-9)


@pytest.mark.parametrize("codes", [list(range(16)), list(range(15, -1, -1))])
def test_reading_far_below_the_largest_fails(codes):
    gains = {code: PEAK_GAIN for code in range(16)}
    gains[11] = PEAK_GAIN * 10 ** (-13 / 20)
    with pytest.raises(TrimFailure, match="dB under the part's largest reading") as failure:
        run(Part(gains, tilted(6.1)), codes=codes)
    assert failure.value.code == 11


def test_dropped_capture_fails():
    def dropped(reading):
        return Reading(reading.time_step, 0.2 * reading.i, 0.2 * reading.q)

    with pytest.raises(TrimFailure, match="outside the 12 dB window") as failure:
        run(Part(resonance(6), tilted(6.1), fault=dropped, fault_code=3, fault_signs=(-1,)))
    assert failure.value.code == 3
    assert "lower tone" in failure.value.reason


def test_part_under_the_floor_fails():
    gains = {code: PEAK_GAIN * 10 ** (-20 / 20) for code in range(16)}
    with pytest.raises(TrimFailure, match="under the 10 dB floor") as failure:
        run(Part(gains, tilted(6.1)))
    assert failure.value.code == 0


@pytest.mark.parametrize("order", [1, -1])
def test_gain_check_both_orders(order):
    wanted = {(3, 1): PIN * 100.0, (3, -1): PIN * 20.0, (9, 1): PIN * 50.0, (9, -1): PIN * 60.0}
    keys = list(wanted)[::order]
    assert trim.check_gains({key: wanted[key] for key in keys}, PIN, gain_window_db=15.0) == pytest.approx(40.0)
    with pytest.raises(TrimFailure, match="lower tone reads a gain of 26.0 dB, 14.0 dB under") as failure:
        trim.check_gains({key: wanted[key] for key in keys}, PIN)
    assert failure.value.code == 3


# Choice of code

def test_tilted_part_picks_known_code():
    # Match peak at code 10, tester balance zero at 6.1, 0.57 dB at code 8 and 0.87 dB at code 9
    part = Part(resonance(10), tilted(6.1))
    result = run(part)
    assert part.calls == [(code, sign * 10e6) for code in range(16) for sign in (1, -1)]
    assert result.code == 8
    assert result.rule == "guard"
    assert result.balance_db() == pytest.approx(0.57, abs=1e-9)
    assert result.chosen.summed_magnitude == pytest.approx(summed(resonance(10)[8], 0.57), rel=1e-9)

    # Without the guard the pick is the edge of the 1 dB window
    assert run(part, guard_db=1.0).code == 9


@pytest.mark.parametrize("tilt_db, expected", [(0.2, 7), (-0.2, 9), (0.0, 8)])
def test_source_tilt_keeps_pick_in_window(tilt_db, expected):
    balances = tilted(6.1)
    result = run(Part(resonance(10), balances, tilt_db=tilt_db))
    assert result.code == expected
    assert result.balance_db() == pytest.approx(balances[expected] + tilt_db, abs=1e-9)
    assert abs(balances[result.code]) <= trim.GUARD_DB + abs(tilt_db) < trim.BALANCE_LIMIT_DB

    # The old rule picks code 10, whose own balance is 1.17 dB, under a source 0.2 dB low at 410 MHz
    if tilt_db < 0:
        assert run(Part(resonance(10), balances, tilt_db=tilt_db), guard_db=1.0).code == 10


def test_flat_balance_picks_match_peak():
    # A balance that does not move with code, as the pin-referred reading nearly does, leaves
    # every code inside the guard, so the match peak is picked and not the balance minimum
    balances = {code: 0.003 * (code - 12) for code in range(16)}
    result = run(Part(resonance(4), balances))
    assert result.code == 4
    assert result.rule == "guard"
    assert result.balance_db(12) == pytest.approx(0.0, abs=1e-9)
    assert result.balance_db() == pytest.approx(-0.024, abs=1e-9)


def test_picks_match_peak_inside_guard():
    balances = tilted(5.0)
    part = Part(resonance(6), balances)
    result = run(part)
    assert result.code == 6
    assert sorted(result.readings) == list(range(16))
    assert result.balance_db() == pytest.approx(0.3, abs=1e-9)
    assert result.balance_db(8) == pytest.approx(0.9, abs=1e-9)
    assert abs(result.chosen.plus) == pytest.approx(PIN * PEAK_GAIN * 10 ** (0.3 / 40), rel=1e-9)
    assert abs(result.chosen.minus) == pytest.approx(PIN * PEAK_GAIN * 10 ** (-0.3 / 40), rel=1e-9)


def test_skips_largest_sum_outside_guard():
    # Centre the match at 6.3, so that code 7 follows code 6
    balances = {code: 0.2 for code in range(16)}
    balances[6] = 0.8
    result = run(Part(resonance(6.3), balances))
    sums = {code: entry.summed_magnitude for code, entry in result.readings.items()}
    assert max(sums, key=sums.get) == 6
    assert result.code == 7
    assert result.balance_db(6) == pytest.approx(0.8, abs=1e-9)
    assert run(Part(resonance(6.3), balances), guard_db=1.0).code == 6


def test_negative_balance_outside_guard():
    balances = {code: 0.2 for code in range(16)}
    balances[6] = -0.7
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
    assert result.chosen.summed_magnitude == pytest.approx(summed(PEAK_GAIN, 0.4), rel=1e-9)


@pytest.mark.parametrize("codes", [[3, 9], [9, 3]])
def test_exact_tie_goes_to_lower_code(codes):
    balances = {code: 0.3 for code in range(16)}
    gains = {code: PEAK_GAIN for code in range(16)}
    result = run(Part(gains, balances, phase=lambda code: 0.5), codes=codes)
    assert result.readings[3].summed_magnitude == result.readings[9].summed_magnitude
    assert result.code == 3


@pytest.mark.parametrize("outside, expected", [((0.03, 0.09), 3), ((0.09, 0.03), 9)])
@pytest.mark.parametrize("order", [1, -1])
def test_guard_fallback_takes_smallest_balance(outside, expected, order):
    # Codes 3 and 9 lie just outside the guard band, on either side of balance
    balances = {code: 1.5 for code in range(16)}
    balances[3] = -trim.GUARD_DB - outside[0]
    balances[9] = trim.GUARD_DB + outside[1]
    # Code 9 sits at the match peak, so the summed magnitude alone would take it
    result = run(Part(resonance(9), balances), codes=list(range(16))[::order])
    assert result.rule == "closest"
    assert result.code == expected
    assert abs(result.balance_db()) == pytest.approx(trim.GUARD_DB + 0.03, abs=1e-9)


def test_no_code_within_limit():
    balances = {code: (1.2 if code % 2 else -1.5) for code in range(16)}
    balances[10] = -1.02
    with pytest.raises(TrimFailure, match="no code within 1 dB") as failure:
        run(Part(resonance(6), balances))
    assert failure.value.code is None
    assert failure.value.reason.endswith("closest is code 10 at -1.02 dB")


def test_guard_outside_limit_is_refused():
    with pytest.raises(ValueError, match="guard band"):
        run(Part(resonance(6), tilted(6.1)), guard_db=1.2)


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
    (uneven, "400 samples and q 399"),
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
