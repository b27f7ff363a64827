"""Receiver model: transformer, N-path, pipeline and Gm-C stage."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

BOLTZMANN = 1.380649e-23
LO = 400e6
IF = 10e6
PATHS = 4
PERIOD_LO = 1 / LO
SOURCE_OHMS = 50.0


# Transformer

@dataclass
class Transformer:
    """Secondary and tertiary coils of the balun, with their coupling."""

    secondary: float
    tertiary: float
    coupling: float

    @property
    def turns(self):
        return math.sqrt(self.tertiary / self.secondary)

    def t_model(self):
        """T section referred to the secondary: two leakage arms, the magnetising arm, and an ideal 1:n."""
        mutual = self.coupling * self.secondary
        return self.secondary - mutual, self.secondary - mutual, mutual

    def open_voltage_ratio(self):
        """Tertiary over secondary voltage with the tertiary open, A_v = k sqrt(L3/L2)."""
        _, _, mutual = self.t_model()
        return mutual / self.secondary * self.turns

    def impedance_ratio(self):
        """The paper's loop factor 1 + T + 2 k sqrt(T), with T = L3/L2."""
        ratio = self.tertiary / self.secondary
        return 1 + ratio + 2 * self.coupling * math.sqrt(ratio)


# N-path network

def npath_rlc(switch_ohms, c0, source_ohms=SOURCE_OHMS, paths=PATHS, lo=LO):
    """Parallel RLC that the N-path network presents at RF (Shao et al., Section II-B).

    R_p = N^2 sin^2(pi/N) / (pi^2 - N^2 sin^2(pi/N)) (R_S + R_on) and C_p = pi^2 C0 / (2 N sin^2(pi/N)),
    so that R_p || R_S with C_p has about the switched network's bandwidth, 1 / (pi N (R_S + R_on) C0).
    L_p resonates with C_p at the LO. The paper prints C_p as pi^2 C0 / sin^2(pi/4), eight times
    larger for N = 4, which would give an eighth of that bandwidth.
    """
    share = paths ** 2 * math.sin(math.pi / paths) ** 2
    resistance = share / (math.pi ** 2 - share) * (source_ohms + switch_ohms)
    capacitance = math.pi ** 2 * c0 / (2 * paths * math.sin(math.pi / paths) ** 2)
    inductance = 1 / ((2 * math.pi * lo) ** 2 * capacitance)
    return resistance, capacitance, inductance


def sinc_gain(frequency, paths=PATHS, lo=LO, duty=None, phase_error=0.0):
    """Down-conversion factor of one path for a tone at the given frequency.

    An ideal 1/N duty gives sinc(pi/N f/f_LO). A duty d shortens the window to d T, and a phase
    error (radians of the LO) turns the baseband phasor.
    """
    duty = 1 / paths if duty is None else duty
    angle = math.pi * duty * frequency / lo
    return (math.sin(angle) / angle) * complex(math.cos(phase_error), math.sin(phase_error))


# Pipeline, closed form

def pipeline_dc_gain(stages, av):
    """Differential DC gain at the output of stage M over one secondary end, eq. 10: 2 [2(1+A_v) + 2(M-1) A_v]."""
    if stages < 1:
        return 2 * (1 + av)
    return 2 * (2 * (1 + av) + 2 * (stages - 1) * av)


def stage_ratio(stage, av):
    """Gain of stage m over stage m-1 in eq. 10."""
    if stage == 1:
        return 2.0
    return (2 * (1 + av) + 2 * (stage - 1) * av) / (2 * (1 + av) + 2 * (stage - 2) * av)


def charge_sharing_capacitance(capacitors, av):
    """Capacitance that the pipeline adds to C0 by charge sharing, eq. 11, innermost stage last."""
    total = 0.0
    for stage in range(len(capacitors), 0, -1):
        weight = 0.5 * stage_ratio(stage + 1, av) ** 2 if stage < len(capacitors) else 0.0
        total = capacitors[stage - 1] + weight * total
    return stage_ratio(1, av) ** 2 * total


def charge_sharing_step(c_previous, c_stage, v_previous, v_stage, plate_step):
    """One sharing event: stage m, its plate moved by plate_step, joins stage m-1 and both settle.

    Charge on the two top plates is kept, so the common voltage is
    (C_{m-1} v_{m-1} + C_m (v_m + step)) / (C_{m-1} + C_m).
    """
    return (c_previous * v_previous + c_stage * (v_stage + plate_step)) / (c_previous + c_stage)


def stage_gains_at_if(c0, capacitors, load, av, frequency=IF, lo=LO):
    """Gain of each pipeline node over the N-path node at a baseband frequency.

    Each stage shares charge with the one before it once an LO period and keeps its value for
    the rest, so stage m follows stage m-1 as a first-order sampled filter whose pole is set by
    C_m against the charge that stage m-1 gives it. Solved with z = exp(j w T) at the IF.
    """
    z = np.exp(2j * np.pi * frequency / lo)
    gains = [1.0 + 0j]
    for stage, capacitor in enumerate(capacitors, start=1):
        own = capacitor + (load if stage == len(capacitors) else 0.0)
        previous = c0 if stage == 1 else capacitors[stage - 2]
        keep = own / (previous + own)
        gains.append(gains[-1] * stage_ratio(stage, av) * (1 - keep) / (1 - keep / z))
    return gains


def front_end_pole(source_ohms, switch_ohms, c0, c_eq, loop):
    """Baseband pole of eq. 12, 1 / (2 pi 2 (R_S + R_on/loop) loop (C0 + 4 C_eq))."""
    return 1 / (2 * math.pi * 2 * (source_ohms + switch_ohms / loop) * loop * (c0 + 4 * c_eq))


# Switched network, solved as a periodically switched linear circuit

@dataclass
class SwitchedNetwork:
    """C dv/dt + G(t) v + A i = J u(t) and L di/dt = A^T v - R i, with G(t) stepwise over one LO period."""

    nodes: list
    capacitance: np.ndarray
    conductance: np.ndarray
    branches: list          # (from node or None, to node or None)
    inductance: np.ndarray
    branch_ohms: np.ndarray
    injection: np.ndarray   # current into each node per volt of source
    switches: list          # (node a, node b, conductance at each step)
    steps: int
    period: float = 1 / LO

    def index(self, node):
        return self.nodes.index(node)

    def _matrices(self):
        count, branches = len(self.nodes), len(self.branches)
        incidence = np.zeros((count, branches))
        for column, (start, end) in enumerate(self.branches):
            if start is not None:
                incidence[self.index(start), column] = 1.0
            if end is not None:
                incidence[self.index(end), column] = -1.0
        storage = linalg.block_diag(self.capacitance, self.inductance)
        inverse = linalg.inv(storage)
        systems = []
        for step in range(self.steps):
            conductance = self.conductance.copy()
            for node_a, node_b, values in self.switches:
                g = values[step]
                a, b = self.index(node_a), self.index(node_b)
                conductance[a, a] += g
                conductance[b, b] += g
                conductance[a, b] -= g
                conductance[b, a] -= g
            system = np.block([[-conductance, -incidence], [incidence.T, -np.diag(self.branch_ohms)]])
            systems.append(inverse @ system)
        source = inverse @ np.concatenate([self.injection, np.zeros(branches)])
        return systems, source

    def _propagators(self):
        """The system of each step and its exponential over the step, made once for every frequency."""
        if not hasattr(self, "_made"):
            systems, source = self._matrices()
            step_time = self.period / self.steps
            self._made = systems, source, [linalg.expm(system * step_time) for system in systems]
        return self._made

    def stepped(self):
        """The system of each step, the source vector and each step's exponential."""
        return self._propagators()

    def response(self, frequency):
        """Steady response to the source exp(j w t): the state at the start of each step of one period.

        Over a step the system is fixed, so x(t + h) = e^{M h}(x(t) - p e^{j w t}) + p e^{j w (t + h)} with
        p = (j w - M)^{-1} b. Over a period the state maps as x_{n+1} = F x_n + g e^{j w n T}, whose steady
        solution is x_n = X e^{j w n T} with X = (e^{j w T} - F)^{-1} g.
        """
        systems, source, propagators = self._propagators()
        omega = 2 * np.pi * frequency
        step_time = self.period / self.steps
        size = len(source)
        identity = np.eye(size)
        transfer = identity.astype(complex)
        offset = np.zeros(size, dtype=complex)
        stepped = []
        for index, (system, propagator) in enumerate(zip(systems, propagators)):
            start = index * step_time
            particular = linalg.solve(1j * omega * identity - system, source)
            stepped.append((propagator, particular, start))
            transfer = propagator @ transfer
            offset = propagator @ offset + (particular * np.exp(1j * omega * (start + step_time))
                                            - propagator @ particular * np.exp(1j * omega * start))
        steady = linalg.solve(np.exp(1j * omega * self.period) * identity - transfer, offset)
        states = [steady]
        for propagator, particular, start in stepped:
            states.append(propagator @ (states[-1] - particular * np.exp(1j * omega * start))
                          + particular * np.exp(1j * omega * (start + step_time)))
        return np.array(states)

    def harmonic(self, states, frequency):
        """Coefficient of exp(j 2 pi f t) in the response, from the trapezoid rule over one period.

        The response to exp(j w t) holds only w + k w_LO, so f must be one of those.
        """
        times = np.linspace(0, self.period, self.steps + 1)
        weights = np.full(self.steps + 1, 1.0)
        weights[[0, -1]] = 0.5
        kernel = np.exp(-1j * 2 * np.pi * frequency * times) * weights / self.steps
        return kernel @ states


def conductance_steps(lo_waveform, gate_volts, siemens, steps):
    """A switch's conductance averaged over each step, from its LO line and its conductance against gate voltage."""
    waveform = np.asarray(lo_waveform)
    samples = np.interp(waveform, gate_volts, siemens)
    per_step = len(samples) // steps
    if per_step * steps != len(samples):
        raise ValueError(f"{len(samples)} LO points do not divide into {steps} steps")
    return samples.reshape(steps, per_step).mean(axis=1)


def lo_timing(time, waveform, vdd, period=1 / LO):
    """Duty and centre time of one LO pulse from its samples over a period."""
    time, waveform = np.asarray(time), np.asarray(waveform)
    high = waveform > vdd / 2
    duty = float(np.mean(high))
    angle = 2 * np.pi * time / period
    weight = np.clip(waveform / vdd - 0.5, 0, None)
    centre = np.angle(np.sum(weight * np.exp(1j * angle))) / (2 * np.pi) * period % period
    return duty, centre


# Noise

def switch_noise_density(ohms, temperature=300.0):
    """Thermal voltage noise density of a switch's channel, sqrt(4 k T R_on)."""
    return math.sqrt(4 * BOLTZMANN * temperature * ohms)


def gm_noise_density(transconductance, gamma=2 / 3, temperature=300.0):
    """Input-referred voltage noise density of a transconductor, sqrt(4 k T gamma / g_m)."""
    return math.sqrt(4 * BOLTZMANN * temperature * gamma / transconductance)


def sampled_noise_density(capacitance, rate=LO, temperature=300.0):
    """kT/C of a sampling capacitor spread over the first Nyquist band, sqrt(2 k T / (C f_s))."""
    return math.sqrt(2 * BOLTZMANN * temperature / (capacitance * rate))


# Receiver from its block runs

RF_NODES = ["vin_p", "vin_n", "vout_p", "vout_n"]
PATH_NAMES = ["ip", "in", "qp", "qn"]
# Nodes that the gain steps take, step 0 (the maximum gain) first
TAPS = ["pb", "s2", "s1", "bb"]
# Unread N-path branches and the dummy stages that load them, as spice/npath.spice draws them
UNREAD = [("na2", "bb_ip", "vin_p", "vout_n", "lo2", "da2", "lo4", "s1_ip"),
          ("na3", "bb_ip", "vin_p", "vout_n", "lo3", "da3", "lo1", "s1_ip"),
          ("nb2", "bb_in", "vin_n", "vout_p", "lo2", "db2", "lo4", "s1_in"),
          ("nb3", "bb_in", "vin_n", "vout_p", "lo3", "db3", "lo1", "s1_in")]
READ_SWITCHES = [("bb_ip", "vout_n", "lo1"), ("bb_qp", "vout_n", "lo4"),
                 ("bb_in", "vout_p", "lo1"), ("bb_qn", "vout_p", "lo4")]


def _complex(entry):
    return np.array(entry["real"]) + 1j * np.array(entry["imag"])


class Receiver:
    """The front end as a switched network, and the Gm-C stage as its measured 2 x 2 transfer.

    step selects the gain step, whose tap drives the Gm-C stage and the test buffers.
    """

    def __init__(self, blocks, code, steps=100, step=0):
        self.blocks = blocks
        self.code = code
        self.steps = steps
        if not 0 <= step < len(TAPS):
            raise ValueError(f"gain step {step} is not one of 0 to {len(TAPS) - 1}")
        if step and "step_ports" not in blocks:
            raise KeyError("the block runs hold no admittance for the lower gain steps")
        self.step = step
        self.tap = TAPS[step]
        self.network = self._network()
        buffer = blocks["buffer"]
        self.buffer = np.array([complex(*buffer["i"]), complex(*buffer["q"])])

    def _network(self):
        blocks = self.blocks
        ports = blocks["step_ports"][self.step - 1] if self.step else blocks["ports"]
        port_nodes = ports["nodes"]
        admittance = _complex(ports)
        omega = 2 * np.pi * ports["frequency"]
        extra = [entry[0] for entry in UNREAD] + [entry[5] for entry in UNREAD]
        nodes = ["rf"] + port_nodes + extra
        count = len(nodes)
        capacitance = np.zeros((count, count))
        conductance = np.zeros((count, count))
        where = [nodes.index(node) for node in port_nodes]
        block = np.ix_(where, where)
        capacitance[block] += (admittance.imag + admittance.imag.T) / (2 * omega)
        conductance[block] += (admittance.real + admittance.real.T) / 2

        # Trim bank at this code, and the macro's wiring on the coil ends
        bank = _complex(blocks["bank"]["codes"][self.code])
        bank_omega = 2 * np.pi * blocks["bank"]["frequency"]
        coil_ends = [nodes.index("vin_p"), nodes.index("vin_n")]
        capacitance[np.ix_(coil_ends, coil_ends)] += bank.imag / bank_omega
        conductance[np.ix_(coil_ends, coil_ends)] += bank.real
        for node, value in blocks["wires"].items():
            capacitance[nodes.index(node), nodes.index(node)] += value

        def couple(node_a, node_b, value):
            a, b = nodes.index(node_a), nodes.index(node_b)
            capacitance[a, a] += value
            capacitance[b, b] += value
            capacitance[a, b] -= value
            capacitance[b, a] -= value

        def ground(node, value):
            capacitance[nodes.index(node), nodes.index(node)] += value

        # Unread branches copy the read branch beside them, and their dummy stages the first stage
        port_capacitance = admittance.imag / omega
        row = {node: index for index, node in enumerate(port_nodes)}
        for node, twin, coil, tertiary, _, dummy, _, stage_twin in UNREAD:
            couple(node, coil, -port_capacitance[row[twin], row[coil]])
            couple(node, tertiary, -port_capacitance[row[twin], row[tertiary]])
            ground(node, port_capacitance[row[twin]].sum())
            couple(dummy, tertiary, -port_capacitance[row[stage_twin], row[tertiary]])
            ground(dummy, port_capacitance[row[stage_twin]].sum())
        ground("rf", 1e-15)

        # Balun coils, each with its series resistor, from the bench's netlist
        balun = blocks["balun"]
        branch_names = list(balun["coils"])
        resistors = balun["resistors"]
        internal = {}
        for name, (a, b, value) in resistors.items():
            internal.setdefault(a, []).append((name, b, value))
            internal.setdefault(b, []).append((name, a, value))
        branches, ohms, values = [], [], []
        for name in branch_names:
            start, end, value = balun["coils"][name]
            series = 0.0
            if start in internal and start not in nodes:
                (_, start, series), = internal[start]
            elif end in internal and end not in nodes:
                (_, end, series), = internal[end]
            branches.append(tuple(None if node in ("gnd", "0") else node for node in (start, end)))
            ohms.append(series)
            values.append(value)
        inductance = np.diag(values)
        for coil_a, coil_b, coupling in balun["couplings"].values():
            a, b = branch_names.index(coil_a), branch_names.index(coil_b)
            inductance[a, b] = inductance[b, a] = coupling * math.sqrt(values[a] * values[b])

        # Source of 1 V behind 50 ohm at the pin
        injection = np.zeros(count)
        injection[0] = 1 / SOURCE_OHMS
        conductance[0, 0] += 1 / SOURCE_OHMS

        # Switches on their LO lines
        switches = blocks["switches"]
        lo = blocks["lo"]

        def steps_of(line, curve):
            return conductance_steps(lo["lo"][int(line[2:]) - 1], switches["gate_v"], curve, self.steps)

        switched = [(a, b, steps_of(line, switches["npath_s"])) for a, b, line in READ_SWITCHES]
        for node, _, _, tertiary, line, dummy, dummy_line, _ in UNREAD:
            switched.append((node, tertiary, steps_of(line, switches["npath_s"])))
            switched.append((node, dummy, steps_of(dummy_line, switches["first_s"])))
        # Each stage's switch as its block run measured it, or as a sizing sets it
        previous = [f"bb_{path}" for path in PATH_NAMES]
        count = len(blocks["stages"])
        for stage, phases in enumerate(blocks["stages"], start=1):
            following = [f"s{stage}_{path}" if stage < count else f"pb_{path}" for path in PATH_NAMES]
            curve = switches[f"stage{stage}_s"] if f"stage{stage}_s" in switches else switches["stage_s"][stage - 1]
            for path, before, after in zip(PATH_NAMES, previous, following):
                line = phases["lo_i"] if path.startswith("i") else phases["lo_q"]
                switched.append((before, after, steps_of(line, curve)))
            previous = following

        return SwitchedNetwork(nodes, capacitance, conductance, branches, inductance, np.array(ohms),
                               injection, switched, self.steps)

    def gmc(self, frequency):
        """Measured 2 x 2 transfer of the Gm-C stage at one IF."""
        for point in self.blocks["gmc"]["points"]:
            if abs(point["frequency"] - frequency) < 1.0:
                return _complex(point)
        raise KeyError(f"the Gm-C stage was not run at {frequency:g} Hz")

    def tone(self, frequency):
        """Pin voltage, S11 and the IF phasors (positive frequency, real signals) of every pipeline node."""
        network = self.network
        states = network.response(frequency)
        pin = network.harmonic(states[:, 0], frequency)
        current = (1 - pin) / SOURCE_OHMS
        impedance = pin / current
        phasors = {}
        for node in network.nodes[1:]:
            value = network.harmonic(states[:, network.index(node)], frequency - LO)
            phasors[node] = value if frequency > LO else np.conj(value)
        return {"frequency": frequency, "pin": pin, "s11": (impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS),
                "phasors": phasors}


def differential(phasors, prefix):
    """I and Q differential phasors of one pipeline node set."""
    return (phasors[f"{prefix}_ip"] - phasors[f"{prefix}_in"], phasors[f"{prefix}_qp"] - phasors[f"{prefix}_qn"])


def sidebands(in_phase, quadrature):
    """Complex amplitudes of I + jQ at +IF and -IF from the positive-frequency phasors of I and Q."""
    return (in_phase + 1j * quadrature) / 2, (np.conj(in_phase) + 1j * np.conj(quadrature)) / 2


def db20(value):
    return 20 * math.log10(abs(value))


class Figures:
    """The figures that the model gives for one code."""

    def __init__(self, receiver):
        self.receiver = receiver
        self.upper = receiver.tone(LO + IF)
        self.lower = receiver.tone(LO - IF)

    def pipeline(self, tone):
        """I and Q at the tap that drives the Gm-C stage, the pipeline outputs at step 0."""
        return differential(tone["phasors"], self.receiver.tap)

    def outputs(self, tone):
        return self.receiver.gmc(abs(tone["frequency"] - LO)) @ np.array(self.pipeline(tone))

    def gain_db(self):
        """Smaller of the I and the Q output gain over the pin voltage, at LO + IF."""
        pin = abs(self.upper["pin"])
        return min(db20(value / pin) for value in self.outputs(self.upper))

    def path_gains_db(self):
        pin = abs(self.upper["pin"])
        return [db20(value / pin) for value in self.outputs(self.upper)]

    def pipeline_gain_db(self):
        pin = abs(self.upper["pin"])
        return min(db20(value / pin) for value in self.pipeline(self.upper))

    def sideband_amplitudes(self, tone):
        """|I + jQ| at +IF (upper tone) or -IF (lower tone) over the pin voltage, at the pipeline outputs."""
        plus, minus = sidebands(*self.pipeline(tone))
        return abs(plus if tone is self.upper else minus) / abs(tone["pin"])

    def balance_db(self):
        """Balance over the pin voltage at each tone."""
        return db20(self.sideband_amplitudes(self.upper) / self.sideband_amplitudes(self.lower))

    def balance_tester_db(self, prefix="pb"):
        """Balance over the source at a node set, as a tester reads it with two tones of equal available power.

        Both tones come from the same 1 V source, so the match's tilt between them stays in.
        """
        upper = sidebands(*differential(self.upper["phasors"], prefix))[0]
        lower = sidebands(*differential(self.lower["phasors"], prefix))[1]
        return db20(abs(upper) / abs(lower))

    def pin_tilt_db(self):
        """Pin voltage at the upper tone over that at the lower, for a source flat between them."""
        return db20(abs(self.upper["pin"]) / abs(self.lower["pin"]))

    def s11_db(self):
        return db20(self.upper["s11"])

    def stage_gains_db(self):
        """Gain from the pin to each pipeline node, the N-path node first, smaller of I and Q."""
        pin = abs(self.upper["pin"])
        phasors = self.upper["phasors"]
        names = ["bb"] + [f"s{stage}" for stage in range(1, len(self.receiver.blocks["stages"]))] + ["pb"]
        return [min(db20(value / pin) for value in differential(phasors, name)) for name in names]
