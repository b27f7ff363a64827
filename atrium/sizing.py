"""Receiver sizings on the model, scaled from measured block runs."""

import copy
import math
from dataclasses import dataclass, replace

import numpy as np

from atrium import model

# cap_mim_m3_1 of side a (um): C = 1.985 a^2 + 0.162 (4a) fF, fitted to the pipeline's drawn sizes
MIM_AREA_FF = 1.985
MIM_EDGE_FF = 0.162
# Bottom plate to substrate, as spice/pipe_stage.spice carries it
BOTTOM_AREA_F = 12.37e-18
BOTTOM_EDGE_F = 41e-18
# Junction and overlap of a pipeline switch on each node it touches, from the tt port runs (s2 to s4)
SWITCH_PARASITIC_F = 0.94e-15
# Gm-C gate: 36 fF in all, 30 fF of it the input devices', so that 0.54 of pb reaches the gate with 42 fF
GATE_INPUT_F = 30e-15
GATE_OTHER_F = 6e-15
# Share of the Gm-C core's current in its input inverters, from W/L at one bias (19.3 of 26.6 a path)
GMC_INPUT_SHARE = 0.725
STAGES_MAX = 5


class SizingError(ValueError):
    """A sizing that the scaled model cannot represent."""


def mim_side(farads):
    """Side in um of a square cap_mim_m3_1 of this capacitance."""
    femto = farads * 1e15
    edge = 4 * MIM_EDGE_FF
    return (-edge + math.sqrt(edge ** 2 + 4 * MIM_AREA_FF * femto)) / (2 * MIM_AREA_FF)


def bottom_plate(farads):
    """Bottom-plate capacitance to substrate of a square cap_mim_m3_1."""
    side = mim_side(farads)
    return BOTTOM_AREA_F * (side + 0.3) ** 2 + BOTTOM_EDGE_F * 2 * (2 * side + 0.6)


def series(first, second):
    return first * second / (first + second)


@dataclass(frozen=True)
class Sizing:
    """One sizing of the front end, pipeline and Gm-C input.

    Capacitances are nominal (the MIM corners scale them as measured), the bank's fixed part and
    step are scales of today's, turns is L3/L2 with L1 = L2, and gm scales the Gm-C input
    inverters' width and current together.
    """

    capacitors_ff: tuple
    widths_um: tuple
    c0_pf: float = 2.5
    bank_fixed: float = 1.0
    bank_lsb: float = 1.0
    turns: float = 7.0
    gm: float = 1.0
    coupling_ff: float = 42.0
    load: float = 1.0

    def __post_init__(self):
        if not 3 <= len(self.capacitors_ff) <= STAGES_MAX or len(self.widths_um) != len(self.capacitors_ff):
            raise SizingError(f"{len(self.capacitors_ff)} stage capacitors and {len(self.widths_um)} switch widths")
        values = [*self.capacitors_ff, *self.widths_um, self.c0_pf, self.bank_fixed, self.bank_lsb, self.turns,
                  self.gm, self.coupling_ff, self.load]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SizingError(f"sizing holds a value that is not a positive number: {self}")
        if self.load != 1.0:
            raise SizingError("the Gm-C load sets sigma and the settling, which the model does not hold, so it stays")

    @property
    def stages(self):
        return len(self.capacitors_ff)


REFERENCE = Sizing(capacitors_ff=(118.0, 45.0, 25.0, 15.0, 8.4), widths_um=(2.0, 0.42, 0.42, 0.42, 1.1))


def gate(sizing):
    """The Gm-C gate's capacitance and the share of pb that reaches it."""
    capacitance = GATE_INPUT_F * sizing.gm + GATE_OTHER_F
    return capacitance, sizing.coupling_ff * 1e-15 / (sizing.coupling_ff * 1e-15 + capacitance)


def gmc_load(sizing):
    """Load of the Gm-C input on pb: the coupling capacitor in series with the gate, and its bottom plate."""
    capacitance, _ = gate(sizing)
    coupling = sizing.coupling_ff * 1e-15
    return series(coupling, capacitance) + bottom_plate(coupling)


@dataclass
class Ports:
    """A nodal capacitance and conductance matrix by node name, edited in place."""

    nodes: list
    capacitance: np.ndarray
    conductance: np.ndarray

    def index(self, node):
        return self.nodes.index(node)

    def couple(self, node_a, node_b, farads):
        a, b = self.index(node_a), self.index(node_b)
        self.capacitance[a, a] += farads
        self.capacitance[b, b] += farads
        self.capacitance[a, b] -= farads
        self.capacitance[b, a] -= farads

    def ground(self, node, farads):
        self.capacitance[self.index(node), self.index(node)] += farads

    def coupling(self, node_a, node_b):
        return -self.capacitance[self.index(node_a), self.index(node_b)]


def stage_nodes(stages):
    """Node prefixes of a pipeline of this many stages, stage 1 first."""
    return [f"s{stage}" for stage in range(1, stages)] + ["pb"]


def plate(phases, path):
    return phases["rf_a"] if path in ("ip", "qp") else phases["rf_b"]


def scaled_ports(blocks, sizing, reference):
    """The port admittance of the candidate, from the measured one with each change applied as a difference."""
    ports = blocks["ports"]
    omega = 2 * math.pi * ports["frequency"]
    measured = Ports(list(ports["nodes"]), np.array(ports["imag"]) / omega, np.array(ports["real"]))
    old_prefixes = stage_nodes(reference.stages)
    new_prefixes = stage_nodes(sizing.stages)
    kept = [node for node in measured.nodes
            if not any(node.startswith(prefix + "_") for prefix in old_prefixes[:-1][sizing.stages - 1:])]
    removed = [node for node in measured.nodes if node not in kept]
    where = [measured.index(node) for node in kept]
    new = Ports(kept, measured.capacitance[np.ix_(where, where)].copy(), measured.conductance[np.ix_(where, where)].copy())

    # Take the removed stages' couplings off the nodes that stay, and their bottom plates off the RF plates
    for node in removed:
        row = measured.index(node)
        for other in kept:
            column = measured.index(other)
            new.capacitance[new.index(other), new.index(other)] += measured.capacitance[row, column]
            new.conductance[new.index(other), new.index(other)] += measured.conductance[row, column]
    stages = blocks["stages"]
    for stage in range(sizing.stages, reference.stages):
        for path in model.PATH_NAMES:
            new.ground(plate(stages[stage - 1], path), -bottom_plate(reference.capacitors_ff[stage - 1] * 1e-15))

    # Each stage's C_m, scaled from the measured one of the node it stands in, and its bottom plate
    for stage, prefix in enumerate(new_prefixes, start=1):
        old_stage = old_prefixes.index(prefix) + 1
        old_value = reference.capacitors_ff[old_stage - 1] * 1e-15
        new_value = sizing.capacitors_ff[stage - 1] * 1e-15
        for path in model.PATH_NAMES:
            node = f"{prefix}_{path}"
            old_plate, new_plate = plate(stages[old_stage - 1], path), plate(stages[stage - 1], path)
            measured_value = measured.coupling(node, old_plate)
            new.couple(node, old_plate, -measured_value)
            new.couple(node, new_plate, measured_value * new_value / old_value)
            new.ground(old_plate, -bottom_plate(old_value))
            new.ground(new_plate, bottom_plate(new_value))

        # Switch parasitics of the node's own switch and the next stage's
        old_width = reference.widths_um[old_stage - 1] + (reference.widths_um[old_stage]
                                                           if old_stage < reference.stages else 0.0)
        new_width = sizing.widths_um[stage - 1] + (sizing.widths_um[stage] if stage < sizing.stages else 0.0)
        for path in model.PATH_NAMES:
            new.ground(f"{prefix}_{path}", SWITCH_PARASITIC_F * (new_width - old_width))

    # The N-path node carries stage 1's switch, and C0, two units whose bottom plates sit on the coil end
    c0_scale = sizing.c0_pf / reference.c0_pf
    for path in model.PATH_NAMES:
        node = f"bb_{path}"
        new.ground(node, SWITCH_PARASITIC_F * (sizing.widths_um[0] - reference.widths_um[0]))
        coil = "vin_p" if path in ("ip", "qp") else "vin_n"
        new.couple(node, coil, new.coupling(node, coil) * (c0_scale - 1))

    # Each coil end holds four C0, the two unread ones too
    plates = 2 * bottom_plate(sizing.c0_pf * 1e-12 / 2) - 2 * bottom_plate(reference.c0_pf * 1e-12 / 2)
    for coil in ("vin_p", "vin_n"):
        new.ground(coil, 4 * plates)

    # The Gm-C input on pb
    for path in model.PATH_NAMES:
        new.ground(f"pb_{path}", gmc_load(sizing) - gmc_load(reference))

    admittance = new.conductance + 1j * omega * new.capacitance
    return {"nodes": new.nodes, "frequency": ports["frequency"], "real": admittance.real.tolist(),
            "imag": admittance.imag.tolist()}


def scaled_bank(bank, sizing, reference):
    """The bank's fixed part (its code 0) and its step (each code less code 0), each scaled."""
    fixed = sizing.bank_fixed / reference.bank_fixed
    step = sizing.bank_lsb / reference.bank_lsb
    first = np.array(bank["codes"][0]["real"]) + 1j * np.array(bank["codes"][0]["imag"])
    codes = []
    for entry in bank["codes"]:
        value = np.array(entry["real"]) + 1j * np.array(entry["imag"])
        scaled = fixed * first + step * (value - first)
        codes.append({"real": scaled.real.tolist(), "imag": scaled.imag.tolist()})
    return {"frequency": bank["frequency"], "codes": codes}


def scaled_balun(balun, sizing, reference):
    """The tertiary's halves and their resistors scaled with L3/L2, so that Q and every coupling stay."""
    scale = sizing.turns / reference.turns
    balun = copy.deepcopy(balun)
    for name, (start, end, value) in balun["coils"].items():
        if name.startswith("L3"):
            balun["coils"][name] = [start, end, value * scale]
    for name, (start, end, value) in balun["resistors"].items():
        if name.startswith("R3"):
            balun["resistors"][name] = [start, end, value * scale]
    return balun


def scaled_gmc(gmc, sizing, reference):
    """The Gm-C transfer scaled with the input transconductance and the share of pb that reaches the gate."""
    _, old_share = gate(reference)
    _, new_share = gate(sizing)
    scale = (sizing.gm / reference.gm) * (new_share / old_share)
    gmc = copy.deepcopy(gmc)
    for point in gmc["points"]:
        point["real"] = (np.array(point["real"]) * scale).tolist()
        point["imag"] = (np.array(point["imag"]) * scale).tolist()
    return gmc


def scaled_switches(switches, sizing, reference):
    """A conductance curve for each stage, scaled by width from the measured switch of its size class."""
    switches = copy.deepcopy(switches)
    for stage, width in enumerate(sizing.widths_um, start=1):
        measured = np.array(switches["stage_s"][stage - 1]) / reference.widths_um[stage - 1]
        switches[f"stage{stage}_s"] = (measured * width).tolist()
    # The dummy stages on the unread branches copy the first stage
    switches["first_s"] = switches["stage1_s"]
    return switches


def candidate_blocks(blocks, sizing, reference=REFERENCE):
    """Block results of a sizing, from those measured on the reference sizing at the same corner."""
    if len(blocks["stages"]) != reference.stages:
        raise SizingError(f"the block runs hold {len(blocks['stages'])} stages, the reference {reference.stages}")
    scaled = copy.deepcopy(blocks)
    scaled["stages"] = blocks["stages"][:sizing.stages]
    scaled["ports"] = scaled_ports(blocks, sizing, reference)
    scaled["bank"] = scaled_bank(blocks["bank"], sizing, reference)
    scaled["balun"] = scaled_balun(blocks["balun"], sizing, reference)
    scaled["gmc"] = scaled_gmc(blocks["gmc"], sizing, reference)
    scaled["switches"] = scaled_switches(blocks["switches"], sizing, reference)
    return scaled


def gmc_noise(groups_at_pb, sizing, reference=REFERENCE):
    """The Gm-C stage's own noise as I + jQ at pb, two-sided at +IF, for a sizing.

    groups_at_pb holds each group's density at pb as atrium.noise.run_gmc gives it. The input
    inverters' noise voltage goes as 1/sqrt(gm), the later devices' as 1/gm, and both are referred
    through the share of pb that reaches the gate. The gate bias noise is a current at the gate,
    which reaches pb through the coupling capacitor alone.
    """
    _, old_share = gate(reference)
    _, new_share = gate(sizing)
    scale = sizing.gm / reference.gm
    total = 0.0
    for name, value in groups_at_pb.items():
        if name == "pseudo_resistors":
            factor = (reference.coupling_ff / sizing.coupling_ff) ** 2
        elif name == "input":
            factor = (old_share / new_share) ** 2 / scale
        else:
            factor = (old_share / new_share) ** 2 / scale ** 2
        total += value ** 2 * factor
    return total / 2


def lo_width(sizing):
    """Switch gate width on the four LO lines, less the N-path switches, which no sizing changes."""
    # Each pipeline stage has four switches, and the four dummy stages one each of stage 1's size
    return 4 * sum(sizing.widths_um) + 4 * sizing.widths_um[0]


def power_mw(sizing, reference_power, reference=REFERENCE):
    """Power at tt: the LO drive grows with the switch width it drives, and the Gm-C core with its input inverters."""
    lo = reference_power["lo_mw"] + reference_power["lo_mw_per_um"] * (lo_width(sizing) - lo_width(reference))
    core = reference_power["gmc_core_mw"] * (1 + GMC_INPUT_SHARE * (sizing.gm / reference.gm - 1))
    return lo + core + reference_power["gmc_bias_mw"] + reference_power["other_mw"]


def pipeline_load(blocks, sizing):
    """Load on each pipeline output besides its own C_m and switch: the Gm-C input, test buffer, clamp and wiring."""
    ports = blocks["ports"]
    capacitance = np.array(ports["imag"]) / (2 * math.pi * ports["frequency"])
    nodes = ports["nodes"]
    loads = []
    for path in model.PATH_NAMES:
        index = nodes.index(f"pb_{path}")
        whole = capacitance[index, index]
        own = -capacitance[index, nodes.index(plate(blocks["stages"][-1], path))]
        loads.append(whole - own - SWITCH_PARASITIC_F * sizing.widths_um[-1])
    return max(loads)


def with_bank(sizing, fixed, lsb):
    return replace(sizing, bank_fixed=fixed, bank_lsb=lsb)
