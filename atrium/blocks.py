"""Block runs for the receiver model."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parents[1]
LO = 400e6
IF = 10e6
PERIOD = 1 / LO
WANTED = LO + IF

# Nodes of the front end that the model keeps, in the order of its capacitance matrix
RF_NODES = ["vin_p", "vin_n", "vout_p", "vout_n"]
PATHS = ["ip", "in", "qp", "qn"]
STAGE_NODES = [f"bb_{path}" for path in PATHS] + [f"s{stage}_{path}" for stage in range(1, 5) for path in PATHS] \
    + [f"pb_{path}" for path in PATHS]
PORT_NODES = RF_NODES + STAGE_NODES
# Nodes that the gain steps take, step 0 (the maximum gain) first
TAPS = ["pb", "s2", "s1", "bb"]

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|no such vector|^Undefined parameter", re.M)


class SimulationError(RuntimeError):
    """A block run that did not finish, or whose output cannot be read."""


class Runner:
    """Runs decks in one folder with the corner's models and the bench's cells."""

    def __init__(self, folder, header, netlist, timeout=1800):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.timeout = timeout
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        # The bench's netlist comes first: ngspice keeps the first definition of a subcircuit,
        # so a drawn cell's extraction wins over its schematic in spice/.
        cells = [self.netlist] + sorted((ROOT / "spice").glob("*.spice"))
        lines = [f'.include "{self.header}"']
        lines += [f'.include "{path}"' for path in cells if path.name not in ("atrium_rx.spice", "rx_seq.spice")]
        return "\n".join(lines)

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{name}: block run for the receiver model\n{self.includes()}\n{body}\n.end\n")
        print(f"blocks: running {name}", flush=True)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=self.timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name} did not finish in {self.timeout} s") from error
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or ERROR.search(log):
            found = ERROR.search(log)
            raise SimulationError(f"{name} failed: {found.group(0).strip() if found else 'exit ' + str(done.returncode)}"
                                  f"; see {self.folder / (name + '.log')}")
        return log

    def data(self, file, names):
        """Columns of a wrdata file, the scale first, by the names it was written with."""
        path = self.folder / file
        try:
            with open(path) as handle:
                header = handle.readline().split()
                rows = np.loadtxt(handle, ndmin=2)
        except (OSError, ValueError) as error:
            raise SimulationError(f"cannot read {path}: {error}") from error
        if rows.size == 0 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
            raise SimulationError(f"{path} holds no usable data")
        columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
        missing = [name for name in names if name.lower() not in columns]
        if missing:
            raise SimulationError(f"{path} has no vector {missing[0]}")
        return {"scale": rows[:, 0], **{name: columns[name.lower()] for name in names}}


# Ports of each stage cell: prev[4] next[4] rf_a rf_b lo_i lo_q vss vdd, vdd feeding the dummies' inverters
STAGE_PORTS = {"pipe_first": 14, "pipe_stage": 14}


def pipeline_stages():
    """The five stage instances of spice/pipeline.spice, as (name, ports, cell, parameters)."""
    stages = []
    for line in (ROOT / "spice" / "pipeline.spice").read_text().splitlines():
        if re.match(r"^X\d", line):
            words = line.split("$")[0].split()
            cell_index = next((index for index, word in enumerate(words) if word in STAGE_PORTS), None)
            if cell_index is None or cell_index - 1 != STAGE_PORTS[words[cell_index]]:
                raise SimulationError(f"spice/pipeline.spice: cannot read the stage {line.strip()}")
            stages.append((words[0], words[1:cell_index], words[cell_index], words[cell_index + 1:]))
    if len(stages) != 5:
        raise SimulationError(f"spice/pipeline.spice holds {len(stages)} stages, not 5")
    return stages


def stage_phases():
    """LO line of the I and the Q switches, and the RF nodes of the plates, of each stage."""
    phases = []
    for _, ports, _, _ in pipeline_stages():
        # prev[4] next[4] rf_a rf_b lo_i lo_q vss
        phases.append({"rf_a": ports[8], "rf_b": ports[9], "lo_i": ports[10], "lo_q": ports[11]})
    return phases


def macro_wire_loads():
    """The macro's routing estimates on the coil ends, from spice/atrium_rx.spice."""
    loads = {}
    for line in (ROOT / "spice" / "atrium_rx.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[1] in RF_NODES:
            loads[words[1]] = _value(words[3])
    return loads


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise SimulationError(f"cannot read the value {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def _pipeline_lines(prefix=""):
    """The pipeline's stage instances at the top level, so that every stage node can be driven."""
    lines = []
    for name, ports, cell, parameters in pipeline_stages():
        ports = ["0" if port == "vss" else port for port in ports]
        lines.append(" ".join([prefix + name] + ports + [cell] + parameters))
    return lines


def switch_conductance(runner, vdd):
    """Channel conductance of an N-path switch and of each pipeline stage's switch against gate voltage, sources at 0 V.

    Each later stage runs with its own parameters from spice/pipeline.spice, because the last stage's switch
    differs from the others.
    """
    later = [(name, parameters) for name, _, cell, parameters in pipeline_stages() if cell == "pipe_stage"]
    stages = "\n".join(f"Vin_{name} in_{name} 0 0.01\n"
                        f"X{name} in_{name} zero zero zero out_{name} zero zero zero zero zero lo zero 0 vdd pipe_stage "
                        f"{' '.join(parameters)}\nVout_{name} out_{name} 0 0" for name, parameters in later)
    currents = " ".join(f"i(vout_{name})" for name, _ in later)
    body = f"""
Vdd vdd 0 {vdd:.4f}
Vlo lo 0 0
Vzero zero 0 0
Vbb_np bb_np 0 0.01
Vbb_pp bb_pp 0 0.01
Xnpath zero zero zero vout lo zero zero zero bb_np zero zero zero 0 npath
Vvout vout 0 0
Xfirst bb_pp zero zero zero next zero zero zero zero zero lo zero 0 vdd pipe_first
Vnext next 0 0
{stages}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlo 0 {vdd:.4f} 0.02
wrdata switches.dat i(vvout) i(vnext) {currents}
.endc
"""
    runner.run("switches", body)
    names = [f"i(vout_{name})" for name, _ in later]
    data = runner.data("switches.dat", ["i(vvout)", "i(vnext)"] + names)
    # Current leaves bb through the switch into the zero-volt source at its other end
    gate = data["scale"]
    stage_s = [(data["i(vnext)"] / 0.01).tolist()] + [(data[name] / 0.01).tolist() for name in names]
    return {"gate_v": gate.tolist(),
            "npath_s": (data["i(vvout)"] / 0.01).tolist(),
            "first_s": stage_s[0],
            "pipeline_s": stage_s[1],
            "stage_s": stage_s}


def loaded_lo(vdd, enable=10e-9):
    """lo_gen clocked and enabled as in the receiver, loaded by the N-path, the pipeline and the macro's LO routing."""
    return [
        f"Vdd vdd 0 {vdd}",
        f"Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)",
        "Rclk clk_src clk 50",
        f"Ven en 0 pwl(0 0 {enable * 1e9:g}n 0 {enable * 1e9 + 0.1:g}n {vdd})",
        "Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd 0 lo_gen",
        "Cpin_clk_seq clk_seq 0 32.2f",
        "Xnpath 0 0 0 0 lo1 lo2 lo3 lo4 bb_ip bb_in bb_qp bb_qn 0 npath",
        *[line.replace(" vout_n ", " 0 ").replace(" vout_p ", " 0 ") for line in _pipeline_lines()],
        *_macro_lo_loads(),
    ]


def lo_waveforms(runner, vdd, points=200, periods=1, start=10e-9, enable=2.5e-9):
    """LO phase lines of lo_gen over one period, loaded by the N-path and the pipeline."""
    # Enable one LO period in, on the clock phase of the receiver's 10 ns, so that the lines start in
    # the receiver's phase. They settle within 5 ns of en at ss_cold, and one period from 7.5 ns after
    # en reads within 0.05 mV of the mean of four from 15 ns, at about a third of the CPU time.
    stop = start + periods * PERIOD
    body = "\n".join([
        *loaded_lo(vdd, enable),
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop * 1e9:.4f}n 0 5p",
        f"linearize",
        "wrdata lo.dat v(lo1) v(lo2) v(lo3) v(lo4)",
        ".endc",
    ])
    runner.run("lo", body)
    data = runner.data("lo.dat", ["v(lo1)", "v(lo2)", "v(lo3)", "v(lo4)"])
    time = data["scale"]
    # Fold the last periods onto one, averaging each of the points over the periods
    grid = (np.arange(points) + 0.5) / points * PERIOD
    lines = []
    for index in range(1, 5):
        folded = [np.interp(start + period * PERIOD + grid, time, data[f"v(lo{index})"]) for period in range(periods)]
        lines.append(np.mean(folded, axis=0).tolist())
    return {"time_s": grid.tolist(), "lo": lines, "vdd": vdd}


def _macro_lo_loads():
    lines = []
    for line in (ROOT / "spice" / "atrium_rx.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].lower().startswith("cw_lo"):
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    return lines


def tap_mux_line(step, vdd):
    """The gain-step multiplexer on the pipeline's nodes, with its select lines set for one step."""
    taps = " ".join(f"{prefix}_{path}" for prefix in TAPS for path in PATHS)
    return [f"Xtap {taps} tap_ip tap_in tap_qp tap_qn sel0 sel1 sel2 sel3 0 tap_mux",
            *[f"Vsel{index} sel{index} 0 {vdd if index == step else 0}" for index in range(len(TAPS))]]


def port_admittance(runner, vdd, test_on, offset, frequency=IF, step=0):
    """Nodal admittance matrix of the front end without the trim bank, every switch open.

    Each kept node is held by a source at 0 V. One at a time carries 1 V of AC, and the
    currents in all of them give one column of the matrix. The Gm-C stage and the test
    buffers hang on the tap that the gain step selects.
    """
    nodes = PORT_NODES
    sources = [f"V{node} {node} 0 dc 0 ac 0" for node in nodes]
    body = [
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vfast fast 0 0",
        f"Vtest test_en 0 {vdd * test_on}",
        *[f"Vlo{index} lo{index} 0 0" for index in range(1, 5)],
        *sources,
        "Xnpath vin_p vin_n vout_p vout_n 0 0 0 0 bb_ip bb_in bb_qp bb_qn 0 npath",
        *_pipeline_lines(),
        *tap_mux_line(step, vdd),
        "Xbias en vreg vmid vdd 0 gmc_bias",
        gmc_with_gates(runner.netlist),
        *_held_gmc(offset, inputs="tap"),
        "Cload_ip out_ip 0 1p", "Cload_in out_in 0 1p", "Cload_qp out_qp 0 1p", "Cload_qn out_qn 0 1p",
        "Xtest tap_ip tap_in tap_qp tap_qn tb_ip tb_in tb_qp tb_qn en test_en vdd 0 test_buf",
        "Cbus_ip tb_ip 0 1p", "Cbus_in tb_in 0 1p", "Cbus_qp tb_qp 0 1p", "Cbus_qn tb_qn 0 1p",
        ".control",
        "set num_threads=1",
        "set width=10000",
        "op",
    ]
    for index, node in enumerate(nodes):
        body.append(f"alter @v{node}[acmag]=1")
        body.append(f"ac lin 1 {frequency} {frequency}")
        body.append(f"print {' '.join(f'real(i(v{other})) imag(i(v{other}))' for other in nodes)} > column{index}.txt")
        body.append(f"alter @v{node}[acmag]=0")
    body.append(".endc")
    runner.run(f"ports_test{test_on}_step{step}", "\n".join(body))
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for index in range(len(nodes)):
        values = _printed(runner.folder / f"column{index}.txt", 2 * len(nodes))
        # A source's current flows from its + node through it, so the current into the circuit is its negative
        matrix[:, index] = -(values[0::2] + 1j * values[1::2])
    return {"nodes": nodes, "frequency": frequency,
            "real": matrix.real.tolist(), "imag": matrix.imag.tolist()}


def _printed(path, count):
    """Numbers of an ngspice print of one point, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    numbers = []
    for line in text.splitlines():
        # One point prints as "name = value", several as a table
        named = re.match(r"^\S+\s+=\s+(\S+)\s*$", line)
        words = line.split()
        if named:
            numbers.append(float(named[1]))
        elif len(words) >= 2 and words[0].isdigit():
            numbers += [float(word) for word in words[1:]]
    if len(numbers) != count:
        raise SimulationError(f"{path}: {len(numbers)} numbers, not {count}")
    return np.array(numbers)


def bank_admittance(runner, vdd, frequency=WANTED):
    """Two-port admittance of the trim bank between the coil ends, for each code."""
    body = [
        "Vp vin_p 0 dc 0 ac 0",
        "Vn vin_n 0 dc 0 ac 0",
        "Vt3 trim3 0 0", "Vt2 trim2 0 0", "Vt1 trim1 0 0", "Vt0 trim0 0 0",
        "Xtrim vin_p vin_n trim3 trim2 trim1 trim0 0 trim_bank",
        ".control",
        "set num_threads=1",
    ]
    for code in range(16):
        for bit in range(4):
            body.append(f"alter vt{bit} dc={vdd * ((code >> bit) & 1):.4f}")
        for drive, source in enumerate(["vp", "vn"]):
            body.append(f"alter @{source}[acmag]=1")
            body.append(f"ac lin 1 {frequency} {frequency}")
            body.append(f"print real(i(vp)) imag(i(vp)) real(i(vn)) imag(i(vn)) > bank{code}_{drive}.txt")
            body.append(f"alter @{source}[acmag]=0")
    body.append(".endc")
    runner.run("bank", "\n".join(body))
    codes = []
    for code in range(16):
        matrix = np.zeros((2, 2), dtype=complex)
        for drive in range(2):
            values = _printed(runner.folder / f"bank{code}_{drive}.txt", 4)
            matrix[:, drive] = -(values[0::2] + 1j * values[1::2])
        codes.append({"real": matrix.real.tolist(), "imag": matrix.imag.tolist()})
    return {"frequency": frequency, "codes": codes}


GATES = [f"g_{path}" for path in PATHS]


def gmc_with_gates(netlist):
    """The gmc subcircuit as gmc_held, with its four gates brought out.

    In the receiver the tie switches set each gate to vmid and its pseudo-resistor, of some
    Gohm, holds it there far longer than a run. An operating point instead lets the
    junction leakage pull the gates about 80 mV down, so the decks hold the gates at vmid
    through inductors that are open at any signal frequency.
    """
    match = subcircuit(netlist, "gmc")
    return f".subckt gmc_held {match[1].strip()} {' '.join(GATES)}{match[2]}"


def _held_gmc(offset, prefix="X", inputs="pb"):
    return [f"{prefix}gmc {' '.join(f'{inputs}_{path}' for path in PATHS)} out_ip out_in out_qp out_qn vreg vmid fast vdd 0 "
            f"{' '.join(GATES)} gmc_held",
            *[f"Vhold_{gate} hold_{gate} vmid {offset:.6f}" for gate in GATES],
            *[f"Lhold_{gate} {gate} hold_{gate} 1e9" for gate in GATES]]


def gmc_gate_offset(runner, vdd):
    """Gate level of the gmc against vmid 20 to 40 ns after the tie switches open.

    The gmc and its bias start with en at 10 ns, and fast falls at 70 ns, 12 clk_seq cycles
    after en as rx_seq lets it. Each pipeline output is the last stage's capacitor, which the
    pipeline returns to its running DC through the last switch, about 1 / (f_LO C_m). The
    dummy switches hold that running DC near vss, the clamp level.
    """
    body = [
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 pwl(0 0 10n 0 10.1n {vdd})",
        f"Vfast fast 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)",
        *[f"Cpb_{path} pb_{path} 0 8.4f" for path in PATHS],
        *[f"Rpb_{path} pb_{path} 0 300k" for path in PATHS],
        "Xbias en vreg vmid vdd 0 gmc_bias",
        "Xgmc pb_ip pb_in pb_qp pb_qn out_ip out_in out_qp out_qn vreg vmid fast vdd 0 gmc",
        *[f"Cload_{path} out_{path} 0 1p" for path in PATHS],
        ".option klu",
        ".control",
        "set num_threads=1",
        "tran 50p 110n 0 200p",
        *[f"meas tran level_{path} avg v(xgmc.g_{path}) from=90n to=110n" for path in PATHS],
        "meas tran level_mid avg v(vmid) from=90n to=110n",
        "let offset = (level_ip + level_in + level_qp + level_qn)/4 - level_mid",
        "print offset > offset.txt",
        ".endc",
    ]
    runner.run("offset", "\n".join(body))
    return float(_printed(runner.folder / "offset.txt", 1)[0])


def gmc_transfer(runner, vdd, offset, frequencies=(IF,)):
    """Differential I and Q outputs of the Gm-C stage for 1 V on the I or the Q pipeline outputs, at each IF."""
    body = [
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vfast fast 0 0",
        "Vip pb_ip 0 dc 0 ac 0", "Vin pb_in 0 dc 0 ac 0", "Vqp pb_qp 0 dc 0 ac 0", "Vqn pb_qn 0 dc 0 ac 0",
        "Xbias en vreg vmid vdd 0 gmc_bias",
        gmc_with_gates(runner.netlist),
        *_held_gmc(offset),
        "Cload_ip out_ip 0 1p", "Cload_in out_in 0 1p", "Cload_qp out_qp 0 1p", "Cload_qn out_qn 0 1p",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vreg) v(vmid) > gmc_op.txt",
    ]
    for drive, (plus, minus) in enumerate([("vip", "vin"), ("vqp", "vqn")]):
        body += [f"alter @{plus}[acmag]=0.5", f"alter @{minus}[acmag]=0.5", f"alter @{minus}[acphase]=180"]
        for point, frequency in enumerate(frequencies):
            body += [f"ac lin 1 {frequency} {frequency}",
                     "let out_i = v(out_ip) - v(out_in)", "let out_q = v(out_qp) - v(out_qn)",
                     f"print real(out_i) imag(out_i) real(out_q) imag(out_q) > gmc{drive}_{point}.txt"]
        body += [f"alter @{plus}[acmag]=0", f"alter @{minus}[acmag]=0"]
    body.append(".endc")
    runner.run("gmc", "\n".join(body))
    points = []
    for point, frequency in enumerate(frequencies):
        matrix = np.zeros((2, 2), dtype=complex)
        for drive in range(2):
            values = _printed(runner.folder / f"gmc{drive}_{point}.txt", 4)
            matrix[:, drive] = values[0::2] + 1j * values[1::2]
        points.append({"frequency": frequency, "real": matrix.real.tolist(), "imag": matrix.imag.tolist()})
    bias = _printed(runner.folder / "gmc_op.txt", 2)
    return {"points": points, "vreg": bias[0], "vmid": bias[1]}


def test_buffer_gain(runner, vdd, frequency=IF):
    """Gain of the test buffers from the pipeline outputs to the loaded test bus, I and Q."""
    body = [
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        f"Vtest test_en 0 {vdd}",
        "Vip pb_ip 0 dc 0 ac 0.5", "Vin pb_in 0 dc 0 ac 0.5 180", "Vqp pb_qp 0 dc 0 ac 0.5", "Vqn pb_qn 0 dc 0 ac 0.5 180",
        "Xtest pb_ip pb_in pb_qp pb_qn tb_ip tb_in tb_qp tb_qn en test_en vdd 0 test_buf",
        *[f"Cbus_{path} tb_{path} 0 1p" for path in PATHS],
        *_macro_bus_loads(),
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency} {frequency}",
        "let bus_i = v(tb_ip) - v(tb_in)",
        "let bus_q = v(tb_qp) - v(tb_qn)",
        "print real(bus_i) imag(bus_i) real(bus_q) imag(bus_q) > buffer.txt",
        ".endc",
    ]
    runner.run("buffer", "\n".join(body))
    values = _printed(runner.folder / "buffer.txt", 4)
    return {"frequency": frequency, "i": [values[0], values[1]], "q": [values[2], values[3]]}


def _macro_bus_loads():
    lines = []
    for line in (ROOT / "spice" / "atrium_rx.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].lower().startswith("cw_tb"):
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    return lines


def subcircuit(netlist, name):
    """Ports and body of a subcircuit, from the bench's netlist or else from spice/, as ngspice takes it."""
    for path in (Path(netlist), ROOT / "spice" / f"{name}.spice"):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?^\.ends)", path.read_text())
        if match:
            return match
    raise SimulationError(f"neither {netlist} nor spice/ holds the subcircuit {name}")


def balun_elements(netlist):
    """Coils, series resistors and couplings of the balun subcircuit."""
    match = subcircuit(netlist, "balun")
    ports = match[1].split()
    elements = {"ports": ports, "coils": {}, "resistors": {}, "couplings": {}}
    for line in match[2].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        kind = words[0][0].upper()
        if kind == "L":
            elements["coils"][words[0]] = (words[1], words[2], _value(words[3]))
        elif kind == "R":
            elements["resistors"][words[0]] = (words[1], words[2], _value(words[3]))
        elif kind == "K":
            elements["couplings"][words[0]] = (words[1], words[2], float(words[3]))
        else:
            raise SimulationError(f"the balun holds an element the model does not know: {line.strip()}")
    return elements


def measure_blocks(runner, vdd, test_on, frequencies=(IF,), steps=False):
    """Every block run the model needs, as one dictionary of plain numbers.

    With steps, the front end's admittance is also measured with the Gm-C stage on each lower gain step's tap.
    """
    offset = gmc_gate_offset(runner, vdd)
    results = {
        "gate_offset": offset,
        "vdd": vdd,
        "test_on": test_on,
        "balun": balun_elements(runner.netlist),
        "switches": switch_conductance(runner, vdd),
        "lo": lo_waveforms(runner, vdd),
        "ports": port_admittance(runner, vdd, test_on, offset),
        "bank": bank_admittance(runner, vdd),
        "gmc": gmc_transfer(runner, vdd, offset, frequencies),
        "buffer": test_buffer_gain(runner, vdd),
        "stages": stage_phases(),
        "wires": macro_wire_loads(),
    }
    if steps:
        results["step_ports"] = [port_admittance(runner, vdd, test_on, offset, step=step)
                                 for step in range(1, len(TAPS))]
    return results


def runner_from_environment(name):
    """A runner in signoff's run folder, with the corner's header and the bench's cells."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise SimulationError(f"{name}: {error.args[0]} is not set; run this through signoff") from error
    return Runner(folder / "blocks", header, netlist)
