"""Periodic noise of the switched network."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

from atrium import model

BOLTZMANN = model.BOLTZMANN
# A step is halved until its norm is below SMALL_NORM, where TAYLOR_TERMS leave an error far under 1e-16
SMALL_NORM = 0.5
TAYLOR_TERMS = 24
# Every term is a positive power, so a term below -TOLERANCE of the total is a fault
TOLERANCE = 1e-9


class PeriodicNoiseError(ValueError):
    """A network or an input that the periodic noise analysis cannot take."""


def step_covariance(system, intensities, step_time):
    """The propagator exp(A h) and the covariance of the state noise each intensity adds over one step.

    With x' = A x + n(t) and E n(t) n(s)^T = Q delta(t - s), a step adds w with
    Cov(w) = int_0^h exp(A s) Q exp(A^T s) ds. Van Loan's block exponential gives this in one call,
    but exp(-A h) in it overflows on the network's stiff nodes, so the step is halved until ||A h||
    is small, the integral is summed there by its Taylor series, and the halves are joined again
    with W(2h) = W(h) + exp(A h) W(h) exp(A^T h), whose terms are all positive.
    """
    system = np.asarray(system, dtype=float)
    intensities = np.asarray(intensities, dtype=float)
    norm = np.abs(system).sum(axis=0).max() * step_time
    halvings = max(0, math.ceil(math.log2(norm / SMALL_NORM))) if norm > 0 else 0
    small = step_time / 2 ** halvings

    # Sum the short step's integral, h^(m+1)/(m+1)! L^m(Q) with L(X) = A X + X A^T
    term = intensities * small
    total = term.copy()
    for order in range(1, TAYLOR_TERMS):
        term = (system @ term + term @ system.T) * (small / (order + 1))
        total = total + term
    propagator = linalg.expm(system * small)

    # Join the halves
    for _ in range(halvings):
        total = total + propagator @ total @ propagator.T
        propagator = propagator @ propagator
    return propagator, 0.5 * (total + np.swapaxes(total, -1, -2))


@dataclass
class Spectrum:
    """Two-sided cross-spectra of the output rows at one frequency, one matrix for each noise group (V^2/Hz)."""

    frequency: float
    groups: dict

    def total(self):
        return sum(self.groups.values())


class PeriodicSystem:
    """The steps of a SwitchedNetwork as a linear periodic system x' = A(t) x + b u(t)."""

    def __init__(self, network):
        self.network = network
        self.systems, self.source, self.propagators = network.stepped()
        self.steps = network.steps
        self.step_time = network.period / network.steps
        storage = linalg.block_diag(network.capacitance, network.inductance)
        self.inverse_storage = linalg.inv(storage)
        self.size = storage.shape[0]

    def injection(self, positive, negative=None):
        """State source of 1 A into one node, or into one and out of another."""
        current = node_row(self.network, positive, negative)
        return self.inverse_storage @ current

    def _adjoint(self, rows, frequency):
        """Row responses G(t_j) at the start of each step and the pieces of each step at one frequency.

        G(s) = int_0^inf c Phi(s + u, s) exp(-j w u) du obeys dG/ds = G (j w - A) - c. Over a step with a
        fixed A it is p + (G(t_(j+1)) - p) exp(A u) exp(-j w u), u the time left to the step's end and
        p = c (j w - A)^-1. G is periodic, so the period's map closes it with (I - exp(-j w T) F)^-1.
        """
        omega = 2 * math.pi * frequency
        identity = np.eye(self.size)
        turn = np.exp(-1j * omega * self.step_time)
        particular, turned = [], []
        accumulated = np.zeros((rows.shape[0], self.size), dtype=complex)
        product = identity.astype(complex)
        for system, propagator in zip(self.systems, self.propagators):
            fixed = linalg.solve((1j * omega * identity - system).T, rows.T.astype(complex)).T
            step_map = propagator * turn
            particular.append(fixed)
            turned.append(step_map)
            accumulated = accumulated + fixed @ (identity - step_map) @ product
            product = step_map @ product
        start = linalg.solve((identity - product).T, accumulated.T).T
        responses = [None] * (self.steps + 1)
        responses[self.steps] = start
        for step in range(self.steps - 1, -1, -1):
            fixed = particular[step]
            responses[step] = fixed + (responses[step + 1] - fixed) @ turned[step]
        return responses, particular, turned

    def transfer(self, rows, frequency, input_frequency, source=None):
        """Output rows' coefficient of exp(j 2 pi frequency t) for the input exp(j 2 pi input_frequency t).

        Y = (1/T) int_0^T G(f, s) b exp(j (w_in - w) s) ds, exact over each step. The source b defaults
        to the network's own, 1 V behind its source resistance.
        """
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        offset = input_frequency - frequency
        harmonic = offset * self.network.period
        if abs(harmonic - round(harmonic)) > 1e-6:
            raise PeriodicNoiseError(f"{input_frequency:g} Hz is not {frequency:g} Hz plus a whole LO harmonic")
        source = self.source if source is None else np.asarray(source, dtype=float)
        delta = 2 * math.pi * offset
        omega_in = 2 * math.pi * input_frequency
        responses, particular, _ = self._adjoint(rows, frequency)
        identity = np.eye(self.size)
        h = self.step_time
        if delta == 0:
            window = h
        else:
            window = (1 - np.exp(-1j * delta * h)) / (1j * delta)
        total = np.zeros(rows.shape[0], dtype=complex)
        for step in range(self.steps):
            fixed = particular[step]
            left = responses[step + 1] - fixed
            decay = linalg.solve(self.systems[step] - 1j * omega_in * identity,
                                 (self.propagators[step] * np.exp(-1j * omega_in * h) - identity) @ source)
            total += np.exp(1j * delta * (step + 1) * h) * (fixed @ source * window + left @ decay)
        return total / self.network.period


class PeriodicNoise(PeriodicSystem):
    """Noise of a SwitchedNetwork whose conductances are white current noise sources, 2kT g(t) two-sided.

    groups maps a name to the noise conductance of that group in the state's coordinates, an array of
    (steps, size, size) or one (size, size) matrix for every step: a conductance between nodes as in a
    nodal matrix, and a coil's series resistance on its own branch's diagonal. The intensity of a group
    is 2kT S^-1 K S^-T, with S the capacitance and inductance matrix.
    """

    def __init__(self, network, groups, temperature):
        if not temperature > 0:
            raise PeriodicNoiseError(f"temperature {temperature} K is not positive")
        super().__init__(network)
        self.temperature = temperature
        self.names = list(groups)
        stacked = []
        for name in self.names:
            matrices = np.asarray(groups[name], dtype=float)
            if matrices.ndim == 2:
                matrices = np.broadcast_to(matrices, (self.steps, *matrices.shape))
            if matrices.shape != (self.steps, self.size, self.size):
                raise PeriodicNoiseError(f"noise group {name} has shape {matrices.shape}, "
                                         f"not ({self.steps}, {self.size}, {self.size})")
            if not np.all(np.isfinite(matrices)):
                raise PeriodicNoiseError(f"noise group {name} holds values that are not finite")
            stacked.append(matrices)
        stacked = np.stack(stacked, axis=1)
        inverse = self.inverse_storage
        self.intensities = 2 * BOLTZMANN * temperature * (inverse @ stacked @ inverse.T)

        # Covariance of every group over every step
        self.covariances = [step_covariance(system, intensity, self.step_time)[1]
                            for system, intensity in zip(self.systems, self.intensities)]

    def spectrum(self, rows, frequency):
        """Time-averaged two-sided cross-spectra of the output rows at one frequency, for each group.

        The step from t_j to t_(j+1) adds int_0^h G Q G^H du = h p Q p^H + p Q X^H q^H + q X Q p^H + q W q^H,
        with q = G(t_(j+1)) - p, X = int_0^h exp(A u) exp(-j w u) du and W the step's covariance, and
        the spectrum is the sum over one period divided by the period. The output is continuous in time,
        so every LO harmonic folds in, and nothing aliases at the step rate.
        """
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        if rows.shape[1] != self.size:
            raise PeriodicNoiseError(f"output rows have {rows.shape[1]} columns, not {self.size}")
        omega = 2 * math.pi * frequency
        responses, particular, turned = self._adjoint(rows, frequency)
        identity = np.eye(self.size)
        sums = np.zeros((len(self.names), rows.shape[0], rows.shape[0]), dtype=complex)
        for step in range(self.steps):
            fixed = particular[step]
            left = responses[step + 1] - fixed
            integral = linalg.solve(self.systems[step] - 1j * omega * identity, turned[step] - identity)
            intensity = self.intensities[step]
            own = self.step_time * np.einsum("ai,gij,bj->gab", fixed, intensity, fixed.conj())
            cross = np.einsum("ai,gij,bj->gab", fixed, intensity, (left @ integral).conj())
            held = np.einsum("ai,gij,bj->gab", left, self.covariances[step], left.conj())
            sums += own + cross + np.conj(np.swapaxes(cross, -1, -2)) + held
        sums /= self.network.period
        return Spectrum(frequency, {name: sums[index] for index, name in enumerate(self.names)})

    def boundary_covariance(self):
        """Covariance of the state at the start of each step, for every group, in the periodic steady state."""
        covariances = []
        for index in range(len(self.names)):
            accumulated = np.zeros((self.size, self.size))
            product = np.eye(self.size)
            for propagator, covariance in zip(self.propagators, self.covariances):
                accumulated = propagator @ accumulated @ propagator.T + covariance[index]
                product = propagator @ product
            start = linalg.solve_discrete_lyapunov(product, accumulated)
            states = [start]
            for propagator, covariance in zip(self.propagators, self.covariances):
                states.append(propagator @ states[-1] @ propagator.T + covariance[index])
            covariances.append(np.array(states[:-1]))
        return {name: covariances[index] for index, name in enumerate(self.names)}


# The receiver

def node_row(network, positive, negative=None):
    """Output row of a node voltage, or of the difference of two, in the state's coordinates."""
    size = len(network.nodes) + len(network.branches)
    row = np.zeros(size)
    row[network.index(positive)] = 1.0
    if negative is not None:
        row[network.index(negative)] -= 1.0
    return row


def pipeline_rows(network, prefix="pb"):
    """I and Q differential rows of one node set."""
    return np.array([node_row(network, f"{prefix}_ip", f"{prefix}_in"), node_row(network, f"{prefix}_qp", f"{prefix}_qn")])


def node_transfers(network, prefixes, output="pb", frequency=model.IF):
    """Transfer at the IF from each node set's I difference to the output's, for a current injected there."""
    system = PeriodicSystem(network)
    transfers = []
    for prefix in prefixes:
        rows = [node_row(network, f"{output}_ip", f"{output}_in"), node_row(network, f"{prefix}_ip", f"{prefix}_in")]
        response = system.transfer(rows, frequency, frequency, system.injection(f"{prefix}_ip", f"{prefix}_in"))
        transfers.append(response[0] / response[1])
    return transfers


def switch_group(node_a, node_b, stages):
    """Name of the group a switch belongs to, from the node it switches onto."""
    if node_b in ("vout_p", "vout_n"):
        return "npath_switches"
    if node_b.startswith("d"):
        return "dummy_switches"
    if node_b.startswith("pb_"):
        return f"stage{stages}_switches"
    if node_b.startswith("s") and "_" in node_b and node_b[1:node_b.index("_")].isdigit():
        return f"stage{int(node_b[1:node_b.index('_')])}_switches"
    raise PeriodicNoiseError(f"switch {node_a} to {node_b} belongs to no group")


def passive_part(conductance):
    """The positive semidefinite part of a symmetric conductance, and the largest negative eigenvalue dropped."""
    values, vectors = np.linalg.eigh(conductance)
    kept = vectors @ np.diag(np.clip(values, 0, None)) @ vectors.T
    return 0.5 * (kept + kept.T), max(0.0, -values.min())


def receiver_groups(receiver):
    """Noise groups of a model.Receiver: its switches by group, the source, the coils, the trim bank and the ports.

    The trim bank and the ports are their measured admittances' real parts (symmetric part), as the
    model uses them, and the ports are what is left of the network's conductance after the source and
    the bank. The ports hold the Gm-C stage's input, whose real part is active and at the ss corners
    negative in the differential mode at pb. Its own noise is the Gm-C term, so only the passive
    part of the ports counts as thermal noise here, and the largest negative eigenvalue dropped is
    returned with the groups.
    """
    network = receiver.network
    nodes, size = len(network.nodes), len(network.nodes) + len(network.branches)
    stages = len(receiver.blocks["stages"])
    groups = {}

    # Switches, step by step
    for node_a, node_b, values in network.switches:
        name = switch_group(node_a, node_b, stages)
        matrices = groups.setdefault(name, np.zeros((network.steps, size, size)))
        a, b = network.index(node_a), network.index(node_b)
        values = np.asarray(values, dtype=float)
        matrices[:, a, a] += values
        matrices[:, b, b] += values
        matrices[:, a, b] -= values
        matrices[:, b, a] -= values

    # Source, trim bank and ports
    source = np.zeros((size, size))
    source[network.index("rf"), network.index("rf")] = 1 / model.SOURCE_OHMS
    bank = np.array(receiver.blocks["bank"]["codes"][receiver.code]["real"])
    trim = np.zeros((size, size))
    ends = [network.index("vin_p"), network.index("vin_n")]
    trim[np.ix_(ends, ends)] = (bank + bank.T) / 2
    if np.linalg.eigvalsh(trim).min() < -TOLERANCE * max(np.abs(trim).max(), 1e-30):
        raise PeriodicNoiseError("the trim bank's conductance is not passive")
    ports = np.zeros((size, size))
    ports[:nodes, :nodes] = network.conductance
    ports -= source + trim
    ports, active = passive_part(ports)

    # Coil series resistors
    coils = np.zeros((size, size))
    coils[nodes:, nodes:] = np.diag(network.branch_ohms)

    groups.update({"source": source, "coils": coils, "trim": trim, "ports": ports})
    return groups, active


def complex_row(transfer):
    """Weights of the I and Q pipeline outputs in I + jQ at the I/Q outputs: [1, j] H."""
    return np.array([1.0, 1j]) @ np.asarray(transfer, dtype=complex)


def complex_gain(transfer):
    """|I + jQ| at the outputs over I + jQ at the pipeline outputs, for an input turning towards +IF."""
    return abs(complex_row(transfer) @ np.array([1.0, -1j])) / 2


@dataclass
class Analysis:
    """Noise of the complex output I + jQ at +IF, two-sided, and the source's part at the wanted sideband."""

    frequency: float
    temperature: float
    pipeline: Spectrum
    terms: dict
    wanted: float
    gmc_gain: float
    signal: np.ndarray
    active_ports: float = 0.0

    @property
    def total(self):
        return sum(self.terms.values())

    @property
    def nf_db(self):
        """Single-sideband noise figure: all the noise in I + jQ at +IF over the source's part from LO + IF.

        The source's noise at the image and at every LO harmonic counts as added noise.
        """
        return 10 * math.log10(self.total / self.wanted)

    def added(self):
        """Each term's share of the noise figure, F - 1, with the source's other sidebands as a term of their own."""
        shares = {}
        for name, value in self.terms.items():
            if name == "source":
                value = value - self.wanted
                name = "source_other_sidebands"
            shares[name] = value / self.wanted
        return shares


def analyse(receiver, temperature, gmc_input=None, frequency=model.IF):
    """Periodic noise analysis of a model.Receiver at the IF.

    gmc_input is the Gm-C stage's own noise referred to its input as I + jQ, two-sided V^2/Hz at +IF,
    and it comes back to the output through the model's measured transfer.
    """
    network = receiver.network
    groups, active = receiver_groups(receiver)
    noise = PeriodicNoise(network, groups, temperature)
    rows = pipeline_rows(network, receiver.tap)
    pipeline = noise.spectrum(rows, frequency)
    transfer = receiver.gmc(frequency)
    weights = complex_row(transfer)
    terms = {name: float(np.real(weights @ matrix @ weights.conj())) for name, matrix in pipeline.groups.items()}
    gain = complex_gain(transfer)
    if gmc_input is not None:
        if not (math.isfinite(gmc_input) and gmc_input >= 0):
            raise PeriodicNoiseError(f"Gm-C input noise {gmc_input} is not a number at or above zero")
        terms["gmc"] = gmc_input * gain ** 2

    # Source at the wanted sideband, 2kT R_S two-sided behind its own resistance
    signal = noise.transfer(rows, frequency, model.LO + frequency)
    wanted = 2 * BOLTZMANN * temperature * model.SOURCE_OHMS * abs(weights @ signal) ** 2
    for name, value in terms.items():
        if not value >= -TOLERANCE * wanted:
            raise PeriodicNoiseError(f"noise term {name} is negative ({value:.3g})")
    if not terms["source"] >= wanted * (1 - 1e-6):
        raise PeriodicNoiseError(f"the source's whole noise {terms['source']:.4g} is below its wanted sideband's {wanted:.4g}")
    return Analysis(frequency, temperature, pipeline, terms, wanted, gain, signal, active)


def report(analysis, largest=3):
    """Figure lines: the noise figure, each term at the pin and its share, and the pipeline outputs' spectra."""
    source = math.sqrt(BOLTZMANN * analysis.temperature * model.SOURCE_OHMS)
    added = analysis.added()
    total = sum(added.values())
    lines = [f"nf_periodic_db = {analysis.nf_db:.3f}"]
    for name, value in added.items():
        lines.append(f"periodic_{name}_nv = {1e9 * source * math.sqrt(max(value, 0.0)):.4f}")
    for name, value in added.items():
        lines.append(f"periodic_{name}_share = {value / total:.4f}")

    # I and Q at the pipeline outputs, one-sided, and their coherence
    spectra = analysis.pipeline.total()
    lines.append(f"periodic_pb_i_nv = {1e9 * math.sqrt(2 * spectra[0, 0].real):.4f}")
    lines.append(f"periodic_pb_q_nv = {1e9 * math.sqrt(2 * spectra[1, 1].real):.4f}")
    coherence = spectra[0, 1] / math.sqrt(spectra[0, 0].real * spectra[1, 1].real)
    lines.append(f"periodic_pb_iq_coherence = {abs(coherence):.4f}")
    lines.append(f"periodic_pb_iq_phase_deg = {math.degrees(np.angle(coherence)):.2f}")
    lines.append(f"periodic_gmc_complex_gain_db = {20 * math.log10(analysis.gmc_gain):.3f}")
    lines.append(f"periodic_ports_active_ns = {1e9 * analysis.active_ports:.4f}")
    order = sorted(added, key=lambda name: -added[name])[:largest]
    lines.append("noise: largest periodic terms " + ", ".join(f"{name} ({100 * added[name] / total:.0f}%)"
                                                              for name in order))
    return lines
