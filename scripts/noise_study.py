#!/usr/bin/env python3
"""Noise architecture study on the model"""

import os

# One thread for each worker, before numpy loads
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse  # noqa: E402
import concurrent.futures  # noqa: E402
import itertools  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import pathlib  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from dataclasses import asdict, replace  # noqa: E402

import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atrium import benches, blocks, model, noise, periodic_noise, sizing, trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
STUDY = ROOT / "build" / "noise_study"
DOC = ROOT / "doc" / "noise_study.md"
FIGURE = re.compile(r"^noise_gmc_(\w+)_nv = (\S+)$", re.M)

# Judging, with the trim window's margins and with the specification's limits alone
MARGINS = {"gain_db": 34.0, "bandwidth_db": 3.0, "s11_db": -12.0, "balance_db": 0.7, "load_ff": 30.0, "power_mw": 4.0}
SPECIFICATION = {"gain_db": 30.0, "s11_db": -10.0, "balance_db": 1.0, "power_mw": 6.0}

# Candidates: stage 1 stays as today, and the later stages take a profile at a scale, cut to the stage count
PROFILES = {"taper": (118.0, 45.0, 25.0, 15.0, 8.4), "flat": (118.0, 70.0, 50.0, 40.0, 30.0)}
# Each pair scales the later stages' C_m and their switch widths. Today's middle switches are 0.42/0.3 um
# (about 3.6 kohm), so the wider switches give larger C_m the settling that they need.
SCALES = [(1.0, 1.0), (1.0, 4.0), (2.0, 1.0), (2.0, 4.0), (4.0, 4.0)]
STAGE_COUNTS = [3, 4, 5]
C0_PF = [0.8, 1.25, 2.5]
TURNS = [5.0, 7.0, 9.0]
GMC = [(1.0, 42.0), (1.5, 42.0), (2.0, 42.0), (1.5, 56.0), (2.0, 56.0)]
LSB_FRACTIONS = [0.75, 1.0]
REFERENCE_WIDTHS = sizing.REFERENCE.widths_um
ALL_CORNERS_COUNT = 24
REFINED_COUNT = 3


def say(text):
    print(f"noise_study: {text}", flush=True)


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


# Block results of each corner

def run_folder(corner):
    return ROOT / "build" / "signoff" / f"noise_{corner}" / "spec" / "noise" / corner


def run_noise_benches(corners):
    """The noise testbench at each corner that has no run yet, two at a time, each in its own folder."""
    missing = [corner for corner in corners if not (run_folder(corner) / "blocks" / "blocks.json").is_file()]
    processes = []
    for corner in missing:
        say(f"running the noise testbench at {corner}")
        log = open(ROOT / "build" / "noise_study" / f"noise_{corner}.log", "w")
        processes.append((corner, subprocess.Popen(
            ["signoff", "sim", "signoff/atrium.toml", "noise", "--corner", corner, "--out", f"build/signoff/noise_{corner}"],
            cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)))
        if len(processes) == 2 or corner == missing[-1]:
            for name, process in processes:
                if process.wait() != 0 or not (run_folder(name) / "blocks" / "blocks.json").is_file():
                    raise SystemExit(f"noise_study: the noise testbench at {name} failed, see build/noise_study")
            processes = []


def corner_data(corner):
    """Block results, temperature, and the Gm-C stage's groups at pb from the noise testbench's run."""
    folder = run_folder(corner)
    try:
        results = json.loads((folder / "blocks" / "blocks.json").read_text())
        inputs = json.loads((folder / "blocks" / "noise_inputs.json").read_text())
        log = (folder / "command.log").read_text()
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise_study: no usable noise run at {corner}: {error}")
    groups = {name: float(value) * 1e-9 for name, value in FIGURE.findall(log)}
    if set(groups) != set(noise.GMC_GROUPS):
        raise SystemExit(f"noise_study: the {corner} run prints Gm-C groups {sorted(groups)}")
    # The run printed each group at the pin, through twice the gain from the pin to pb
    pb_gain = noise.from_db(inputs["pb_gain_db"])
    return {"corner": corner, "blocks": results, "temperature": noise.kelvin(inputs["temperature_c"]),
            "gmc_at_pb": {name: value * 2 * pb_gain for name, value in groups.items()}}


# Power at tt

def measure_power(corner="tt", extra_um=10.0):
    """LO drive and Gm-C power at one corner, and the LO drive's growth with switch width on its lines."""
    folder = run_folder(corner)
    runner = blocks.Runner(STUDY / "power", folder / "header.spice", folder / "cells.spice")
    vdd = json.loads((folder / "blocks" / "blocks.json").read_text())["vdd"]
    start, stop = 25e-9, 25e-9 + 8 * model.PERIOD_LO
    lo_mw = []
    for name, width in (("lo_power", 0.0), ("lo_power_wide", extra_um)):
        extra = [f"Xextra{line} 0 lo{line} 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 ad={0.29 * width:.4g} "
                 f"as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g} nf=1"
                 for line in range(1, 5)] if width else []
        body = "\n".join([
            *blocks.loaded_lo(vdd),
            *extra,
            ".option klu",
            ".control",
            "set num_threads=1",
            f"tran 2p {stop * 1e9:.4f}n 0 5p",
            f"meas tran idd avg i(vdd) from={start * 1e9:.4f}n to={stop * 1e9:.4f}n",
            "print idd > idd.txt",
            ".endc",
        ])
        runner.run(name, body)
        lo_mw.append(-blocks._printed(runner.folder / "idd.txt", 1)[0] * vdd * 1e3)

    body = "\n".join([
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vfast fast 0 0",
        *[f"V{path} pb_{path} 0 0" for path in blocks.PATHS],
        "Xbias en vreg_bias vmid vdd 0 gmc_bias",
        "Vcore vreg_bias vreg 0",
        blocks.gmc_with_gates(runner.netlist),
        *blocks._held_gmc(0.0),
        *[f"Cload_{path} out_{path} 0 1p" for path in blocks.PATHS],
        ".control",
        "set num_threads=1",
        "op",
        "print i(vdd) i(vcore) > gmc_power.txt",
        ".endc",
    ])
    runner.run("gmc_power", body)
    total, core = blocks._printed(runner.folder / "gmc_power.txt", 2)
    power = {"corner": corner, "vdd": vdd, "lo_mw": lo_mw[0], "lo_mw_per_um": (lo_mw[1] - lo_mw[0]) / (4 * extra_um),
             "gmc_core_mw": core * vdd * 1e3, "gmc_bias_mw": (-total - core) * vdd * 1e3,
             # rx_seq and the test buffers while off, from the power budget
             "other_mw": 0.1, "commit": commit()}
    (STUDY / "power.json").write_text(json.dumps(power, indent=1))
    return power


# Candidates

def candidates():
    """The first pass: stage count, the later stages' C_m profile and scale, their switches, C0 and L3/L2."""
    chosen = []
    for stages, (profile, values), (scale, wider), c0, turns in itertools.product(
            STAGE_COUNTS, PROFILES.items(), SCALES, C0_PF, TURNS):
        capacitors = (values[0],) + tuple(round(value * scale, 2) for value in values[1:stages])
        widths = (REFERENCE_WIDTHS[0],) + tuple(width * wider for width in REFERENCE_WIDTHS[1:stages])
        chosen.append((f"{profile} x{scale:g}{f', switches x{wider:g}' if wider != 1.0 else ''}",
                       sizing.Sizing(capacitors, widths, c0_pf=c0, turns=turns)))
    return chosen


def differential_bank(bank):
    """Differential-mode capacitance of the bank at code 0 and its step a code, per coil end."""
    omega = 2 * math.pi * bank["frequency"]
    values = [np.array(entry["imag"]) / omega for entry in bank["codes"]]
    mode = np.array([1.0, -1.0])

    def per_end(matrix):
        return float(mode @ matrix @ mode) / 2

    return per_end(values[0]), (per_end(values[-1]) - per_end(values[0])) / (len(values) - 1)


def window_centre(results, candidate):
    """The code, interpolated, halfway between the match's centre and the tester's balance zero at LO +/- IF.

    The match centres where S11 is smallest, and the tester's balance (both tones at equal available
    power) falls through zero some codes higher. The window where both are small lies between.
    """
    scaled = sizing.candidate_blocks(results, candidate)
    reflection, balance = [], []
    for code in trim.CODES:
        figures = model.Figures(model.Receiver(scaled, code))
        reflection.append(abs(figures.upper["s11"]) ** 2)
        plus, _ = model.sidebands(*figures.pipeline(figures.upper))
        _, minus = model.sidebands(*figures.pipeline(figures.lower))
        balance.append(model.db20(abs(plus) / abs(minus)))

    # Match centre by a parabola through the smallest |S11|^2 and its neighbours
    best = int(np.argmin(reflection))
    centre = float(best)
    if 0 < best < len(reflection) - 1:
        a, b, c = reflection[best - 1], reflection[best], reflection[best + 1]
        if a - 2 * b + c > 0:
            centre = best + 0.5 * (a - c) / (a - 2 * b + c)

    # Balance zero by a straight line through the two codes about it, or the two nearest at an end
    codes = np.arange(len(balance))
    crossing = [code for code in codes[:-1] if balance[code] >= 0 > balance[code + 1]]
    first = crossing[0] if crossing else (len(balance) - 2 if balance[-1] > 0 else 0)
    slope = balance[first + 1] - balance[first]
    zero = first - balance[first] / slope if slope < 0 else float(first)
    return (centre + zero) / 2, centre, zero


def centred(results, candidate, target, fraction):
    """The candidate with its bank's fixed part set so that its trim window centres on the target code at tt.

    The step is the same fraction of the centring capacitance as today's, times fraction.
    """
    fixed_ref, step_ref = differential_bank(results["bank"])
    centring_ref = fixed_ref + target * step_ref
    candidate = sizing.with_bank(candidate, 1.0, fraction)
    for _ in range(4):
        middle, _, _ = window_centre(results, candidate)
        if abs(middle - target) < 0.25:
            break
        wanted = candidate.bank_fixed * fixed_ref + middle * candidate.bank_lsb * step_ref
        step = fraction * wanted / centring_ref
        fixed = max(wanted - target * step * step_ref, 0.05 * fixed_ref)
        candidate = sizing.with_bank(candidate, fixed / fixed_ref, step)
    return candidate


def judge(data, candidate, power):
    """Every figure of a candidate at one corner, at the code that the trim procedure picks on it."""
    scaled = sizing.candidate_blocks(data["blocks"], candidate)
    try:
        result, tones = benches.model_trim(scaled)
    except trim.TrimFailure as error:
        return {"corner": data["corner"], "trim": str(error)}
    code = result.code
    figures = tones(code)
    receiver = figures.receiver
    low = receiver.tone(model.LO + 1e6)
    pipeline_low = min(model.db20(value / abs(low["pin"])) for value in model.differential(low["phasors"], "pb"))
    gmc_input = sizing.gmc_noise(data["gmc_at_pb"], candidate)
    analysis = periodic_noise.analyse(receiver, data["temperature"], gmc_input=gmc_input)
    added = analysis.added()
    order = sorted(added, key=lambda name: -added[name])

    # Codes that meet the margins, and those that meet the specification alone
    window, specified = [], []
    for entry in result.readings.values():
        at = tones(entry.code)
        s11, tester, pin = at.s11_db(), abs(entry.balance_db), abs(at.balance_db())
        if s11 <= MARGINS["s11_db"] and max(tester, pin) <= MARGINS["balance_db"]:
            window.append(entry.code)
        if s11 <= SPECIFICATION["s11_db"] and max(tester, pin) <= SPECIFICATION["balance_db"]:
            specified.append(entry.code)
    return {
        "corner": data["corner"], "code": code,
        "gain_db": figures.gain_db(), "pipeline_db": figures.pipeline_gain_db(),
        "bandwidth_db": pipeline_low - figures.pipeline_gain_db(),
        "s11_db": figures.s11_db(), "tester_balance_db": abs(result.readings[code].balance_db),
        "pin_balance_db": abs(figures.balance_db()), "load_ff": sizing.pipeline_load(scaled, candidate) * 1e15,
        "power_mw": sizing.power_mw(candidate, power), "nf_db": analysis.nf_db,
        "largest": [(name, added[name] / sum(added.values())) for name in order[:3]],
        "window": window, "specified": specified,
    }


def verdicts(row):
    """Whether a corner's figures keep the margins, the margins apart from S11 and balance, and the specification.

    The last item is the criterion nearest its margin.
    """
    if "trim" in row:
        return False, False, False, "trim fails"
    balance = max(row["tester_balance_db"], row["pin_balance_db"])
    margins = {
        "gain": row["gain_db"] - MARGINS["gain_db"],
        "bandwidth": MARGINS["bandwidth_db"] - row["bandwidth_db"],
        "S11": MARGINS["s11_db"] - row["s11_db"],
        "balance": MARGINS["balance_db"] - balance,
        "load": (MARGINS["load_ff"] - row["load_ff"]) / 10,
        "power": MARGINS["power_mw"] - row["power_mw"] if row["corner"] == "tt" else math.inf,
    }
    others = all(value >= 0 for name, value in margins.items() if name not in ("S11", "balance"))
    specification = (row["gain_db"] >= SPECIFICATION["gain_db"] and row["s11_db"] <= SPECIFICATION["s11_db"]
                     and balance <= SPECIFICATION["balance_db"]
                     and (row["corner"] != "tt" or row["power_mw"] <= SPECIFICATION["power_mw"]))
    nearest = min(margins, key=margins.get)
    return all(value >= 0 for value in margins.values()), others, specification, nearest


def evaluate(job):
    """One candidate at the given corners: centre its bank at tt and judge it."""
    label, candidate, corners, target, fraction, power, centre_bank = job
    datas = {corner: corner_data(corner) for corner in corners}
    tt = datas.get("tt") or corner_data("tt")
    if centre_bank:
        candidate = centred(tt["blocks"], candidate, target, fraction)
    rows = [judge(datas[corner], candidate, power) for corner in corners]
    return label, candidate, rows


def run_jobs(jobs, workers):
    done = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for index, (label, candidate, rows) in enumerate(pool.map(evaluate, jobs), start=1):
            nf = ", ".join(f"{row['corner']} {row['nf_db']:.2f}" if "nf_db" in row else f"{row['corner']} trim fails"
                           for row in rows)
            say(f"{index}/{len(jobs)} {label}, {candidate.stages} stages, C0 {candidate.c0_pf:g} pF, "
                f"L3/L2 {candidate.turns:g}: NF {nf} dB")
            done.append((label, candidate, rows))
    return done


# Report

def describe(candidate, results):
    fixed_ref, step_ref = differential_bank(results["bank"])
    return (f"{candidate.stages} | {', '.join(f'{value:g}' for value in candidate.capacitors_ff)} | "
            f"{', '.join(f'{value:g}' for value in candidate.widths_um)} | {candidate.c0_pf:g} | {candidate.turns:g} | "
            f"{candidate.bank_fixed * fixed_ref * 1e12:.1f}, {candidate.bank_lsb * step_ref * 1e12:.2f} | "
            f"{candidate.gm:g}, {candidate.coupling_ff:g}")


def summary(rows):
    """Worst figures over the corners judged, and the verdicts over all of them.

    keeps: every margin at the picked code. window: at every corner a code keeps the S11 and balance
    margins, and the picked code keeps the others. meets: the specification's limits at the picked code.
    """
    judged = [row for row in rows if "trim" not in row]
    if not judged:
        return {"keeps": False, "meets": False, "window": False, "limit": "trim fails"}
    results = [verdicts(row) for row in rows]
    complete = len(judged) == len(rows)
    nearest = [result[3] for result in results]
    worst = {
        "gain_db": min(row["gain_db"] for row in judged),
        "bandwidth_db": max(row["bandwidth_db"] for row in judged),
        "s11_db": max(row["s11_db"] for row in judged),
        "balance_db": max(max(row["tester_balance_db"], row["pin_balance_db"]) for row in judged),
        "nf_db": max(row["nf_db"] for row in judged),
        "power_mw": judged[0]["power_mw"],
    }
    return {**worst,
            "keeps": complete and all(result[0] for result in results),
            "window": complete and all(result[1] for result in results) and all(row["window"] for row in judged),
            "meets": complete and all(result[2] for result in results),
            "limit": max(set(nearest), key=nearest.count) if complete else "trim fails"}


def table_rows(done, results):
    lines = []
    for index, (label, candidate, rows) in enumerate(done, start=1):
        worst = summary(rows)
        if "nf_db" not in worst:
            lines.append(f"| {index} | {label} | {describe(candidate, results)} | | | | | | trim fails | no | no | no |")
            continue
        lines.append(f"| {index} | {label} | {describe(candidate, results)} | {worst['gain_db']:.1f} | "
                     f"{worst['s11_db']:.1f} | {worst['balance_db']:.2f} | {worst['bandwidth_db']:.1f} | "
                     f"{worst['power_mw']:.2f} | {worst['nf_db']:.2f} | {'yes' if worst['keeps'] else 'no'} | "
                     f"{'yes' if worst['window'] else 'no'} | {'yes' if worst['meets'] else 'no'} |")
    return lines


def corner_table(label, candidate, rows):
    lines = [f"**{label}**: {candidate.stages} stages, C_m {', '.join(f'{value:g}' for value in candidate.capacitors_ff)} fF, "
             f"switches {', '.join(f'{value:g}' for value in candidate.widths_um)} um, C0 {candidate.c0_pf:g} pF, "
             f"L3/L2 {candidate.turns:g}, bank fixed part x{candidate.bank_fixed:.3f} and step x{candidate.bank_lsb:.3f}, "
             f"Gm-C input x{candidate.gm:g} with {candidate.coupling_ff:g} fF coupling.", "",
             "| Corner | Code | Gain (dB) | Gain at 10 over 1 MHz, pb (dB) | S11 (dB) | Tester's balance (dB) | "
             "Pin balance (dB) | pb load (fF) | Power (mW) | NF, periodic (dB) | NF, .noise | Codes in the window | "
             "Nearest its limit |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "trim" in row:
            lines.append(f"| {row['corner']} | | | | | | | | | | | | trim fails: {row['trim']} |")
            continue
        nearest = verdicts(row)[3]
        window = ", ".join(str(code) for code in row["window"]) or "none"
        power = f"{row['power_mw']:.2f}" if row["corner"] == "tt" else ""
        lines.append(f"| {row['corner']} | {row['code']} | {row['gain_db']:.1f} | {-row['bandwidth_db']:.1f} | "
                     f"{row['s11_db']:.1f} | {row['tester_balance_db']:.2f} | {row['pin_balance_db']:.2f} | "
                     f"{row['load_ff']:.1f} | {power} | {row['nf_db']:.2f} | not evaluated | {window} | {nearest} |")
    largest = rows[0].get("largest", [])
    if largest:
        lines += ["", "Largest noise terms at " + rows[0]["corner"] + ": "
                  + ", ".join(f"{name} ({100 * share:.0f}%)" for name, share in largest) + "."]
    return lines


def write_report(first, full, power, reference_row, commit_name, results, target, counts):
    margins = [entry for entry in full if summary(entry[2]).get("keeps")]
    window = [entry for entry in full if summary(entry[2]).get("window")]
    specified = [entry for entry in full if summary(entry[2]).get("meets")]

    def best(entries):
        return min(entries, key=lambda entry: summary(entry[2])["nf_db"]) if entries else None

    lines = [
        "# Noise architecture study",
        "",
        f"Generated by `scripts/noise_study.py` (`make noisestudy`) on commit {commit_name}. Every figure here is from "
        "the model, built from the noise testbench's block runs of the schematic with the drawn core extracted "
        "(`signoff sim signoff/atrium.toml noise --corner CORNER --out build/signoff/noise_CORNER`) and scaled to "
        "each sizing by `atrium/sizing.py`. The noise figure is the periodic analysis of `atrium/periodic_noise.py` "
        "with the Gm-C stage's own noise from the same runs' .noise, scaled with its input. The .noise equivalent was "
        "not evaluated for the candidates, because its front-end deck would need a netlist of each sizing.",
        "",
        "Each candidate's bank is re-centred at tt so that the code halfway between its match's centre (smallest "
        "S11) and its tester's balance zero is "
        f"{target:.1f}, as today's is, with its step the same fraction of the centring capacitance as today's "
        "(or 0.75 of it). The code at each corner is the one that `atrium.benches.model_trim` picks, with the "
        f"procedure's guard band of {trim.GUARD_DB:g} dB on the tester's balance. Power is at tt: the LO drive "
        f"({power['lo_mw']:.2f} mW today) grows by {power['lo_mw_per_um'] * 1e3:.2f} uW for each um of switch gate on "
        f"the LO lines, the Gm-C core ({power['gmc_core_mw']:.2f} mW) grows with its input inverters, "
        f"{100 * sizing.GMC_INPUT_SHARE:.0f}% of its current, and its bias ({power['gmc_bias_mw']:.2f} mW) and "
        f"{power['other_mw']:.2f} mW for the sequencer and the test buffers stay. The Gm-C load stays, because it sets "
        "sigma and the settling, which the model does not give.",
        "",
        "With margins a candidate must keep, at every corner at the picked code, a gain to the I/Q outputs of at "
        "least 34 dB, the pipeline outputs' gain at 10 MHz within 3 dB of that at 1 MHz, S11 at most -12 dB, both "
        "balances at most 0.7 dB, at most 30 fF of load on each pipeline output, and at most 4 mW at tt. The "
        "specification alone asks S11 at most -10 dB, both balances at most 1 dB, a gain of at least 30 dB and at "
        "most 6 mW. The window column says whether at every corner some code keeps the S11 and balance margins, "
        "which a guard band in the procedure could pick, while the picked code keeps the other margins.",
        "",
        f"The first pass judged {counts[0]} candidates at tt: three to five stages, stage 1 as today (118 fF, 2 um) "
        "and the later stages' C_m in two profiles (today's taper, and a flatter one of 70, 50, 40 and 30 fF, each "
        "cut to the stage count) at today's C_m with today's or four times wider switches, at twice today's C_m with "
        "either, and at four times with four times wider switches, C0 of 0.8, 1.25 and 2.5 pF, and L3/L2 of 5, 7 and 9. Every C_m and switch is varied with its "
        "profile, not one by one. The candidates "
        "with the lowest noise figure at tt among those with a window there, and among those that met the "
        f"specification there, {counts[1] // len(LSB_FRACTIONS)} in all, were judged at every corner with each bank "
        f"step ({counts[1]} runs), and the best {counts[2] // (len(GMC) - 1)} of those (the lowest with a window and "
        f"the lowest that met the specification) again with each larger Gm-C input ({counts[2]} runs).",
        "",
        "## Today's sizing",
        "",
        *corner_table("Today", sizing.REFERENCE, reference_row),
        "",
        "## Best candidates",
        "",
    ]
    for title, entry in (("Lowest noise figure with the margins at the picked code", best(margins)),
                         ("Lowest noise figure with a window that keeps the margins at every corner", best(window)),
                         ("Lowest noise figure with the specification's limits alone", best(specified))):
        lines.append(f"### {title}")
        lines.append("")
        if entry is None:
            lines.append("No candidate keeps these at every corner.")
        else:
            lines += corner_table(entry[0], entry[1], entry[2])
        lines.append("")

    header = ("| # | Candidate | Stages | C_m (fF) | Switches (um) | C0 (pF) | L3/L2 | Bank fixed, step (pF) | "
              "Gm-C input, coupling (fF) | Worst gain (dB) | Worst S11 (dB) | Worst balance (dB) | "
              "Worst 1 to 10 MHz drop (dB) | Power (mW) | Worst NF (dB) | Margins | Window | Specification |")
    rule = "|" + "---|" * 18
    lines += ["## Candidates judged at every corner", "", header, rule, *table_rows(full, results), "",
              "## First pass at tt", "", header, rule, *table_rows(first, results), ""]
    DOC.write_text("\n".join(lines) + "\n")
    say(f"wrote {DOC.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, choices=[1, 2, 3, 4])
    parser.add_argument("--first", type=int, default=None, help="judge only this many first-pass candidates")
    parser.add_argument("--full", type=int, default=ALL_CORNERS_COUNT, help="candidates judged at every corner")
    parser.add_argument("--refined", type=int, default=REFINED_COUNT, help="best candidates tried with each Gm-C input")
    options = parser.parse_args()
    STUDY.mkdir(parents=True, exist_ok=True)

    run_noise_benches(CORNERS)
    saved = STUDY / "power.json"
    if saved.is_file() and json.loads(saved.read_text()).get("commit") == commit():
        power = json.loads(saved.read_text())
        say(f"power from {saved.relative_to(ROOT)}, measured on this commit")
    else:
        power = measure_power()
    say(f"power at tt: LO {power['lo_mw']:.3f} mW, {power['lo_mw_per_um'] * 1e3:.3f} uW/um, Gm-C core "
        f"{power['gmc_core_mw']:.3f} mW, bias {power['gmc_bias_mw']:.3f} mW")
    tt = corner_data("tt")
    target, centre, zero = window_centre(tt["blocks"], sizing.REFERENCE)
    say(f"today's match centres on code {centre:.2f} at tt and the tester's balance is zero at {zero:.2f}")

    # Today's sizing as it stands, bank and all
    _, _, reference_rows = evaluate(("today", sizing.REFERENCE, CORNERS, target, 1.0, power, False))

    # First pass at tt
    first_jobs = [(label, candidate, ["tt"], target, fraction, power, True)
                  for label, candidate in candidates() for fraction in LSB_FRACTIONS[1:]]
    first_jobs = first_jobs[:options.first] if options.first else first_jobs
    say(f"first pass: {len(first_jobs)} candidates at tt, {options.workers} at once")
    first = run_jobs(first_jobs, options.workers)

    # Every corner for the best with a window at tt, and the best that meet the specification there, each bank step
    def lowest(entries):
        return sorted(entries, key=lambda entry: summary(entry[2])["nf_db"])

    ranked = lowest(entry for entry in first if summary(entry[2]).get("window"))[:options.full // 2]
    ranked += [entry for entry in lowest(entry for entry in first if summary(entry[2]).get("meets"))
               if entry not in ranked][:options.full - len(ranked)]
    full_jobs = [(label, replace(candidate, bank_fixed=1.0, bank_lsb=1.0), CORNERS, target, fraction, power, True)
                 for label, candidate, _ in ranked for fraction in LSB_FRACTIONS]
    say(f"every corner: {len(full_jobs)} candidates")
    full = run_jobs(full_jobs, options.workers)

    # The best with a window and the best that meet the specification, again with each Gm-C input
    def best(flag, count):
        entries = [entry for entry in full if summary(entry[2]).get(flag)]
        return sorted(entries, key=lambda entry: summary(entry[2])["nf_db"])[:count]

    chosen = best("window", options.refined)
    chosen += [entry for entry in best("meets", 2 * options.refined) if entry not in chosen][:options.refined]
    refined_jobs = []
    for label, candidate, _ in chosen:
        for gm, coupling in GMC[1:]:
            refined_jobs.append((f"{label}, Gm-C x{gm:g} {coupling:g} fF", replace(candidate, gm=gm, coupling_ff=coupling),
                                 CORNERS, target, 1.0, power, False))
    say(f"Gm-C input: {len(refined_jobs)} candidates")
    full += run_jobs(refined_jobs, options.workers)

    (STUDY / "study.json").write_text(json.dumps(
        [{"label": label, "sizing": asdict(candidate), "rows": rows}
         for label, candidate, rows in [("today", sizing.REFERENCE, reference_rows)] + first + full]))
    write_report(first, full, power, reference_rows, commit(), tt["blocks"], target,
                 (len(first_jobs), len(full_jobs), len(refined_jobs)))


if __name__ == "__main__":
    main()
