# moucam model against the core testbench, or against the whole macro with --macro

import os
import re
import subprocess
import sys
from pathlib import Path

from moucam import blocks, model

CORE_DECK = Path("benches/core.sp")
MACRO_DECK = Path("benches/macro_search.sp")

# files that a deck includes from the project, which no cell of signoff's netlist replaces
PROJECT_INCLUDES = ("cells/moucam_word", "cells/moucam_macro", "benches/", "build/")

# searches of the core testbench: full matches in 3 and 5, bit 15 and bit 0 mismatched in 4 and 6
CASES = {3: "match", 4: "far", 5: "match", 6: "near"}

SEARCH_LINE = re.compile(r"^search (\d) (match|mismatch): decision (\S+) ns, mm (\S+) ns, ml (\S+) V, sml (\S+) V")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def core_deck(env, root, source=CORE_DECK):
    """A testbench on signoff's netlist, with the deck's own copies of cells dropped as signoff does."""
    lines = Path(source).read_text().splitlines()
    out = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)", line, re.I)
        if include:
            path = include.group(1)
            if path.startswith(PROJECT_INCLUDES):
                if not (Path(root) / path).exists():
                    raise blocks.BenchError(f"{source} includes {path}, which is missing")
                out.append(f".include {root}/{path}")
            elif path.startswith("cells/") or "sg13g2_stdcell" in path:
                continue
            else:
                raise blocks.BenchError(f"{source} includes {path}, which this bench cannot place")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def read_figure(line, figures):
    """Add a 'name = number' line to figures, failing on a garbled number."""
    found = FIGURE_LINE.match(line)
    if found:
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise blocks.BenchError(f"garbled figure line: {line}") from None


def read_core(log):
    """Times of the core testbench in ns: the slower match, the far and the near mismatch."""
    searches = {}
    figures = {}
    for line in log.splitlines():
        line = line.strip()
        found = SEARCH_LINE.match(line)
        if found:
            number = int(found.group(1))
            try:
                searches[number] = [float(found.group(k)) for k in (3, 4, 5, 6)]
            except ValueError:
                raise blocks.BenchError(f"garbled search line: {line}") from None
            continue
        read_figure(line, figures)
    missing = [str(k) for k in CASES if k not in searches]
    if missing:
        raise blocks.BenchError("the core testbench printed no search " + ", ".join(missing))
    if "search_time_ns" not in figures:
        raise blocks.BenchError("the core testbench printed no search_time_ns")
    times = {}
    for number, case in CASES.items():
        mm = searches[number][1]
        if not 0 < mm < 50:
            raise blocks.BenchError(f"search {number} of the core testbench has no MM crossing ({mm} ns)")
        times[case] = max(times.get(case, 0.0), mm)
    levels = {"vd_mv": searches[3][2] * 1e3, "vk_mv": searches[4][3] * 1e3}
    return times, levels


MACRO_LINE = re.compile(r"^search (\d+) word (\d+) (match|mismatch): (\S+) ns$")


def read_macro(log):
    """Slowest MM edge of the whole macro in ns, of the matches and of the single-bit mismatches."""
    times = {}
    figures = {}
    for line in log.splitlines():
        line = line.strip()
        found = MACRO_LINE.match(line)
        if found:
            try:
                took = float(found.group(4))
            except ValueError:
                raise blocks.BenchError(f"garbled search line: {line}") from None
            if not 0 < took < 10:
                raise blocks.BenchError(f"MM edge out of its cycle: {line}")
            case = "match" if found.group(3) == "match" else "single"
            times[case] = max(times.get(case, 0.0), took)
            continue
        read_figure(line, figures)
    for name in ("search_time_ns", "search_errors", "late_edges"):
        if name not in figures:
            raise blocks.BenchError(f"the macro testbench printed no {name}")
    if figures["search_errors"] != 0:
        raise blocks.BenchError(f"the macro decided {figures['search_errors']:.0f} MM lines wrong")
    missing = [case for case in ("match", "single") if case not in times]
    if missing or figures["search_time_ns"] >= 100:
        raise blocks.BenchError("the macro testbench timed no " + " and no ".join(missing or ["edge"]))
    return times, figures


def errors(model_times, core_times):
    """Error of each case in percent, |model - core| / core."""
    return {case: abs(model_times[case] - core) / core * 100 for case, core in core_times.items()}


def simulate(env, root, folder, source):
    """Run a testbench on signoff's netlist in the run folder and return its log."""
    deck = folder / source.name
    deck.write_text(core_deck(env, root, source))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise blocks.BenchError(f"ngspice failed on {deck} (exit {result.returncode})")
    return log


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    against_macro = arguments == ["--macro"]
    if arguments and not against_macro:
        print(f"model: unknown arguments {' '.join(arguments)}; the only one is --macro", file=sys.stderr)
        return 2
    try:
        env = blocks.environment()
        root = os.getcwd()
        folder = Path(env["SIGNOFF_DIR"])
        print(f"model: {env['SIGNOFF_CORNER']} ({env['SIGNOFF_PROCESS']}, {env['vdd']} V, {env['temp']} C)")

        # fit the model to the block benches at this corner
        tables, caps = blocks.measure(env, folder, root)
        parameters = model.Parameters.from_blocks(tables, caps, env["vdd"])
        match = model.decide(parameters, 0)
        single = model.decide(parameters, 1)
        model_times = {"match": match.output * 1e9, "far": single.output * 1e9, "near": single.output * 1e9,
                       "single": single.output * 1e9}
        for name, decision in (("match", match), ("mismatch", single)):
            stages = ", ".join(f"{stage} {t * 1e9:.3f} ns" for stage, t in decision.stages.items())
            print(f"model {name}: {stages}; ML {decision.ml_at_decision:.3f} V, SML {decision.sml_at_decision:.3f} V")
        model_time = max(model_times.values())
        print(f"model_search_time_ns = {model_time:.4f}")
        print(f"model_vd_mv = {match.ml_at_decision * 1e3:.1f}")
        print(f"model_vk_mv = {single.sml_at_decision * 1e3:.1f}")
        sys.stdout.flush()

        if against_macro:
            # simulate the whole macro on the same netlist
            log = simulate(env, root, folder, MACRO_DECK)
            reference, figures = read_macro(log)
            for case, time in reference.items():
                print(f"{case}: model {model_times[case]:.3f} ns, macro {time:.3f} ns")
            print(f"macro_search_time_ns = {max(reference.values()):.4f}")
            print(f"macro_late_edges = {figures['late_edges']:.0f}")
        else:
            # simulate the core testbench on the same netlist
            log = simulate(env, root, folder, CORE_DECK)
            reference, levels = read_core(log)
            for case, core in reference.items():
                print(f"{case}: model {model_times[case]:.3f} ns, core {core:.3f} ns")
            print(f"core_search_time_ns = {max(reference.values()):.4f}")
            print(f"core_vd_mv = {levels['vd_mv']:.1f}")
            print(f"core_vk_mv = {levels['vk_mv']:.1f}")

        # judge the worst case
        case_errors = errors(model_times, reference)
        for case, error in case_errors.items():
            print(f"{case}_error_pct = {error:.2f}")
        print(f"search_time_error_pct = {max(case_errors.values()):.2f}")
    except (blocks.BenchError, model.TableError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
