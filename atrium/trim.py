"""Production trim of the input bank"""

import math
from dataclasses import dataclass

import numpy as np

from atrium import measure
from atrium.measure import MeasurementError

IF_HZ = 10e6
CODES = range(16)
BALANCE_LIMIT_DB = 1.0
GAIN_WINDOW_DB = 6.0
ROTATION_MARGIN_DB = 10.0
RESIDUAL_LIMIT = 0.1
SPAN_TOLERANCE = 1e-3
SAMPLES_PER_PERIOD = 8


class InvalidReading(MeasurementError):
    """A tester reading that cannot be scored."""


class TrimFailure(Exception):
    """A part that fails trim, with the code at fault where there is one."""

    def __init__(self, reason, code=None):
        self.reason = reason
        self.code = code
        super().__init__(reason if code is None else f"code {code}: {reason}")


@dataclass(eq=False)
class Reading:
    """Differential I and Q in volts, sampled every time_step seconds."""

    time_step: float
    i: np.ndarray
    q: np.ndarray


@dataclass
class CodeReading:
    """Both tones at one code: complex amplitudes in volts and the figures scored from them."""

    code: int
    plus: complex
    minus: complex
    balance_db: float
    summed_magnitude: float


@dataclass
class TrimResult:
    """The chosen code and the readings of every code, keyed by code."""

    code: int
    readings: dict
    balance_limit_db: float

    @property
    def chosen(self):
        return self.readings[self.code]

    def balance_db(self, code=None):
        """Signed balance at a code, by default the chosen one."""
        return self.readings[self.code if code is None else code].balance_db


def reading_from_phasors(plus, minus, if_hz=IF_HZ, time_step=1e-9, periods=4, dc=(0.0, 0.0)):
    """Reading of z(t) = plus exp(jwt) + minus exp(-jwt) + DC, with i = Re z and q = Im z.

    The record runs from the first to the last sample, periods IF periods long.
    """
    intervals = periods / (if_hz * time_step)
    if not periods >= 1 or abs(intervals - round(intervals)) > 1e-9 * intervals:
        raise ValueError(f"{periods} periods of {if_hz:g} Hz are not a whole number of {time_step:g} s steps")
    time = np.arange(round(intervals) + 1) * time_step
    rotation = np.exp(2j * math.pi * if_hz * time)
    signal = plus * rotation + minus * np.conj(rotation) + complex(dc[0], dc[1])
    return Reading(time_step, signal.real.copy(), signal.imag.copy())


def _record(reading, if_hz):
    """Sample times and float arrays of a reading whose record holds whole IF periods."""
    if np.iscomplexobj(reading.i) or np.iscomplexobj(reading.q):
        raise InvalidReading("i and q must be real")
    try:
        in_phase = np.asarray(reading.i, dtype=float)
        quadrature = np.asarray(reading.q, dtype=float)
        step = float(reading.time_step)
    except (TypeError, ValueError) as error:
        raise InvalidReading(f"reading is not numeric: {error}") from error

    # Check the record's shape and length
    if in_phase.ndim != 1 or quadrature.ndim != 1:
        raise InvalidReading("i and q must be one-dimensional")
    if in_phase.size != quadrature.size:
        raise InvalidReading(f"i holds {in_phase.size} samples and q {quadrature.size}")
    if not (math.isfinite(step) and step > 0):
        raise InvalidReading(f"time step {step} s is not a positive number")
    if step > 1.0 / if_hz / SAMPLES_PER_PERIOD:
        raise InvalidReading(f"time step {step:.3g} s gives fewer than {SAMPLES_PER_PERIOD} samples per IF period")
    time = np.arange(in_phase.size) * step
    span = time[-1] if time.size else 0.0
    periods = span * if_hz
    whole = round(periods)
    if whole < 2:
        raise InvalidReading(f"record spans {periods:.3f} IF periods, fewer than two")
    if abs(span - whole / if_hz) > SPAN_TOLERANCE * step:
        raise InvalidReading(f"record spans {periods:.4f} IF periods, not a whole number (truncated capture)")

    # Check every sample
    if not (np.all(np.isfinite(in_phase)) and np.all(np.isfinite(quadrature))):
        raise InvalidReading("reading holds samples that are not finite")
    return time, in_phase, quadrature


def read_phasors(reading, if_hz=IF_HZ):
    """Complex amplitudes of I + jQ at +if_hz and -if_hz, and the complex DC, in volts.

    The integral runs over the whole record by the trapezoid rule, so a reading made by
    reading_from_phasors returns its plus and minus exactly.
    """
    return _phasors(*_record(reading, if_hz), if_hz)


def _phasors(time, in_phase, quadrature, if_hz):
    span = time[-1]
    try:
        plus = measure.complex_tone(time, in_phase, quadrature, if_hz, 0.0, span)
        minus = measure.complex_tone(time, in_phase, quadrature, -if_hz, 0.0, span)
        dc = complex(measure.mean_over(time, in_phase, 0.0, span), measure.mean_over(time, quadrature, 0.0, span))
    except MeasurementError as error:
        raise InvalidReading(str(error)) from error
    return complex(plus), complex(minus), dc


def _check_levels(pin_amplitude, expected_gain):
    for name, value in (("pin amplitude", pin_amplitude), ("expected gain", expected_gain)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} is not a positive number")


def validate_reading(reading, sign, pin_amplitude, expected_gain, if_hz=IF_HZ, gain_window_db=GAIN_WINDOW_DB,
                     rotation_margin_db=ROTATION_MARGIN_DB, residual_limit=RESIDUAL_LIMIT):
    """Plus and minus amplitudes of a reading of the tone at LO + sign * if_hz.

    Raises InvalidReading when the record is not whole IF periods, a sample is not finite,
    the tone turns the wrong way, its gain lies outside gain_window_db of expected_gain
    (volts per volt of pin_amplitude), or what is left after DC and both sidebands exceeds
    residual_limit of the wanted amplitude (rms). Every check is written so that a NaN fails it.
    """
    if sign not in (1, -1):
        raise ValueError(f"tone sign {sign} is neither +1 nor -1")
    _check_levels(pin_amplitude, expected_gain)
    time, in_phase, quadrature = _record(reading, if_hz)
    plus, minus, dc = _phasors(time, in_phase, quadrature, if_hz)
    wanted, image = (plus, minus) if sign > 0 else (minus, plus)
    side = "+" if sign > 0 else "-"

    # Check the direction of rotation
    if not abs(wanted) > 0:
        raise InvalidReading(f"no tone at {side}{if_hz / 1e6:g} MHz (dropped capture)")
    rejection = math.inf if abs(image) == 0 else 20 * math.log10(abs(wanted) / abs(image))
    if not rejection >= rotation_margin_db:
        raise InvalidReading(f"tone at {side}{if_hz / 1e6:g} MHz stands only {rejection:.1f} dB over its image, "
                             f"under the {rotation_margin_db:g} dB margin (I and Q swapped?)")

    # Check the gain
    gain_error_db = 20 * math.log10(abs(wanted) / (pin_amplitude * expected_gain))
    if not abs(gain_error_db) <= gain_window_db:
        raise InvalidReading(f"gain reads {gain_error_db:+.1f} dB from the expected, outside +/-{gain_window_db:g} dB")

    # Check that the tone is clean
    rotation = np.exp(2j * math.pi * if_hz * time)
    residual = in_phase + 1j * quadrature - dc - plus * rotation - minus * np.conj(rotation)
    rms = math.sqrt(np.trapezoid(np.abs(residual) ** 2, time) / time[-1])
    if not rms <= residual_limit * abs(wanted):
        raise InvalidReading(f"residual of {rms / abs(wanted):.1%} of the tone exceeds {residual_limit:.0%} "
                             f"(clipped or distorted)")
    return plus, minus


def trim_part(apply_tone, pin_amplitude, expected_gain, codes=CODES, balance_limit_db=BALANCE_LIMIT_DB,
              if_hz=IF_HZ, gain_window_db=GAIN_WINDOW_DB, rotation_margin_db=ROTATION_MARGIN_DB,
              residual_limit=RESIDUAL_LIMIT):
    """Trim one part and return a TrimResult.

    apply_tone(code, offset_hz) sets the code, applies the tone at LO + offset_hz and returns a
    Reading. Both tones are read at every code, in the order given. The chosen code has the
    largest |A+| + |A-| among the codes whose |balance_db| is at most balance_limit_db, and an
    exact tie goes to the lower code, whatever the order of codes. Raises TrimFailure on the
    first invalid reading, and when no code meets the balance limit.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to trim over")
    if len(set(codes)) != len(codes):
        raise ValueError(f"codes repeat: {codes}")
    _check_levels(pin_amplitude, expected_gain)

    # Read and score every code
    readings = {}
    for code in codes:
        amplitudes = {}
        for sign in (1, -1):
            reading = apply_tone(code, sign * if_hz)
            if not isinstance(reading, Reading):
                raise TypeError(f"apply_tone returned {type(reading).__name__} at code {code}, not a Reading")
            try:
                amplitudes[sign] = validate_reading(reading, sign, pin_amplitude, expected_gain, if_hz,
                                                    gain_window_db, rotation_margin_db, residual_limit)
            except InvalidReading as error:
                tone = "upper" if sign > 0 else "lower"
                raise TrimFailure(f"{tone} tone reading is invalid: {error}", code) from error
        plus = amplitudes[1][0]
        minus = amplitudes[-1][1]
        balance = measure.db20(abs(plus) / abs(minus))
        readings[code] = CodeReading(code, plus, minus, balance, abs(plus) + abs(minus))

    # Pick the largest sum within the balance limit
    candidates = [entry for entry in readings.values() if abs(entry.balance_db) <= balance_limit_db]
    if not candidates:
        closest = min(readings.values(), key=lambda entry: (abs(entry.balance_db), entry.code))
        raise TrimFailure(f"no code within {balance_limit_db:g} dB of balance; the closest is code {closest.code} "
                          f"at {closest.balance_db:+.2f} dB")
    best = max(candidates, key=lambda entry: (entry.summed_magnitude, -entry.code))
    return TrimResult(best.code, dict(sorted(readings.items())), balance_limit_db)
