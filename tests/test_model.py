"""Tests of the receiver model with known answers"""

import math
import types

import numpy as np
import pytest

from atrium import blocks, model


def network_without_switches(nodes, capacitance, conductance, branches, inductance, ohms, injection, steps=20):
    return model.SwitchedNetwork(nodes, np.array(capacitance, dtype=float), np.array(conductance, dtype=float),
                                 branches, np.array(inductance, dtype=float), np.array(ohms, dtype=float),
                                 np.array(injection, dtype=float), [], steps)


def test_lossless_ideal_transformer_t_model():
    coils = model.Transformer(secondary=5e-9, tertiary=35e-9, coupling=1.0)
    primary_arm, secondary_arm, magnetising = coils.t_model()
    assert primary_arm == pytest.approx(0.0, abs=1e-21)
    assert secondary_arm == pytest.approx(0.0, abs=1e-21)
    assert magnetising == pytest.approx(5e-9)
    assert coils.open_voltage_ratio() == pytest.approx(math.sqrt(7), rel=1e-12)
    assert coils.impedance_ratio() == pytest.approx(1 + 7 + 2 * math.sqrt(7), rel=1e-12)


def test_coupled_coils_in_the_network_give_the_turns_ratio_in_phase():
    # A 50 ohm source drives a 5 nH coil, coupled at 0.99999 to 35 nH into 1 Mohm
    secondary, tertiary, coupling = 5e-9, 35e-9, 0.99999
    mutual = coupling * math.sqrt(secondary * tertiary)
    network = network_without_switches(
        ["in", "out"], [[1e-15, 0], [0, 1e-15]], [[1 / 50, 0], [0, 1e-6]],
        [("in", None), ("out", None)], [[secondary, mutual], [mutual, tertiary]], [0.0, 0.0], [1 / 50, 0.0])
    states = network.response(410e6)
    primary = network.harmonic(states[:, 0], 410e6)
    output = network.harmonic(states[:, 1], 410e6)
    assert abs(output / primary) == pytest.approx(math.sqrt(7), rel=1e-3)
    assert abs(np.angle(output / primary)) < 1e-3


def test_quarter_duty_without_phase_error_gives_sinc_and_quadrature():
    # Four ideal 25% windows from a stiff source into 100 pF through 100 ohm, 100 kHz off the LO
    steps = 100
    nodes = ["rf", "c1", "c2", "c3", "c4"]
    capacitance = np.diag([1e-15] + [100e-12] * 4)
    conductance = np.zeros((5, 5))
    conductance[0, 0] = 1e3
    injection = np.zeros(5)
    injection[0] = 1e3
    switches = []
    for index in range(4):
        window = np.zeros(steps)
        window[index * 25:(index + 1) * 25] = 1 / 100
        switches.append(("rf", nodes[index + 1], window))
    network = model.SwitchedNetwork(nodes, capacitance, conductance, [], np.zeros((0, 0)), np.zeros(0),
                                    injection, switches, steps)
    frequency = model.LO + 1e5
    states = network.response(frequency)
    phasors = [network.harmonic(states[:, index], frequency - model.LO) for index in range(1, 5)]
    # The 40 ns pole of the averaging costs 0.03% at 100 kHz
    expected = math.sin(math.pi / 4) / (math.pi / 4) / abs(1 + 2j * math.pi * 1e5 * 4 * 100 * 100e-12)
    for phasor in phasors:
        assert abs(phasor) == pytest.approx(expected, rel=2e-4)
    steps_between = [np.angle(phasors[index + 1] / phasors[index], deg=True) for index in range(3)]
    assert steps_between == pytest.approx([90.0, 90.0, 90.0], abs=0.05)
    assert abs(model.sinc_gain(model.LO)) == pytest.approx(math.sin(math.pi / 4) / (math.pi / 4), rel=1e-12)


def test_duty_and_phase_error_of_the_sinc_factor():
    assert abs(model.sinc_gain(model.LO, duty=0.2)) == pytest.approx(math.sin(0.2 * math.pi) / (0.2 * math.pi))
    assert np.angle(model.sinc_gain(model.LO, phase_error=0.1)) == pytest.approx(0.1)


def test_one_charge_sharing_step_by_hand():
    # 3 fF at 1 V meets 1 fF at 0 V whose plate has just moved by 0.5 V: (3 + 0.5) / 4
    assert model.charge_sharing_step(3e-15, 1e-15, 1.0, 0.0, 0.5) == pytest.approx(0.875)
    assert model.charge_sharing_step(1e-15, 3e-15, 0.0, 1.0, 0.5) == pytest.approx(1.125)


def test_pipeline_dc_gain_of_eq_10():
    # A_v = 2: the N-path node holds 2 (1 + A_v) = 6, stage 1 twice that, then 2 A_v more a stage, all doubled
    assert model.pipeline_dc_gain(0, 2.0) == pytest.approx(6.0)
    assert model.pipeline_dc_gain(1, 2.0) == pytest.approx(12.0)
    assert model.pipeline_dc_gain(2, 2.0) == pytest.approx(20.0)
    assert model.pipeline_dc_gain(5, 2.0) == pytest.approx(44.0)
    gains = model.stage_gains_at_if(2.5e-12, [60e-15] * 5, 30e-15, 2.0, frequency=0.0)
    totals = [abs(gain) * model.pipeline_dc_gain(0, 2.0) for gain in gains]
    assert totals == pytest.approx([6.0, 12.0, 20.0, 28.0, 36.0, 44.0])


def test_stage_pole_at_the_if():
    # Equal stages keep half their charge a period, so stage 1 falls as (1 - a) / (1 - a / z)
    gains = model.stage_gains_at_if(1e-15, [1e-15], 0.0, 2.0, frequency=10e6)
    z = np.exp(2j * math.pi * 10e6 / model.LO)
    assert gains[1] == pytest.approx(2 * 0.5 / (1 - 0.5 / z))


def test_npath_rlc_of_four_paths():
    resistance, capacitance, inductance = model.npath_rlc(0.0, 1e-12, source_ohms=50.0)
    assert resistance == pytest.approx(8 / (math.pi ** 2 - 8) * 50, rel=1e-12)
    assert capacitance == pytest.approx(math.pi ** 2 / 4 * 1e-12, rel=1e-12)
    assert 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) == pytest.approx(model.LO, rel=1e-12)


def four_path_filter(switch_ohms, c0, steps=200):
    """50 ohm source, and four 25% switches from the RF node to a C0 each."""
    nodes = ["rf", "c0", "c1", "c2", "c3"]
    conductance = np.zeros((5, 5))
    conductance[0, 0] = 1 / 50
    switches = []
    for index in range(4):
        window = np.zeros(steps)
        window[index * steps // 4:(index + 1) * steps // 4] = 1 / switch_ohms
        switches.append(("rf", f"c{index}", window))
    return model.SwitchedNetwork(nodes, np.diag([1e-15] + [c0] * 4), conductance, [], np.zeros((0, 0)), np.zeros(0),
                                 np.array([1 / 50, 0, 0, 0, 0]), switches, steps)


@pytest.mark.parametrize("switch_ohms", [1.0, 10.0])
def test_npath_rlc_has_the_switched_network_bandwidth(switch_ohms):
    print(f"model test: N-path RLC against the switched network, {switch_ohms:g} ohm switches")
    c0 = 100e-12
    network = four_path_filter(switch_ohms, c0)
    resistance, capacitance, inductance = model.npath_rlc(switch_ohms, c0)
    offsets = np.linspace(0, 20e6, 81)

    def switched(offset):
        frequency = model.LO + offset
        return abs(network.harmonic(network.response(frequency)[:, 0], frequency))

    def equivalent(offset, scale=1.0):
        omega = 2 * math.pi * (model.LO + offset)
        parallel = 1 / resistance + 1j * omega * capacitance * scale + 1 / (1j * omega * inductance / scale)
        tank = 1 / parallel + switch_ohms
        return abs(tank / (50 + tank))

    def bandwidth(response):
        values = np.array([response(offset) for offset in offsets])
        return np.interp(values[0] / math.sqrt(2), values[::-1], offsets[::-1]), values[0]

    switched_width, switched_peak = bandwidth(switched)
    equivalent_width, equivalent_peak = bandwidth(equivalent)
    assert equivalent_peak == pytest.approx(switched_peak, rel=0.01)
    assert equivalent_width == pytest.approx(switched_width, rel=0.06)
    # The paper's printed C_p, eight times larger, gives an eighth of the bandwidth
    printed_width, _ = bandwidth(lambda offset: equivalent(offset, scale=8.0))
    assert printed_width == pytest.approx(switched_width / 8, rel=0.06)


def test_sidebands_of_a_tone_rotating_up_and_down():
    plus, minus = model.sidebands(1.0, -1j)
    assert abs(plus) == pytest.approx(1.0) and abs(minus) == pytest.approx(0.0, abs=1e-15)
    plus, minus = model.sidebands(1.0, 1j)
    assert abs(plus) == pytest.approx(0.0, abs=1e-15) and abs(minus) == pytest.approx(1.0)


def test_noise_densities():
    assert model.switch_noise_density(50.0) == pytest.approx(0.9101e-9, rel=1e-3)
    assert model.sampled_noise_density(1e-12, rate=1.0) ** 2 == pytest.approx(2 * model.BOLTZMANN * 300 / 1e-12)
    assert model.gm_noise_density(1e-3, gamma=1.0) ** 2 == pytest.approx(4 * model.BOLTZMANN * 300 / 1e-3)


def test_model_error_is_a_magnitude_in_both_orders():
    from atrium import benches
    assert benches.error_db(45.0, 43.5) == pytest.approx(1.5)
    assert benches.error_db(43.5, 45.0) == pytest.approx(1.5)


def tone_at(pin, amplitude, sign):
    """A model tone whose pipeline outputs carry |I + jQ| = amplitude at sign * IF."""
    in_phase, quadrature = amplitude, -1j * sign * amplitude
    phasors = {"pb_ip": in_phase / 2, "pb_in": -in_phase / 2, "pb_qp": quadrature / 2, "pb_qn": -quadrature / 2}
    return {"pin": pin, "phasors": phasors}


@pytest.mark.parametrize("upper, lower", [((0.45, 2.0), (0.55, 1.8)), ((0.55, 1.8), (0.45, 2.0))])
def test_balance_over_pin_and_over_source(upper, lower):
    figures = object.__new__(model.Figures)
    figures.receiver = types.SimpleNamespace(tap="pb")
    figures.upper = tone_at(upper[0] * np.exp(0.3j), upper[1], 1)
    figures.lower = tone_at(lower[0] * np.exp(-0.2j), lower[1], -1)
    tester = 20 * math.log10(upper[1] / lower[1])
    pin = tester - 20 * math.log10(upper[0] / lower[0])
    assert figures.balance_tester_db() == pytest.approx(tester, abs=1e-9)
    assert figures.balance_db() == pytest.approx(pin, abs=1e-9)
    assert abs(figures.balance_db() - figures.balance_tester_db()) == pytest.approx(20 * math.log10(0.55 / 0.45))
    assert figures.balance_tester_db() - figures.pin_tilt_db() == pytest.approx(pin, abs=1e-9)
    with pytest.raises(KeyError):
        figures.balance_tester_db("s1")


PIPELINE_LINES = """* Five-stage pipeline
.subckt pipeline bb_ip bb_in bb_qp bb_qn vout_p vout_n lo1 lo2 lo3 lo4 pb_ip pb_in pb_qp pb_qn vss vdd
X1 bb_ip bb_in bb_qp bb_qn s1_ip s1_in s1_qp s1_qn vout_n vout_p lo3 lo2 vss vdd pipe_first $ first
X2 s1_ip s1_in s1_qp s1_qn s2_ip s2_in s2_qp s2_qn vout_p vout_n lo1 lo4 vss vdd pipe_stage cm_w=4.6 cm_l=4.6
X3 s2_ip s2_in s2_qp s2_qn s3_ip s3_in s3_qp s3_qn vout_n vout_p lo3 lo2 vss vdd pipe_stage cm_w=3.4 cm_l=3.4
X4 s3_ip s3_in s3_qp s3_qn s4_ip s4_in s4_qp s4_qn vout_p vout_n lo1 lo4 vss vdd pipe_stage cm_w=2.6 cm_l=2.6
X5 s4_ip s4_in s4_qp s4_qn pb_ip pb_in pb_qp pb_qn vout_n vout_p lo3 lo2 vss vdd pipe_stage sw_w=1.1 $ last
.ends pipeline
"""


def write_pipeline(root, text):
    (root / "spice").mkdir()
    (root / "spice" / "pipeline.spice").write_text(text)


def test_pipeline_stages_keep_ports_and_parameters(tmp_path, monkeypatch):
    write_pipeline(tmp_path, PIPELINE_LINES)
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    stages = blocks.pipeline_stages()
    assert [len(ports) for _, ports, _, _ in stages] == [14, 14, 14, 14, 14]
    assert stages[4][3] == ["sw_w=1.1"]
    assert blocks.stage_phases()[1] == {"rf_a": "vout_p", "rf_b": "vout_n", "lo_i": "lo1", "lo_q": "lo4"}


@pytest.mark.parametrize("stage", ["lo2 vss vdd pipe_first", "lo2 vss vdd pipe_stage sw_w"])
def test_pipeline_stage_without_its_supply_fails(tmp_path, monkeypatch, stage):
    write_pipeline(tmp_path, PIPELINE_LINES.replace(stage, stage.replace(" vdd", "")))
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(blocks.SimulationError):
        blocks.pipeline_stages()


def test_gain_step_reads_its_own_tap():
    figures = object.__new__(model.Figures)
    figures.receiver = types.SimpleNamespace(tap="s2")
    tone = tone_at(1.0, 2.0, 1)
    tone["phasors"].update({"s2_ip": 0.25, "s2_in": -0.25, "s2_qp": -0.25j, "s2_qn": 0.25j})
    in_phase, quadrature = figures.pipeline(tone)
    assert in_phase == pytest.approx(0.5)
    assert quadrature == pytest.approx(-0.5j)


def test_gain_step_needs_its_block_runs():
    with pytest.raises(ValueError):
        model.Receiver({}, 8, step=4)
    with pytest.raises(KeyError):
        model.Receiver({"ports": {}}, 8, step=1)
    assert model.TAPS == ["pb", "s2", "s1", "bb"]
