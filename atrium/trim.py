"""Production trim of the input bank"""

import math
from dataclasses import dataclass

import numpy as np

from atrium.measure import MeasurementError

IF_HZ = 10e6
CODES = range(16)
BALANCE_LIMIT_DB = 1.0
# On the model, ff_cold_highv keeps 2 dB of S11 margin only at a code whose tester balance reads
# 0.66 dB, and 0.7 dB is the most that keeps 0.3 dB of balance margin, so the guard sits between.
GUARD_DB = 0.68
# The model's readings of one part span up to 6 dB over the 16 codes and both tones
GAIN_WINDOW_DB = 12.0
GAIN_FLOOR_DB = 10.0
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
    """The chosen code, the rule that chose it, and the readings of every code, keyed by code.

    rule is "guard" when the code came from the codes within guard_db, and "closest" when none was
    and the code with the smallest balance within balance_limit_db was taken.
    """

    code: int
    readings: dict
    balance_limit_db: float
    guard_db: float
    rule: str

    @property
    def chosen(self):
        return self.readings[self.code]

    def balance_db(self, code=None):
        """Signed balance at a code, by default the chosen one."""
        return self.readings[self.code if code is None else code].balance_db


def reading_from_phasors(plus, minus, if_hz=IF_HZ, time_step=1e-9, periods=4, dc=(0.0, 0.0), repeated_end=False):
    """Reading of z(t) = plus exp(jwt) + minus exp(-jwt) + DC, with i = Re z and q = Im z.

    The capture holds N samples over periods IF periods (N T_s whole periods), or with
    repeated_end one more sample, which repeats the first a whole number of periods later.
    """
    intervals = periods / (if_hz * time_step)
    if not periods >= 1 or abs(intervals - round(intervals)) > 1e-9 * intervals:
        raise ValueError(f"{periods} periods of {if_hz:g} Hz are not a whole number of {time_step:g} s steps")
    time = np.arange(round(intervals) + (1 if repeated_end else 0)) * time_step
    rotation = np.exp(2j * math.pi * if_hz * time)
    signal = plus * rotation + minus * np.conj(rotation) + complex(dc[0], dc[1])
    return Reading(time_step, signal.real.copy(), signal.imag.copy())


def _record(reading, if_hz):
    """Sample times, integration weights and the complex record of a capture of whole IF periods.

    N samples spanning N T_s whole periods take equal weights (the rectangle rule, exact for every
    harmonic of the record's length). N samples whose last repeats the first (N - 1) T_s later take
    the trapezoid rule. Anything else is a truncated capture.
    """
    if np.iscomplexobj(reading.i) or np.iscomplexobj(reading.q):
        raise InvalidReading("i and q must be real")
    try:
        in_phase = np.asarray(reading.i, dtype=float)
        quadrature = np.asarray(reading.q, dtype=float)
        step = float(reading.time_step)
    except (TypeError, ValueError) as error:
        raise InvalidReading(f"reading is not numeric: {error}") from error

    # Check the record's shape and step
    if in_phase.ndim != 1 or quadrature.ndim != 1:
        raise InvalidReading("i and q must be one-dimensional")
    if in_phase.size != quadrature.size:
        raise InvalidReading(f"i holds {in_phase.size} samples and q {quadrature.size}")
    if not (math.isfinite(step) and step > 0):
        raise InvalidReading(f"time step {step} s is not a positive number")
    if step > 1.0 / if_hz / SAMPLES_PER_PERIOD:
        raise InvalidReading(f"time step {step:.3g} s gives fewer than {SAMPLES_PER_PERIOD} samples per IF period")

    # Match the length to one of the two capture forms
    count = in_phase.size
    weights = None
    for intervals, closed in ((count, False), (count - 1, True)):
        periods = intervals * step * if_hz
        whole = round(periods)
        if whole >= 2 and abs(intervals * step - whole / if_hz) <= SPAN_TOLERANCE * step:
            weights = np.full(count, 1.0 / intervals)
            if closed:
                weights[[0, -1]] *= 0.5
            break
    if weights is None:
        periods = count * step * if_hz
        if periods < 2:
            raise InvalidReading(f"capture spans {periods:.3f} IF periods, fewer than two")
        raise InvalidReading(f"capture of {count} samples spans {periods:.4f} IF periods, and neither it nor "
                             f"its first {count - 1} intervals hold whole periods (truncated capture)")

    # Check every sample
    if not (np.all(np.isfinite(in_phase)) and np.all(np.isfinite(quadrature))):
        raise InvalidReading("reading holds samples that are not finite")
    return np.arange(count) * step, weights, in_phase + 1j * quadrature


def read_phasors(reading, if_hz=IF_HZ):
    """Complex amplitudes of I + jQ at +if_hz and -if_hz, and the complex DC, in volts.

    A reading made by reading_from_phasors, in either capture form, returns its plus and minus exactly.
    """
    return _phasors(*_record(reading, if_hz), if_hz)


def _phasors(time, weights, signal, if_hz):
    rotation = np.exp(-2j * math.pi * if_hz * time)
    plus = np.sum(weights * signal * rotation)
    minus = np.sum(weights * signal * np.conj(rotation))
    dc = np.sum(weights * signal)
    return complex(plus), complex(minus), complex(dc)


def validate_reading(reading, sign, if_hz=IF_HZ, rotation_margin_db=ROTATION_MARGIN_DB,
                     residual_limit=RESIDUAL_LIMIT):
    """Plus and minus amplitudes of a reading of the tone at LO + sign * if_hz.

    Raises InvalidReading when the capture is not whole IF periods, a sample is not finite, there
    is no tone, the tone turns the wrong way, or what is left after DC and both sidebands exceeds
    residual_limit of the wanted amplitude (rms). Every check is written so that a NaN fails it.
    The gain of the reading is judged by trim_part against the part's other readings.
    """
    if sign not in (1, -1):
        raise ValueError(f"tone sign {sign} is neither +1 nor -1")
    time, weights, signal = _record(reading, if_hz)
    plus, minus, dc = _phasors(time, weights, signal, if_hz)
    wanted, image = (plus, minus) if sign > 0 else (minus, plus)
    side = "+" if sign > 0 else "-"

    # Check the direction of rotation
    if not abs(wanted) > 0:
        raise InvalidReading(f"no tone at {side}{if_hz / 1e6:g} MHz (dropped capture)")
    rejection = math.inf if abs(image) == 0 else 20 * math.log10(abs(wanted) / abs(image))
    if not rejection >= rotation_margin_db:
        raise InvalidReading(f"tone at {side}{if_hz / 1e6:g} MHz stands only {rejection:.1f} dB over its image, "
                             f"under the {rotation_margin_db:g} dB margin (I and Q swapped?)")

    # Check that the tone is clean
    rotation = np.exp(2j * math.pi * if_hz * time)
    residual = signal - dc - plus * rotation - minus * np.conj(rotation)
    rms = math.sqrt(np.sum(weights * np.abs(residual) ** 2))
    if not rms <= residual_limit * abs(wanted):
        raise InvalidReading(f"residual of {rms / abs(wanted):.1%} of the tone exceeds {residual_limit:.0%} "
                             f"(clipped or distorted)")
    return plus, minus


def check_gains(wanted, pin_amplitude, gain_floor_db=GAIN_FLOOR_DB, gain_window_db=GAIN_WINDOW_DB):
    """Fail the part on a wanted amplitude below the floor or too far below the part's largest.

    wanted maps (code, sign) to the wanted tone's amplitude in volts, in the order read. Gains are
    over pin_amplitude, the matched pin amplitude of the tester's source.
    """
    if not (math.isfinite(pin_amplitude) and pin_amplitude > 0):
        raise ValueError(f"pin amplitude {pin_amplitude} is not a positive number")
    if not wanted:
        raise ValueError("no readings to judge")
    gains = {key: 20 * math.log10(value / pin_amplitude) for key, value in wanted.items()}
    largest = max(gains.values())
    for (code, sign), gain in gains.items():
        tone = "upper" if sign > 0 else "lower"
        if not gain >= gain_floor_db:
            raise TrimFailure(f"{tone} tone reads a gain of {gain:.1f} dB, under the {gain_floor_db:g} dB floor", code)
        if not gain >= largest - gain_window_db:
            raise TrimFailure(f"{tone} tone reads a gain of {gain:.1f} dB, {largest - gain:.1f} dB under the "
                              f"part's largest reading, outside the {gain_window_db:g} dB window", code)
    return largest


def choose(readings, balance_limit_db=BALANCE_LIMIT_DB, guard_db=GUARD_DB):
    """The chosen code and its rule from scored readings, keyed by code.

    Among the codes whose |balance| is within guard_db the largest summed magnitude wins. Where no
    code is within the guard but some are within balance_limit_db, the smallest |balance| wins,
    because the part then has no margin to trade for the match. Exact ties go to the lower code.
    """
    if not 0 < guard_db <= balance_limit_db:
        raise ValueError(f"guard band {guard_db} dB is not within (0, {balance_limit_db}] dB")
    entries = sorted(readings.values(), key=lambda entry: entry.code)
    candidates = [entry for entry in entries if abs(entry.balance_db) <= balance_limit_db]
    if not candidates:
        closest = min(entries, key=lambda entry: (abs(entry.balance_db), entry.code))
        raise TrimFailure(f"no code within {balance_limit_db:g} dB of balance; the closest is code {closest.code} "
                          f"at {closest.balance_db:+.2f} dB")
    guarded = [entry for entry in candidates if abs(entry.balance_db) <= guard_db]
    if guarded:
        return max(guarded, key=lambda entry: (entry.summed_magnitude, -entry.code)).code, "guard"
    return min(candidates, key=lambda entry: (abs(entry.balance_db), entry.code)).code, "closest"


def trim_part(apply_tone, pin_amplitude, *, codes=CODES, balance_limit_db=BALANCE_LIMIT_DB, guard_db=GUARD_DB,
              gain_floor_db=GAIN_FLOOR_DB, gain_window_db=GAIN_WINDOW_DB, if_hz=IF_HZ,
              rotation_margin_db=ROTATION_MARGIN_DB, residual_limit=RESIDUAL_LIMIT):
    """Trim one part and return a TrimResult.

    apply_tone(code, offset_hz) sets the code, applies the tone at LO + offset_hz at the tester's
    available power, and returns a Reading. pin_amplitude is the pin amplitude of that source into
    a matched port, so gains read against it include the match. Both tones are read at every code,
    in the order given, and the balance is the two readings' ratio as read. Raises TrimFailure on
    the first invalid reading, on a gain outside the window (check_gains), and when no code meets
    the balance limit (choose).
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to trim over")
    if len(set(codes)) != len(codes):
        raise ValueError(f"codes repeat: {codes}")
    if not (math.isfinite(pin_amplitude) and pin_amplitude > 0):
        raise ValueError(f"pin amplitude {pin_amplitude} is not a positive number")

    # Read and validate every code
    amplitudes = {}
    for code in codes:
        for sign in (1, -1):
            reading = apply_tone(code, sign * if_hz)
            if not isinstance(reading, Reading):
                raise TypeError(f"apply_tone returned {type(reading).__name__} at code {code}, not a Reading")
            try:
                amplitudes[code, sign] = validate_reading(reading, sign, if_hz, rotation_margin_db, residual_limit)
            except InvalidReading as error:
                tone = "upper" if sign > 0 else "lower"
                raise TrimFailure(f"{tone} tone reading is invalid: {error}", code) from error

    # Judge the gains against the part's own largest reading
    wanted = {(code, sign): abs(amplitudes[code, sign][0 if sign > 0 else 1]) for code, sign in amplitudes}
    check_gains(wanted, pin_amplitude, gain_floor_db, gain_window_db)

    # Score every code and choose
    readings = {}
    for code in sorted(codes):
        plus = amplitudes[code, 1][0]
        minus = amplitudes[code, -1][1]
        balance = 20 * math.log10(abs(plus) / abs(minus))
        readings[code] = CodeReading(code, plus, minus, balance, abs(plus) + abs(minus))
    code, rule = choose(readings, balance_limit_db, guard_db)
    return TrimResult(code, readings, balance_limit_db, guard_db, rule)
