"""Datasheet curves"""

import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from atrium import benches, blocks, figures, measure, model, trim
from atrium.blocks import ROOT, SimulationError
from atrium.measure import MeasurementError

UNTRIMMED_CODE = benches.UNTRIMMED_CODE
LO = model.LO
IF_POINTS = [index * 1e6 for index in range(1, 41)]
SWEEP = [(360 + step) * 1e6 for step in range(81) if step != 40]
TRANSISTOR_POINTS = [395e6, 405e6, 410e6, 415e6, 420e6]
ENVELOPE_STEP = 1e-9
MAX_JOBS = 5
LIMITS = ROOT / "signoff" / "atrium.limits.toml"
VECTORS = ["v(rf)", "v(src)", "v(ready)"] + figures.OUTPUTS + figures.PIPELINE


def megahertz(frequency):
    return round(frequency / 1e6)


def spec_limit(figure, bound):
    """One bound of the specification row that judges a figure."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("figure") == figure and bound in row:
            return float(row[bound])
    raise KeyError(f"{LIMITS.name} has no {bound} for {figure}")


def job_count():
    text = os.environ.get("CURVES_JOBS", str(MAX_JOBS))
    if not text.isdigit() or not 1 <= int(text) <= MAX_JOBS:
        raise ValueError(f"CURVES_JOBS must be a whole number from 1 to {MAX_JOBS}, not {text!r}")
    return int(text)


# Model

def model_sweep(receiver):
    """Output gain, pipeline gain and S11 over the RF sweep, for one code."""
    curves = {"gain_db": [], "gain_i_db": [], "gain_q_db": [], "pipeline_gain_db": [], "s11_db": []}
    for frequency in SWEEP:
        tone = receiver.tone(frequency)
        pin = abs(tone["pin"])
        pipeline = np.array(model.differential(tone["phasors"], "pb"))
        outputs = receiver.gmc(abs(frequency - LO)) @ pipeline
        gain_i, gain_q = (model.db20(value / pin) for value in outputs)
        curves["gain_db"].append(min(gain_i, gain_q))
        curves["gain_i_db"].append(gain_i)
        curves["gain_q_db"].append(gain_q)
        curves["pipeline_gain_db"].append(min(model.db20(value / pin) for value in pipeline))
        curves["s11_db"].append(model.db20(tone["s11"]))
    return curves


def whole_coils(balun):
    """Secondary and tertiary inductance and their mutual inductance, from the split coils of the balun.

    Each coil is two halves in series from its p end to its n end. Every half is taken in the sense
    of its own dot, so the half at the p end must start there and the half at the n end must end there.
    """
    coils = balun["coils"]
    inductance = {name: value for name, (_, _, value) in coils.items()}
    mutual = {}
    for coil_a, coil_b, coupling in balun["couplings"].values():
        value = coupling * math.sqrt(inductance[coil_a] * inductance[coil_b])
        mutual[coil_a, coil_b] = mutual[coil_b, coil_a] = value

    def halves(prefix):
        found = []
        for name, (start, end, _) in coils.items():
            if start == f"{prefix}_p" or end == f"{prefix}_n":
                found.append(name)
            elif end == f"{prefix}_p" or start == f"{prefix}_n":
                raise SimulationError(f"the balun's coil {name} is turned against the sense that the model assumes")
        if not found:
            raise SimulationError(f"the balun has no coil on {prefix}_p or {prefix}_n")
        return found

    def between(group_a, group_b):
        return sum(inductance[a] if a == b else mutual.get((a, b), 0.0) for a in group_a for b in group_b)

    secondary, tertiary = halves("vin"), halves("vout")
    return between(secondary, secondary), between(tertiary, tertiary), between(secondary, tertiary)


def depth_curves(results, receivers):
    """Gain to each pipeline node at the wanted tone, and eq. 10 scaled to the N-path node."""
    secondary, tertiary, mutual = whole_coils(results["balun"])
    coils = model.Transformer(secondary, tertiary, mutual / math.sqrt(secondary * tertiary))
    gain = coils.open_voltage_ratio()
    per_code = {str(code): model.Figures(receiver).stage_gains_db() for code, receiver in receivers.items()}
    anchor = per_code[str(UNTRIMMED_CODE)][0]
    closed = [anchor + model.db20(model.pipeline_dc_gain(stage, gain) / model.pipeline_dc_gain(0, gain))
              for stage in range(6)]
    return {"nodes": ["N-path", "1", "2", "3", "4", "5"], "model_db": per_code, "closed_form_db": closed,
            "closed_form_code": UNTRIMMED_CODE, "av": gain, "coupling": coils.coupling,
            "secondary_h": secondary, "tertiary_h": tertiary}


# Transistor runs

def point_deck(name, settings):
    """benches/main.spice for one tone, as receiver_deck composes it, writing its own data file."""
    return benches.compose_deck(name, "benches/main.spice", settings, data=("main.dat", f"{name}.dat"))


def run_point(path):
    """One ngspice run in the signoff folder, whose depth the co-simulated sequencer's path needs."""
    print(f"curves: running {path.stem} on transistors", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    found = blocks.ERROR.search(log)
    if done.returncode != 0 or found:
        return f"{path.stem} failed: {found.group(0).strip() if found else 'exit ' + str(done.returncode)}"
    print(f"curves: {path.stem} done", flush=True)
    return None


def run_points(jobs):
    paths = [point_deck(f"point{megahertz(frequency)}", {"code": UNTRIMMED_CODE, "ftone": f"{frequency:.6g}"})
             for frequency in TRANSISTOR_POINTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        failures = [failure for failure in pool.map(run_point, paths) if failure]
    if failures:
        raise SimulationError("; ".join(failures))
    return paths


def point_figures(path, frequency):
    """Output gain, pipeline gain and S11 of one transistor run."""
    data = measure.read_wrdata(path.with_suffix(".dat"), VECTORS)
    start, stop = figures.window()
    offset = abs(frequency - LO)
    voltage, current = figures.pin_tone(data, frequency)

    def gain_db(names):
        return [measure.gain_db(measure.tone(data["time"], signal, offset, start, stop), voltage)
                for signal in figures.differential(data, names)]

    gain_i, gain_q = gain_db(figures.OUTPUTS)
    return data, {"gain_db": min(gain_i, gain_q), "gain_i_db": gain_i, "gain_q_db": gain_q,
                  "pipeline_gain_db": min(gain_db(figures.PIPELINE)),
                  "s11_db": measure.s11_db(voltage, current, figures.SOURCE_OHMS)}


def settling(data, vdd):
    """Envelope of I + jQ at +IF after enable, with its final value, settling time and ready."""
    enable, width = figures.ENABLE, 100e-9
    in_phase, quadrature = figures.differential(data, figures.OUTPUTS)
    time = data["time"]
    centres = np.arange(enable + width / 2, time[-1] - width / 2 + 1e-12, ENVELOPE_STEP)
    envelope = measure.envelope(time, in_phase, quadrature, figures.IF, centres, width)

    # Take the final value as settle_ns does, 300 to 350 ns after enable
    finals = np.arange(enable + 300e-9, enable + 350e-9 + 1e-12, 0.5e-9)
    final = float(np.mean(measure.envelope(time, in_phase, quadrature, figures.IF, finals, width)))
    return {"time_ns": ((centres - enable) * 1e9).tolist(), "envelope_v": envelope.tolist(), "final_v": final,
            "window_ns": width * 1e9,
            "settle_ns": measure.settle_ns(time, in_phase, quadrature, figures.IF, enable),
            "ready_ns": figures.ready_ns(data, vdd)}


# Bench

def bench_curves():
    jobs = job_count()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Run the blocks with the Gm-C stage swept over the IFs
    runner = blocks.runner_from_environment("curves")
    results = benches.plain(blocks.measure_blocks(runner, vdd, 0, frequencies=IF_POINTS))
    (runner.folder / "blocks.json").write_text(json.dumps(results))

    # Search the trim code on the model
    print("curves: trim search on the model", flush=True)
    result, _ = benches.model_trim(results)
    codes = sorted({UNTRIMMED_CODE, result.code})
    receivers = {code: model.Receiver(results, code) for code in codes}

    # Sweep the model at both codes
    swept = {}
    for code in codes:
        print(f"curves: model sweep at code {code}", flush=True)
        swept[str(code)] = model_sweep(receivers[code])
    depth = depth_curves(results, receivers)

    # Run the transistor points side by side
    print(f"curves: {len(TRANSISTOR_POINTS)} transistor runs, {jobs} at a time", flush=True)
    paths = run_points(jobs)
    points = {name: [] for name in ("gain_db", "gain_i_db", "gain_q_db", "pipeline_gain_db", "s11_db")}
    settled = None
    for path, frequency in zip(paths, TRANSISTOR_POINTS):
        data, values = point_figures(path, frequency)
        for name, value in values.items():
            points[name].append(value)
        if frequency == figures.WANTED:
            settled = settling(data, vdd)

    # Write the curves
    curves = {
        "corner": corner,
        "lo_hz": LO,
        "source_dbm": benches.TONE_DBM,
        "trimmed_code": result.code,
        "codes": codes,
        "model": {"frequency_hz": SWEEP, "codes": swept},
        "depth": depth,
        "transistors": {"code": UNTRIMMED_CODE, "frequency_hz": TRANSISTOR_POINTS, **points},
        "settling": settled,
        "limits": {"s11_db": spec_limit("trim.s11_db", "max"), "settle_ns": spec_limit("main.settle_ns", "max")},
    }
    (folder / "curves.json").write_text(json.dumps(curves, indent=1))
    print(f"curves: wrote {folder / 'curves.json'}", flush=True)

    # Compare the model with the transistor points
    untrimmed = swept[str(UNTRIMMED_CODE)]
    print("curves: f (MHz), gain model/transistors (dB), pipeline model/transistors (dB), S11 model/transistors (dB)")
    for index, frequency in enumerate(TRANSISTOR_POINTS):
        at = SWEEP.index(frequency)
        print(f"curves: {megahertz(frequency)}, {untrimmed['gain_db'][at]:.2f}/{points['gain_db'][index]:.2f}, "
              f"{untrimmed['pipeline_gain_db'][at]:.2f}/{points['pipeline_gain_db'][index]:.2f}, "
              f"{untrimmed['s11_db'][at]:.2f}/{points['s11_db'][index]:.2f}", flush=True)

    # Print the headline figures
    wanted = SWEEP.index(figures.WANTED)
    measured = TRANSISTOR_POINTS.index(figures.WANTED)
    benches.show("code", result.code)
    benches.show("model_gain_db", untrimmed["gain_db"][wanted])
    benches.show("model_gain_trimmed_db", swept[str(result.code)]["gain_db"][wanted])
    benches.show("gain_db", points["gain_db"][measured])
    benches.show("model_s11_db", untrimmed["s11_db"][wanted])
    benches.show("s11_db", points["s11_db"][measured])
    benches.show("settle_ns", settled["settle_ns"])
    benches.show("ready_ns", settled["ready_ns"])


def main():
    try:
        bench_curves()
    except (SimulationError, MeasurementError, trim.TrimFailure, KeyError, ValueError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
