"""Synthetic block results for model tests, shaped like atrium.blocks.measure_blocks gives them"""

import math

import numpy as np

from atrium import blocks

STAGE_FF = [118.0, 45.0, 25.0, 15.0, 8.4]
C0_FF = 2600.0
STEPS = 200
# A tt Gm-C stage's measured transfer at 10 MHz, from I and Q at pb to I and Q at the outputs
GMC_REAL = [[-4.961, 1.818], [-1.818, -4.961]]
GMC_IMAG = [[-0.0166, -4.615], [4.615, -0.0166]]


def lo_lines(duty=0.23, vdd=1.8, edge=0.02):
    """Four LO lines over one period: lo4 high in the first quarter, then lo1, lo2 and lo3."""
    time = (np.arange(STEPS) + 0.5) / STEPS
    lines = []
    for index in range(4):
        centre = ((index + 1) % 4 + 0.5) / 4
        distance = np.abs((time - centre + 0.5) % 1.0 - 0.5)
        lines.append((vdd * np.clip((duty / 2 - distance) / edge + 0.5, 0, 1)).tolist())
    return {"time_s": (time * 2.5e-9).tolist(), "lo": lines, "vdd": vdd}


def switch_curves(vdd=1.8):
    """Conductance against gate voltage, a threshold of 0.45 V and 76, 393 and 820 ohm at vdd."""
    gate = np.linspace(0, vdd, 91)
    shape = np.clip(gate - 0.45, 0, None) / (vdd - 0.45)
    first, later = (shape / 393).tolist(), (shape / 820).tolist()
    return {"gate_v": gate.tolist(), "npath_s": (shape / 76).tolist(), "first_s": first, "pipeline_s": later,
            "stage_s": [first, later, later, later, later]}


def port_admittance(frequency=10e6):
    """Nodal admittance of the front end and pipeline without the bank, every switch open."""
    nodes = blocks.PORT_NODES
    count = len(nodes)
    capacitance = np.zeros((count, count))

    def couple(node_a, node_b, farads):
        a, b = nodes.index(node_a), nodes.index(node_b)
        capacitance[a, a] += farads
        capacitance[b, b] += farads
        capacitance[a, b] -= farads
        capacitance[b, a] -= farads

    def ground(node, farads):
        capacitance[nodes.index(node), nodes.index(node)] += farads

    for path, coil, tertiary in (("ip", "vin_p", "vout_n"), ("qp", "vin_p", "vout_n"),
                                 ("in", "vin_n", "vout_p"), ("qn", "vin_n", "vout_p")):
        couple(f"bb_{path}", coil, C0_FF * 1e-15)
        couple(f"bb_{path}", tertiary, 2e-15)
    for stage, (phases, farads) in enumerate(zip(blocks.stage_phases(), STAGE_FF), start=1):
        prefix = "pb" if stage == len(STAGE_FF) else f"s{stage}"
        for path in blocks.PATHS:
            plate = phases["rf_a"] if path in ("ip", "qp") else phases["rf_b"]
            couple(f"{prefix}_{path}", plate, farads * 1e-15)
            ground(f"{prefix}_{path}", 28e-15 if prefix == "pb" else 3e-15)
            ground(plate, 0.15 * farads * 1e-15)
    conductance = np.diag([5.8e-8 if node.startswith("pb") else 1e-11 for node in nodes])
    admittance = conductance + 2j * math.pi * frequency * capacitance
    return {"nodes": nodes, "frequency": frequency, "real": admittance.real.tolist(), "imag": admittance.imag.tolist()}


def bank(frequency=410e6):
    """A fixed 22.7 pF across the coil ends, and 1.4 pF plus 1.82 pF a code from each end to ground."""
    omega = 2 * math.pi * frequency
    codes = []
    for code in range(16):
        to_ground = (1.4 + 1.82 * code) * 1e-12
        across = 22.7e-12
        capacitance = np.array([[to_ground + across, -across], [-across, to_ground + across]])
        loss = np.eye(2) * 3e-4 * code
        codes.append({"real": loss.tolist(), "imag": (omega * capacitance).tolist()})
    return {"frequency": frequency, "codes": codes}


def synthetic_blocks():
    """Block results for the model, from round numbers near the tt runs and the project's own netlists."""
    return {
        "gate_offset": 0.0,
        "vdd": 1.8,
        "test_on": 0,
        "balun": blocks.balun_elements(blocks.ROOT / "spice" / "balun.spice"),
        "switches": switch_curves(),
        "lo": lo_lines(),
        "ports": port_admittance(),
        "bank": bank(),
        "gmc": {"points": [{"frequency": 10e6, "real": GMC_REAL, "imag": GMC_IMAG}], "vreg": 1.2, "vmid": 0.6},
        "buffer": {"frequency": 10e6, "i": [0.76, -0.21], "q": [0.76, -0.21]},
        "stages": blocks.stage_phases(),
        "wires": blocks.macro_wire_loads(),
    }
