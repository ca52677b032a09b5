#!/usr/bin/env python3
"""Datasheet figures"""

import argparse
import io
import math
import os
import re
import shutil
import subprocess
import sys

SEARCH_TIME_LIMIT_NS = 3.0
SEARCH_TIME_STRETCH_NS = 2.2
ENERGY_LIMIT_FJ = 7 * 256
CYCLE_NS = 10.0

# core testbench searches shown in the waveform figure, by the cycle they start in
MATCH_CYCLE = 3
FAR_BIT_CYCLE = 4

POINT_PATTERN = re.compile(
    r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)"
    r"(?:_sample_(?P<sample>\d+))?$")

ENERGY_PARTS = [
    ("energy_sl_drivers_fj", "search-line drivers"),
    ("energy_control_fj", "search control\nand its lines"),
    ("energy_encoder_clock_fj", "encoder and clock"),
    ("energy_words_fj", "16 words (match lines,\nDMLSA, reset, hold stages)"),
]

# probe the drawn core by its extracted net names, in which node d is labelled xsense_d
WAVE_NODES = [
    ("search_en", "v(search_en)"),
    ("ML", "v(xw.ml)"),
    ("SML", "v(xw.sml)"),
    ("KP", "v(xw.xcore.kp)"),
    ("d", "v(xw.xcore.xsense_d)"),
    ("SP", "v(xw.xcore.sp)"),
    ("MISMATCH", "v(xw.xcore.mismatch)"),
    ("MM", "v(mm)"),
]


class DatasheetError(Exception):
    pass


def report(message):
    print(f"datasheet_plots: {message}", flush=True)


# parse the figures that a testbench prints

def read_figures(log_path, names):
    if not os.path.isfile(log_path):
        raise DatasheetError(f"{log_path}: no such log")
    with open(log_path, errors="replace") as log:
        lines = log.read().splitlines()
    figures = {}
    for name in names:
        pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$")
        found = [match.group(1) for match in map(pattern.match, lines) if match]
        if not found:
            raise DatasheetError(f"{log_path}: no line '{name} = ...'")
        if len(found) > 1:
            raise DatasheetError(f"{log_path}: '{name}' is printed {len(found)} times")
        figures[name] = parse_number(found[0], f"{log_path}: {name}")
    return figures


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def parse_point(name):
    match = POINT_PATTERN.match(name)
    if not match:
        return None
    sample = match.group("sample")
    return {
        "corner": match.group("corner"),
        "process": match.group("corner").split("_")[0],
        "temp": float(match.group("temp")),
        "vdd": float(match.group("vdd")),
        "sample": int(sample) if sample is not None else None,
    }


def bench_folder(run_dir, bench):
    if not os.path.isdir(run_dir):
        raise DatasheetError(f"{run_dir}: no such run folder")
    folder = os.path.join(run_dir, "spec", bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{run_dir}: no {bench} testbench runs under spec/{bench}")
    return folder


def read_core_sweep(run_dir):
    folder = bench_folder(run_dir, "core")
    points = []
    for name in sorted(os.listdir(folder)):
        point = parse_point(name)
        if point is None or point["sample"] is not None:
            continue
        figures = read_figures(os.path.join(folder, name, "run.log"),
                               ["search_time_ns", "wrong_decisions"])
        point.update(figures)
        points.append(point)
    if not points:
        raise DatasheetError(f"{run_dir}: no core point with a supply and temperature in its name")
    return points


def read_energy(run_dir):
    folder = bench_folder(run_dir, "energy")
    runs = sorted(os.listdir(folder))
    if len(runs) != 1:
        raise DatasheetError(f"{folder}: expected one energy run, found {len(runs)}")
    names = [name for name, _ in ENERGY_PARTS] + ["energy_total_fj", "fj_per_bit"]
    figures = read_figures(os.path.join(folder, runs[0], "run.log"), names)
    parts = sum(figures[name] for name, _ in ENERGY_PARTS)
    if abs(parts - figures["energy_total_fj"]) > 0.01 * abs(figures["energy_total_fj"]):
        raise DatasheetError(f"{folder}: the parts add up to {parts:.1f} fJ, "
                             f"not the printed total {figures['energy_total_fj']:.1f} fJ")
    figures["corner"] = runs[0]
    return figures


def read_samples(run_dir):
    folder = bench_folder(run_dir, "core")
    samples = {}
    for name in sorted(os.listdir(folder)):
        point = parse_point(name)
        if point is None or point["sample"] is None:
            continue
        figures = read_figures(os.path.join(folder, name, "run.log"),
                               ["search_time_ns", "wrong_decisions"])
        samples.setdefault(point["temp"], []).append(
            (point["sample"], figures["search_time_ns"], int(figures["wrong_decisions"])))
    if not samples:
        raise DatasheetError(f"{run_dir}: no mismatch sample of the core testbench")
    for values in samples.values():
        values.sort()
    return samples


# write the waveforms of one core point

def add_wrdata(deck, nodes, output):
    lines = deck.splitlines()
    tran = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\s", line)]
    if len(tran) != 1:
        raise DatasheetError(f"the deck has {len(tran)} tran lines, expected exactly one")
    index = tran[0]
    vectors = " ".join(nodes)
    lines[index + 1:index + 1] = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} {vectors}",
    ]
    lines.insert(index, f"save {vectors}")
    return "\n".join(lines) + "\n"


def write_waves(run_dir, point, out_dir):
    source = os.path.join(bench_folder(run_dir, "core"), point)
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(source, name)):
            raise DatasheetError(f"{source}: no {name}")
    spice_dir = os.path.join(run_dir, "spice")
    if not os.path.isfile(os.path.join(spice_dir, ".spiceinit")):
        raise DatasheetError(f"{spice_dir}: no .spiceinit")
    if shutil.which("ngspice") is None:
        raise DatasheetError("ngspice is not installed")

    os.makedirs(out_dir, exist_ok=True)
    shutil.copy(os.path.join(source, "cells.spice"), out_dir)
    with open(os.path.join(source, "run.sp")) as deck:
        text = add_wrdata(deck.read(), [vector for _, vector in WAVE_NODES], "waves.txt")
    with open(os.path.join(out_dir, "run.sp"), "w") as deck:
        deck.write(text)

    report(f"running ngspice on {point} in {out_dir}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(spice_dir))
    with open(os.path.join(out_dir, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out_dir, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise DatasheetError(f"{out_dir}/run.log: ngspice exited with {result.returncode}")
    figures = read_figures(os.path.join(out_dir, "run.log"), ["search_time_ns", "wrong_decisions"])
    report(f"{point}: search_time_ns = {figures['search_time_ns']:g}, "
           f"wrong_decisions = {figures['wrong_decisions']:g}")
    return os.path.join(out_dir, "waves.txt")


# read the waveforms back

def read_waves(path, columns):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such waveform file")
    with open(path) as data:
        header = data.readline().split()
        rows = [line.split() for line in data if line.strip()]
    if not header or header[0] != "time":
        raise DatasheetError(f"{path}: the first line is not a header starting with 'time'")
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise DatasheetError(f"{path}: no data")
    waves = {name: [] for name in ["time"] + list(columns)}
    positions = {name: header.index(name) for name in waves}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(row)} values under {len(header)} columns")
        for name, position in positions.items():
            waves[name].append(parse_number(row[position], f"{path}:{number}"))
    times = waves["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DatasheetError(f"{path}: time does not increase")
    return waves


def rising_crossing(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if low < level <= high:
            fraction = (level - low) / (high - low)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise DatasheetError(f"no rising crossing of {level:g} after {after:g}")


# draw the figures

def volts(value):
    return f"{value:.1f}" if round(value, 1) == value else f"{value:.2f}"


def setup_matplotlib():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, path):
    from PIL import Image

    # reduce to a palette of 128 colours, which keeps each figure well under 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=128).save(path, optimize=True)
    report(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_search_time(pyplot, points, runs, path):
    figure, axes = pyplot.subplots(figsize=(8, 5))
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}
    for process in ["tt", "ss", "ff", "sf", "fs"]:
        for temp, style in ((-20.0, "o-"), (85.0, "s--")):
            chosen = sorted((p["vdd"], p["search_time_ns"]) for p in points
                            if p["process"] == process and p["temp"] == temp)
            if not chosen:
                raise DatasheetError(f"no core point at {process}, {temp:g} C")
            axes.plot([v for v, _ in chosen], [t for _, t in chosen], style,
                      color=colours[process], label=f"{process}, {temp:g} C")
    axes.axhline(SEARCH_TIME_LIMIT_NS, color="black", linewidth=1.2)
    axes.text(1.005, SEARCH_TIME_LIMIT_NS + 0.04, "limit 3.0 ns")
    axes.axhline(SEARCH_TIME_STRETCH_NS, color="grey", linestyle=":")
    axes.text(1.25, SEARCH_TIME_STRETCH_NS + 0.04, "stretch 2.2 ns", color="grey")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("search time, SEARCH_EN to MM (ns)")
    axes.set_xticks([1.0, 1.2, 1.32])
    axes.set_ylim(0, 3.3)
    axes.set_title("Search time, extracted core, nominal models", fontsize=10)
    axes.legend(ncol=5, fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, "runs " + ", ".join(runs), fontsize=6)
    save(pyplot, figure, path)


def plot_energy(pyplot, energy, run, path):
    figure, axes = pyplot.subplots(figsize=(8, 5))
    labels = [label for _, label in ENERGY_PARTS]
    values = [energy[name] for name, _ in ENERGY_PARTS]
    bars = axes.barh(labels, values, color="tab:blue")
    for bar, value in zip(bars, values):
        axes.text(bar.get_width() + 15, bar.get_y() + bar.get_height() / 2, f"{value:.0f} fJ",
                  va="center")
    axes.invert_yaxis()
    axes.set_xlim(0, max(values) * 1.25)
    axes.set_xlabel("energy per search (fJ)")
    axes.set_title(f"Search energy at {energy['corner']}, extracted core: "
                   f"{energy['energy_total_fj']:.0f} fJ a search, {energy['fj_per_bit']:.2f} fJ/bit "
                   f"(limit {ENERGY_LIMIT_FJ} fJ, 7 fJ/bit)", fontsize=10)
    figure.text(0.01, 0.01, f"run {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(pyplot, figure, path)


def plot_waves(pyplot, waves, vdd, label, run, path):
    figure, grid = pyplot.subplots(2, 2, figsize=(8, 5), sharex=True, sharey="row")
    times = waves["time"]
    for column, (cycle, title) in enumerate(((MATCH_CYCLE, "full match"),
                                             (FAR_BIT_CYCLE, "mismatch at bit 15"))):
        start = rising_crossing(times, waves["v(search_en)"], vdd / 2, cycle * CYCLE_NS * 1e-9)
        if start > (cycle + 1) * CYCLE_NS * 1e-9:
            raise DatasheetError(f"SEARCH_EN does not rise in cycle {cycle}")
        shown = [i for i, t in enumerate(times) if -0.5e-9 <= t - start <= 3.5e-9]
        shifted = [(times[i] - start) * 1e9 for i in shown]
        for row, names in enumerate((("ML", "SML", "KP", "d"), ("SP", "MISMATCH", "MM"))):
            axes = grid[row][column]
            for name in names:
                vector = dict(WAVE_NODES)[name]
                axes.plot(shifted, [waves[vector][i] for i in shown], label=name)
            axes.axvline(0, color="grey", linewidth=0.8)
            axes.legend(fontsize=7, loc="center right")
        grid[0][column].set_title(title, fontsize=10)
        grid[1][column].set_xlabel("time after SEARCH_EN (ns)")
    grid[0][0].set_ylabel("V")
    grid[1][0].set_ylabel("V")
    figure.suptitle(f"Word waveforms at {label}, extracted core, run {run}", fontsize=10)
    figure.tight_layout()
    save(pyplot, figure, path)


def plot_samples(pyplot, samples, run, path):
    figure, axes = pyplot.subplots(figsize=(8, 5))
    temps = sorted(samples)
    for row, temp in enumerate(temps):
        values = samples[temp]
        right = [time for _, time, wrong in values if wrong == 0]
        late = [(number, time) for number, time, wrong in values if wrong > 0]
        axes.plot(right, [row] * len(right), "o", color="tab:blue", alpha=0.6,
                  label="no wrong decision" if row == 0 else None)
        for number, time in late:
            axes.plot([time], [row], "x", color="tab:red", markersize=9, markeredgewidth=2)
            axes.annotate(f"sample {number}", (time, row), textcoords="offset points",
                          xytext=(-20, 10), color="tab:red", fontsize=8)
    axes.plot([], [], "x", color="tab:red", label="wrong decision")
    axes.axvline(SEARCH_TIME_LIMIT_NS, color="black", linewidth=1.2)
    axes.text(SEARCH_TIME_LIMIT_NS + 0.02, len(temps) - 0.6, "limit 3.0 ns")
    axes.set_yticks(range(len(temps)))
    axes.set_yticklabels([f"{temp:g} C\n{len(samples[temp])} samples" for temp in temps])
    axes.set_ylim(-0.7, len(temps) - 0.3)
    axes.set_xlabel("search time, SEARCH_EN to MM (ns)")
    axes.set_title("Search time over mismatch samples, ss, 1.0 V, extracted core", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    figure.text(0.01, 0.01, f"run {run}", fontsize=6)
    save(pyplot, figure, path)


def make_plots(arguments):
    wave_point = parse_point(arguments.wave_point)
    if wave_point is None or wave_point["sample"] is not None:
        raise DatasheetError(f"'{arguments.wave_point}' is not a core point with a supply and temperature")
    points = []
    for run in arguments.core_runs:
        report(f"reading core points of {run}")
        points.extend(read_core_sweep(run))
    report(f"reading the energy run {arguments.energy_run}")
    energy = read_energy(arguments.energy_run)
    report(f"reading waveforms from {arguments.wave}")
    waves = read_waves(arguments.wave, [vector for _, vector in WAVE_NODES])
    report(f"reading mismatch samples of {arguments.samples_run}")
    samples = read_samples(arguments.samples_run)
    for temp, values in sorted(samples.items()):
        report(f"{len(values)} samples at {temp:g} C, search time {min(v[1] for v in values):.3f} "
               f"to {max(v[1] for v in values):.3f} ns, "
               f"{sum(1 for v in values if v[2] > 0)} with a wrong decision")

    pyplot = setup_matplotlib()
    os.makedirs(arguments.out, exist_ok=True)
    plot_search_time(pyplot, points, arguments.core_runs,
                     os.path.join(arguments.out, "datasheet_search_time.png"))
    plot_energy(pyplot, energy, arguments.energy_run,
                os.path.join(arguments.out, "datasheet_energy.png"))
    plot_waves(pyplot, waves, wave_point["vdd"],
               f"{wave_point['process']}, {volts(wave_point['vdd'])} V, {wave_point['temp']:g} C",
               os.path.dirname(arguments.wave) or ".", os.path.join(arguments.out, "datasheet_waves.png"))
    plot_samples(pyplot, samples, arguments.samples_run,
                 os.path.join(arguments.out, "datasheet_samples.png"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    wave = commands.add_parser("wave")
    wave.add_argument("--run", required=True)
    wave.add_argument("--point", required=True)
    wave.add_argument("--out", required=True)
    plots = commands.add_parser("plots")
    plots.add_argument("--core-runs", nargs="+", required=True)
    plots.add_argument("--energy-run", required=True)
    plots.add_argument("--wave", required=True)
    plots.add_argument("--wave-point", required=True)
    plots.add_argument("--samples-run", required=True)
    plots.add_argument("--out", required=True)
    arguments = parser.parse_args()

    try:
        if arguments.command == "wave":
            write_waves(arguments.run, arguments.point, arguments.out)
        else:
            make_plots(arguments)
    except DatasheetError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
