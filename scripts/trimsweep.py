#!/usr/bin/env python3
"""Front end trim code sweep"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

CONFIG = "benches/corners.toml"
BENCH = "frontend"
SAMPLE_BENCH = "frontend_mismatch"
CODES = range(16)
SAMPLES = 5
CODE_RANGE = (2, 13)
S11_LIMIT_DB = -10.0
BALANCE_LIMIT_DB = 1.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SUMMARY = ["best_code", "s11_best_db", "balance_best_db", "s11_code8_db"]

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(f"trimsweep: {text}", flush=True)


def git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True)
    return result.stdout.strip()


def commit_name():
    """Last commit that changed the circuits or the testbenches."""
    name = git("log", "-1", "--format=%h", "--", "spice", "benches")
    if git("status", "--porcelain", "--untracked-files=no", "--", "spice", "benches"):
        name += " with uncommitted changes"
    return name


def corner_names():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return [corner["name"] for corner in config["corner"]]


def read_figures(log):
    """Last value of every `name = number` line in an ngspice log."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def check_figures(figures):
    """Reason why a run's figures are incomplete, or None."""
    wanted = SUMMARY + [f"{name}_c{code}" for code in CODES for name in ("s11_db", "balance_db")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        return f"{len(missing)} figures missing, first {missing[0]}"
    bad = [name for name in wanted if not math.isfinite(figures[name])]
    if bad:
        return f"{bad[0]} is not finite"
    return None


def run(label, bench, arguments, folder, commit):
    """One signoff sim call, then the figures of each run folder under it."""
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", "1", "--out", str(folder)]
    say(f"{label}: start, {' '.join(command)}")
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_suffix(".log"), "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    logs = sorted((folder / "spec" / bench).glob("**/run.log"))
    results = []
    for log in logs:
        where = str(log.parent.relative_to(folder / "spec" / bench))
        figures = read_figures(log)
        problem = check_figures(figures)
        results.append({"where": where, "figures": figures, "problem": problem})
    if not logs:
        results.append({"where": label, "figures": {}, "problem": "no run log"})
    if status != 0:
        for result in results:
            result["problem"] = result["problem"] or f"signoff sim exited with {status}"
    for result in results:
        summary = result["problem"] or (f"best code {result['figures']['best_code']:.0f}, "
                                         f"S11 {result['figures']['s11_best_db']:.1f} dB")
        say(f"{label}: {result['where']} done, {summary}")
    record = {"label": label, "commit": commit, "command": " ".join(command), "results": results}
    folder.with_suffix(".json").write_text(json.dumps(record, indent=1))
    return label, results


def run_split(label, folder, commit, cores, extra):
    """One corner with each code a signoff run of its own, side by side, merged into one sweep."""
    codes = ",".join(str(code) for code in CODES)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", label, "--at", f"only_code={codes}", *extra,
               "-j", str(cores), "--out", str(folder)]
    say(f"{label}: start, {' '.join(command)}")
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_suffix(".log"), "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    logs = sorted((folder / "spec" / BENCH).glob("**/run.log"))
    figures = {}
    for log in logs:
        figures.update(read_figures(log))
    per_code = [f"{name}_c{code}" for code in CODES for name in ("s11_db", "balance_db")]
    if all(name in figures and math.isfinite(figures[name]) for name in per_code):
        best = min(CODES, key=lambda code: figures[f"s11_db_c{code}"])
        figures["best_code"] = float(best)
        figures["s11_best_db"] = figures[f"s11_db_c{best}"]
        figures["balance_best_db"] = figures[f"balance_db_c{best}"]
        figures["s11_code8_db"] = figures["s11_db_c8"]
    problem = check_figures(figures)
    if len(logs) != len(CODES):
        problem = problem or f"{len(logs)} run logs for {len(CODES)} codes"
    if status != 0:
        # A run of one code prints no summary, so signoff cannot judge the rows on the summary
        # (trim_centre and its kin) and exits with 1. That alone is expected; any other row is not.
        others = [line for line in folder.with_suffix(".log").read_text(errors="replace").splitlines()
                  if line.startswith("row ") and not re.search(
                      rf"not measured: {len(CODES)} of {len(CODES)} runs gave no value: .*no line '(" + "|".join(SUMMARY[:3])
                      + r") = number' was printed", line)]
        if status != 1 or others:
            problem = problem or f"signoff sim exited with {status}" + (f": {others[0][:120]}" if others else "")
    result = {"where": label, "figures": figures, "problem": problem}
    summary = problem or f"best code {figures['best_code']:.0f}, S11 {figures['s11_best_db']:.1f} dB"
    say(f"{label}: {len(logs)} code runs done, {summary}")
    record = {"label": label, "commit": commit, "command": " ".join(command), "results": [result], "split": True}
    folder.with_suffix(".json").write_text(json.dumps(record, indent=1))
    return label, [result]


def load_finished(out, order, commit):
    """Results of earlier runs on the same commit, so that a sweep can be run in parts."""
    finished = {}
    for label in order:
        path = out / f"{label}.json"
        if not path.exists():
            continue
        record = json.loads(path.read_text())
        if record.get("commit") == commit:
            finished[label] = record["results"]
    return finished


def status_of(result):
    if result["problem"]:
        return f"failed: {result['problem']}"
    figures = result["figures"]
    notes = []
    if not CODE_RANGE[0] <= figures["best_code"] <= CODE_RANGE[1]:
        notes.append(f"best code outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
    if figures["s11_best_db"] > S11_LIMIT_DB:
        notes.append(f"S11 above {S11_LIMIT_DB:g} dB")
    if figures["balance_best_db"] > BALANCE_LIMIT_DB:
        notes.append(f"balance above {BALANCE_LIMIT_DB:g} dB")
    return "missed: " + ", ".join(notes) if notes else "met"


def write_table(path, order, finished, commit, schematic=True, split=False):
    front_end = "schematic front end" if schematic else "front end with npath, trim_bank and pipe_first extracted"
    lines = [
        "# Trim code sweep",
        "",
        (f"This table was generated by `scripts/trimsweep.py --only {','.join(order)} --split-codes` "
         if split else "This table was generated by `scripts/trimsweep.py` (`make trimsweep`) ")
        + f"from the circuits and testbenches of commit {commit}.",
        f"Each run sweeps all 16 codes of the {front_end} in `benches/blocks/frontend.spice`, "
        f"with tones at 410 and 390 MHz applied together. The best code gives the lowest S11 at 410 MHz. "
        f"It must lie between {CODE_RANGE[0]} and {CODE_RANGE[1]} at every corner and in every sample.",
    ]
    if split:
        lines.append("Each code ran as a signoff run of its own (`--split-codes`), and the script picked the best code "
                     "from the sixteen runs.")
    lines += [
        "",
        "| Corner or sample | Best code | S11 at best (dB) | Balance at best (dB) | S11 at code 8 (dB) | Status |",
        "|---|---|---|---|---|---|",
    ]
    for label in order:
        if label not in finished:
            lines.append(f"| {label} | | | | | not run |")
            continue
        for result in finished[label]:
            name = result["where"].replace("_sample_", " sample ")
            figures = result["figures"]
            cells = []
            for key, style in (("best_code", "{:.0f}"), ("s11_best_db", "{:.1f}"),
                               ("balance_best_db", "{:.2f}"), ("s11_code8_db", "{:.1f}")):
                cells.append(style.format(figures[key]) if key in figures else "")
            lines.append(f"| {name} | " + " | ".join(cells) + f" | {status_of(result)} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/signoff/trimsweep", help="folder for the signoff runs")
    parser.add_argument("--table", default="doc/trim_sweep.md")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="signoff runs at once")
    parser.add_argument("--only", help="corners, with commas between them, and 'samples'")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from earlier runs")
    parser.add_argument("--split-codes", type=int, metavar="CORES",
                        help="run each corner's codes as separate runs on this many cores (not for samples)")
    parser.add_argument("--schematic", action="store_true", help="run the drawn leaves as their schematics")
    options = parser.parse_args()

    # list the runs, locked and crossed corners first
    order = corner_names() + ["samples"]
    if options.only:
        chosen = options.only.split(",")
        unknown = [name for name in chosen if name not in order]
        if unknown:
            parser.error(f"unknown corner {unknown[0]}")
        order = [name for name in order if name in chosen]
    commit = commit_name()
    out = pathlib.Path(options.out)
    say(f"{len(order)} runs of {len(CODES)} codes on commit {commit}, {options.jobs} at once")

    # run them, rewriting the table as each one ends
    everything = corner_names() + ["samples"]
    finished = load_finished(out, everything, commit)
    table = pathlib.Path(options.table)
    extra = ["--schematic"] if options.schematic else []
    split = options.split_codes is not None
    if split and "samples" in order:
        parser.error("--split-codes runs corners, not samples")
    if options.table_only:
        write_table(table, order if split else everything, finished, commit, options.schematic, split)
        say(f"{len(finished)} of {len(everything)} runs found, table in {table}")
        return 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = []
        for label in order:
            if split:
                jobs.append(pool.submit(run_split, label, out / label, commit, options.split_codes, extra))
                continue
            if label == "samples":
                bench, arguments = SAMPLE_BENCH, ["--corner", "tt", "--samples", str(SAMPLES)]
            else:
                bench, arguments = BENCH, ["--corner", label]
            jobs.append(pool.submit(run, label, bench, arguments + extra, out / label, commit))
        for job in concurrent.futures.as_completed(jobs):
            label, results = job.result()
            finished[label] = results
            write_table(table, order if split else everything, finished, commit, options.schematic, split)
            say(f"{len(finished)} of {len(everything)} runs done, table in {table}")

    failures = [label for label in order if any(result["problem"] for result in finished[label])]
    if failures:
        say(f"runs that failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
