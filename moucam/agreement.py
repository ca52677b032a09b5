# moucam model against the core testbench

import os
import re
import subprocess
import sys
from pathlib import Path

from moucam import blocks, model

CORE_DECK = Path("benches/core.sp")

# searches of the core testbench: full matches in 3 and 5, bit 15 and bit 0 mismatched in 4 and 6
CASES = {3: "match", 4: "far", 5: "match", 6: "near"}

SEARCH_LINE = re.compile(r"^search (\d) (match|mismatch): decision (\S+) ns, mm (\S+) ns, ml (\S+) V, sml (\S+) V")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def core_deck(env, root, source=CORE_DECK):
    """The core testbench on signoff's netlist, with the deck's own includes dropped as signoff does."""
    lines = Path(source).read_text().splitlines()
    out = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)", line, re.I)
        if include:
            path = include.group(1)
            if path.startswith("cells/moucam_word"):
                out.append(f".include {root}/{path}")
            elif path.startswith("cells/") or "sg13g2_stdcell" in path:
                continue
            else:
                raise blocks.BenchError(f"the core testbench includes {path}, which this bench cannot place")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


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
        found = FIGURE_LINE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise blocks.BenchError(f"garbled figure line: {line}") from None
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


def errors(model_times, core_times):
    """Error of each case in percent, |model - core| / core."""
    return {case: abs(model_times[case] - core) / core * 100 for case, core in core_times.items()}


def main():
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
        model_times = {"match": match.output * 1e9, "far": single.output * 1e9, "near": single.output * 1e9}
        for name, decision in (("match", match), ("mismatch", single)):
            stages = ", ".join(f"{stage} {t * 1e9:.3f} ns" for stage, t in decision.stages.items())
            print(f"model {name}: {stages}; ML {decision.ml_at_decision:.3f} V, SML {decision.sml_at_decision:.3f} V")
        model_time = max(model_times.values())
        print(f"model_search_time_ns = {model_time:.4f}")
        print(f"model_vd_mv = {match.ml_at_decision * 1e3:.1f}")
        print(f"model_vk_mv = {single.sml_at_decision * 1e3:.1f}")
        sys.stdout.flush()

        # simulate the core testbench on the same netlist
        deck = folder / "core.sp"
        deck.write_text(core_deck(env, root))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "core.log").write_text(log)
        if result.returncode != 0:
            raise blocks.BenchError(f"ngspice failed on {deck} (exit {result.returncode})")
        core_times, levels = read_core(log)
        for case, core in core_times.items():
            print(f"{case}: model {model_times[case]:.3f} ns, core {core:.3f} ns")
        print(f"core_search_time_ns = {max(core_times.values()):.4f}")
        print(f"core_vd_mv = {levels['vd_mv']:.1f}")
        print(f"core_vk_mv = {levels['vk_mv']:.1f}")

        # judge the worst case
        case_errors = errors(model_times, core_times)
        for case, error in case_errors.items():
            print(f"{case}_error_pct = {error:.2f}")
        print(f"search_time_error_pct = {max(case_errors.values()):.2f}")
    except (blocks.BenchError, model.TableError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
