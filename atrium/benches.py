"""Command testbenches: model, noise, trim, blocker and core."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from atrium import blocks, figures, model, noise, periodic_noise, sizing, trim
from atrium.blocks import ROOT, SimulationError
from atrium.measure import MeasurementError

UNTRIMMED_CODE = 8
TONE_DBM = -50.0
# Tilt of the tester's source between the two tones that the pick must survive
SOURCE_TILT_DB = 0.2


def source_amplitude(dbm=TONE_DBM, ohms=model.SOURCE_OHMS):
    """Open-circuit amplitude of a source of this available power, as benches/receiver.spice sets it."""
    return 2 * math.sqrt(2 * ohms * 10 ** (dbm / 10) / 1000)


def show(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def plain(value):
    """Block results as JSON-ready values."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def error_db(modelled, measured):
    """Model against transistor gain as a magnitude, so that a model reading low cannot pass a lone maximum."""
    return abs(modelled - measured)


def measure_blocks(runner, test_on, steps=False):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    results = plain(blocks.measure_blocks(runner, vdd, test_on, steps=steps))
    (runner.folder / "blocks.json").write_text(json.dumps(results))
    return results


def show_blocks(results):
    """Block figures that the model rests on, printed for the record."""
    switches = results["switches"]
    show("switch_npath_ohms", 1 / switches["npath_s"][-1])
    show("switch_first_ohms", 1 / switches["first_s"][-1])
    show("switch_pipeline_ohms", 1 / switches["pipeline_s"][-1])
    show("switch_last_ohms", 1 / switches["stage_s"][-1][-1])
    lo = results["lo"]
    centres = []
    for index, line in enumerate(lo["lo"], start=1):
        duty, centre = model.lo_timing(lo["time_s"], line, lo["vdd"])
        show(f"lo{index}_duty_pct", duty * 100)
        centres.append(centre)
    # Phase error of each line against a quarter period after the one before it
    spacing = [((centres[(index + 1) % 4] - centres[index]) % model.PERIOD_LO) for index in range(4)]
    show("lo_phase_error_ps", max(abs(gap - model.PERIOD_LO / 4) for gap in spacing) * 1e12)
    show("gmc_gate_offset_mv", results["gate_offset"] * 1e3)


# Transistor runs of the whole receiver

def compose_deck(name, deck, settings, data=None):
    """A whole-receiver deck of the project, with the corner's header and the bench's cells, in $SIGNOFF_DIR.

    The co-simulated sequencer's model names the compiled netlist under $ROOT. ngspice lowercases
    that path, so the netlist is linked into the run folder and named from there. data renames the
    deck's own wrdata file, so that several runs of one deck can share the folder.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    lines = (ROOT / deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    # The last .param of a name wins, so the settings follow the deck's own defaults
    text = "\n".join([f"{name}: {lines[0]}",
                      f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                      *body,
                      *(f".param {key}={value}" for key, value in settings.items()),
                      ".end", ""])

    def link(match):
        target = Path(match[2])
        place = folder / f"cosim_{target.stem.lower()}{target.suffix.lower()}"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}"

    text = re.sub(r'(?im)^(\.model\s.*ivlng.*sim_args\s*=\s*\[\s*")([^"]+)', link, text)
    if data is not None:
        old, new = data
        if f"wrdata {old} " not in text:
            raise SimulationError(f"{deck} does not write {old}")
        text = text.replace(f"wrdata {old} ", f"wrdata {new} ")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def receiver_deck(name, deck, settings, data=None):
    """Run a whole-receiver deck on transistors in $SIGNOFF_DIR, and fail on any ngspice error."""
    path = compose_deck(name, deck, settings, data)
    print(f"benches: running {name} on transistors", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (path.parent / f"{name}.log").write_text(log)
    found = blocks.ERROR.search(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name} failed: {found.group(0).strip() if found else 'exit ' + str(done.returncode)}")
    return log


def receiver_decks(runs):
    """Run several whole-receiver decks side by side, one ngspice process each, and fail on any ngspice error.

    runs holds (name, deck, settings, data) as receiver_deck takes them.
    """
    started = []
    for name, deck, settings, data in runs:
        path = compose_deck(name, deck, settings, data)
        print(f"benches: starting {name} on transistors", flush=True)
        started.append((name, path, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    failures = []
    for name, path, process in started:
        log, _ = process.communicate()
        (path.parent / f"{name}.log").write_text(log)
        found = blocks.ERROR.search(log)
        if process.returncode != 0 or found:
            failures.append(f"{name} failed: {found.group(0).strip() if found else 'exit ' + str(process.returncode)}")
        else:
            print(f"benches: {name} finished", flush=True)
    if failures:
        raise SimulationError("; ".join(failures))


# Trim search on the model

def model_tones(results):
    """The model's figures at a code, made once for each code."""
    made = {}

    def tones(code):
        if code not in made:
            made[code] = model.Figures(model.Receiver(results, code))
        return made[code]

    return tones


def model_trim(results, code_range=trim.CODES, tilt_db=0.0, tones=None, guard_db=trim.GUARD_DB):
    """The tester's procedure on readings that the model gives, every code.

    tilt_db raises the upper tone's available power over the lower one's, as a source that is not
    flat between 390 and 410 MHz would, while the procedure still takes them as equal.
    """
    amplitude = source_amplitude()
    tones = tones or model_tones(results)

    def apply_tone(code, offset):
        modelled = tones(code)
        tone = modelled.upper if offset > 0 else modelled.lower
        level = amplitude * 10 ** ((tilt_db if offset > 0 else -tilt_db) / 40)
        bus_i, bus_q = np.array(modelled.pipeline(tone)) * modelled.receiver.buffer * level
        plus, minus = model.sidebands(bus_i, bus_q)
        return trim.reading_from_phasors(plus, minus, time_step=0.5e-9, periods=4)

    result = trim.trim_part(apply_tone, amplitude / 2, codes=code_range, guard_db=guard_db)
    return result, tones


def modelled_at_code8(name, steps=False):
    """Block runs and the model's figures at code 8, printed."""
    runner = blocks.runner_from_environment(name)
    results = measure_blocks(runner, test_on=0, steps=steps)
    show_blocks(results)
    figures_at = model.Figures(model.Receiver(results, UNTRIMMED_CODE))
    show("model_gain_db", figures_at.gain_db())
    show("model_gain_bb_db", figures_at.pipeline_gain_db())
    show("model_s11_db", figures_at.s11_db())
    show("model_balance_db", figures_at.balance_db())
    for stage, gain in enumerate(figures_at.stage_gains_db()):
        show(f"model_stage{stage}_db", gain)
    return figures_at


def tap_capacitance_ff(results, step, tap):
    """Whole capacitance of a tap node, the smallest of its four paths, with the Gm-C stage on a step's tap."""
    ports = results["step_ports"][step - 1] if step else results["ports"]
    capacitance = np.array(ports["imag"]) / (2 * np.pi * ports["frequency"])
    nodes = ports["nodes"]
    return min(capacitance[nodes.index(f"{tap}_{path}"), nodes.index(f"{tap}_{path}")] for path in model.PATH_NAMES) * 1e15


def show_steps(results, code=UNTRIMMED_CODE):
    """The model's gain at each gain step, the step sizes and span, and the load on each tap node."""
    gains = []
    for step, tap in enumerate(model.TAPS):
        modelled = model.Figures(model.Receiver(results, code, step=step))
        gains.append(modelled.gain_db())
        show(f"model_gain_step{step}_db", gains[-1])
        show(f"model_gain_tap_step{step}_db", modelled.pipeline_gain_db())
        show(f"model_s11_step{step}_db", modelled.s11_db())
    for step in range(1, len(gains)):
        show(f"model_step{step}_db", gains[step - 1] - gains[step])
    show("model_span_db", gains[0] - gains[-1])

    # Each tap's capacitance with the Gm-C stage and test buffers on it and off it
    for step, tap in enumerate(model.TAPS):
        selected = tap_capacitance_ff(results, step, tap)
        unselected = tap_capacitance_ff(results, 1 if step == 0 else 0, tap)
        show(f"tap_{tap}_selected_ff", selected)
        show(f"tap_{tap}_unselected_ff", unselected)
    show("pb_load_ff", sizing.pipeline_load(results, sizing.REFERENCE) * 1e15)


def bench_pipeline():
    figures_at = modelled_at_code8("pipeline", steps=True)
    show_steps(figures_at.receiver.blocks)


def bench_model():
    figures_at = modelled_at_code8("model")
    modelled = figures_at.gain_db()

    receiver_deck("main", "benches/main.spice", {"code": UNTRIMMED_CODE})
    data = figures.load("main.dat", ["v(rf)", "v(src)"] + figures.OUTPUTS + figures.PIPELINE)
    gain_i, gain_q = figures.path_gains_db(data, figures.OUTPUTS, figures.WANTED)
    bb_i, bb_q = figures.path_gains_db(data, figures.PIPELINE, figures.WANTED)
    measured = figures.worst_gain_db(gain_i, gain_q)
    show("gain_db", measured)
    show("gain_bb_db", figures.worst_gain_db(bb_i, bb_q))
    show("error_db", error_db(modelled, measured))
    show("error_bb_db", error_db(figures_at.pipeline_gain_db(), figures.worst_gain_db(bb_i, bb_q)))


def searched(name, test_on, steps=False):
    """Block runs, their figures, and the trim search on the model."""
    runner = blocks.runner_from_environment(name)
    results = measure_blocks(runner, test_on, steps=steps)
    show_blocks(results)
    result, tones = model_trim(results)
    show("code", result.code)
    return runner, results, result, tones


def bench_trim():
    _, _, result, tones = searched("trim", test_on=1)
    chosen = result.code
    print(f"benches: code {chosen} by the {result.rule} rule, tester balance read {result.balance_db():+.3f} dB",
          flush=True)
    show("model_s11_db", tones(chosen).s11_db())
    show("model_balance_pin_db", abs(tones(chosen).balance_db()))
    show("model_balance_tester_db", abs(tones(chosen).balance_tester_db()))
    untrimmed = tones(UNTRIMMED_CODE)
    print(f"benches: balance_untrimmed_db and s11_untrimmed_db are the model's at code {UNTRIMMED_CODE}", flush=True)
    show("balance_untrimmed_db", figures.worst_balance_db(untrimmed.balance_db(), untrimmed.balance_tester_db()))
    show("s11_untrimmed_db", untrimmed.s11_db())

    # d_cosim starts its co-simulation once in a run, so each tone is its own run
    for name, frequency in (("upper", figures.WANTED), ("lower", figures.IMAGE)):
        receiver_deck(name, "benches/trim.spice", {"code": chosen, "ftone": frequency}, data=("tone.dat", f"{name}.dat"))
    print(f"benches: transistor figures at code {chosen}", flush=True)
    figures.bench_trim()


def window_entry(tones, code):
    """S11 and both balance readings of one code on the model, at the pipeline and the first-stage outputs."""
    modelled = tones(code)
    first = modelled.balance_tester_db("s1")
    return {"code": code, "s11_db": modelled.s11_db(), "balance_pin_db": modelled.balance_db(),
            "balance_tester_db": modelled.balance_tester_db(),
            "first_pin_db": first - modelled.pin_tilt_db(), "first_tester_db": first}


def in_window(entry, s11_limit_db=-10.0, balance_limit_db=trim.BALANCE_LIMIT_DB):
    return (entry["s11_db"] <= s11_limit_db and abs(entry["balance_pin_db"]) <= balance_limit_db
            and abs(entry["balance_tester_db"]) <= balance_limit_db)


def bench_window():
    runner = blocks.runner_from_environment("window")
    results = measure_blocks(runner, test_on=1)
    show_blocks(results)
    tones = model_tones(results)

    # Read every code on the model
    entries = []
    for code in trim.CODES:
        entry = window_entry(tones, code)
        entries.append(entry)
        print(f"window: code {code}, S11 {entry['s11_db']:.2f} dB, balance {entry['balance_pin_db']:+.3f} dB over the pin "
              f"and {entry['balance_tester_db']:+.3f} dB over the source, first stage {entry['first_pin_db']:+.3f} "
              f"and {entry['first_tester_db']:+.3f} dB", flush=True)
    codes = [entry["code"] for entry in entries if in_window(entry)]
    print(f"window: codes {codes} meet S11 at most -10 dB and both balances within 1 dB", flush=True)

    # Run the procedure with a flat source and with the source tilted both ways
    picks = {}
    for name, tilt in (("flat", 0.0), ("tilt_up", SOURCE_TILT_DB), ("tilt_down", -SOURCE_TILT_DB)):
        try:
            result, _ = model_trim(results, tilt_db=tilt, tones=tones)
        except trim.TrimFailure as error:
            picks[name] = {"tilt_db": tilt, "failure": str(error)}
            print(f"window: {name} source, trim fails: {error}", flush=True)
            continue
        picks[name] = {"tilt_db": tilt, "code": result.code, "rule": result.rule,
                       "balance_read_db": result.balance_db(),
                       "summed_v": [result.readings[code].summed_magnitude for code in trim.CODES]}
        print(f"window: {name} source, code {result.code} by the {result.rule} rule, "
              f"balance read {result.balance_db():+.3f} dB", flush=True)
    record = {"guard_db": trim.GUARD_DB, "balance_limit_db": trim.BALANCE_LIMIT_DB, "tilt_db": SOURCE_TILT_DB,
              "codes": entries, "window": codes, "picks": picks}
    (Path(os.environ["SIGNOFF_DIR"]) / "window.json").write_text(json.dumps(record, indent=1))

    # Print the figures at the picks
    failed = [name for name, pick in picks.items() if "failure" in pick]
    if failed:
        raise trim.TrimFailure(picks[failed[0]]["failure"])
    chosen = entries[picks["flat"]["code"]]
    show("code", chosen["code"])
    show("window_codes", len(codes))
    show("s11_db", chosen["s11_db"])
    show("balance_pin_db", abs(chosen["balance_pin_db"]))
    show("balance_tester_db", abs(chosen["balance_tester_db"]))
    show("balance_db", figures.worst_balance_db(chosen["balance_pin_db"], chosen["balance_tester_db"]))
    tilted = [entries[picks[name]["code"]] for name in ("tilt_up", "tilt_down")]
    show("s11_tilt_db", max(entry["s11_db"] for entry in tilted))
    show("balance_tilt_db", figures.worst_balance_db(*[entry[key] for entry in tilted
                                                       for key in ("balance_pin_db", "balance_tester_db")]))
    show("first_balance_db", figures.worst_balance_db(chosen["first_pin_db"], chosen["first_tester_db"]))


# Gain steps on transistors at the code main runs, and step 3 with a large wanted tone
STEPS = range(len(model.TAPS))
LARGE_DBM = -30.0


def step_figures(results):
    """Step sizes, span and the worst of every step, from each step's receiver figures, step 0 first."""
    if len(results) < 2:
        raise MeasurementError("the steps need at least two runs")
    gains = [result["gain_db"] for result in results]
    derived = {f"step{step}_db": gains[step - 1] - gains[step] for step in range(1, len(gains))}
    derived["span_db"] = gains[0] - gains[-1]
    derived["settle_ns"] = max(result["settle_ns"] for result in results)
    derived["ready_margin_ns"] = min(result["ready_margin_ns"] for result in results)
    derived["gate_offset_mv"] = max(result["gate_offset_mv"] for result in results)
    derived["s11_db"] = max(result["s11_db"] for result in results)
    return derived


def bench_step():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    # Code 8 is the procedure's pick at tt, and make gainsteps sets each other corner's pick with --at code=N
    code = float(os.environ.get("SIGNOFF_CODE", UNTRIMMED_CODE))
    if code not in trim.CODES:
        raise MeasurementError(f"trim code {code:g} is not one of the bank's codes")
    code = int(code)
    print(f"benches: gain steps at code {code}", flush=True)
    runs = [(f"step{step}", "benches/main.spice", {"code": code, "step": step}, ("main.dat", f"step{step}.dat"))
            for step in STEPS]
    last = STEPS[-1]
    runs.append((f"step{last}_large", "benches/main.spice",
                 {"code": code, "step": last, "prf_dbm": LARGE_DBM}, ("main.dat", f"step{last}_large.dat")))
    receiver_decks(runs)

    # Figures of each step, the tap's gain read at the multiplexer's output
    results = []
    for step in STEPS:
        data = figures.load(f"step{step}.dat", figures.RECEIVER_VECTORS + figures.TAP)
        results.append(figures.receiver_figures(data, vdd, baseband=figures.TAP))
        for name in ("gain_db", "gain_bb_db", "settle_ns", "ready_margin_ns", "gate_offset_mv", "s11_db"):
            show(f"{name[:-3]}_step{step}{name[-3:]}", results[-1][name])
    for name, value in step_figures(results).items():
        show(name, value)

    # Compression at the lowest gain
    large = figures.load(f"step{last}_large.dat", ["v(rf)", "v(src)"] + figures.OUTPUTS)
    gain = figures.worst_gain_db(*figures.path_gains_db(large, figures.OUTPUTS, figures.WANTED))
    show(f"gain_large_step{last}_db", gain)
    show("compression_db", gain - results[last]["gain_db"])


def bench_blocker():
    # d_cosim starts its co-simulation once in a run, so the two cases are two runs
    settings = {"fblk": os.environ["SIGNOFF_FBLK"]} if "SIGNOFF_FBLK" in os.environ else {}
    for name, on in (("alone", 0), ("blocked", 1)):
        receiver_deck(name, "benches/blocker.spice", {**settings, "blk_on": on}, data=("tone.dat", f"{name}.dat"))
    figures.bench_blocker()


def bench_core():
    _, _, result, _ = searched("core", test_on=1)
    print(f"benches: code {result.code} by the {result.rule} rule, tester balance read {result.balance_db():+.3f} dB",
          flush=True)
    receiver_deck("core", "benches/core.spice", {"code": result.code})
    figures.bench_core()


def noise_inputs(results, modelled, code, temperature_c):
    """Inputs of the .noise estimate from the block runs and the model at the chosen code."""
    network = modelled.receiver.network
    ports = results["ports"]
    nodes = ports["nodes"]
    capacitance = np.array(ports["imag"]) / (2 * np.pi * ports["frequency"])

    def coupling(node_a, node_b):
        return -capacitance[nodes.index(node_a), nodes.index(node_b)]

    # Each sampled node's whole capacitance, the smallest of its four paths, and how long it holds
    stages = results["stages"]
    prefixes = ["bb"] + [f"s{stage}" for stage in range(1, len(stages))] + ["pb"]
    whole = [min(network.capacitance[network.index(f"{prefix}_{path}"), network.index(f"{prefix}_{path}")]
                 for path in model.PATH_NAMES)
             for prefix in prefixes]
    lo = results["lo"]
    duty = [model.lo_timing(lo["time_s"], line, lo["vdd"])[0] for line in lo["lo"]]
    lines = [("lo1", "lo4")] + [(phases["lo_i"], phases["lo_q"]) for phases in stages]
    holds = [1 - max(duty[int(line[2:]) - 1] for line in pair) for pair in lines]
    transfers = periodic_noise.node_transfers(network, prefixes)
    gains = modelled.stage_gains_db()
    return {"ron_ohm": 1 / results["switches"]["npath_s"][-1], "c0_f": coupling("bb_ip", "vin_p"),
            "node_c_f": whole, "hold_fraction": holds, "node_gain_db": gains,
            "node_transfer_db": [20 * math.log10(abs(value)) for value in transfers], "pb_gain_db": gains[-1],
            "source_c_f": coupling("pb_ip", stages[-1]["rf_a"]), "code": code, "temperature_c": temperature_c,
            "vdd": results["vdd"]}


def bench_noise():
    runner, results, result, tones = searched("noise", test_on=0, steps=True)
    modelled = tones(result.code)
    temperature_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    inputs = noise_inputs(results, modelled, result.code, temperature_c)
    (runner.folder / "noise_inputs.json").write_text(json.dumps(inputs))
    estimate = noise.estimate(inputs, runner.folder / "noise", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print("noise: nf_db is an estimate from .noise of the linear equivalent and each sampled node's kT/C")
    for line in noise.report(estimate):
        print(line, flush=True)

    analysis = periodic_noise.analyse(modelled.receiver, noise.kelvin(temperature_c), gmc_input=estimate.gmc_input)
    print("noise: nf_periodic_db is an estimate from the model's periodic noise analysis with the Gm-C stage's .noise")
    for line in periodic_noise.report(analysis):
        print(line, flush=True)
    show("nf_difference_db", analysis.nf_db - estimate.nf_db)

    # The periodic estimate at each lower gain step, at the same code
    for step in STEPS[1:]:
        stepped = periodic_noise.analyse(model.Receiver(results, result.code, step=step), noise.kelvin(temperature_c),
                                         gmc_input=estimate.gmc_input)
        show(f"nf_periodic_step{step}_db", stepped.nf_db)


BENCHES = {"model": bench_model, "pipeline": bench_pipeline, "step": bench_step, "window": bench_window, "noise": bench_noise, "trim": bench_trim, "blocker": bench_blocker,
           "core": bench_core}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m atrium.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (SimulationError, MeasurementError, trim.TrimFailure, noise.NoiseError, periodic_noise.PeriodicNoiseError,
            KeyError, OSError) as error:
        print(f"benches: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
