"""Receiver noise estimate."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from atrium import model

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"

LO = 400e6
IF = 10e6
PATHS = 4
SOURCE_OHMS = 50.0
POLY_TOLERANCE = 0.05
GATE_OFFSET_MV = 5.0
SUM_TOLERANCE = 0.01

FRONTEND_GROUPS = {
    "coils": r"xbalun\.",
    "npath_switches": r"^onoise_ron_",
    "folding": r"^onoise_rp_",
    "trim": r"xtrim\.",
    "source": r"^onoise_rsrc$",
}

GMC_GROUPS = {
    "pseudo_resistors": r"\.xg\.xmbias_",
    "input": r"\.xg\.xminput_",
    "neutralizing": r"\.xg\.xmneutral_",
    "cross": r"\.xg\.xmcross_",
    "loads": r"\.xg\.xmload_",
    "common_mode": r"\.xg\.x(mcm|rsense)_",
    "switches": r"\.xg\.xm(tie|dummy|clamp|fast_b)_",
    "bias": r"\.xb\.",
}

FIGURE = re.compile(r"^([A-Za-z_][\w.#]*) = (\S+)$")


class NoiseError(Exception):
    pass


@dataclass
class Estimate:
    nf_db: float
    source_nv: float
    terms_nv: dict
    shares: dict
    largest: str
    checks: dict = field(default_factory=dict)
    gmc_input: float = math.nan


# Noise arithmetic

def kelvin(celsius):
    return celsius + 273.15


def ktc_rms(capacitance, temperature):
    """RMS voltage of kT/C."""
    if not capacitance > 0:
        raise NoiseError(f"capacitance {capacitance} is not positive")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def held_density(capacitance, temperature, hold=1.0, lo_hz=LO):
    """One-sided density near DC of one node that samples kT/C once a period and holds it for hold x T.

    The samples are taken as independent from one period to the next, and a sample held for
    hold x T has a spectrum of kT/C (hold T)^2 / T at low frequency, two-sided.
    """
    if not lo_hz > 0:
        raise NoiseError(f"LO frequency {lo_hz} is not positive")
    if not 0 < hold <= 1:
        raise NoiseError(f"holding fraction {hold} is outside 0 to 1")
    return ktc_rms(capacitance, temperature) * hold * math.sqrt(2 / lo_hz)


def refer(density, gain):
    """Density referred back through a linear voltage gain."""
    if not (math.isfinite(gain) and gain > 0):
        raise NoiseError(f"gain {gain} is not a positive number")
    return density / gain


def from_db(gain_db):
    return 10 ** (gain_db / 20)


def source_density(temperature, ohms=SOURCE_OHMS):
    """Density of a matched source at the pin, sqrt(kTR)."""
    return math.sqrt(BOLTZMANN * temperature * ohms)


def npath_equivalent(ron, c0, lo_hz=LO, paths=PATHS, source_ohms=SOURCE_OHMS):
    """R_p, C_p and L_p of the N-path network's RLC equivalent, as the model takes them.

    R_p takes the source resistance at the harmonics to be the 50 ohm antenna, as the reference does.
    """
    if not (ron > 0 and c0 > 0 and lo_hz > 0 and paths >= 2):
        raise NoiseError(f"N-path inputs out of range: ron {ron}, c0 {c0}, lo {lo_hz}, paths {paths}")
    rp, cp, lp = model.npath_rlc(ron, c0, source_ohms, paths, lo_hz)
    return {"rp": rp, "cp": cp, "lp": lp}


def combine(terms, source):
    """Noise figure from densities at the pin, each added in power to the source's."""
    if not terms:
        raise NoiseError("no noise terms")
    if not (math.isfinite(source) and source > 0):
        raise NoiseError(f"source density {source} is not a positive number")
    for name, value in terms.items():
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"term {name} is {value}")
    added = sum(value**2 for value in terms.values())
    nf_db = 10 * math.log10(1 + added / source**2)
    shares = {name: (value**2 / added if added > 0 else 0.0) for name, value in terms.items()}
    largest = max(terms, key=lambda name: terms[name])
    return Estimate(nf_db, source, dict(terms), shares, largest)


def sampled_terms(capacitances, holds, transfers_db, pb_gain_db, temperature, lo_hz=LO):
    """Each sampled node's kT/C, differential, referred to the pin with the sideband credit.

    Node 0 is the N-path node, which samples too, because at the IF the coils short the coil ends
    to the grounded centre taps and C0 sees only its switch and the coil resistance. Each node's
    noise is taken on its whole capacitance while it holds, for as long as it holds, reaches pb
    through the transfer from that node to pb, and is referred to the pin through the gain from
    the pin to pb. The noise is independent on I and Q, so I + jQ carries it at both sidebands
    while the wanted tone is at one, which halves its power against the wanted signal.
    """
    count = len(capacitances)
    if not (len(holds) == count and len(transfers_db) == count):
        raise NoiseError(f"{count} node capacitances against {len(holds)} holding fractions "
                         f"and {len(transfers_db)} transfers")
    terms = {}
    for index, capacitance in enumerate(capacitances):
        differential = math.sqrt(2) * held_density(capacitance, temperature, holds[index], lo_hz)
        sideband = differential / math.sqrt(2)
        name = "npath_node_ktc" if index == 0 else f"stage{index}_ktc"
        terms[name] = refer(sideband, from_db(pb_gain_db - transfers_db[index]))
    return terms


# ngspice runs

def write_deck(deck, folder, header, netlist, parameters, settings):
    """Copy a deck into the run folder with the corner's models, the cells and the parameters."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise NoiseError(f"{deck} is empty")
    missing = set(parameters)
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".param "):
            names = re.findall(r"(\w+)\s*=", line)
            ours = [name for name in names if name in parameters]
            if ours:
                if len(ours) != len(names):
                    raise NoiseError(f"{deck}: set every parameter of '{line}' or none")
                line = ".param " + " ".join(f"{name}={parameters[name]:.6g}" for name in names)
                missing -= set(ours)
        body.append(line)
    if missing:
        raise NoiseError(f"{deck} has no .param for {sorted(missing)}")

    run = Path(folder) / (Path(deck).stem + "_run.sp")
    head = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    head += [f".temp {settings['temperature_c']:.6g}", f".param vdd={settings['vdd']:.6g}"]
    run.write_text("\n".join(head + body) + "\n")
    return run


def run_deck(deck, folder, header, netlist, parameters, settings, ngspice="ngspice"):
    """Run one deck and return its figures and its noise vectors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = write_deck(deck, folder, header, netlist, parameters, settings)
    print(f"noise: running {Path(deck).name} in {folder}", flush=True)
    try:
        result = subprocess.run([ngspice, "-b", run.name], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise NoiseError(f"cannot start {ngspice}: {error}") from error
    log = folder / (run.stem + ".log")
    log.write_text(result.stdout + "\n--- stderr\n" + result.stderr)
    if result.returncode != 0:
        raise NoiseError(f"{run.name} failed with code {result.returncode}, see {log}")
    if "Using KLU" in result.stdout + result.stderr:
        raise NoiseError(f"{run.name} ran on KLU, which breaks .noise")
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if errors:
        raise NoiseError(f"{run.name}: {errors[0]}")

    figures, noise = {}, {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name.startswith(("onoise", "inoise")):
            noise[name] = value
        else:
            figures[name] = value
    return figures, noise


def figure(figures, name):
    if name not in figures:
        raise NoiseError(f"figure {name} missing")
    value = figures[name]
    if not math.isfinite(value):
        raise NoiseError(f"figure {name} is {value}")
    return value


def device_totals(noise):
    """Each device's total output density, without its components or the spectrum sums."""
    names = {name for name in noise if name not in ("onoise_spectrum", "inoise_spectrum") and name.startswith("onoise")}
    totals = {}
    for name in names:
        parent = any(name[: cut] in names and name[cut] in "._" for cut in range(1, len(name)))
        if not parent:
            totals[name] = noise[name]
    return totals


def group_noise(noise, groups):
    """Sum device densities in power by group. Every device must fall in exactly one group."""
    if "onoise_spectrum" not in noise:
        raise NoiseError("onoise_spectrum missing")
    totals = device_totals(noise)
    if not totals:
        raise NoiseError("no device noise listed")
    sums = {group: 0.0 for group in groups}
    for name, value in totals.items():
        owners = [group for group, pattern in groups.items() if re.search(pattern, name)]
        if len(owners) != 1:
            raise NoiseError(f"{name} falls in {len(owners)} groups")
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} is {value}")
        sums[owners[0]] += value**2
    total = math.sqrt(sum(sums.values()))
    spectrum = noise["onoise_spectrum"]
    if abs(total - spectrum) > SUM_TOLERANCE * spectrum:
        raise NoiseError(f"device noise sums to {total:.4g} against onoise_spectrum {spectrum:.4g}")
    return {group: math.sqrt(value) for group, value in sums.items()}


def run_poly(folder, header, netlist, settings, ngspice="ngspice"):
    """Ratio of the kit poly resistor's noise to an ideal resistor's."""
    figures, _ = run_deck(DECKS / "noise_poly.spice", folder, header, netlist, {}, settings, ngspice)
    for name in ("ideal_noise_ratio", "poly_noise_ratio"):
        figure(figures, name)
    if abs(figures["ideal_noise_ratio"] - 1) > POLY_TOLERANCE:
        raise NoiseError(f"ideal resistor reads {figures['ideal_noise_ratio']:.3f} of 4kTR")
    return figures


def run_frontend(folder, header, netlist, settings, ron, c0, code, lo_hz=LO, ngspice="ngspice"):
    """Front-end groups referred to the pin, with the gain to the RF equivalent node and S11."""
    parameters = {"ron": ron, "code": code, "frf": lo_hz + IF, **npath_equivalent(ron, c0, lo_hz)}
    figures, noise = run_deck(DECKS / "noise_frontend.spice", folder, header, netlist, parameters, settings, ngspice)
    gain = figure(figures, "frontend_gain")
    groups = group_noise(noise, FRONTEND_GROUPS)
    at_pin = {group: refer(value, gain) for group, value in groups.items()}
    return {"gain": gain, "s11_db": figure(figures, "frontend_s11_db"), "pin": at_pin}


def run_gmc(folder, header, netlist, settings, source_capacitance, ngspice="ngspice"):
    """Gm-C groups at I + jQ, referred to I + jQ at pb through the gain at the wanted sideband.

    Each value is a density as .noise prints it (one-sided), which for a complex output is twice
    the two-sided density at +IF.
    """
    parameters = {"csource": source_capacitance, "fif": IF}
    figures, noise = run_deck(DECKS / "noise_gmc.spice", folder, header, netlist, parameters, settings, ngspice)
    offset = figure(figures, "gmc_gate_offset_mv")
    if offset > GATE_OFFSET_MV:
        raise NoiseError(f"gmc gates sit {offset:.1f} mV off vmid")
    gain = figure(figures, "gmc_gain")
    groups = group_noise(noise, GMC_GROUPS)
    at_pb = {group: refer(value, gain) for group, value in groups.items()}
    return {"gain": gain, "sideband_db": figure(figures, "gmc_sideband_db"), "pb": at_pb}


# Estimate

REQUIRED = ("ron_ohm", "c0_f", "node_c_f", "node_gain_db", "node_transfer_db", "hold_fraction", "pb_gain_db",
            "source_c_f")


def check_inputs(inputs):
    missing = [key for key in REQUIRED if key not in inputs]
    if missing:
        raise NoiseError(f"inputs missing {missing}")
    lists = [inputs[key] for key in ("node_c_f", "node_gain_db", "node_transfer_db", "hold_fraction")]
    if not all(isinstance(values, list) for values in lists):
        raise NoiseError("node_c_f, node_gain_db, node_transfer_db and hold_fraction must be lists")
    if len({len(values) for values in lists}) != 1 or len(lists[0]) < 2:
        raise NoiseError("node_c_f, node_gain_db, node_transfer_db and hold_fraction need one value for each node, "
                         "the N-path node first, and at least two nodes")
    values = [inputs["ron_ohm"], inputs["c0_f"], inputs["pb_gain_db"], inputs["source_c_f"]]
    values += [value for values in lists for value in values]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise NoiseError("inputs hold a value that is not a finite number")


def gmc_input_density(gmc):
    """The Gm-C stage's own noise as I + jQ at its input, two-sided at +IF (V^2/Hz)."""
    return sum(value ** 2 for value in gmc["pb"].values()) / 2


def estimate(inputs, folder, header, netlist, ngspice="ngspice"):
    """Run the three decks and combine every term at the pin into nf_db.

    The front end's terms are noise at the wanted frequency, referred like the signal. The sampled
    nodes' terms and the Gm-C stage's are baseband noise against the wanted sideband of I + jQ.
    The N-path switches and the folding stay as RF terms beside the N-path node's kT/C, which stands
    for the same switches' noise sampled at the IF.
    """
    check_inputs(inputs)
    settings = {"temperature_c": inputs.get("temperature_c", 27.0), "vdd": inputs.get("vdd", 1.8)}
    temperature = kelvin(settings["temperature_c"])
    lo_hz = inputs.get("lo_hz", LO)
    folder = Path(folder)

    poly = run_poly(folder, header, netlist, settings, ngspice)
    if abs(poly["poly_noise_ratio"] - 1) > POLY_TOLERANCE:
        raise NoiseError(f"kit poly resistor reads {poly['poly_noise_ratio']:.3f} of an ideal one, so .noise would miss it")

    frontend = run_frontend(folder, header, netlist, settings, inputs["ron_ohm"], inputs["c0_f"],
                            inputs.get("code", 8), lo_hz, ngspice)
    gmc = run_gmc(folder, header, netlist, settings, inputs["source_c_f"], ngspice)

    terms = {name: value for name, value in frontend["pin"].items() if name != "source"}
    terms.update(sampled_terms(inputs["node_c_f"], inputs["hold_fraction"], inputs["node_transfer_db"],
                               inputs["pb_gain_db"], temperature, lo_hz))
    # I + jQ at pb carries a pin tone's positive-frequency half at twice the I gain
    pb_gain = from_db(inputs["pb_gain_db"])
    terms.update({f"gmc_{name}": refer(value, 2 * pb_gain) for name, value in gmc["pb"].items()})

    result = combine(terms, source_density(temperature))
    node_gain = frontend["gain"] * math.pi / (PATHS * math.sin(math.pi / PATHS))
    result.checks = {
        "poly_noise_ratio": poly["poly_noise_ratio"],
        "frontend_s11_db": frontend["s11_db"],
        "frontend_source_pin_nv": 1e9 * frontend["pin"]["source"],
        "frontend_node_gain_db": 20 * math.log10(node_gain),
        "model_node_gain_db": inputs["node_gain_db"][0],
        "gmc_gain_db": 20 * math.log10(gmc["gain"]),
        "gmc_sideband_db": gmc["sideband_db"],
    }
    result.gmc_input = gmc_input_density(gmc)
    return result


def report(result):
    lines = [f"nf_db = {result.nf_db:.3f}", f"noise_source_nv = {1e9 * result.source_nv:.4f}"]
    for name, value in result.terms_nv.items():
        lines.append(f"noise_{name}_nv = {1e9 * value:.4f}")
    for name, share in result.shares.items():
        lines.append(f"noise_{name}_share = {share:.4f}")
    for name, value in result.checks.items():
        lines.append(f"{name} = {value:.4f}")
    return lines


def main(argv=None, inputs=None):
    """python -m atrium.noise INPUTS.json [--header FILE] [--netlist FILE] [--out FOLDER]"""
    arguments = list(sys.argv[1:] if argv is None else argv)
    options = {"--header": os.environ.get("SIGNOFF_HEADER"), "--netlist": os.environ.get("SIGNOFF_NETLIST"),
               "--out": os.environ.get("SIGNOFF_DIR", "build/noise")}
    positional = []
    while arguments:
        word = arguments.pop(0)
        if word in options:
            if not arguments:
                print(f"noise: {word} needs a value", file=sys.stderr)
                return 2
            options[word] = arguments.pop(0)
        else:
            positional.append(word)

    try:
        if inputs is None:
            if len(positional) != 1:
                raise NoiseError("give one JSON file of inputs")
            inputs = json.loads(Path(positional[0]).read_text())
        for option in ("--header", "--netlist"):
            if not options[option] or not Path(options[option]).is_file():
                raise NoiseError(f"{option} file {options[option]} not found")
        result = estimate(inputs, options["--out"], options["--header"], options["--netlist"])
    except (NoiseError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("noise: estimate from .noise of the linear equivalent and sampled kT/C, not a periodic noise analysis")
    for line in report(result):
        print(line)
    print(f"noise: largest term {result.largest} ({100 * result.shares[result.largest]:.0f}% of the added power)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
