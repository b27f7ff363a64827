#!/usr/bin/env python3
"""Trim window on the model"""

import argparse
import concurrent.futures
import json
import pathlib
import subprocess
import sys
import threading
import tomllib

CONFIG = "benches/corners.toml"
BENCH = "window"
SAMPLE_BENCH = "window_mismatch"
SAMPLES = 5
S11_LIMIT_DB = -10.0
BALANCE_LIMIT_DB = 1.0
S11_MARGIN_DB = 2.0
BALANCE_MARGIN_DB = 0.3
# Paths whose state the table depends on
SOURCES = ["atrium", "spice", "benches", "layout", "rtl", "scripts/trimwindow.py"]

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(f"trimwindow: {text}", flush=True)


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def commit_name():
    name = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES):
        name += " with uncommitted changes"
    return name


def corner_names():
    with open(CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(label, folder, commit):
    """One signoff sim call, and the window record of each run folder under it."""
    if label == "samples":
        bench, arguments = SAMPLE_BENCH, ["--corner", "tt", "--samples", str(SAMPLES)]
    else:
        bench, arguments = BENCH, ["--corner", label]
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", "1", "--out", str(folder)]
    say(f"{label}: start, {' '.join(command)}")
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_suffix(".log"), "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode

    # Read every run folder, failures included
    results = []
    for place in sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir()):
        record_path = place / "window.json"
        where = place.name.replace("_sample_", " sample ")
        if record_path.exists():
            results.append({"where": where, "record": json.loads(record_path.read_text())})
        else:
            results.append({"where": where, "problem": "no window record (block runs failed)"})
    if not results:
        results.append({"where": label, "problem": f"no run folder, signoff sim exited with {status}"})
    expected = SAMPLES if label == "samples" else 1
    if len(results) != expected:
        results.append({"where": label, "problem": f"{len(results)} run folders, not {expected}"})
    for result in results:
        say(f"{label}: {result['where']} done, {result.get('problem') or verdict(result['record'])[1]}")
    record = {"label": label, "commit": commit, "command": " ".join(command), "status": status, "results": results}
    folder.with_suffix(".json").write_text(json.dumps(record, indent=1))
    return label, record


def load_finished(out, labels, commit):
    """Records of earlier runs on the same commit, so that the table can be written in parts."""
    finished = {}
    for label in labels:
        path = out / f"{label}.json"
        if path.exists():
            record = json.loads(path.read_text())
            if record.get("commit") == commit:
                finished[label] = record
    return finished


def in_window(entry):
    return (entry["s11_db"] <= S11_LIMIT_DB and abs(entry["balance_pin_db"]) <= BALANCE_LIMIT_DB
            and abs(entry["balance_tester_db"]) <= BALANCE_LIMIT_DB)


def verdict(record):
    """Cells of the pick and the list of what fails at one corner or sample."""
    entries = record["codes"]
    window = [entry["code"] for entry in entries if in_window(entry)]
    picks = record["picks"]
    misses = []
    flat = picks["flat"]
    if "failure" in flat:
        return None, f"trim fails: {flat['failure']}"
    chosen = entries[flat["code"]]
    s11_margin = S11_LIMIT_DB - chosen["s11_db"]
    pin_margin = BALANCE_LIMIT_DB - abs(chosen["balance_pin_db"])
    tester_margin = BALANCE_LIMIT_DB - abs(chosen["balance_tester_db"])

    # Judge the margins where the window holds a code that keeps both
    keeps = [entry["code"] for entry in entries
             if S11_LIMIT_DB - entry["s11_db"] >= S11_MARGIN_DB
             and min(BALANCE_LIMIT_DB - abs(entry["balance_pin_db"]),
                     BALANCE_LIMIT_DB - abs(entry["balance_tester_db"])) >= BALANCE_MARGIN_DB]
    if flat["code"] not in window:
        misses.append("pick outside the window")
    if s11_margin < S11_MARGIN_DB:
        misses.append(f"S11 margin under {S11_MARGIN_DB:g} dB" + ("" if keeps else ", no code keeps both margins"))
    if min(pin_margin, tester_margin) < BALANCE_MARGIN_DB:
        misses.append(f"balance margin under {BALANCE_MARGIN_DB:g} dB" + ("" if keeps else ", no code keeps both margins"))
    first = max(abs(chosen["first_pin_db"]), abs(chosen["first_tester_db"]))
    if first > BALANCE_LIMIT_DB:
        misses.append(f"first-stage balance over {BALANCE_LIMIT_DB:g} dB (core row)")
    tilted = []
    for name in ("tilt_up", "tilt_down"):
        pick = picks[name]
        if "failure" in pick:
            misses.append(f"trim fails with the source tilted {pick['tilt_db']:+g} dB")
            tilted.append("fails")
            continue
        tilted.append(str(pick["code"]))
        if pick["code"] not in window:
            misses.append(f"pick with the source tilted {pick['tilt_db']:+g} dB outside the window")
    cells = {"window": window, "code": flat["code"], "rule": flat["rule"], "s11": chosen["s11_db"],
             "s11_margin": s11_margin, "pin_margin": pin_margin, "tester_margin": tester_margin,
             "first": first, "tilted": tilted}
    return cells, "; ".join(misses) if misses else "meets both margins"


def codes_text(codes):
    if not codes:
        return "none"
    if codes == list(range(codes[0], codes[-1] + 1)):
        return f"{codes[0]} to {codes[-1]}" if len(codes) > 1 else str(codes[0])
    return ", ".join(str(code) for code in codes)


def write_table(path, order, finished, commit):
    guard = next((result["record"]["guard_db"] for record in finished.values() for result in record["results"]
                  if "record" in result), None)
    lines = [
        "# Trim window",
        "",
        f"This file was generated by `scripts/trimwindow.py` (`make trimwindow`) on commit {commit}. "
        "Every figure comes from the model (`atrium/model.py`), whose parameters come from block runs of that "
        "corner or sample on the schematic with npath, trim_bank and pipe_first as their extracted layouts "
        f"(`signoff sim {CONFIG} {BENCH}`, and `{SAMPLE_BENCH}` for the samples).",
        "",
        "The trim procedure (`atrium/trim.py`) reads both tones at every code from the model, as a tester "
        "reads them through the test buffers, and picks the code with the largest summed magnitude among "
        f"the codes whose tester balance is within the guard band of {guard} dB (`GUARD_DB`), or, where no "
        "code is, the code with the smallest tester balance within 1 dB (the closest rule). "
        f"The window holds the codes with S11 at most {S11_LIMIT_DB:g} dB at 410 MHz and both balance readings "
        f"(over the pin voltage and over the source) within {BALANCE_LIMIT_DB:g} dB. "
        f"A pick keeps its margins when S11 is at most {S11_LIMIT_DB - S11_MARGIN_DB:g} dB and both readings are "
        f"at most {BALANCE_LIMIT_DB - BALANCE_MARGIN_DB:g} dB. "
        "The procedure is run again with the upper tone's source 0.2 dB above the lower's and 0.2 dB below it, "
        "and those picks must stay in the window. "
        "The first-stage balance is the larger of the two readings at the first-stage outputs (s1), "
        "which the core row (`core.balance_db`) reads on the drawn core.",
        "",
        "| Corner or sample | Window | Pick | Rule | S11 at pick (dB) | S11 margin (dB) | Pin balance margin (dB) "
        "| Tester balance margin (dB) | Picks with tilt +0.2 / -0.2 dB | First-stage balance at pick (dB) | What fails |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    per_code = []
    for label in order:
        if label not in finished:
            lines.append(f"| {label} | | | | | | | | | | not run |")
            continue
        for result in finished[label]["results"]:
            if "record" not in result:
                lines.append(f"| {result['where']} | | | | | | | | | | run failed: {result['problem']} |")
                continue
            cells, status = verdict(result["record"])
            entries = result["record"]["codes"]
            per_code.append((result["where"], entries))
            if cells is None:
                window = [entry["code"] for entry in entries if in_window(entry)]
                lines.append(f"| {result['where']} | {codes_text(window)} | | | | | | | | | {status} |")
                continue
            lines.append(f"| {result['where']} | {codes_text(cells['window'])} | {cells['code']} | {cells['rule']} "
                         f"| {cells['s11']:.1f} | {cells['s11_margin']:.1f} | {cells['pin_margin']:.2f} "
                         f"| {cells['tester_margin']:.2f} | {' / '.join(cells['tilted'])} | {cells['first']:.2f} | {status} |")

    # Every code's figures, so that the window can be read off
    for title, key, style in (("S11 at 410 MHz (dB)", "s11_db", "{:.1f}"),
                              ("Tester balance (dB)", "balance_tester_db", "{:+.2f}"),
                              ("Pin balance (dB)", "balance_pin_db", "{:+.2f}"),
                              ("First-stage tester balance (dB)", "first_tester_db", "{:+.2f}")):
        lines += ["", f"## {title} at each code", "",
                  "| Corner or sample | " + " | ".join(str(code) for code in range(16)) + " |",
                  "|---|" + "---|" * 16]
        for where, entries in per_code:
            lines.append(f"| {where} | " + " | ".join(style.format(entry[key]) for entry in entries) + " |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/signoff/trimwindow", help="folder for the signoff runs")
    parser.add_argument("--table", default="doc/trim_window.md")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="signoff runs at once")
    parser.add_argument("--only", help="corners, with commas between them, and 'samples'")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from earlier runs")
    options = parser.parse_args()

    # List the runs, locked and crossed corners first
    everything = corner_names() + ["samples"]
    order = everything
    if options.only:
        chosen = options.only.split(",")
        unknown = [name for name in chosen if name not in everything]
        if unknown:
            parser.error(f"unknown corner {unknown[0]}")
        order = [name for name in everything if name in chosen]
    commit = commit_name()
    out = pathlib.Path(options.out)
    table = pathlib.Path(options.table)
    finished = load_finished(out, everything, commit)
    if options.table_only:
        write_table(table, everything, finished, commit)
        say(f"{len(finished)} of {len(everything)} runs found on commit {commit}, table in {table}")
        return 0 if len(finished) == len(everything) else 1

    # Run them side by side, rewriting the table as each one ends
    say(f"{len(order)} runs on commit {commit}, {options.jobs} at once")
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = [pool.submit(run, label, out / label, commit) for label in order]
        for job in concurrent.futures.as_completed(jobs):
            label, record = job.result()
            finished[label] = record
            write_table(table, everything, finished, commit)
            say(f"{len(finished)} of {len(everything)} runs done, table in {table}")

    # Fail on a run that gave no window, or a part that fails trim
    failed = [label for label in order
              if any("record" not in result or "failure" in result["record"]["picks"]["flat"]
                     for result in finished[label]["results"])]
    if failed:
        say(f"runs without a pick: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
