# moucam block benches

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from moucam import model

# points on each voltage axis of a current table, 0 to VDD
POINTS = 17

# biases at which each node's capacitance is taken, as shares of VDD
CAP_BIASES = (0.1, 0.3, 0.5, 0.7, 0.9)

# ramp of the coupling benches, up and back down
# The charge that a full edge moves into a neighbour is half the difference of the two ramps'
# integrals, in which the DC current through the neighbour's source cancels.
RAMP_S = 1e-9

# small-signal frequency of the capacitance benches
CAP_HZ = 1e8

# wire of one array-wide line, 16 word rows of 4.94 um at 0.2 fF per um
LINE_WIRE_F = 15.8e-15

# nodes of the extracted core that the benches force, each labelled in the layout
CORE_NODES = ("ML", "SML", "kp", "sp", "mismatch", "xsense_search", "xsense_d",
              "xhold_qb", "xhold_held", "xhold_spb")

# encoder gates on the heaviest MM input, as the synthesised encoder places them on MM8
ENCODER_LOAD = """XE14 e14 mm venc venc venc sg13g2_nand2_1
XE27 e27 mm venc venc venc venc venc sg13g2_nand4_1
XE35 e35 venc 0 mm venc 0 sg13g2_o21ai_1
XE54 e54 mm venc 0 venc 0 sg13g2_a21oi_1
XE55 e55 mm 0 venc 0 sg13g2_nor2_1
CMM mm 0 {wire}"""

# current tables: name, forced node of the output, input source, context (source values in VDD)
# Each table is the current into its output node from the circuit, over input (rows) and output
# (columns), with every other forced node held at its value during that stage.
TABLES = {
    "senb": ("VSENBC", "VEN", {}),
    "search": ("VSEARCH", "VSENB", {"VSEARCH": 0, "VSP": 0, "VMIS": 0}),
    "ml": ("VML", "VSEARCH", {"VSML": 0, "VMIS": 0, "VSP": 0, "VSENB": 0}),
    "switch": ("VSML", "VML", {"VSEARCH": 1, "VSLA": 1}),
    "d": ("VD", "VML", {"VSEARCH": 1, "VSENB": 0, "VSP": 0, "VMIS": 0}),
    "d_sink": ("VD", "VSEARCH", {"VML": 1, "VSENB": 0, "VSP": 0, "VMIS": 0}),
    "kp": ("VKP", "VSML", {"VSEARCH": 1, "VSENB": 0, "VMIS": 0}),
    "kp_sink": ("VKP", "VSEARCH", {"VSML": 1, "VSENB": 0, "VMIS": 0}),
    "latch": ("VKP", "VMIS", {"VSEARCH": 1, "VSENB": 0, "VSML": 1}),
    "mismatch": ("VMIS", "VKP", {"VSEARCH": 1, "VSENB": 0}),
    "sp": ("VSP", "VD", {"VSEARCH": 1, "VSENB": 0, "VMIS": 0}),
    "spb": ("VSPB", "VSP", {"VSENB": 0}),
    "set": ("VQB", "VMIS", {"VSPB": 1, "VHELD": 0}),
    "clear": ("VQB", "VSPB", {"VMIS": 0, "VHELD": 1}),
    "mm": ("VMM", "VQB", {}),
}

# values of the forced sources outside their own table, in VDD
REST = {"VEN": 1, "VSENB": 0, "VSENBC": 1, "VSEARCH": 1, "VML": 0, "VSML": 0, "VD": 1, "VKP": 1,
        "VMIS": 0, "VSP": 0, "VSPB": 1, "VQB": 0, "VHELD": 1, "VMM": 0, "VSLA": 0}

# capacitance benches: parameter, source, context
CAPS = {
    "c_senb_word": ("VSENB", {}),
    "c_senb_ctrl": ("VSENBC", {}),
    "c_search": ("VSEARCH", {"VSENB": 0}),
    "c_ml": ("VML", {"VSEARCH": 1}),
    "c_sml": ("VSML", {"VSEARCH": 1}),
    "c_d": ("VD", {"VSEARCH": 1}),
    "c_kp": ("VKP", {"VSEARCH": 1}),
    "c_mismatch": ("VMIS", {}),
    "c_sp": ("VSP", {}),
    "c_spb": ("VSPB", {}),
    "c_qb": ("VQB", {}),
    "c_mm": ("VMM", {}),
    "c_sl_word": ("VSL4", {}),
    "c_mlrst_word": ("VRST", {}),
    "c_mlrstb_word": ("VRSTB", {}),
    "c_sen_word": ("VSEN", {}),
}


# coupling benches: parameter k_A_B, the charge drawn into node B per volt on node A
# Only the two edges that start a search are taken: SEARCH_EN into SENB, and MLRSTB, which lifts
# the floating KP above VDD at the end of the reset.
COUPLINGS = {"k_en_senb": ("VEN", "VSENBC"), "k_mlrstb_kp": ("VRSTB", "VKP")}


class BenchError(RuntimeError):
    pass


def environment():
    """Read the corner that signoff sets, failing on anything missing."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_PROCESS", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["temp"] = float(env["SIGNOFF_TEMP"])
    return env


def check_netlist(path):
    """Fail unless the netlist holds the extracted core with every forced node."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt moucam_core .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{path} holds no moucam_core")
    body = match.group(0)
    for node in CORE_NODES:
        if not re.search(r"\s" + re.escape(node) + r"(\s|$)", body, re.M):
            raise BenchError(f"moucam_core in {path} has no node {node}")


def axis(vdd, points=POINTS):
    return np.linspace(0.0, vdd, points)


def value(share, vdd):
    return f"{share * vdd:.6g}"


def sources(vdd):
    """Forcing sources on the core's nodes, at their rest values."""
    prefix = "xc."
    nodes = {"VSEARCH": prefix + "xsense_search", "VD": prefix + "xsense_d", "VKP": prefix + "kp",
             "VMIS": prefix + "mismatch", "VSP": prefix + "sp", "VSPB": prefix + "xhold_spb",
             "VQB": prefix + "xhold_qb", "VHELD": prefix + "xhold_held"}
    lines = [f"{name} {node} 0 {value(REST[name], vdd)}" for name, node in nodes.items()]
    return lines


def table_deck(env):
    """Deck of the DC current tables on the extracted core and the control block."""
    vdd = env["vdd"]
    step = vdd / (POINTS - 1)
    lines = [
        "moucam block benches: current tables",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        "* core with every SL and SLB low but bit 0's, which closes its match switch when high",
        f"VDD vdd 0 {vdd}",
        "VRST mlrst 0 0",
        f"VRSTB mlrstb 0 {vdd}",
        f"VSEN sen 0 {vdd}",
        "VSENB senb 0 0",
        "VWL wl 0 0",
        f"VBL bl 0 {vdd}",
        "VSLA sla 0 0",
        "XC mlrst mlrstb sen senb mm ml sml wl wl bl bl bl bl bl bl bl bl sla 0 0 0 sla 0 0 0"
        " bl bl bl bl vdd 0 moucam_core",
        "VML ml 0 0",
        "VSML sml 0 0",
        "VMM mm 0 0",
        *sources(vdd),
        "",
        "* control block driving its SENB output into a forced node",
        "VEN en 0 0",
        f"VSENBC senbc 0 {vdd}",
        "XCTRL 0 en senc senbc mlrstbc vdd 0 moucam_ctrl",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
    ]
    for name, (out, into, context) in TABLES.items():
        rest = dict(REST)
        rest.update(context)
        for source, share in rest.items():
            lines.append(f"alter {source} dc = {value(share, vdd)}")
        lines.append(f"dc {out} 0 {vdd:.6g} {step:.8g} {into} 0 {vdd:.6g} {step:.8g}")
        lines.append(f"wrdata table_{name}.txt i({out})")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def cap_deck(env, root):
    """Deck of the node capacitances and couplings on one word with its loads."""
    vdd = env["vdd"]
    drivers = sorted({source for source, reader in COUPLINGS.values()})
    lines = [
        "moucam block benches: node capacitances",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {root}/cells/moucam_word.sp",
        "",
        "* one word, every search line low but bit 4's",
        f"VDD vdd 0 {vdd}",
        f"VENC venc 0 {vdd}",
        "VRST mlrst 0 0",
        f"VSEN sen 0 {vdd}",
        "VWL wl 0 0",
        f"VBL bl 0 {vdd}",
        "VSL4 sl4 0 0",
        "XW mlrst mlrstb sen senb mm wl wl" + " bl" * 32 + " 0 0 0 0 sl4" + " 0" * 11
        + " 0" * 16 + " bl" * 16 + " vdd 0 moucam_word",
        "",
        "* MM load of the encoder",
        ENCODER_LOAD.format(wire=f"{LINE_WIRE_F:.4g}"),
        "",
        "* control block on its own SENB node",
        "XCTRL 0 en senc senbc mlrstbc vdd 0 moucam_ctrl",
        "",
        "* force each node through a ramp that a coupling bench switches on",
        f"VTRI tri 0 PWL(0 0 {RAMP_S:.4g} 1 {2 * RAMP_S:.4g} 0)",
    ]
    nodes = {"VSENB": "senb", "VRSTB": "mlrstb", "VML": "xw.ml", "VSML": "xw.sml", "VMM": "mm", "VEN": "en",
             "VSENBC": "senbc"}
    prefix = "xw.xcore."
    nodes.update({"VSEARCH": prefix + "xsense_search", "VD": prefix + "xsense_d", "VKP": prefix + "kp",
                  "VMIS": prefix + "mismatch", "VSP": prefix + "sp", "VSPB": prefix + "xhold_spb",
                  "VQB": prefix + "xhold_qb", "VHELD": prefix + "xhold_held"})
    rest = {name: share for name, share in REST.items() if name != "VSLA"}
    rest["VRSTB"] = 1
    for name, node in nodes.items():
        lines.append(f"{name} {node} {name.lower()}_ramp {value(rest[name], vdd)}")
        lines.append(f"E{name[1:]} {name.lower()}_ramp 0 tri 0 0")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option numdgt=8",
    ]
    base = {"VRST": 0, "VSEN": 1, "VSL4": 0}
    for name, (source, context) in CAPS.items():
        for bias in CAP_BIASES:
            for other, share in {**base, **rest, **context}.items():
                lines.append(f"alter {other} dc = {value(share, vdd)}")
            lines.append(f"alter {source} dc = {value(bias, vdd)}")
            lines.append(f"alter {source} ac = 1")
            lines.append(f"ac lin 1 {CAP_HZ:.6g} {CAP_HZ:.6g}")
            lines.append(f"let cap = -imag(i({source}))/(2*pi*{CAP_HZ:.6g})")
            lines.append(f'echo "cap {name} {bias} $&cap"')
            lines.append(f"alter {source} ac = 0")
    for driver in drivers:
        readers = [(name, reader) for name, (source, reader) in COUPLINGS.items() if source == driver]
        if not readers:
            continue
        for other, share in {**base, **rest}.items():
            lines.append(f"alter {other} dc = {value(share, vdd)}")
        lines.append(f"alter {driver} dc = 0")
        lines.append(f"alter E{driver[1:]} gain = {vdd:.6g}")
        lines.append(f"tran {RAMP_S / 100:.4g} {2 * RAMP_S:.4g}")
        for name, reader in readers:
            lines.append(f"meas tran up integ i({reader}) from=0 to={RAMP_S:.4g}")
            lines.append(f"meas tran down integ i({reader}) from={RAMP_S:.4g} to={2 * RAMP_S:.4g}")
            lines.append(f"let cap = (up - down)/(2*{vdd:.6g})")
            lines.append(f'echo "couple {name} 1 $&cap"')
        lines.append(f"alter E{driver[1:]} gain = 0")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(text, folder, name):
    """Run one deck in ngspice and return its log, failing on any error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode})")
    for line in log.splitlines():
        if re.search(r"\berror\b|singular matrix|timestep too small|no convergence", line, re.I):
            raise BenchError(f"ngspice reported on {deck}: {line.strip()}")
    return log


def read_table(path, vdd, points=POINTS):
    """Read one 2-D sweep as an array over (input, output), checking its shape and grid."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or not re.match(r"^[A-Za-z]", rows[0][0]):
        raise BenchError(f"{path} has no header")
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path} holds a garbled line: {error}") from None
    if data.ndim != 2 or data.shape != (points * points, 2):
        raise BenchError(f"{path} holds {data.shape} values, not {points * points} rows of 2")
    grid = axis(vdd, points)
    sweep = data[:, 0].reshape(points, points)
    if not np.allclose(sweep, np.tile(grid, (points, 1)), atol=1e-6 * vdd + 1e-9):
        raise BenchError(f"{path} is not on the 0 to {vdd} V grid of {points} points")
    if not np.all(np.isfinite(data[:, 1])):
        raise BenchError(f"{path} holds a value that is not finite")
    return data[:, 1].reshape(points, points)


CAP_LINE = re.compile(r"^(cap|couple) (\w+) ([0-9.]+) (\S+)$")


def read_caps(log):
    """Collect the capacitance and coupling lines of a log into a curve each, failing on gaps.

    A node's capacitance must be positive. A coupling can be negative where an unforced node
    between the two (SEARCHB, the tail) moves against the driven one.
    """
    found = {}
    for line in log.splitlines():
        if not line.startswith(("cap ", "couple ")):
            continue
        match = CAP_LINE.match(line.strip())
        if not match:
            raise BenchError(f"garbled capacitance line: {line.strip()}")
        try:
            farad = float(match.group(4))
        except ValueError:
            raise BenchError(f"garbled capacitance line: {line.strip()}") from None
        node = match.group(1) == "cap"
        if not math.isfinite(farad) or abs(farad) > 1e-12 or (node and farad <= 0):
            raise BenchError(f"capacitance out of range: {line.strip()}")
        found.setdefault(match.group(2), {})[float(match.group(3))] = farad
    curves = {}
    for names, biases in ((CAPS, CAP_BIASES), (COUPLINGS, (1.0,))):
        for name in names:
            points = found.get(name, {})
            if sorted(points) != sorted(biases):
                raise BenchError(f"capacitance {name} is missing at some bias")
            curves[name] = np.array([points[bias] for bias in biases])
    return curves


def measure(env, folder, root):
    """Run the block benches at this corner and return the tables and capacitance curves."""
    check_netlist(env["SIGNOFF_NETLIST"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(table_deck(env), folder, "blocks_tables")
    tables = {name: read_table(folder / f"table_{name}.txt", env["vdd"]) for name in TABLES}
    log = run_deck(cap_deck(env, root), folder, "blocks_caps")
    caps = read_caps(log)
    return tables, caps


def write_parameters(tables, caps, env, stream):
    """Print the scalar parameters as name = number."""
    parameters = model.Parameters.from_blocks(tables, caps, env["vdd"])
    for name, number in parameters.scalars().items():
        print(f"{name} = {number:.6g}", file=stream)
    return parameters


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        print(f"blocks: {env['SIGNOFF_CORNER']} ({env['SIGNOFF_PROCESS']}, {env['vdd']} V, {env['temp']} C)")
        tables, caps = measure(env, folder, os.getcwd())
        parameters = write_parameters(tables, caps, env, sys.stdout)
        parameters.save(folder / "parameters.txt")
        (folder / "point.txt").write_text(f"{env['SIGNOFF_PROCESS']} {env['vdd']} {env['temp']}\n")
    except BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
