#!/usr/bin/env python3
"""moucam crossings runner"""

import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys

CONFIG = "signoff/moucam.toml"

# name, corner of the configuration, settings on top of it
# Each setting takes its own --at, because signoff reads commas as a sweep of one setting.
CROSSINGS = [
    ("ss_1v00_85c", "ss_cold", ("vdd=1.0", "temp=85")),
    ("ff_1v32_m20c", "ff_hot", ("vdd=1.32", "temp=-20")),
    ("ff_1v00_85c", "ff_hot", ("vdd=1.0", "temp=85")),
    ("tt_1v00_27c", "tt", ("vdd=1.0", "temp=27")),
    ("tt_1v32_27c", "tt", ("vdd=1.32", "temp=27")),
]

# figures shown for each bench, in table order
FIGURES = {
    "cell_write": ["margin_mv"],
    "periph": ["sl_settle_ns", "write_errors", "read_errors", "read_time_ns"],
    "core": ["search_time_ns", "residual_ua", "wrong_decisions", "extra_edges"],
    "startup": ["errors", "match_time_ns", "mismatch_time_ns", "overlap_word_ua"],
}


class RunError(Exception):
    pass


def progress(message):
    print(f"crossings: {message}", flush=True)


def parse_figures(bench, text):
    """Return {name: value} from the "name = value" lines that a bench's deck prints."""
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [name for name in FIGURES.get(bench, []) if name not in figures]
    if missing:
        raise RunError(f"{bench} printed no {', '.join(missing)}")
    for name in FIGURES.get(bench, []):
        try:
            float(figures[name])
        except ValueError as error:
            raise RunError(f"{bench} printed {name}={figures[name]!r}, not a number") from error
    return figures


def missed_rows(text):
    return [line.strip() for line in text.splitlines() if line.startswith("row ") and " missed" in line]


def run_one(signoff, crossing, corner, settings, bench, out_root):
    out = os.path.join(out_root, f"{crossing}_{bench}")

    # clear the folder, so an older log can never stand in for this run
    shutil.rmtree(out, ignore_errors=True)
    command = [signoff, "sim", CONFIG, bench, "--corner", corner]
    for setting in settings:
        command += ["--at", setting]
    command += ["--samples", "0", "--out", out, "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    text = result.stdout + result.stderr
    with open(os.path.join(out_root, f"{crossing}_{bench}.log"), "w", encoding="utf-8") as handle:
        handle.write(" ".join(command) + "\n" + text)
    # read the figures from the deck's own log, since signoff shortens its summary line
    logs = sorted(glob.glob(os.path.join(out, "spec", bench, "*", "run.log")))
    try:
        if len(logs) != 1:
            raise RunError(f"{bench} left {len(logs)} run logs, not one")
        with open(logs[0], encoding="utf-8", errors="replace") as handle:
            figures = parse_figures(bench, handle.read())
    except RunError as error:
        raise RunError(f"{crossing} {bench}: {error} (exit {result.returncode}, see {out}.log)") from error
    return figures, missed_rows(text)


def table(results):
    columns = [(bench, name) for bench in FIGURES for name in FIGURES[bench]]
    header = ["crossing"] + [f"{bench}.{name}" for bench, name in columns]
    rows = [header, ["---"] * len(header)]
    for crossing, _, _ in CROSSINGS:
        row = [crossing]
        for bench, name in columns:
            entry = results.get((crossing, bench))
            row.append(entry[0][name] if isinstance(entry, tuple) else "no run")
        rows.append(row)
    return "\n".join("| " + " | ".join(row) + " |" for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings of the ranges.")
    parser.add_argument("--out", default="build/run/crossings", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one thread each")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    jobs = [(crossing, corner, settings, bench)
            for crossing, corner, settings in CROSSINGS for bench in FIGURES]
    progress(f"{len(jobs)} runs, {args.jobs} at a time, into {args.out}")

    # run every bench at every crossing
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run_one, args.signoff, *job, args.out): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            crossing, _, settings, bench = futures[future]
            try:
                results[(crossing, bench)] = future.result()
                progress(f"{crossing} {bench} done")
            except (RunError, OSError) as error:
                results[(crossing, bench)] = None
                failures.append(str(error))
                progress(f"{crossing} {bench} could not run: {error}")

    # print the table and every missed row
    print(table(results))
    for (crossing, bench), entry in sorted(results.items(), key=lambda item: str(item[0])):
        if isinstance(entry, tuple):
            for row in entry[1]:
                print(f"{crossing} {bench}: {row}")
    print("Passive corners move nothing here: moucam has no kit resistor or capacitor.")
    if failures:
        for failure in failures:
            print(f"crossings: error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
