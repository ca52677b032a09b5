# moucam testbench parts

EDGE_NS = 0.08

PREAMBLE = [
    ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ".include build/moucam_encoder.sp",
    ".include cells/moucam_core.sp",
    ".include cells/moucam_word.sp",
    ".include cells/moucam_macro.sp",
    "",
    "* use KLU, much faster than the default solver on a circuit of this size",
    ".option klu",
    ".csparam vddc = {vdd}",
    "",
    "* bench buffer with real edges",
    ".subckt benchbuf A Y VDD VSS",
    "XP1 n A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u",
    "XN1 n A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u",
    "XP2 Y n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.1u pd=3.1u",
    "XN2 Y n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u",
    ".ends benchbuf",
    "",
    "* next gate on each output",
    ".subckt benchload A VDD VSS",
    "XP y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u",
    "XN y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u",
    "C1 A VSS 5f",
    ".ends benchload",
    "",
]


def time_ns(t):
    """Format a time in ns for a PWL source."""
    return f"{t:.2f}".rstrip("0").rstrip(".") + "n"


def pwl_source(name, node, level0, changes):
    """Return the lines of a rail-to-rail PWL source; changes are (time_ns, level) in time order."""
    points = [("0", level0)]
    level = level0
    for t, new_level in changes:
        if new_level == level:
            continue
        points.append((time_ns(t), level))
        points.append((time_ns(t + EDGE_NS), new_level))
        level = new_level

    def value(high):
        return "{vdd}" if high else "0"

    tokens = [f"{t} {value(high)}" for t, high in points]
    if len(tokens) == 1:
        return [f"{name} {node} 0 {value(level0)}"]
    rows = [" ".join(tokens[i:i + 6]) for i in range(0, len(tokens), 6)]
    lines = [f"{name} {node} 0 PWL(" + rows[0]] + ["+ " + row for row in rows[1:]]
    lines[-1] += ")"
    return lines


# Join of an inner net of the drawn core to its block's instance. The extracted core names
# them xb0_q, xhold_held and so on. signoff maps a probe such as xcore.xb0.q onto xcore.xb0_q
# only where the path starts at the core's own instance, and the macro places the core inside
# each word, so a deck for the extracted core names the extracted nets itself.
EXTRACTED = "_"
SCHEMATIC = "."


def core_net(word, inner, join):
    """Full name of an inner net of word's core, such as inner 'xhold' 'held'."""
    return f"xmacro.xw{word}.xcore.{inner[0]}{join}{inner[1]}"


def cell_net(word, bit, node, join):
    """Full name of node q or qb of one cell inside xmacro; bits 0 to 3 sit in the core."""
    if bit < 4:
        return core_net(word, (f"xb{bit}", node), join)
    return f"xmacro.xw{word}.xb{bit}.{node}"


def start_state(start_words, latch_per_line, join):
    """Return .ic lines that set every cell to its start word and every MM latch to 0."""
    lines = []
    for word, value in enumerate(start_words):
        tokens = []
        for bit in range(16):
            high = (value >> bit) & 1
            tokens.append(f"v({cell_net(word, bit, 'q', join)})={'{vdd}' if high else '0'}")
            tokens.append(f"v({cell_net(word, bit, 'qb', join)})={'0' if high else '{vdd}'}")
        for i in range(0, len(tokens), 8):
            lines.append((".ic " if i == 0 else "+ ") + " ".join(tokens[i:i + 8]))
    tokens = []
    for word in range(len(start_words)):
        tokens.append(f"v({core_net(word, ('xhold', 'held'), join)})=0")
        tokens.append(f"v({core_net(word, ('xhold', 'qb'), join)})={{vdd}}")
    for i in range(0, len(tokens), latch_per_line):
        lines.append((".ic " if i == 0 else "+ ") + " ".join(tokens[i:i + latch_per_line]))
    return lines
