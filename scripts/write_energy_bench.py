# moucam energy bench writer

import argparse
import os
import random
import sys

from deck_parts import EXTRACTED, PREAMBLE, SCHEMATIC, pwl_source, start_state, time_ns


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

parser = argparse.ArgumentParser(description="write the search energy testbench")
parser.add_argument("--output")
parser.add_argument("--split", action="store_true",
                    help="write the deck for the schematic core, which splits the energy of every word")
arguments = parser.parse_args()
SPLIT = arguments.split
out = arguments.output or os.path.join(ROOT, "benches", "energy_split.sp" if SPLIT else "energy.sp")
J = SCHEMATIC if SPLIT else EXTRACTED
if not os.environ.get("PDK_ROOT"):
    sys.exit("write_energy_bench: PDK_ROOT is not set")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
N = 16
NJUDGED = 6
SEED = 1
rng = random.Random(SEED)
pattern = [rng.getrandbits(16) for _ in range(N)]
keys = [rng.getrandbits(16) for _ in range(NJUDGED + 2)]   # start, warm-up, judged
# make two judged keys equal to stored words, so that MM lines move
for judged in (1, 4):
    keys[2 + judged] = pattern[rng.randrange(N)]
SEARCH0 = 1
NCYC = SEARCH0 + 1 + NJUDGED
T_FROM = (SEARCH0 + 1) * 10
T_TO = NCYC * 10




def read_subckts(path):
    subs = {}
    cur = None
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split("$")[0].split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1].lower()
            subs[cur] = ([p.lower() for p in t[2:] if "=" not in p], [])
        elif t[0].lower().startswith(".ends"):
            cur = None
        elif cur and t[0][0] in "xX":
            subs[cur][1].append([x.lower() for x in t if "=" not in x])
    return subs


SUBS = {}
for f in ["moucam_ctrl", "moucam_dmlsa", "moucam_mlreset", "moucam_mmbuf", "moucam_sldrv", "moucam_core", "moucam_word", "moucam_macro"]:
    SUBS.update(read_subckts(f"{ROOT}/cells/{f}.sp"))
SUBS.update(read_subckts(f"{ROOT}/build/moucam_encoder.sp"))
SUBS.update(read_subckts(KIT))

PORTS = (["clk", "rst_n", "en", "mlrst", "search_en", "pre_n", "we"]
         + [f"d{b}" for b in range(N)] + [f"sd{b}" for b in range(N)]
         + [f"wl{w}" for w in range(N)] + [f"rwl{w}" for w in range(N)]
         + [f"q{b}" for b in range(N)]
         + ["addr0", "addr1", "addr2", "addr3", "hit", "multi_hit", "vmacro", "0"])
MACRO_PORTS = dict(zip(SUBS["moucam_macro"][0], PORTS))


def resolve(path, node):
    """Full node name of a node seen inside the instance path [(instance, subckt), ...]."""
    for depth in range(len(path) - 1, -1, -1):
        inst, sub = path[depth]
        ports = SUBS[sub][0]
        if node not in ports:
            return ".".join([p[0] for p in path[:depth + 1]] + [node])
        if depth == 0:
            return MACRO_PORTS[node]
        parent = path[depth - 1][1]
        line = next(l for l in SUBS[parent][1] if l[0] == inst)
        node = line[1 + ports.index(node)]
    raise ValueError(node)


def devices(path, part_of):
    """(part, device below xmacro, high node, low node) of each PMOS fed from VDD, and of MN1."""
    rows = []
    for t in SUBS[path[-1][1]][1]:
        if len(t) < 6:
            continue
        name = ".".join([p[0] for p in path[1:]] + [t[0]])
        part = part_of(t[0])
        if t[5] == "sg13_lv_pmos" and t[3] == "vdd":
            rows.append((part, f"{name}.nsg13_lv_pmos", "vmacro", resolve(path, t[1])))
        elif t[5] == "sg13_lv_nmos" and t[0] == "xmn1":
            rows.append((part, f"{name}.nsg13_lv_nmos", resolve(path, t[3]), resolve(path, t[1])))
    return rows


def template(rows_a, rows_b, index_a, index_b):
    """Turn rows for two instance indices into rows with a {$w} placeholder."""
    out_rows = []
    for ra, rb in zip(rows_a, rows_b):
        row = []
        for xa, xb in zip(ra, rb):
            ta, tb = xa.split("."), xb.split(".")
            row.append(".".join(a if a == b else a[:-len(str(index_a))] + "{$w}" for a, b in zip(ta, tb)))
        out_rows.append(tuple(row))
    return out_rows


def word_rows(w):
    base = [("xmacro", "moucam_macro"), (f"xw{w}", "moucam_word"), ("xcore", "moucam_core")]
    sense = devices(base + [("xsense", "moucam_dmlsa")],
                    lambda d: "pair" if d.startswith("xmp4") else "ml_sml" if d == "xmn1" else "dmlsa")
    reset = devices(base + [("xreset", "moucam_mlreset")], lambda d: "reset")
    hold = devices(base + [("xhold", "moucam_mmbuf")], lambda d: "hold")
    return sense + reset + hold


# The extracted core's devices carry new names, so only the schematic deck splits the words.
WORD = template(word_rows(0), word_rows(5), 0, 5) if SPLIT else []
assert not SPLIT or (any(r[0] == "pair" for r in WORD) and any(r[0] == "ml_sml" for r in WORD)), WORD
SLDRV = template(devices([("xmacro", "moucam_macro"), ("xsl0", "moucam_sldrv")], lambda d: "sl"),
                 devices([("xmacro", "moucam_macro"), ("xsl5", "moucam_sldrv")], lambda d: "sl"), 0, 5)
CONTROL = devices([("xmacro", "moucam_macro"), ("xctrl", "moucam_ctrl")], lambda d: "reset")
ENCODER = []
for line in SUBS["moucam_encoder"][1]:
    ENCODER += devices([("xmacro", "moucam_macro"), ("xenc", "moucam_encoder"), (line[0], line[-1])],
                       lambda d: "encoder")


def list_lines(indent, rows, per=4, name="list"):
    lines = []
    for i in range(0, len(rows), per):
        items = " ".join(" ".join(r) for r in rows[i:i + per])
        head = "( " if i == 0 else f"( ${name} "
        lines.append(f"{indent}set {name} = {head}{items} )")
    return lines


def integrate(indent):
    p = indent
    return [
        f"{p}let i = 1",
        f"{p}while i < $#list",
        f"{p}  set part = $list[$&i]",
        f"{p}  let j = i + 1",
        f"{p}  set device = $list[$&j]",
        f"{p}  let j = i + 2",
        f"{p}  set high = $list[$&j]",
        f"{p}  let j = i + 3",
        f"{p}  set low = $list[$&j]",
        f"{p}  let current = @n.xmacro.{{$device}}[ids] * (2 * (v({{$high}}) gt v({{$low}})) - 1)",
        f"{p}  let charge = 1",
        f"{p}  meas tran charge integ current from={T_FROM}n to={T_TO}n",
        f"{p}  if charge > 0.5",
        f"{p}    let missing_devices = missing_devices + 1",
        f"{p}  end",
        f"{p}  let {{$part}} = {{$part}} + charge",
        f"{p}  unlet current",
        f"{p}  let i = i + 4",
        f"{p}end",
    ]


def save_list(indent):
    p = indent
    return [
        f"{p}let i = 1",
        f"{p}while i < $#list",
        f"{p}  let j = i + 1",
        f"{p}  set device = $list[$&j]",
        f"{p}  let j = i + 2",
        f"{p}  set high = $list[$&j]",
        f"{p}  let j = i + 3",
        f"{p}  set low = $list[$&j]",
        f"{p}  save @n.xmacro.{{$device}}[ids] {{$high}} {{$low}}",
        f"{p}  let i = i + 4",
        f"{p}end",
    ]


# switching input pins and the budget part that their charge belongs to
PIN_PARTS = {"clk": "encoder", "rst_n": "encoder", "en": "encoder", "mlrst": "reset", "search_en": "reset"}
PIN_PARTS.update({f"sd{b}": "sl" for b in range(N)})

L = []
L += ["moucam search energy bench" + (", words split on the schematic core" if SPLIT else ""),
      "* generated by scripts/write_energy_bench.py" + (" --split" if SPLIT else "")
      + " from the cells and build/moucam_encoder.sp; edit the script, not this file", ""]
L += PREAMBLE
L.append("* measure the supply of the macro and of each group of input drivers")
L.append("VMACRO vmacro 0 {vdd}")
L.append("VSD vsd 0 {vdd}")
L.append("VCTL vctl 0 {vdd}")
L.append("VCLK vclk 0 {vdd}")
L.append("VIDLE vidle 0 {vdd}")
L.append("")
L.append("* power the output loads apart, since they belong to the next block")
L.append("VLOAD vload 0 {vdd}")
L.append("")
L.append(f"* Cycle 0 starts up, cycle 1 is a warm-up search and cycles 2 to {NCYC - 1} are the judged searches.")
L.append("* Every cycle is 10 ns.")
L.append("* drive the clock, reset release and encoder enable")
L.append("VCLKIN clk_in 0 PULSE(0 {vdd} 0 80p 80p 4.92n 10n)")
L.append("VRST rst_in 0 PWL(0 0 1.5n 0 1.58n {vdd})")
L.append("VEN en_in 0 PWL(0 0 0.5n 0 0.58n {vdd})")
L.append("XBCLK clk_in clk_drive vclk 0 benchbuf")
L.append("XBRST rst_in rst_n_drive vclk 0 benchbuf")
L.append("XBEN en_in en_drive vclk 0 benchbuf")
L.append("")
L.append("* reset the match lines in every cycle and search from cycle 1 on")
L.append("* MLRST is high from the start, so the operating point finds every DMLSA in its reset state.")
L.append("VMLRST mlrst_in 0 PULSE({vdd} 0 2.5n 80p 80p 8.22n 10n)")
se = []
for c in range(SEARCH0, NCYC):
    se += [(c * 10 + 3.0, 1), (c * 10 + 10.5, 0)]
L += pwl_source("VSEN", "search_en_in", 0, se)
L.append("XBMLRST mlrst_in mlrst_drive vctl 0 benchbuf")
L.append("XBSEN search_en_in search_en_drive vctl 0 benchbuf")
L.append("")
L.append("* hold PRE_N low and every write and read control idle")
L.append("VIDLEIN idle_in 0 0")
L.append("XBPRE idle_in pre_n vidle 0 benchbuf")
L.append("XBWE idle_in we vidle 0 benchbuf")
for w in range(N):
    L.append(f"XBWL{w} idle_in wl{w} vidle 0 benchbuf")
for w in range(N):
    L.append(f"XBRWL{w} idle_in rwl{w} vidle 0 benchbuf")
for b in range(N):
    L.append(f"XBD{b} idle_in d{b} vidle 0 benchbuf")
L.append("")
L.append(f"* apply a new random key at 0 ns of each search cycle, drawn with a fixed seed ({SEED})")
L.append("* Judged searches 2 and 5 use a stored word as the key, so one MM line falls and rises again.")
for b in range(N):
    ch = [(c * 10, (keys[c - SEARCH0 + 1] >> b) & 1) for c in range(SEARCH0, NCYC)]
    L += pwl_source(f"VSD{b}", f"sd_in{b}", (keys[0] >> b) & 1, ch)
for b in range(N):
    L.append(f"XBSD{b} sd_in{b} sd{b}_drive vsd 0 benchbuf")
L.append("")
L.append("* sense the current into every switching input pin")
for pin in PIN_PARTS:
    L.append(f"VPIN_{pin.upper()} {pin}_drive {pin} 0")
L.append("")
L.append("* place the macro and load each output with a gate")
L.append("XMACRO " + " ".join(PORTS[:7]))
for i in range(7, len(PORTS), 16):
    L.append("+ " + " ".join(PORTS[i:i + 16]))
L[-1] += " moucam_macro"
L.append("")
for b in range(N):
    L.append(f"XLQ{b} q{b} vload 0 benchload")
for n in ["addr0", "addr1", "addr2", "addr3", "hit", "multi_hit"]:
    L.append(f"XL{n.upper()} {n} vload 0 benchload")
L.append("")




L.append(f"* start from a random pattern drawn with the same seed, every MM latch at 0")
L += start_state(pattern, 8, J)
L.append("")

wl = " ".join(str(w) for w in range(N))
C = [".control", "set num_threads=1", ""]
C.append("* save the start-state nodes, MM lines and supply currents")
C.append(f"foreach w {wl}")
C.append("  foreach b 0 1 2 3")
C.append("    save xmacro.xw{$w}.xcore.xb{$b}" + J + "q xmacro.xw{$w}.xcore.xb{$b}" + J + "qb")
C.append("  end")
C.append("  foreach b 4 5 6 7 8 9 10 11 12 13 14 15")
C.append("    save xmacro.xw{$w}.xb{$b}.q xmacro.xw{$w}.xb{$b}.qb")
C.append("  end")
C.append("  save xmacro.xw{$w}.xcore.xhold" + J + "held xmacro.xw{$w}.xcore.xhold" + J + "qb xmacro.mm{$w}")
C.append("end")
C.append("save i(vmacro) i(vsd) i(vctl) i(vclk) i(vidle)")
C.append("save " + " ".join(f"i(vpin_{pin})" for pin in PIN_PARTS))
C.append("")
C.append("* save the channel current and its two nodes of every PMOS fed from VDD, and of MN1")
C.append(f"foreach w {wl}")
C += list_lines("  ", WORD + SLDRV)
C += save_list("  ")
C.append("end")
C += list_lines("", CONTROL + ENCODER, name="encoder_list")
C.append("set list = ( $encoder_list )")
C += save_list("")
C.append("")
C.append(f'echo "energy: simulating {NCYC} cycles"')
C.append(f"tran 20p {T_TO}n 0 100p")
C.append('echo "energy: measuring"')
C.append("let half = vddc/2")
C.append("")
C.append("* stored words, word 0 first")
C.append("compose stored values " + " ".join(str(p) for p in pattern))
C.append("")
C.append("* check the start state at the first time point")
C.append("let start_errors = 0")
C.append(f"foreach w {wl}")
for grp, path in [("0 1 2 3", "xmacro.xw{$w}.xcore.xb{$b}" + J), ("4 5 6 7 8 9 10 11 12 13 14 15", "xmacro.xw{$w}.xb{$b}.")]:
    C.append(f"  foreach b {grp}")
    C.append("    let want = floor(stored[$w] / 2^$b) % 2")
    C.append("    let level = -1")
    C.append(f"    let level = v({path}q)[0]")
    C.append("    let levelb = -1")
    C.append(f"    let levelb = v({path}qb)[0]")
    C.append("    if level < -0.5 or levelb < -0.5 or (level > half) ne want or (levelb > half) eq want")
    C.append("      let start_errors = start_errors + 1")
    C.append("    end")
    C.append("  end")
C.append("  let level = -1")
C.append("  let level = v(xmacro.xw{$w}.xcore.xhold" + J + "held)[0]")
C.append("  let levelb = -1")
C.append("  let levelb = v(xmacro.xw{$w}.xcore.xhold" + J + "qb)[0]")
C.append("  if level < -0.5 or levelb < -0.5 or level > half or levelb < half")
C.append("    let start_errors = start_errors + 1")
C.append("  end")
C.append("end")
C.append("")
C.append("* count MM lines that disagree with the key at the end of each judged search")
C.append("compose keys values " + " ".join(str(k) for k in keys[2:]))
C.append("let decision_errors = 0")
C.append("let s = 0")
C.append(f"while s < {NJUDGED}")
C.append(f"  let at = ({SEARCH0 + 1} + s) * 10n + 9.5n")
C.append(f"  foreach w {wl}")
C.append("    let want = 1 - (stored[$w] eq keys[s])")
C.append("    let level = -1")
C.append("    meas tran level find v(xmacro.mm{$w}) at=$&at")
C.append("    if level < -0.5 or (level > half) ne want")
C.append("      let decision_errors = decision_errors + 1")
C.append("    end")
C.append("  end")
C.append("  let s = s + 1")
C.append("end")
C.append("")
C.append(f"* integrate every measured supply over the judged cycles, {T_FROM} to {T_TO} ns")
C.append("let missing_supplies = 0")
C.append("let with_drivers = 0")
C.append("foreach source vmacro vsd vctl vclk vidle")
C.append("  let charge = 1")
C.append(f"  meas tran charge integ i($source) from={T_FROM}n to={T_TO}n")
C.append("  if charge > 0.5")
C.append("    let missing_supplies = missing_supplies + 1")
C.append("  end")
C.append("  let with_drivers = with_drivers - charge")
C.append("  let supply_{$source} = -charge")
C.append("end")
C.append("")
C.append("* Charge each input pin to the macro at VDD times the charge that flows into it, which is")
C.append("* what any driver must deliver. The bench drivers' own switching belongs to the bench, so")
C.append("* their supplies only give the figure printed with them.")
C.append("let total = supply_vmacro")
C.append("let pin_sl = 0")
C.append("let pin_reset = 0")
C.append("let pin_encoder = 0")
for pin, part in PIN_PARTS.items():
    C.append(f"let inflow = i(vpin_{pin}) * (i(vpin_{pin}) gt 0)")
    C.append("let charge = -1")
    C.append(f"meas tran charge integ inflow from={T_FROM}n to={T_TO}n")
    C.append("if charge < 0")
    C.append("  let missing_supplies = missing_supplies + 1")
    C.append("end")
    C.append(f"let pin_{part} = pin_{part} + charge")
    C.append("let total = total + charge")
    C.append("unlet inflow")
C.append("")
C.append("* Split the total into the parts of the energy budget. Each part is VDD times the charge")
C.append("* that flows through the channels of its PMOS pull-ups. PSP reports ids as a magnitude, so")
C.append("* each current takes its sign from the two node voltages, because a node lifted above VDD")
C.append("* returns charge through its pull-up. The SL part holds the search-line drivers and the")
C.append("* SD pins. The ML and SML part is what MN1 passes into ML, which also fills SML")
C.append("* through the match switches, and the DMLSA part holds every other DMLSA pull-up less that")
C.append("* charge. The pair part is the tail MP4, which only conducts from SEARCH to the decision.")
C.append("* The reset part holds the reset pull-ups, the search control and the MLRST and SEARCH_EN")
C.append("* pins, the MM part the hold stages, and the encoder part the encoder with its clock,")
C.append("* enable and reset pins.")
C.append("* Junction and gate charge drawn straight from VDD, and all leakage, stay in the remainder.")
C.append("let missing_devices = 0")
C.append("let ml_sml = 0")
C.append("let dmlsa = 0")
C.append("let pair = 0")
C.append("let reset = 0")
C.append("let hold = 0")
C.append("let sl = 0")
C.append("let encoder = 0")
C.append(f"foreach w {wl}")
C += list_lines("  ", WORD + SLDRV)
C += integrate("  ")
C.append("end")
C.append("set list = ( $encoder_list )")
C += integrate("")
C.append("let dmlsa = dmlsa - ml_sml")
C.append("")
C.append("* add the input pins' charge to their parts")
C.append("let sl = sl + pin_sl")
C.append("let reset = reset + pin_reset")
C.append("let encoder = encoder + pin_encoder")
C.append("")
C.append("* convert to fJ per search")
C.append(f"let scale = vddc / {NJUDGED} * 1e15")
C.append("let energy_total_fj = total * scale")
C.append("let energy_with_bench_drivers_fj = with_drivers * scale")
C.append("let energy_sl_drivers_fj = sl * scale")
C.append("let energy_ml_sml_fj = ml_sml * scale")
C.append("let energy_dmlsa_nodes_fj = dmlsa * scale")
C.append("let energy_pair_sink_fj = pair * scale")
C.append("let energy_reset_lines_fj = reset * scale")
C.append("let energy_mm_hold_fj = hold * scale")
C.append("let energy_encoder_clock_fj = encoder * scale")
C.append("let energy_parts_fj = energy_sl_drivers_fj + energy_ml_sml_fj + energy_dmlsa_nodes_fj + energy_pair_sink_fj")
C.append("let energy_parts_fj = energy_parts_fj + energy_reset_lines_fj + energy_mm_hold_fj + energy_encoder_clock_fj")
C.append("let energy_remainder_fj = energy_total_fj - energy_parts_fj")
C.append("let fj_per_bit = energy_total_fj / 256")
C.append("")
C.append("* fail the figure on a wrong start state or a missing supply")
C.append("if start_errors > 0 or missing_supplies > 0")
C.append('  echo "energy: the start state is wrong or a supply current is missing"')
C.append("  let fj_per_bit = 1000")
C.append("end")
for n in ["start_errors", "missing_supplies", "missing_devices", "decision_errors", "energy_total_fj",
          "energy_with_bench_drivers_fj"]:
    C.append(f'echo "{n} = $&{n}"')
C.append("")
if SPLIT:
    C.append("* Print the parts only when every device was found. A device missing from the lists")
    C.append("* makes its integral fail and counts in missing_devices.")
    C.append("if missing_devices > 0")
    C.append('  echo "energy: a device of the split is missing, so the parts are not printed"')
    C.append("else")
    for n in ["energy_sl_drivers_fj", "energy_ml_sml_fj", "energy_dmlsa_nodes_fj", "energy_pair_sink_fj",
              "energy_reset_lines_fj", "energy_mm_hold_fj", "energy_encoder_clock_fj", "energy_remainder_fj"]:
        C.append(f'  echo "{n} = $&{n}"')
    C.append("end")
else:
    C.append("* Print the parts outside the words, whose devices keep their schematic names, and the")
    C.append("* words as the rest. The words' own split needs the schematic core (energy_split).")
    C.append("let energy_words_fj = energy_total_fj - energy_sl_drivers_fj - energy_reset_lines_fj - energy_encoder_clock_fj")
    C.append("if missing_devices > 0")
    C.append('  echo "energy: a device of the split is missing, so the parts are not printed"')
    C.append("else")
    for n, name in [("energy_sl_drivers_fj", "energy_sl_drivers_fj"), ("energy_reset_lines_fj", "energy_control_fj"),
                    ("energy_encoder_clock_fj", "energy_encoder_clock_fj"), ("energy_words_fj", "energy_words_fj")]:
        C.append(f'  echo "{name} = $&{n}"')
    C.append("end")
C.append('echo "fj_per_bit = $&fj_per_bit"')
C.append("rusage time")
C.append(".endc")
C.append("")
C.append(".end")
with open(out, "w", encoding="utf-8") as handle:
    handle.write("\n".join(L + C) + "\n")
print(f"write_energy_bench: {len(WORD)} word, {len(SLDRV)} search-line driver, {len(CONTROL)} control and {len(ENCODER)} encoder devices in the split", flush=True)
print(f"write_energy_bench: wrote {out}", flush=True)
