"""Measurements on simulated waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give a trustworthy figure."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasurementError(f"garbled data in {path}: {error}") from error
    if not header or rows.size == 0:
        raise MeasurementError(f"{path} holds no data")
    if rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    wanted = {}
    for name in ["time"] + list(names):
        if name.lower() not in columns:
            raise MeasurementError(f"{path} has no vector {name}")
        wanted[name] = columns[name.lower()]
    time = wanted["time"]
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return wanted


def _window(time, signal, start, stop):
    """Samples inside a window, with its two ends interpolated onto the window's edges."""
    if not start < stop:
        raise MeasurementError(f"empty window {start} to {stop}")
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the data {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], signal[inside], [ends[1]])))


def tone(time, signal, frequency, start, stop, points_per_period=8):
    """Complex amplitude of one tone over a window of whole periods.

    The integral is taken on ngspice's own time points by the trapezoid rule, so an
    uneven step needs no resampling. A cosine of amplitude A and phase p gives A exp(jp).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal differ in length or are too short")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("signal holds values that are not finite")
    periods = frequency * (stop - start)
    if frequency != 0 and abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasurementError(f"{periods:.6f} periods of {frequency:.6g} Hz in the window, not a whole number")
    t, x = _window(time, signal, start, stop)
    if frequency != 0:
        step = np.max(np.diff(t))
        if step > 1.0 / abs(frequency) / points_per_period:
            raise MeasurementError(f"time step {step:.3g} s is too coarse for {frequency:.6g} Hz")
    kernel = x * np.exp(-2j * math.pi * frequency * t)
    scale = 1.0 if frequency == 0 else 2.0
    return scale * np.trapezoid(kernel, t) / (stop - start)


def db20(ratio):
    """Amplitude ratio in dB."""
    if not np.isfinite(ratio) or ratio <= 0:
        raise MeasurementError(f"ratio {ratio} has no dB value")
    return 20.0 * math.log10(ratio)


def gain_db(output, reference):
    """Gain in dB from two complex tone amplitudes."""
    if abs(reference) == 0:
        raise MeasurementError("reference tone is zero")
    return db20(abs(output) / abs(reference))


def s11_db(voltage, current, source_ohms=50.0):
    """Input reflection from complex port voltage and the current flowing into the port."""
    if abs(current) == 0:
        raise MeasurementError("port current is zero")
    impedance = voltage / current
    return db20(abs((impedance - source_ohms) / (impedance + source_ohms)))


def sideband_db(time, in_phase, quadrature, frequency, start, stop):
    """Complex I + jQ at +f over -f, in dB; positive for a tone that rotates towards +f."""
    complex_signal = np.asarray(in_phase) + 1j * np.asarray(quadrature)
    positive = _complex_tone(time, complex_signal, frequency, start, stop)
    negative = _complex_tone(time, complex_signal, -frequency, start, stop)
    if abs(negative) == 0:
        raise MeasurementError("no component at the negative frequency to compare with")
    return db20(abs(positive) / abs(negative))


def complex_tone(time, in_phase, quadrature, frequency, start, stop):
    """Complex amplitude of I + jQ at a signed frequency."""
    return _complex_tone(time, np.asarray(in_phase) + 1j * np.asarray(quadrature), frequency, start, stop)


def _complex_tone(time, complex_signal, frequency, start, stop):
    time = np.asarray(time, dtype=float)
    real = tone(time, complex_signal.real, frequency, start, stop)
    imaginary = tone(time, complex_signal.imag, frequency, start, stop)
    # tone() doubles every nonzero frequency for a real signal; a complex one needs half of it
    return 0.5 * (real + 1j * imaginary)


def envelope(time, in_phase, quadrature, frequency, centres, width=100e-9):
    """Demodulated |I + jQ| at +f, averaged over a centred window at each centre time.

    A window of 100 ns holds one period of DC and two of the image at 10 MHz, so both drop out.
    """
    time = np.asarray(time, dtype=float)
    demodulated = (np.asarray(in_phase) + 1j * np.asarray(quadrature)) * np.exp(-2j * math.pi * frequency * time)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (demodulated[1:] + demodulated[:-1]) * np.diff(time))))
    amplitudes = []
    for centre in centres:
        low, high = centre - width / 2, centre + width / 2
        if low < time[0] - 1e-12 or high > time[-1] + 1e-12:
            raise MeasurementError(f"window around {centre:.4g} s leaves the data")
        area = np.interp(high, time, cumulative.real) - np.interp(low, time, cumulative.real)
        area = area + 1j * (np.interp(high, time, cumulative.imag) - np.interp(low, time, cumulative.imag))
        amplitudes.append(abs(area) / width)
    return np.array(amplitudes)


def settle_ns(time, in_phase, quadrature, frequency, enable, final=(300e-9, 350e-9), limit_db=1.0,
              width=100e-9, step=0.5e-9):
    """Last time after enable, in ns, at which the envelope lies outside limit_db of its final mean."""
    time = np.asarray(time, dtype=float)
    first = max(enable + width / 2, time[0] + width / 2)
    last = time[-1] - width / 2
    if enable + final[1] > last + 1e-12:
        raise MeasurementError("the data end before the final window's envelope can be taken")
    centres = np.arange(first, last + 1e-12, step)
    amplitudes = envelope(time, in_phase, quadrature, frequency, centres, width)
    reference_centres = np.arange(enable + final[0], enable + final[1] + 1e-12, step)
    reference = np.mean(envelope(time, in_phase, quadrature, frequency, reference_centres, width))
    if not reference > 0:
        raise MeasurementError("the output has no tone at the final window")
    deviation = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / reference))
    outside = np.nonzero(deviation > limit_db)[0]
    if outside.size == 0:
        return (first - enable) * 1e9
    if outside[-1] == len(centres) - 1:
        raise MeasurementError("the envelope is still outside the limit at the end of the data")
    return (centres[outside[-1]] - enable) * 1e9


def mean_over(time, signal, start, stop):
    """Time average over a window, by the trapezoid rule."""
    t, x = _window(np.asarray(time, dtype=float), np.asarray(signal, dtype=float), start, stop)
    return np.trapezoid(x, t) / (stop - start)


def crossing(time, signal, level, after, falling=True):
    """First time after a given time at which a signal crosses a level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    edges = np.nonzero(above[:-1] & ~above[1:])[0] if falling else np.nonzero(~above[:-1] & above[1:])[0]
    edges = edges[time[edges] >= after]
    if edges.size == 0:
        raise MeasurementError(f"no {'falling' if falling else 'rising'} crossing of {level} after {after:.4g} s")
    index = edges[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
