"""Tests of the waveform measurements."""

import math

import numpy as np
import pytest

from atrium import measure
from atrium.measure import MeasurementError


def uneven_time(stop, step, seed=3):
    """An uneven time grid like ngspice's, fixed by its seed."""
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_tone_amplitude_and_phase():
    time = uneven_time(410e-9, 20e-12)
    signal = 0.3 * np.cos(2 * math.pi * 10e6 * time + 0.7) + 0.1 * np.cos(2 * math.pi * 410e6 * time)
    value = measure.tone(time, signal, 10e6, 210e-9, 410e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)
    assert abs(measure.tone(time, signal, 410e6, 210e-9, 410e-9)) == pytest.approx(0.1, rel=1e-3)


def test_tone_needs_whole_periods():
    time = uneven_time(410e-9, 20e-12)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.tone(time, np.cos(2 * math.pi * 10e6 * time), 10e6, 210e-9, 395e-9)


def test_tone_window_outside_data():
    time = uneven_time(300e-9, 20e-12)
    with pytest.raises(MeasurementError, match="outside the data"):
        measure.tone(time, np.cos(2 * math.pi * 10e6 * time), 10e6, 210e-9, 410e-9)


def test_tone_rejects_coarse_step_and_nan():
    time = np.linspace(0, 410e-9, 1000)
    with pytest.raises(MeasurementError, match="too coarse"):
        measure.tone(time, np.cos(2 * math.pi * 410e6 * time), 410e6, 210e-9, 410e-9)
    signal = np.cos(2 * math.pi * 10e6 * time)
    signal[700] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.tone(time, signal, 10e6, 210e-9, 410e-9)


def test_gain_is_not_off_by_two():
    time = uneven_time(410e-9, 20e-12)
    pin = measure.tone(time, 1e-3 * np.cos(2 * math.pi * 410e6 * time), 410e6, 210e-9, 410e-9)
    out = measure.tone(time, 31.6e-3 * np.cos(2 * math.pi * 10e6 * time), 10e6, 210e-9, 410e-9)
    assert measure.gain_db(out, pin) == pytest.approx(30.0, abs=0.01)


def test_sideband_sign_follows_quadrature():
    time = uneven_time(410e-9, 50e-12)
    phase = 2 * math.pi * 10e6 * time
    in_phase = np.cos(phase) + 0.05 * np.cos(-phase)
    quadrature = np.sin(phase) + 0.05 * np.sin(-phase)
    upper = measure.sideband_db(time, in_phase, quadrature, 10e6, 210e-9, 410e-9)
    assert upper == pytest.approx(20 * math.log10(1 / 0.05), abs=0.05)
    swapped = measure.sideband_db(time, in_phase, -quadrature, 10e6, 210e-9, 410e-9)
    assert swapped == pytest.approx(-upper, abs=0.05)


def test_complex_tone_amplitude():
    time = uneven_time(410e-9, 50e-12)
    phase = 2 * math.pi * 10e6 * time
    value = measure.complex_tone(time, 0.2 * np.cos(phase), 0.2 * np.sin(phase), 10e6, 210e-9, 410e-9)
    assert abs(value) == pytest.approx(0.2, rel=1e-3)
    assert abs(measure.complex_tone(time, 0.2 * np.cos(phase), 0.2 * np.sin(phase), -10e6, 210e-9, 410e-9)) < 1e-4


def test_s11_known_loads_and_current_sign():
    assert measure.s11_db(100.0, 1.0) == pytest.approx(20 * math.log10(50 / 150), abs=1e-9)
    assert measure.s11_db(25.0 + 0j, 1.0) == pytest.approx(20 * math.log10(25 / 75), abs=1e-9)
    assert measure.s11_db(60.0, 1.0) == pytest.approx(20 * math.log10(10 / 110), abs=1e-9)
    assert measure.s11_db(60.0, -1.0) > 0
    with pytest.raises(MeasurementError):
        measure.s11_db(1.0, 0.0)


def settle_case(rise_ns, tau_ns, falling=False):
    """I/Q outputs of a tone at +10 MHz whose envelope settles exponentially after rise_ns."""
    time = uneven_time(410e-9, 100e-12)
    elapsed = np.maximum(time - rise_ns * 1e-9, 0)
    if falling:
        amplitude = 1 + np.exp(-elapsed / (tau_ns * 1e-9))
    else:
        amplitude = 1 - np.exp(-elapsed / (tau_ns * 1e-9))
    phase = 2 * math.pi * 10e6 * time
    return time, amplitude * np.cos(phase), amplitude * np.sin(phase)


def moving_average(rise_ns, tau_ns, centre_ns, sign, width_ns=100.0):
    """Closed form of the centred moving average of 1 + sign exp(-(t - rise)/tau) after the rise."""
    factor = tau_ns / width_ns * (math.exp(width_ns / 2 / tau_ns) - math.exp(-width_ns / 2 / tau_ns))
    return 1 + sign * factor * math.exp(-(centre_ns - rise_ns) / tau_ns)


def settle_expected_ns(rise_ns, tau_ns, enable_ns, sign):
    """Last centre outside 1 dB of the mean over 300 to 350 ns after enable, by the closed form."""
    reference = np.mean([moving_average(rise_ns, tau_ns, enable_ns + t, sign) for t in np.arange(300, 350.01, 0.01)])
    centres = np.arange(rise_ns + 50, enable_ns + 350, 0.01)
    deviation = [abs(20 * math.log10(moving_average(rise_ns, tau_ns, c, sign) / reference)) for c in centres]
    outside = [c for c, d in zip(centres, deviation) if d > 1.0]
    return outside[-1] - enable_ns


def test_settle_rising_envelope():
    time, in_phase, quadrature = settle_case(90, 45)
    result = measure.settle_ns(time, in_phase, quadrature, 10e6, 10e-9)
    assert result == pytest.approx(settle_expected_ns(90, 45, 10, -1), abs=0.6)


def test_settle_falling_envelope():
    time, in_phase, quadrature = settle_case(90, 30, falling=True)
    result = measure.settle_ns(time, in_phase, quadrature, 10e6, 10e-9)
    assert result == pytest.approx(settle_expected_ns(90, 30, 10, +1), abs=0.6)


def test_settle_fails_when_never_settled():
    time = uneven_time(410e-9, 100e-12)
    phase = 2 * math.pi * 10e6 * time
    amplitude = np.where(time > 380e-9, 3.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.settle_ns(time, amplitude * np.cos(phase), amplitude * np.sin(phase), 10e6, 10e-9)


def test_crossing_edge_direction():
    time = np.linspace(0, 10, 101)
    signal = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert measure.crossing(time, signal, 0.5, 0, falling=False) == pytest.approx(2.05, abs=0.06)
    assert measure.crossing(time, signal, 0.5, 0, falling=True) == pytest.approx(5.95, abs=0.06)
    with pytest.raises(MeasurementError):
        measure.crossing(time, signal, 0.5, 7, falling=True)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(short, ["v(a)"])
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasurementError, match="no vector"):
        measure.read_wrdata(good, ["v(b)"])
    assert list(measure.read_wrdata(good, ["v(a)"])["v(a)"]) == [1.0, 2.0]
