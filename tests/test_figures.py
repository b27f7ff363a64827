"""Tests of the bench figures on synthetic waveforms."""

import math
import sys

import numpy as np
import pytest

from atrium import figures
from atrium.measure import MeasurementError


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def receiver_waves(gain_i, gain_q, tone_hz, pin_mv=1.0, rotate=1.0, stop=410e-9, step=50e-12, bus_gain=0.8,
                   source_ratio=2.0):
    """Waveforms of an ideal receiver: pin tone, I and Q outputs with the given gains.

    The source's open-circuit voltage is source_ratio times the pin voltage, in phase with it.
    """
    time = np.arange(0, stop + step / 2, step)
    pin = pin_mv * 1e-3 * np.cos(2 * math.pi * tone_hz * time)
    phase = 2 * math.pi * 10e6 * time
    amplitude_i = pin_mv * 1e-3 * 10 ** (gain_i / 20)
    amplitude_q = pin_mv * 1e-3 * 10 ** (gain_q / 20)
    columns = {"time": time, "v(rf)": pin, "v(src)": source_ratio * pin}
    outputs = [0.9 + amplitude_i * np.cos(phase) / 2, 0.9 - amplitude_i * np.cos(phase) / 2,
               0.9 + rotate * amplitude_q * np.sin(phase) / 2, 0.9 - rotate * amplitude_q * np.sin(phase) / 2]
    for name, wave in zip(figures.OUTPUTS, outputs):
        columns[name] = wave
    for name, wave in zip(figures.PIPELINE, outputs):
        columns[name] = (wave - 0.9) / 10
    for name, wave in zip(figures.TEST_BUS, outputs):
        columns[name] = 1.0 + bus_gain * (wave - 0.9) / 10
    return columns


@pytest.mark.parametrize("gain_i, gain_q", [(31.0, 34.0), (34.0, 31.0)])
def test_worst_gain_either_order(gain_i, gain_q, tmp_path, monkeypatch, capsys):
    columns = receiver_waves(gain_i, gain_q, 410e6)
    write(tmp_path / "alone.dat", columns)
    write(tmp_path / "blocked.dat", receiver_waves(gain_i - 0.5, gain_q - 2.0, 410e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["blocker"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_alone_db"]) == pytest.approx(31.0, abs=0.02)
    assert float(printed["gain_change_db"]) == pytest.approx(-2.0 if gain_q < gain_i else -2.0, abs=0.02)


def test_worst_helpers_both_orders():
    assert figures.worst_gain_db(30.0, 33.0) == figures.worst_gain_db(33.0, 30.0) == 30.0
    assert figures.worst_change_db(-0.2, -1.5) == figures.worst_change_db(-1.5, -0.2) == -1.5
    assert figures.worst_offset_mv([0.004, -0.009]) == pytest.approx(9.0)
    assert figures.worst_offset_mv([-0.009, 0.004]) == pytest.approx(9.0)
    with pytest.raises(MeasurementError):
        figures.worst_offset_mv([])


@pytest.mark.parametrize("first, second", [(-0.3, 0.8), (0.8, -0.3), (1.1, 1.1)])
def test_worst_balance_both_orders(first, second):
    assert figures.worst_balance_db(first, second) == figures.worst_balance_db(second, first)
    assert figures.worst_balance_db(first, second) == pytest.approx(max(abs(first), abs(second)))
    assert figures.worst_balance_db(-2.5) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        figures.worst_balance_db()


def test_complex_gain_over_each_reference():
    columns = receiver_waves(30.0, 30.0, 410e6, source_ratio=1.6)
    assert figures.complex_gain(columns, figures.OUTPUTS, 410e6, 10e6) == pytest.approx(10 ** 1.5, rel=1e-3)
    over_source = figures.complex_gain(columns, figures.OUTPUTS, 410e6, 10e6, "v(src)")
    assert over_source == pytest.approx(10 ** 1.5 / 1.6, rel=1e-3)
    assert figures.complex_gain(columns, figures.OUTPUTS, 410e6, -10e6) < 1e-3 * over_source
    del columns["v(src)"]
    with pytest.raises(KeyError):
        figures.complex_gain(columns, figures.OUTPUTS, 410e6, 10e6, "v(src)")


# The lower tone's source over its pin voltage sets the tester's reading apart from the pin's
@pytest.mark.parametrize("lower_db, lower_ratio, pin_db, tester_db", [
    (28.0, 2.0 * 10 ** (-0.7 / 20), 2.0, 1.3),
    (29.7, 2.0 * 10 ** (-0.7 / 20), 0.3, -0.4),
    (29.7, 2.0 * 10 ** (0.6 / 20), 0.3, 0.9),
    (30.4, 2.0 * 10 ** (1.3 / 20), -0.4, 0.9),
])
def test_trim_figures(lower_db, lower_ratio, pin_db, tester_db, tmp_path, monkeypatch, capsys):
    upper = receiver_waves(30.0, 30.0, 410e6)
    lower = receiver_waves(lower_db, lower_db, 390e6, rotate=-1.0, source_ratio=lower_ratio)
    status, printed = run_trim(tmp_path, monkeypatch, capsys, upper, lower)
    assert status == 0
    assert float(printed["balance_pin_signed_db"]) == pytest.approx(pin_db, abs=0.02)
    assert float(printed["balance_pin_db"]) == pytest.approx(abs(pin_db), abs=0.02)
    assert float(printed["balance_tester_signed_db"]) == pytest.approx(tester_db, abs=0.02)
    assert float(printed["balance_tester_db"]) == pytest.approx(abs(tester_db), abs=0.02)
    assert float(printed["balance_db"]) == pytest.approx(max(abs(pin_db), abs(tester_db)), abs=0.02)
    assert float(printed["balance_tb_signed_db"]) == pytest.approx(tester_db, abs=0.02)
    assert float(printed["gain_db"]) == pytest.approx(30.0, abs=0.02)
    # v(src) = 2 v(rf) behind 50 ohm is a matched port
    assert float(printed["s11_db"]) < -60


def run_trim(tmp_path, monkeypatch, capsys, upper, lower):
    write(tmp_path / "upper.dat", upper)
    write(tmp_path / "lower.dat", lower)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = figures.main(["trim"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


def test_balance_through_test_bus(tmp_path, monkeypatch, capsys):
    # buffer gain 0.8 at the upper tone and 0.7 at the lower adds 20 log10(0.8/0.7) = 1.16 dB
    upper = receiver_waves(30.0, 30.0, 410e6, bus_gain=0.8)
    lower = receiver_waves(28.0, 28.0, 390e6, rotate=-1.0, bus_gain=0.7)
    status, printed = run_trim(tmp_path, monkeypatch, capsys, upper, lower)
    assert status == 0
    assert float(printed["balance_db"]) == pytest.approx(2.0, abs=0.02)
    assert float(printed["balance_tester_db"]) == pytest.approx(2.0, abs=0.02)
    assert float(printed["balance_tb_db"]) == pytest.approx(2.0 + 20 * math.log10(0.8 / 0.7), abs=0.02)
    assert float(printed["balance_tb_diff_db"]) == pytest.approx(20 * math.log10(0.8 / 0.7), abs=0.02)


def test_equal_buffers_leave_balance(tmp_path, monkeypatch, capsys):
    upper = receiver_waves(30.0, 30.0, 410e6, bus_gain=0.8)
    lower = receiver_waves(28.0, 28.0, 390e6, rotate=-1.0, bus_gain=0.8)
    status, printed = run_trim(tmp_path, monkeypatch, capsys, upper, lower)
    assert status == 0
    assert float(printed["balance_tb_db"]) == pytest.approx(float(printed["balance_db"]), abs=1e-3)
    assert float(printed["balance_tb_diff_db"]) < 1e-3


@pytest.mark.parametrize("bus_upper, bus_lower", [(0.8, 0.7), (0.7, 0.8)])
def test_balance_change_either_order(bus_upper, bus_lower, tmp_path, monkeypatch, capsys):
    upper = receiver_waves(30.0, 30.0, 410e6, bus_gain=bus_upper)
    lower = receiver_waves(28.0, 28.0, 390e6, rotate=-1.0, bus_gain=bus_lower)
    status, printed = run_trim(tmp_path, monkeypatch, capsys, upper, lower)
    assert status == 0
    assert float(printed["balance_tb_diff_db"]) == pytest.approx(20 * math.log10(0.8 / 0.7), abs=0.02)
    assert figures.balance_change_db(1.5, 0.3) == figures.balance_change_db(0.3, 1.5) == pytest.approx(1.2)
    assert figures.balance_change_db(-0.4, 0.3) == pytest.approx(0.7)


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    upper = receiver_waves(30.0, 30.0, 410e6)
    lower = receiver_waves(28.0, 28.0, 390e6, rotate=-1.0)
    del upper["v(src)"]
    status, printed = run_trim(tmp_path, monkeypatch, capsys, upper, lower)
    assert status == 1
    assert "balance_db" not in printed


def test_missing_test_bus_fails(tmp_path, monkeypatch, capsys):
    upper = receiver_waves(30.0, 30.0, 410e6)
    lower = receiver_waves(28.0, 28.0, 390e6, rotate=-1.0)
    del lower["v(tb_qn)"]
    status, printed = run_trim(tmp_path, monkeypatch, capsys, upper, lower)
    assert status == 1
    assert "balance_tb_db" not in printed


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["pd"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_truncated_waveform_fails(tmp_path, monkeypatch):
    columns = receiver_waves(31.0, 31.0, 410e6, stop=300e-9)
    write(tmp_path / "alone.dat", columns)
    write(tmp_path / "blocked.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["blocker"]) == 1


def test_unknown_bench_is_refused():
    assert figures.main(["nobench"]) == 2


@pytest.mark.parametrize("upper_db, lower_db, lower_ratio, tester_db", [
    (12.0, 13.5, 2.0 * 10 ** (-0.4 / 20), -1.9),
    (13.5, 12.0, 2.0 * 10 ** (-0.4 / 20), 1.1),
    (12.2, 12.0, 2.0 * 10 ** (0.7 / 20), 0.9),
])
def test_core_balance_both_orders(upper_db, lower_db, lower_ratio, tester_db, tmp_path, monkeypatch, capsys):
    for name, gain, tone, rotate, ratio in (("upper.dat", upper_db, 410e6, 1.0, 2.0),
                                            ("lower.dat", lower_db, 390e6, -1.0, lower_ratio)):
        columns = receiver_waves(gain, gain, tone, rotate=rotate, source_ratio=ratio)
        for stage, output in zip(figures.FIRST_STAGE, figures.OUTPUTS):
            columns[stage] = columns.pop(output)
        write(tmp_path / name, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["core"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["balance_pin_signed_db"]) == pytest.approx(upper_db - lower_db, abs=0.02)
    assert float(printed["balance_tester_signed_db"]) == pytest.approx(tester_db, abs=0.02)
    expected = max(abs(upper_db - lower_db), abs(tester_db))
    assert float(printed["balance_db"]) == pytest.approx(expected, abs=0.02)


def test_core_missing_lower_run_fails(tmp_path, monkeypatch):
    columns = receiver_waves(12.0, 12.0, 410e6)
    for stage, output in zip(figures.FIRST_STAGE, figures.OUTPUTS):
        columns[stage] = columns.pop(output)
    write(tmp_path / "upper.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["core"]) == 1


def main_waves(ready_at, vdd=1.8, step=50e-12):
    """Main testbench waveforms: a settled receiver, fast falling at 60 ns and ready rising at ready_at."""
    columns = receiver_waves(40.0, 40.0, 410e6, step=step)
    time = columns["time"]
    columns["v(vdd)"] = np.full_like(time, vdd)
    columns["i(vdd)"] = np.full_like(time, -1e-3)
    columns["v(xrx.fast)"] = np.interp(time, [0, 60e-9, 60.1e-9, 1], [vdd, vdd, 0, 0])
    columns["v(xrx.vmid)"] = np.full_like(time, 0.7)
    for name in figures.GMC_INPUTS:
        columns[name] = np.full_like(time, 0.705)
    columns["v(ready)"] = np.interp(time, [0, ready_at, ready_at + 0.1e-9, 1], [0, 0, vdd, vdd])
    return columns


def run_bench(bench, columns, tmp_path, monkeypatch, capsys):
    """Write a testbench's waveforms, read its figures, and return the status, the figures and stderr."""
    print(f"test: writing {bench} waveforms and reading their figures", file=sys.stderr)
    write(tmp_path / f"{bench}.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = figures.main([bench])
    output = capsys.readouterr()
    return status, dict(line.split(" = ") for line in output.out.splitlines() if " = " in line), output.err


def run_main(columns, tmp_path, monkeypatch, capsys):
    return run_bench("main", columns, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("ready_at, ready, margin", [(190e-9, 180.05, 130.05), (45e-9, 35.05, -14.95)])
def test_ready_after_and_before_settling(ready_at, ready, margin, tmp_path, monkeypatch, capsys):
    status, printed, _ = run_main(main_waves(ready_at), tmp_path, monkeypatch, capsys)
    assert status == 0
    # A tone present from t = 0 settles at the first envelope window, 50 ns after enable
    assert float(printed["settle_ns"]) == pytest.approx(50.0, abs=0.01)
    assert float(printed["ready_ns"]) == pytest.approx(ready, abs=0.01)
    assert float(printed["ready_margin_ns"]) == pytest.approx(margin, abs=0.01)
    assert float(printed["offset_mv"]) == pytest.approx(5.0, abs=0.01)


def test_main_without_ready_fails(tmp_path, monkeypatch, capsys):
    columns = main_waves(190e-9)
    del columns["v(ready)"]
    status, printed, error = run_main(columns, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "v(ready)" in error and not printed


def test_ready_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    columns = main_waves(190e-9)
    columns["v(ready)"] = np.zeros_like(columns["time"])
    status, printed, error = run_main(columns, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "rising crossing" in error and "ready_margin_ns" not in printed


def gate_waves(offsets_mv, tone_mv=8.0, ripple_mv=5.0):
    """Main waveforms whose four gmc gates carry a DC offset from vmid, a 10 MHz tone and LO ripple."""
    columns = main_waves(190e-9)
    time = columns["time"]
    for index, (name, offset) in enumerate(zip(figures.GMC_INPUTS, offsets_mv)):
        tone = tone_mv * np.cos(2 * math.pi * 10e6 * time + index * math.pi / 2)
        ripple = ripple_mv * np.sin(2 * math.pi * 400e6 * time + index)
        columns[name] = columns["v(xrx.vmid)"] + (offset + tone + ripple) * 1e-3
    return columns


def test_gate_offset_takes_out_the_tone():
    columns = gate_waves([1.2, -0.4, 0.3, -2.6])
    assert figures.gate_offset_mv(columns) == pytest.approx(2.6, abs=0.05)
    # A plain mean over the last 20 ns keeps most of the tone on the first gate
    tail = columns["time"] >= 390e-9
    plain = np.mean(columns[figures.GMC_INPUTS[0]][tail] - columns["v(xrx.vmid)"][tail]) * 1e3
    assert abs(plain - 1.2) > 5


@pytest.mark.parametrize("offsets", [[-2.6, 0.0, 0.0, 1.2], [1.2, 0.0, 0.0, -2.6]])
def test_gate_offset_either_order(offsets):
    assert figures.gate_offset_mv(gate_waves(offsets)) == pytest.approx(2.6, abs=0.05)


def test_gate_offset_printed_by_main(tmp_path, monkeypatch, capsys):
    status, printed, _ = run_main(gate_waves([0.5, 1.8, -0.9, 0.2]), tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(printed["gate_offset_mv"]) == pytest.approx(1.8, abs=0.05)


def test_gate_offset_without_a_gate_fails(tmp_path, monkeypatch, capsys):
    columns = gate_waves([0.5, 1.8, -0.9, 0.2])
    del columns["v(xrx.xgmc.g_qp)"]
    status, printed, error = run_main(columns, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "v(xrx.xgmc.g_qp)" in error and "gate_offset_mv" not in printed


def test_gate_offset_of_a_short_run_fails():
    columns = gate_waves([0.5, 1.8, -0.9, 0.2])
    short = columns["time"] <= 400e-9
    with pytest.raises(MeasurementError):
        figures.gate_offset_mv({name: wave[short] for name, wave in columns.items()})


def step_result(gain, settle=170.0, margin=20.0, offset=1.0, s11=-13.0):
    return {"gain_db": gain, "settle_ns": settle, "ready_margin_ns": margin, "gate_offset_mv": offset, "s11_db": s11}


def test_step_sizes_and_span():
    from atrium import benches
    derived = benches.step_figures([step_result(43.4), step_result(39.5), step_result(35.6), step_result(30.8)])
    assert derived["step1_db"] == pytest.approx(3.9)
    assert derived["step2_db"] == pytest.approx(3.9)
    assert derived["step3_db"] == pytest.approx(4.8)
    assert derived["span_db"] == pytest.approx(12.6)


@pytest.mark.parametrize("order", [1, -1])
def test_step_worst_of_every_step_either_order(order):
    from atrium import benches
    results = [step_result(40.0, settle=150.0, margin=30.0, offset=0.5, s11=-14.0),
               step_result(36.0, settle=190.0, margin=-2.0, offset=3.5, s11=-11.0)]
    derived = benches.step_figures(results[::order])
    assert derived["settle_ns"] == 190.0
    assert derived["ready_margin_ns"] == -2.0
    assert derived["gate_offset_mv"] == 3.5
    assert derived["s11_db"] == -11.0


def test_step_figures_need_two_steps():
    from atrium import benches
    with pytest.raises(MeasurementError):
        benches.step_figures([step_result(40.0)])


def change_waves(settle_after, vdd=1.8, step=100e-12, stop=1230e-9):
    """A receiver whose amplitude drops by 12 dB at the first change and returns at the second, each
    settling settle_after later, with ready falling 15 ns after each change and rising 200 ns after it."""
    time = np.arange(0, stop + step / 2, step)
    first, second = figures.CHANGES
    amplitude = np.full_like(time, 0.1)
    amplitude[(time >= first + settle_after) & (time < second)] = 0.1 / 4
    amplitude[(time >= first) & (time < first + settle_after)] = 0.1 / 2
    amplitude[(time >= second) & (time < second + settle_after)] = 0.1 / 2
    phase = 2 * math.pi * 10e6 * time
    columns = {"time": time}
    outputs = [0.9 + amplitude * np.cos(phase) / 2, 0.9 - amplitude * np.cos(phase) / 2,
               0.9 + amplitude * np.sin(phase) / 2, 0.9 - amplitude * np.sin(phase) / 2]
    for name, wave in zip(figures.OUTPUTS, outputs):
        columns[name] = wave
    columns["v(xrx.vmid)"] = np.full_like(time, 0.7)
    for name in figures.GMC_INPUTS:
        columns[name] = np.full_like(time, 0.701)
    ready = np.zeros_like(time)
    fast = np.zeros_like(time)
    starts = (10e-9,) + figures.CHANGES
    for start, end in zip(starts, starts[1:] + (stop + 1,)):
        clamp = start if start == 10e-9 else start + 15e-9
        ready[(time >= start + 200e-9) & (time < end + 15e-9)] = vdd
        fast[(time >= clamp) & (time < start + 75e-9)] = vdd
    fast[time < 10e-9] = vdd
    columns["v(ready)"] = ready
    columns["v(xrx.fast)"] = fast
    return columns


def run_change(columns, tmp_path, monkeypatch, capsys):
    return run_bench("gainchange", columns, tmp_path, monkeypatch, capsys)


def test_gain_change_settling_and_ready(tmp_path, monkeypatch, capsys):
    status, printed, _ = run_change(change_waves(120e-9), tmp_path, monkeypatch, capsys)
    assert status == 0
    for index in (1, 2):
        # The centred 100 ns envelope leaves 1 dB of a 6 dB step about 39 ns after the step
        assert 140 < float(printed[f"settle_change{index}_ns"]) < 170
        assert float(printed[f"ready_fall_change{index}_ns"]) == pytest.approx(15.0, abs=0.2)
        assert float(printed[f"release_change{index}_ns"]) == pytest.approx(75.0, abs=0.2)
        assert float(printed[f"ready_change{index}_ns"]) == pytest.approx(200.0, abs=0.2)
        assert float(printed[f"gate_offset_change{index}_mv"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["amplitude_change1_mv"]) == pytest.approx(25.0, rel=0.01)
    assert float(printed["amplitude_change2_mv"]) == pytest.approx(100.0, rel=0.01)


def test_gain_change_without_ready_falling_fails(tmp_path, monkeypatch, capsys):
    columns = change_waves(120e-9)
    columns["v(ready)"] = np.where(columns["time"] >= 210e-9, 1.8, 0.0)
    status, printed, error = run_change(columns, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "falling crossing" in error
