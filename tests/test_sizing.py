"""Tests of the sizings scaled from the block runs"""

import math

import numpy as np
import pytest

from atrium import model
from atrium import periodic_noise as pn
from atrium import sizing

import receiver_case

REFERENCE = sizing.REFERENCE


@pytest.fixture(scope="module")
def measured():
    return receiver_case.synthetic_blocks()


def port_capacitance(blocks):
    ports = blocks["ports"]
    return ports["nodes"], np.array(ports["imag"]) / (2 * math.pi * ports["frequency"])


def test_reference_sizing_reproduces_the_model(measured):
    print("sizing test: today's sizing, scaled, against the model of the block runs")
    scaled = sizing.candidate_blocks(measured, REFERENCE)
    for code in (3, 7, 12):
        before = model.Figures(model.Receiver(measured, code))
        after = model.Figures(model.Receiver(scaled, code))
        assert after.gain_db() == pytest.approx(before.gain_db(), abs=1e-9)
        assert after.pipeline_gain_db() == pytest.approx(before.pipeline_gain_db(), abs=1e-9)
        assert after.s11_db() == pytest.approx(before.s11_db(), abs=1e-9)
        assert after.balance_db() == pytest.approx(before.balance_db(), abs=1e-9)
        assert after.stage_gains_db() == pytest.approx(before.stage_gains_db(), abs=1e-9)
    noise_before = pn.analyse(model.Receiver(measured, 7), 300.0, gmc_input=2e-17)
    noise_after = pn.analyse(model.Receiver(scaled, 7), 300.0, gmc_input=2e-17)
    assert noise_after.nf_db == pytest.approx(noise_before.nf_db, abs=1e-9)
    assert sizing.gmc_noise({"input": 3e-9, "cross": 1e-9}, REFERENCE) == pytest.approx((9e-18 + 1e-18) / 2)


def test_mim_side_and_bottom_plate_follow_the_pipeline_netlist():
    assert sizing.mim_side(45e-15) == pytest.approx(4.6, abs=0.02)
    assert sizing.mim_side(8.4e-15) == pytest.approx(1.9, abs=0.02)
    side = 4.6
    farads = (sizing.MIM_AREA_FF * side ** 2 + sizing.MIM_EDGE_FF * 4 * side) * 1e-15
    # spice/pipe_stage.spice: 12.37 aF/um2 on (w + 0.3)(l + 0.3) and 41 aF/um on 2 (w + l + 0.6)
    assert sizing.bottom_plate(farads) == pytest.approx(12.37e-18 * 4.9 ** 2 + 41e-18 * 2 * 9.8, rel=1e-9)


def test_a_stage_capacitor_scales_with_its_bottom_plate(measured):
    doubled = sizing.Sizing((118.0, 45.0, 50.0, 15.0, 8.4), REFERENCE.widths_um)
    nodes, before = port_capacitance(measured)
    _, after = port_capacitance(sizing.candidate_blocks(measured, doubled))
    node, rf_plate = nodes.index("s3_ip"), nodes.index(measured["stages"][2]["rf_a"])
    assert after[node, rf_plate] == pytest.approx(2 * before[node, rf_plate], rel=1e-9)
    assert after[node, node] - before[node, node] == pytest.approx(-before[node, rf_plate], rel=1e-9)
    extra = 2 * (sizing.bottom_plate(50e-15) - sizing.bottom_plate(25e-15)) - 2 * before[node, rf_plate]
    assert after[rf_plate, rf_plate] - before[rf_plate, rf_plate] == pytest.approx(extra, rel=1e-9)


def test_wider_switches_conduct_more_and_load_their_nodes(measured):
    wider = sizing.Sizing(REFERENCE.capacitors_ff, (4.0, 0.42, 1.26, 0.42, 1.1))
    scaled = sizing.candidate_blocks(measured, wider)
    switches = scaled["switches"]
    assert switches["stage1_s"][-1] == pytest.approx(2 * measured["switches"]["stage_s"][0][-1])
    assert switches["stage3_s"][-1] == pytest.approx(3 * measured["switches"]["stage_s"][2][-1])
    assert switches["first_s"] == switches["stage1_s"]
    nodes, before = port_capacitance(measured)
    _, after = port_capacitance(scaled)
    # s2 and s3 carry stage 3's switch (0.84 um more), bb and s1 stage 1's (two more um)
    for node, extra in (("s2_qn", 0.84), ("s3_qn", 0.84), ("bb_ip", 2.0), ("s4_ip", 0.0)):
        index = nodes.index(node)
        assert after[index, index] - before[index, index] == pytest.approx(extra * sizing.SWITCH_PARASITIC_F, abs=1e-21)
    receiver = model.Receiver(scaled, 7)
    conductance = {(a, b): values.max() for a, b, values in receiver.network.switches}
    assert conductance[("s2_ip", "s3_ip")] == pytest.approx(3 * conductance[("s1_ip", "s2_ip")], rel=1e-9)


def test_four_stages_end_on_the_fourth_stage_plate(measured):
    print("sizing test: a four-stage pipeline")
    shorter = sizing.Sizing((118.0, 45.0, 25.0, 15.0), (2.0, 0.42, 0.42, 0.42))
    scaled = sizing.candidate_blocks(measured, shorter)
    nodes, after = port_capacitance(scaled)
    old_nodes, before = port_capacitance(measured)
    assert not any(node.startswith("s4_") for node in nodes)
    assert len(scaled["stages"]) == 4
    fourth, fifth = measured["stages"][3]["rf_a"], measured["stages"][4]["rf_a"]
    assert fourth != fifth
    old = -before[old_nodes.index("pb_ip"), old_nodes.index(fifth)]
    assert -after[nodes.index("pb_ip"), nodes.index(fourth)] == pytest.approx(old * 15.0 / 8.4, rel=1e-9)
    assert after[nodes.index("pb_ip"), nodes.index(fifth)] == pytest.approx(0.0, abs=1e-21)
    # The removed s4 capacitors leave the plates they sat on, and pb's moves from one plate to the other
    for plate in ("vout_p", "vout_n"):
        assert after[nodes.index(plate)].sum() > 0
    figures = model.Figures(model.Receiver(scaled, 7))
    assert len(figures.stage_gains_db()) == 5
    assert math.isfinite(figures.gain_db())
    assert pn.analyse(figures.receiver, 300.0).terms["stage4_switches"] > 0


def test_bank_fixed_part_and_step_scale_apart(measured):
    scaled = sizing.scaled_bank(measured["bank"], sizing.with_bank(REFERENCE, 2.0, 0.5), REFERENCE)

    def value(bank, code):
        return np.array(bank["codes"][code]["imag"])

    assert value(scaled, 0) == pytest.approx(2 * value(measured["bank"], 0))
    step = value(measured["bank"], 15) - value(measured["bank"], 0)
    assert value(scaled, 15) - value(scaled, 0) == pytest.approx(0.5 * step)


def test_tertiary_scales_with_its_quality_factor_kept(measured):
    balun = sizing.scaled_balun(measured["balun"], sizing.Sizing(REFERENCE.capacitors_ff, REFERENCE.widths_um,
                                                                  turns=5.0), REFERENCE)
    for coil, resistor in (("L3a", "R3a"), ("L3b", "R3b")):
        assert balun["coils"][coil][2] == pytest.approx(measured["balun"]["coils"][coil][2] * 5 / 7)
        # Two halves coupled at 0.999 in series make the whole coil, whose Q at 400 MHz is 10
        quality = 2 * math.pi * 400e6 * balun["coils"][coil][2] * 1.999 / balun["resistors"][resistor][2]
        assert quality == pytest.approx(10.0, rel=0.01)
    assert balun["coils"]["L2a"] == measured["balun"]["coils"]["L2a"]
    assert balun["couplings"] == measured["balun"]["couplings"]


def test_gmc_gain_load_and_noise_follow_its_input():
    stronger = sizing.Sizing(REFERENCE.capacitors_ff, REFERENCE.widths_um, gm=2.0)
    gmc = {"points": [{"frequency": 10e6, "real": [[1.0, 0.0], [0.0, 1.0]], "imag": [[0.0, 0.0], [0.0, 0.0]]}]}
    scaled = sizing.scaled_gmc(gmc, stronger, REFERENCE)
    # 36 fF of gate against 66 fF behind 42 fF: 2 x (42/108) / (42/78)
    assert scaled["points"][0]["real"][0][0] == pytest.approx(2 * 78 / 108)
    assert sizing.gmc_load(stronger) - sizing.gmc_load(REFERENCE) == pytest.approx(
        42e-15 * 66e-15 / 108e-15 - 42e-15 * 36e-15 / 78e-15)
    share = (42 / 78) / (42 / 108)
    groups = {"input": 2e-9, "cross": 1e-9, "pseudo_resistors": 1e-9}
    expected = (4e-18 * share ** 2 / 2 + 1e-18 * share ** 2 / 4 + 1e-18) / 2
    assert sizing.gmc_noise(groups, stronger) == pytest.approx(expected)


def test_power_grows_with_switch_width_and_gmc_input():
    power = {"lo_mw": 1.8, "lo_mw_per_um": 0.002, "gmc_core_mw": 0.24, "gmc_bias_mw": 0.15, "other_mw": 0.1}
    assert sizing.power_mw(REFERENCE, power) == pytest.approx(1.8 + 0.24 + 0.15 + 0.1)
    wider = sizing.Sizing(REFERENCE.capacitors_ff, (4.0, 2.0, 2.0, 2.0, 2.0))
    # 4 x (12 - 4.36) um in the stages and 4 x 2 um more in the dummy stages
    assert sizing.power_mw(wider, power) - sizing.power_mw(REFERENCE, power) == pytest.approx(0.002 * 38.56)
    stronger = sizing.Sizing(REFERENCE.capacitors_ff, REFERENCE.widths_um, gm=2.0)
    assert sizing.power_mw(stronger, power) - sizing.power_mw(REFERENCE, power) == pytest.approx(
        0.24 * sizing.GMC_INPUT_SHARE)


def test_pipeline_load_leaves_out_its_own_capacitor_and_switch(measured):
    # The synthetic pb node carries 28 fF to ground besides C_m
    assert sizing.pipeline_load(measured, REFERENCE) == pytest.approx(28e-15 - 0.94e-15, rel=1e-6)


@pytest.mark.parametrize("arguments", [
    {"capacitors_ff": (118.0, 45.0), "widths_um": (2.0, 1.0)},
    {"capacitors_ff": (118.0, 45.0, 25.0), "widths_um": (2.0, 1.0)},
    {"capacitors_ff": (118.0, 45.0, 25.0), "widths_um": (2.0, 1.0, -1.0)},
    {"capacitors_ff": (118.0, 45.0, float("nan")), "widths_um": (2.0, 1.0, 1.0)},
    {"capacitors_ff": (118.0, 45.0, 25.0), "widths_um": (2.0, 1.0, 1.0), "load": 0.8},
])
def test_bad_sizings_fail(arguments):
    with pytest.raises(sizing.SizingError):
        sizing.Sizing(**arguments)


def test_block_runs_of_another_stage_count_fail(measured):
    shorter = dict(measured, stages=measured["stages"][:4])
    with pytest.raises(sizing.SizingError, match="stages"):
        sizing.candidate_blocks(shorter, REFERENCE)
