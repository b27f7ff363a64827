"""Tests of the periodic noise analysis with known answers"""

import math

import numpy as np
import pytest
from scipy import linalg

from atrium import model
from atrium import noise as estimate_module
from atrium import periodic_noise as pn

import receiver_case

KT = model.BOLTZMANN * 300.0
PERIOD = 2.5e-9


def network(nodes, capacitance, conductance, switches, steps, injection=None):
    count = len(nodes)
    injection = np.zeros(count) if injection is None else np.asarray(injection, dtype=float)
    return model.SwitchedNetwork(list(nodes), np.array(capacitance, dtype=float), np.array(conductance, dtype=float),
                                 [], np.zeros((0, 0)), np.zeros(0), injection, switches, steps, PERIOD)


def switch_matrices(count, a, b, values):
    matrices = np.zeros((len(values), count, count))
    matrices[:, a, a] = matrices[:, b, b] = values
    matrices[:, a, b] = matrices[:, b, a] = -np.asarray(values)
    return matrices


# RC alone

@pytest.mark.parametrize("ohms", [1e3, 10.0])
def test_rc_alone_gives_ktc_and_4ktr_through_its_pole(ohms):
    print(f"periodic noise test: RC of {ohms:g} ohm and 1 pF")
    capacitance = 1e-12
    circuit = network(["a"], [[capacitance]], [[1 / ohms]], [], steps=10)
    noise = pn.PeriodicNoise(circuit, {"resistor": [[1 / ohms]]}, 300.0)
    for frequency in (1e6, 1 / (2 * math.pi * ohms * capacitance), 3e9):
        density = noise.spectrum([[1.0]], frequency).groups["resistor"][0, 0].real
        expected = 4 * KT * ohms / (1 + (2 * math.pi * frequency * ohms * capacitance) ** 2)
        assert 2 * density == pytest.approx(expected, rel=1e-9)
    variances = noise.boundary_covariance()["resistor"][:, 0, 0]
    assert variances == pytest.approx(np.full(10, KT / capacitance), rel=1e-9)


def test_step_covariance_against_van_loan_on_a_mild_step():
    generator = np.random.default_rng(7)
    system = -np.eye(3) * 2e9 + generator.normal(scale=3e8, size=(3, 3))
    root = generator.normal(size=(3, 3))
    intensity = root @ root.T
    step = 1e-10
    propagator, covariance = pn.step_covariance(system, intensity[None], step)
    block = linalg.expm(np.block([[-system, intensity], [np.zeros((3, 3)), system.T]]) * step)
    expected = block[3:, 3:].T @ block[:3, 3:]
    assert propagator == pytest.approx(linalg.expm(system * step), rel=1e-10)
    assert covariance[0] == pytest.approx(expected, rel=1e-9, abs=1e-12 * np.abs(expected).max())


# A capacitor sampled through a switch

def switched_rc_density(frequency, capacitance, siemens, duty, temperature=300.0):
    """Two-sided density of a capacitor connected to ground through g for the first duty of each period.

    From the scalar adjoint G(s) = int_0^inf Phi(s + u, s) exp(-j w u) du, worked by hand: during the
    window G = p_on + q exp(-(1/tau + j w) u), u the time to the window's end, and during the hold
    G = p_off + (G_0 - p_off) exp(-j w u). The noise 2kTg/C^2 acts only in the window.
    """
    omega = 2 * math.pi * frequency
    tau = capacitance / siemens
    window, hold = duty * PERIOD, (1 - duty) * PERIOD
    p_on, p_off = 1 / (1j * omega + 1 / tau), 1 / (1j * omega)
    decay = math.exp(-window / tau)
    turn_on, turn_off = np.exp(-1j * omega * window), np.exp(-1j * omega * hold)
    start = (p_on * (1 - decay * turn_on) + decay * turn_on * p_off * (1 - turn_off)) / (1 - decay * turn_on * turn_off)
    end = p_off + (start - p_off) * turn_off
    q = end - p_on
    integral = (window * abs(p_on) ** 2
                + 2 * (p_on * np.conj(q) * (1 - decay * np.exp(1j * omega * window)) / (1 / tau - 1j * omega)).real
                + abs(q) ** 2 * tau * (1 - decay ** 2) / 2)
    return 2 * model.BOLTZMANN * temperature * siemens / capacitance ** 2 * integral / PERIOD


def sampled_rc(siemens, capacitance=1e-12, steps=20, duty=0.25):
    """A capacitor on node a, switched for the first quarter of each period to node g, a near-ideal ground."""
    window = np.zeros(steps)
    window[: round(duty * steps)] = siemens
    circuit = network(["a", "g"], [[capacitance, 0], [0, 1e-9]], [[0, 0], [0, 1e3]], [("a", "g", window)], steps)
    return circuit, pn.PeriodicNoise(circuit, {"switch": switch_matrices(2, 0, 1, window)}, 300.0)


@pytest.mark.parametrize("siemens", [2e-3, 2e-2])
def test_switched_rc_against_its_closed_form(siemens):
    print(f"periodic noise test: 1 pF sampled through {siemens * 1e3:g} mS for a quarter period")
    _, noise = sampled_rc(siemens)
    for frequency in (1e6, 10e6, 190e6, 410e6, 1.2e9):
        density = noise.spectrum([[1.0, 0.0]], frequency).groups["switch"][0, 0].real
        assert density == pytest.approx(switched_rc_density(frequency, 1e-12, siemens, 0.25), rel=1e-5)


def test_switched_rc_settled_is_a_held_ktc_and_the_window_noise():
    # tau = 12.5 ps against a 625 ps window: kT/C held for 0.75 T, and 2kT/g while the switch is on
    print("periodic noise test: settled switched RC against a held kT/C")
    capacitance, siemens, duty = 1e-12, 0.08, 0.25
    _, noise = sampled_rc(siemens, capacitance)
    frequency = 10e6
    density = noise.spectrum([[1.0, 0.0]], frequency).groups["switch"][0, 0].real
    hold = (1 - duty) * PERIOD
    held = KT / capacitance * hold ** 2 / PERIOD * np.sinc(frequency * hold) ** 2
    window = 2 * KT * duty / siemens
    assert density == pytest.approx(held + window, rel=0.01)

    # The .noise estimate's held kT/C is the same term, one-sided
    low = noise.spectrum([[1.0, 0.0]], 1e5).groups["switch"][0, 0].real
    estimate = estimate_module.held_density(capacitance, 300.0, 1 - duty, 1 / PERIOD) ** 2 / 2
    assert low - window == pytest.approx(estimate, rel=0.01)


def test_held_variance_of_the_switched_rc_is_ktc():
    _, noise = sampled_rc(0.08)
    variances = noise.boundary_covariance()["switch"][:, 0, 0]
    assert variances[5:] == pytest.approx(np.full(15, KT / 1e-12), rel=1e-4)


# Transfer against the model's steady response

def test_transfer_matches_the_model_response():
    print("periodic noise test: transfer from LO + IF against the steady response")
    steps = 40
    capacitance = np.diag([1e-15, 20e-12, 20e-12, 20e-12, 20e-12])
    conductance = np.zeros((5, 5))
    conductance[0, 0] = 1 / 50
    switches = []
    for index in range(4):
        window = np.zeros(steps)
        window[index * 10:(index + 1) * 10] = 1 / 20
        switches.append(("rf", f"c{index}", window))
    circuit = network(["rf", "c0", "c1", "c2", "c3"], capacitance, conductance, switches, steps,
                      injection=[1 / 50, 0, 0, 0, 0])
    noise = pn.PeriodicNoise(circuit, {"source": np.diag([1 / 50, 0, 0, 0, 0])}, 300.0)
    rows = np.eye(5)[1:]
    exact = noise.transfer(rows, 10e6, model.LO + 10e6)
    states = circuit.response(model.LO + 10e6)
    stepped = np.array([circuit.harmonic(states[:, index], 10e6) for index in range(1, 5)])
    assert exact == pytest.approx(stepped, rel=2e-3)
    assert abs(exact[1] / exact[0]) == pytest.approx(1.0, rel=1e-6)
    assert np.angle(exact[1] / exact[0], deg=True) == pytest.approx(90.0, abs=0.01)


def test_transfer_needs_a_whole_lo_harmonic():
    _, noise = sampled_rc(2e-3)
    with pytest.raises(pn.PeriodicNoiseError, match="whole LO harmonic"):
        noise.transfer([[1.0, 0.0]], 10e6, 405e6, source=[1.0, 0.0])


# Seeded time-domain run

def sub_step(system, intensity, step):
    """Propagator and noise covariance of a short step by eigenvectors, apart from step_covariance."""
    values, vectors = np.linalg.eig(system)
    inverse = np.linalg.inv(vectors)
    projected = inverse @ intensity @ inverse.T
    rates = values[:, None] + values[None, :]
    still = np.abs(rates * step) < 1e-12
    weights = np.where(still, step, np.expm1(rates * step) / np.where(still, 1.0, rates))
    covariance = vectors @ (projected * weights) @ vectors.T
    return linalg.expm(system * step), covariance.real


def test_time_domain_run_agrees_with_the_analysis():
    print("periodic noise test: seeded time-domain run of a two-switch network")
    steps, substeps, periods, settle, runs = 8, 8, 64, 40, 1500
    nodes = ["a", "b", "c", "d"]
    capacitance = np.diag([1e-12, 0.5e-12, 1e-12, 1e-12])
    resistors = np.zeros((4, 4))
    resistors[0, 0] = 1 / 500
    resistors[2, 2] = 1 / 5e3
    resistors[2:, 2:] += np.array([[1, -1], [-1, 1]]) * 1e-3
    first, second = np.zeros(steps), np.zeros(steps)
    first[0:2] = 5e-3
    second[4:6] = 5e-3
    switches = [("a", "b", first), ("b", "c", second)]
    circuit = network(nodes, capacitance, resistors, switches, steps)
    groups = {"resistors": resistors, "first": switch_matrices(4, 0, 1, first), "second": switch_matrices(4, 1, 2, second)}
    noise = pn.PeriodicNoise(circuit, groups, 300.0)

    # Simulate every run side by side, exactly over each sub-step
    systems, _, _ = circuit.stepped()
    inverse = np.linalg.inv(capacitance)
    step = PERIOD / steps / substeps
    maps = []
    for index in range(steps):
        conductance = sum(matrices[index] if matrices.ndim == 3 else matrices for matrices in groups.values())
        intensity = 2 * KT * inverse @ conductance @ inverse
        propagator, covariance = sub_step(systems[index], intensity, step)
        maps.append((propagator, np.linalg.cholesky(covariance + 1e-30 * np.eye(4))))
    generator = np.random.default_rng(2024)
    state = np.zeros((runs, 4))
    samples = np.zeros((runs, periods * steps * substeps))
    count = 0
    for period in range(settle + periods):
        for propagator, root in maps:
            for _ in range(substeps):
                state = state @ propagator.T + generator.standard_normal((runs, 4)) @ root.T
                if period >= settle:
                    samples[:, count] = state[:, 3]
                    count += 1

    # Hann-windowed periodogram at the record's bins, against the analysis
    # A rectangular window biases a record of 64 periods by about 3% at the lowest bins.
    length = periods * PERIOD
    frequencies = np.arange(1, 9) / length
    times = np.arange(samples.shape[1]) * step
    window = np.hanning(samples.shape[1])
    kernel = np.exp(-2j * np.pi * np.outer(times, frequencies)) * step
    estimates = np.abs((samples * window) @ kernel) ** 2 / (np.sum(window ** 2) * step)
    analysed = np.array([noise.spectrum([[0, 0, 0, 1.0]], frequency).total()[0, 0].real for frequency in frequencies])
    for column, frequency in enumerate(frequencies):
        mean = estimates[:, column].mean()
        error = estimates[:, column].std() / math.sqrt(runs)
        print(f"  {frequency / 1e6:5.2f} MHz: run {mean:.4g}, analysis {analysed[column]:.4g} V^2/Hz, "
              f"standard error {error:.2g}")
        assert abs(mean - analysed[column]) < 4 * error + 0.01 * analysed[column]
    ratio = (estimates / analysed).mean(axis=1)
    assert abs(ratio.mean() - 1) < 4 * ratio.std() / math.sqrt(runs) + 0.01


# The receiver

@pytest.fixture(scope="module")
def receiver():
    return model.Receiver(receiver_case.synthetic_blocks(), 7)


@pytest.fixture(scope="module")
def analysed(receiver):
    return pn.analyse(receiver, 300.0, gmc_input=2e-17)


def test_receiver_groups_are_the_network_losses(receiver):
    network = receiver.network
    groups, active = pn.receiver_groups(receiver)
    assert active == 0.0
    count = len(network.nodes)
    for step in (0, 37, 80):
        total = sum(matrices[step] if matrices.ndim == 3 else matrices for matrices in groups.values())
        expected = network.conductance.copy()
        for node_a, node_b, values in network.switches:
            a, b = network.index(node_a), network.index(node_b)
            expected[[a, b], [a, b]] += values[step]
            expected[a, b] -= values[step]
            expected[b, a] -= values[step]
        assert total[:count, :count] == pytest.approx(expected, abs=1e-15)
        assert np.diag(total[count:, count:]) == pytest.approx(network.branch_ohms)
    assert {"npath_switches", "dummy_switches", "stage1_switches", "stage5_switches", "source", "coils", "trim",
            "ports"} <= set(groups)


def test_receiver_wanted_signal_matches_the_model_tone(receiver, analysed):
    print("periodic noise test: the receiver's wanted sideband against the model's tone")
    figures = model.Figures(receiver)
    assert analysed.signal == pytest.approx(np.array(figures.pipeline(figures.upper)), rel=3e-3)
    expected = 2 * KT * model.SOURCE_OHMS * abs(pn.complex_row(receiver.gmc(10e6)) @ analysed.signal) ** 2
    assert analysed.wanted == pytest.approx(expected, rel=1e-12)


def test_receiver_figure_is_single_sideband(receiver, analysed):
    added = analysed.added()
    assert added["source_other_sidebands"] > 0
    assert 10 ** (analysed.nf_db / 10) == pytest.approx(1 + sum(added.values()), rel=1e-12)
    assert analysed.terms["gmc"] == pytest.approx(2e-17 * analysed.gmc_gain ** 2)
    assert analysed.gmc_gain == pytest.approx(abs(complex(-4.961, -0.0166) + 1j * complex(-1.818, 4.615)), rel=1e-9)

    # The image tone (its exp(-j 2 pi 390 MHz t) half) reaches I + jQ at +IF far below the wanted tone
    system = pn.PeriodicSystem(receiver.network)
    weights = pn.complex_row(receiver.gmc(10e6))
    image = system.transfer(pn.pipeline_rows(receiver.network), 10e6, -(model.LO - 10e6))
    assert abs(weights @ image) < 0.1 * abs(weights @ analysed.signal)

    # A Gm-C stage that passes -IF scales the wanted tone and the pipeline's noise alike
    flipped = receiver_case.synthetic_blocks()
    point = flipped["gmc"]["points"][0]
    point["imag"] = (-np.array(point["imag"])).tolist()
    turned = pn.analyse(model.Receiver(flipped, 7), 300.0, gmc_input=2e-17)
    assert turned.gmc_gain < 0.5 * analysed.gmc_gain
    assert turned.nf_db == pytest.approx(analysed.nf_db, abs=1e-6)


def test_receiver_terms_are_named_in_the_report(analysed):
    lines = pn.report(analysed)
    assert lines[0] == f"nf_periodic_db = {analysed.nf_db:.3f}"
    assert any(line.startswith("periodic_stage5_switches_nv = ") for line in lines)
    assert lines[-1].startswith("noise: largest periodic terms ")


def test_receiver_counts_only_the_passive_part_of_the_ports():
    # -1 uS between pb_ip and pb_in and 1 uS from each to ground: -0.942 uS in the differential mode
    active = receiver_case.synthetic_blocks()
    real = np.array(active["ports"]["real"])
    nodes = active["ports"]["nodes"]
    positive, negative = nodes.index("pb_ip"), nodes.index("pb_in")
    real[positive, negative] += 1e-6
    real[negative, positive] += 1e-6
    active["ports"]["real"] = real.tolist()
    receiver = model.Receiver(active, 7)
    groups, dropped = pn.receiver_groups(receiver)
    assert dropped == pytest.approx(1e-6 - 5.8e-8, rel=1e-6)
    pair = [receiver.network.index("pb_ip"), receiver.network.index("pb_in")]
    kept = groups["ports"][np.ix_(pair, pair)]
    assert np.linalg.eigvalsh(kept).min() >= -1e-15
    assert kept.sum() == pytest.approx(2 * (1e-6 + 5.8e-8), rel=1e-6)
    assert kept[0, 0] - kept[0, 1] == pytest.approx(0.0, abs=1e-15)
    assert "periodic_ports_active_ns = 942.0000" in pn.report(pn.analyse(receiver, 300.0))


def test_receiver_with_an_active_bank_fails():
    active = receiver_case.synthetic_blocks()
    active["bank"]["codes"][7]["real"] = [[-1e-3, 0.0], [0.0, 1e-3]]
    with pytest.raises(pn.PeriodicNoiseError, match="not passive"):
        pn.analyse(model.Receiver(active, 7), 300.0)


def test_receiver_with_bad_gmc_noise_fails(receiver):
    with pytest.raises(pn.PeriodicNoiseError, match="Gm-C"):
        pn.analyse(receiver, 300.0, gmc_input=float("nan"))


# Bad inputs

def test_group_of_the_wrong_shape_fails():
    circuit = network(["a"], [[1e-12]], [[1e-3]], [], steps=10)
    with pytest.raises(pn.PeriodicNoiseError, match="shape"):
        pn.PeriodicNoise(circuit, {"bad": np.zeros((9, 1, 1))}, 300.0)
    with pytest.raises(pn.PeriodicNoiseError, match="not finite"):
        pn.PeriodicNoise(circuit, {"bad": [[float("nan")]]}, 300.0)
    with pytest.raises(pn.PeriodicNoiseError, match="temperature"):
        pn.PeriodicNoise(circuit, {"resistor": [[1e-3]]}, 0.0)


def test_switch_groups_by_the_node_switched_onto():
    assert pn.switch_group("bb_ip", "vout_n", 5) == "npath_switches"
    assert pn.switch_group("na2", "da2", 5) == "dummy_switches"
    assert pn.switch_group("s2_ip", "s3_ip", 5) == "stage3_switches"
    assert pn.switch_group("s4_ip", "pb_ip", 5) == "stage5_switches"
    assert pn.switch_group("s2_ip", "pb_ip", 3) == "stage3_switches"
    with pytest.raises(pn.PeriodicNoiseError):
        pn.switch_group("bb_ip", "x_ip", 5)


def test_complex_gain_of_an_ideal_complex_stage():
    # z_out = (a + jb) z_in for [[a, -b], [b, a]]
    a, b = 2.0 + 1.0j, 0.5 - 3.0j
    transfer = np.array([[a, -b], [b, a]])
    assert pn.complex_gain(transfer) == pytest.approx(abs(a + 1j * b))
    assert pn.complex_gain(transfer.conj()) == pytest.approx(abs(np.conj(a) + 1j * np.conj(b)))
