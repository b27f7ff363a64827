"""Bench figures from ngspice waveforms.

Each bench deck writes its vectors with wrdata into its run folder ($SIGNOFF_DIR), and this
script prints the bench's figures as `name = number` lines for signoff to judge.
"""

import math
import os
import sys

import numpy as np

from atrium import measure
from atrium.measure import MeasurementError

ENABLE = 10e-9
WINDOW = (200e-9, 400e-9)
GATE_TAIL = 20e-9
IF = 10e6
LO = 400e6
WANTED = LO + IF
IMAGE = LO - IF
SOURCE_OHMS = 50.0

OUTPUTS = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
PIPELINE = ["v(xrx.pb_ip)", "v(xrx.pb_in)", "v(xrx.pb_qp)", "v(xrx.pb_qn)"]
FIRST_STAGE = ["v(xpipe.s1_ip)", "v(xpipe.s1_in)", "v(xpipe.s1_qp)", "v(xpipe.s1_qn)"]
GMC_INPUTS = ["v(xrx.xgmc.g_ip)", "v(xrx.xgmc.g_in)", "v(xrx.xgmc.g_qp)", "v(xrx.xgmc.g_qn)"]
TEST_BUS = ["v(tb_ip)", "v(tb_in)", "v(tb_qp)", "v(tb_qn)"]
TAP = ["v(xrx.tap_ip)", "v(xrx.tap_in)", "v(xrx.tap_qp)", "v(xrx.tap_qn)"]


def window():
    return ENABLE + WINDOW[0], ENABLE + WINDOW[1]


def differential(data, names):
    """I and Q differential signals from four single-ended nodes."""
    return data[names[0]] - data[names[1]], data[names[2]] - data[names[3]]


def pin_tone(data, frequency):
    """Complex RF pin voltage and port current at the tone."""
    start, stop = window()
    voltage = measure.tone(data["time"], data["v(rf)"], frequency, start, stop)
    current = measure.tone(data["time"], (data["v(src)"] - data["v(rf)"]) / SOURCE_OHMS, frequency, start, stop)
    return voltage, current


def path_gains_db(data, names, frequency):
    """Gain of the I and the Q differential output at the IF over the pin voltage at the tone."""
    start, stop = window()
    pin, _ = pin_tone(data, frequency)
    in_phase, quadrature = differential(data, names)
    gain_i = measure.gain_db(measure.tone(data["time"], in_phase, IF, start, stop), pin)
    gain_q = measure.gain_db(measure.tone(data["time"], quadrature, IF, start, stop), pin)
    return gain_i, gain_q


def complex_gain(data, names, frequency, signed_if, reference="v(rf)"):
    """|I + jQ| at a signed IF over a reference voltage at the tone, by default the pin's.

    With v(src), the source's open-circuit voltage, two tones of equal available power read as a
    tester reads them, with the input match's tilt between them.
    """
    start, stop = window()
    level = measure.tone(data["time"], data[reference], frequency, start, stop)
    if abs(level) == 0:
        raise MeasurementError(f"{reference} has no tone at {frequency / 1e6:g} MHz")
    in_phase, quadrature = differential(data, names)
    return abs(measure.complex_tone(data["time"], in_phase, quadrature, signed_if, start, stop)) / abs(level)


def balance_readings(upper, lower, names):
    """Signed balance of a pair of tone runs over the pin voltage and over the source, in dB."""
    readings = {}
    for name, reference in (("pin", "v(rf)"), ("tester", "v(src)")):
        readings[name] = measure.db20(complex_gain(upper, names, WANTED, IF, reference)
                                      / complex_gain(lower, names, IMAGE, -IF, reference))
    return readings


def worst_balance_db(*signed):
    """The larger magnitude of several signed balance readings."""
    if not signed:
        raise MeasurementError("no balance readings to compare")
    return max(abs(value) for value in signed)


def worst_gain_db(gain_i, gain_q):
    """The smaller of the I and the Q gain."""
    return min(gain_i, gain_q)


def worst_change_db(change_i, change_q):
    """The larger drop of the two paths (the more negative change)."""
    return min(change_i, change_q)


def worst_offset_mv(offsets):
    """The largest offset magnitude, in mV."""
    if not offsets:
        raise MeasurementError("no offsets to compare")
    return max(abs(value) for value in offsets) * 1e3


def balance_change_db(signed_through, signed_direct):
    """Magnitude of the change in signed balance between two readings of the same tones."""
    return abs(signed_through - signed_direct)


def power_mw(data):
    start, stop = window()
    return measure.mean_over(data["time"], data["v(vdd)"] * -data["i(vdd)"], start, stop) * 1e3


def offset_mv(data, vdd):
    """Gmc input DC minus vmid, one LO period around 20 ns after fast falls."""
    fall = measure.crossing(data["time"], data["v(xrx.fast)"], vdd / 2, ENABLE, falling=True)
    centre = fall + 20e-9
    period = 1.0 / LO
    offsets = []
    for name in GMC_INPUTS:
        difference = data[name] - data["v(xrx.vmid)"]
        offsets.append(measure.mean_over(data["time"], difference, centre - period / 2, centre + period / 2))
    return worst_offset_mv(offsets), (fall - ENABLE) * 1e9


def gate_offset_mv(data):
    """Largest DC offset of a gmc gate from vmid over the last 20 ns of the run, in mV.

    A 20 ns mean keeps 0.94 of a 10 MHz tone, so each gate's tone is first taken out with its
    complex amplitude from the DFT over the last whole IF period. The 20 ns hold eight LO
    periods, so the LO ripple averages out.
    """
    stop = window()[1]
    offsets = []
    for name in GMC_INPUTS:
        difference = data[name] - data["v(xrx.vmid)"]
        amplitude = measure.tone(data["time"], difference, IF, stop - 1 / IF, stop)
        residual = difference - np.real(amplitude * np.exp(2j * math.pi * IF * data["time"]))
        offsets.append(measure.mean_over(data["time"], residual, stop - GATE_TAIL, stop))
    return worst_offset_mv(offsets)


def ready_ns(data, vdd):
    """Enable to the rise of ready through vdd/2, in ns."""
    return (measure.crossing(data["time"], data["v(ready)"], vdd / 2, ENABLE, falling=False) - ENABLE) * 1e9


def load(name, vectors):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.read_wrdata(os.path.join(folder, name), vectors)


def show(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


RECEIVER_VECTORS = ["v(rf)", "v(src)", "v(vdd)", "i(vdd)", "v(xrx.fast)", "v(xrx.vmid)", "v(ready)"] + OUTPUTS + GMC_INPUTS


def receiver_figures(data, vdd, baseband=PIPELINE):
    """Figures of one whole-receiver run with the wanted tone, in print order; baseband names the gain_bb_db nodes."""
    start, stop = window()
    gain_i, gain_q = path_gains_db(data, OUTPUTS, WANTED)
    bb_i, bb_q = path_gains_db(data, baseband, WANTED)
    in_phase, quadrature = differential(data, OUTPUTS)
    offset, fast_ns = offset_mv(data, vdd)
    settle = measure.settle_ns(data["time"], in_phase, quadrature, IF, ENABLE)
    ready = ready_ns(data, vdd)
    voltage, current = pin_tone(data, WANTED)
    return {"gain_db": worst_gain_db(gain_i, gain_q), "gain_i_db": gain_i, "gain_q_db": gain_q,
            "gain_bb_db": worst_gain_db(bb_i, bb_q),
            "sideband_db": measure.sideband_db(data["time"], in_phase, quadrature, IF, start, stop),
            "settle_ns": settle, "ready_ns": ready, "ready_margin_ns": ready - settle, "power_mw": power_mw(data),
            "offset_mv": offset, "gate_offset_mv": gate_offset_mv(data), "fast_ns": fast_ns,
            "s11_db": measure.s11_db(voltage, current, SOURCE_OHMS)}


def bench_main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    data = load("main.dat", RECEIVER_VECTORS + PIPELINE)
    for name, value in receiver_figures(data, vdd).items():
        if name != "s11_db":
            show(name, value)


def bench_pd():
    data = load("pd.dat", ["v(vdd)", "i(vdd)"])
    start, stop = WINDOW
    current = measure.mean_over(data["time"], -data["i(vdd)"], start, stop)
    show("idd_ua", abs(current) * 1e6)
    show("idd_signed_ua", current * 1e6)


def bench_blocker():
    vectors = ["v(rf)", "v(src)"] + OUTPUTS
    alone = load("alone.dat", vectors)
    blocked = load("blocked.dat", vectors)
    alone_i, alone_q = path_gains_db(alone, OUTPUTS, WANTED)
    blocked_i, blocked_q = path_gains_db(blocked, OUTPUTS, WANTED)
    show("gain_change_db", worst_change_db(blocked_i - alone_i, blocked_q - alone_q))
    show("gain_alone_db", worst_gain_db(alone_i, alone_q))
    show("gain_blocked_db", worst_gain_db(blocked_i, blocked_q))


def show_balance(readings):
    for name in ("pin", "tester"):
        show(f"balance_{name}_db", abs(readings[name]))
        show(f"balance_{name}_signed_db", readings[name])
    show("balance_db", worst_balance_db(readings["pin"], readings["tester"]))


def bench_trim():
    vectors = ["v(rf)", "v(src)"] + OUTPUTS + PIPELINE + TEST_BUS
    upper = load("upper.dat", vectors)
    lower = load("lower.dat", vectors)
    voltage, current = pin_tone(upper, WANTED)
    show("s11_db", measure.s11_db(voltage, current, SOURCE_OHMS))
    readings = balance_readings(upper, lower, PIPELINE)
    show_balance(readings)

    # Read the test bus as the tester does
    bus = balance_readings(upper, lower, TEST_BUS)
    show("balance_tb_db", abs(bus["tester"]))
    show("balance_tb_signed_db", bus["tester"])
    show("balance_tb_diff_db", balance_change_db(bus["tester"], readings["tester"]))

    wanted = complex_gain(upper, OUTPUTS, WANTED, IF)
    image = complex_gain(lower, OUTPUTS, IMAGE, IF)
    show("irr_db", measure.db20(wanted / image))
    show("gain_db", worst_gain_db(*path_gains_db(upper, OUTPUTS, WANTED)))


def bench_core():
    vectors = ["v(rf)", "v(src)"] + FIRST_STAGE
    upper = load("upper.dat", vectors)
    lower = load("lower.dat", vectors)
    voltage, current = pin_tone(upper, WANTED)
    show_balance(balance_readings(upper, lower, FIRST_STAGE))
    show("s11_db", measure.s11_db(voltage, current, SOURCE_OHMS))


# Gain pin changes of benches/gainchange.spice, each followed by a span of this length
CHANGES = (410e-9, 820e-9)
SPAN = 410e-9


def bench_gainchange():
    """Settling and ready after each change of the gain pins, from the change."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    data = load("gainchange.dat", ["v(xrx.fast)", "v(ready)", "v(xrx.vmid)"] + OUTPUTS + GMC_INPUTS)
    time = data["time"]
    in_phase, quadrature = differential(data, OUTPUTS)
    for index, change in enumerate(CHANGES, start=1):
        span = (time >= change) & (time <= change + SPAN)
        settle = measure.settle_ns(time[span], in_phase[span], quadrature[span], IF, change)
        fall = measure.crossing(time, data["v(ready)"], vdd / 2, change, falling=True)
        rise = measure.crossing(time, data["v(ready)"], vdd / 2, fall, falling=False)
        release = measure.crossing(time, data["v(xrx.fast)"], vdd / 2, change, falling=True)
        stop = change + SPAN - 10e-9
        amplitude = measure.envelope(time, in_phase, quadrature, IF, np.array([stop - 50e-9]), 100e-9)[0]
        show(f"settle_change{index}_ns", settle)
        show(f"ready_fall_change{index}_ns", (fall - change) * 1e9)
        show(f"release_change{index}_ns", (release - change) * 1e9)
        show(f"ready_change{index}_ns", (rise - change) * 1e9)
        show(f"ready_margin_change{index}_ns", (rise - settle * 1e-9 - change) * 1e9)
        show(f"amplitude_change{index}_mv", amplitude * 1e3)
        offsets = []
        for name in GMC_INPUTS:
            offsets.append(measure.mean_over(time, data[name] - data["v(xrx.vmid)"], stop - 1 / IF, stop))
        show(f"gate_offset_change{index}_mv", worst_offset_mv(offsets))


BENCHES = {"main": bench_main, "gainchange": bench_gainchange, "pd": bench_pd, "blocker": bench_blocker, "trim": bench_trim, "core": bench_core}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m atrium.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    print(f"figures: reading the {argv[0]} waveforms", file=sys.stderr)
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        print(f"figures: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
