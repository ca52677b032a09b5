# moucam search model

import csv
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.stats import norm

from moucam import encoder

WORDS = 16
BITS = 16
KEY = 0xB5E6

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE = (1.0, 1.32)
TEMP_RANGE = (-20.0, 85.0)
GRID_VDD = (1.0, 1.2, 1.32)
GRID_TEMP = (-20.0, 27.0, 85.0)

TABLE_PATH = Path(__file__).with_name("params.csv")

# SEARCH_EN edge at the control block, 0 to 100%
INPUT_EDGE_S = 0.1e-9

# the gap is taken this long after SEARCH_EN, as in the sense-amplifier margin testbench
GAP_TIME_S = 3.0e-9

# energy lines that no block bench measures, as effective switched capacitance
# The encoder's line is its 142 fJ budget at 1.2 V, since no block testbench measures the encoder.
ENCODER_F = 142e-15 / 1.2 ** 2

# columns whose search lines toggle, the mean over random keys
TOGGLED_COLUMNS = BITS / 2

# wire of each array-wide line and of the search lines a word
LINE_WIRE_F = 15.8e-15
SL_WIRE_F = 1.65e-15

NODES = ("senb", "search", "ml", "sml", "d", "kp", "mismatch", "sp", "spb", "qb", "mm")
TABLE_NAMES = ("senb", "search", "ml", "switch", "d", "d_sink", "kp", "kp_sink", "latch", "mismatch",
               "sp", "spb", "set", "clear", "mm")
CAP_NAMES = ("c_senb_word", "c_senb_ctrl", "c_search", "c_ml", "c_sml", "c_d", "c_kp",
             "c_mismatch", "c_sp", "c_spb", "c_qb", "c_mm", "c_sl_word", "c_mlrst_word",
             "c_mlrstb_word", "c_sen_word")
CAP_BIASES = (0.1, 0.3, 0.5, 0.7, 0.9)

# couplings of the edges that start a search, k_A_B being the charge drawn into B per volt on A
COUPLING_NAMES = ("k_en_senb", "k_mlrstb_kp")

# spread of the decision margins over mismatch samples, at 1.0 V, by temperature (sigma of the
# condition-3 gap in mV, and of the match time as a share of its mean), from the committed table
SPREAD_NAMES = ("sigma_gap_mv", "sigma_match_share")


class TableError(ValueError):
    pass


# ---------------------------------------------------------------- tables


class Table:
    """Current into a node over (input, output) voltage on a uniform 0 to VDD grid.

    Cells whose four corners carry current of one sign are interpolated in log current, because
    subthreshold current changes by a decade over less than a grid step; others are linear.
    """

    def __init__(self, values, vdd):
        values = np.asarray(values, dtype=float)
        if values.ndim != 2 or values.shape[0] != values.shape[1] or values.shape[0] < 2:
            raise TableError(f"a current table must be square, not {values.shape}")
        if not np.all(np.isfinite(values)):
            raise TableError("a current table holds a value that is not finite")
        self.values = values
        self.vdd = float(vdd)
        self.last = values.shape[0] - 1
        self.step = self.vdd / self.last
        self.logs = np.log(np.maximum(np.abs(values), 1e-30))

    def __call__(self, vin, vout):
        x = min(max(vin / self.step, 0.0), self.last - 1e-9)
        y = min(max(vout / self.step, 0.0), self.last - 1e-9)
        i, j = int(x), int(y)
        fx, fy = x - i, y - j
        v = self.values
        a, b, c, d = v[i, j], v[i, j + 1], v[i + 1, j], v[i + 1, j + 1]
        if (a > 0 and b > 0 and c > 0 and d > 0) or (a < 0 and b < 0 and c < 0 and d < 0):
            lg = self.logs
            log = ((lg[i, j] * (1 - fy) + lg[i, j + 1] * fy) * (1 - fx)
                   + (lg[i + 1, j] * (1 - fy) + lg[i + 1, j + 1] * fy) * fx)
            return math.copysign(math.exp(log), a)
        return (a * (1 - fy) + b * fy) * (1 - fx) + (c * (1 - fy) + d * fy) * fx


class Curve:
    """Capacitance of a node over its own voltage, from a few biases."""

    def __init__(self, values, vdd):
        values = np.asarray(values, dtype=float)
        if values.shape != (len(CAP_BIASES),) or not np.all(values > 0):
            raise TableError("a capacitance curve needs one positive value at each bias")
        self.values = values
        self.volts = np.array(CAP_BIASES) * vdd

    def __call__(self, volts):
        return float(np.interp(volts, self.volts, self.values))

    def mean(self):
        return float(np.mean(self.values))


# ---------------------------------------------------------------- parameters


class Parameters:
    """Current tables and capacitances of one process, supply and temperature."""

    def __init__(self, vdd, tables, caps, spread=None):
        missing = [name for name in TABLE_NAMES if name not in tables]
        missing += [name for name in (*CAP_NAMES, *COUPLING_NAMES) if name not in caps]
        if missing:
            raise TableError("parameters missing: " + ", ".join(missing))
        self.vdd = float(vdd)
        self.raw_tables = {name: np.asarray(tables[name], dtype=float) for name in TABLE_NAMES}
        self.raw_caps = {name: np.asarray(caps[name], dtype=float) for name in (*CAP_NAMES, *COUPLING_NAMES)}
        self.tables = {name: Table(values, vdd) for name, values in self.raw_tables.items()}
        self.caps = {name: Curve(self.raw_caps[name], vdd) for name in CAP_NAMES}
        self.couplings = {}
        for name in COUPLING_NAMES:
            values = self.raw_caps[name]
            if values.shape != (1,) or not np.isfinite(values[0]):
                raise TableError(f"coupling {name} needs one value")
            self.couplings[name] = float(values[0])
        self.spread = dict(spread or {})

    @classmethod
    def from_blocks(cls, tables, caps, vdd, spread=None):
        return cls(vdd, tables, caps, spread)

    def node_caps(self):
        """Capacitance curve of each node of the search path."""
        caps = self.caps
        senb = caps["c_senb_ctrl"]
        word = caps["c_senb_word"]
        line = Curve(senb.values + WORDS * word.values + LINE_WIRE_F, self.vdd)
        return {"senb": line, "search": caps["c_search"], "ml": caps["c_ml"], "sml": caps["c_sml"],
                "d": caps["c_d"], "kp": caps["c_kp"], "mismatch": caps["c_mismatch"],
                "sp": caps["c_sp"], "spb": caps["c_spb"], "qb": caps["c_qb"], "mm": caps["c_mm"]}

    def scalars(self):
        """Named figures of the block benches, for a log."""
        vdd = self.vdd
        t = self.tables
        out = {f"{name}_ff": self.caps[name].mean() * 1e15 for name in CAP_NAMES}
        out.update({f"{name}_ff": value * 1e15 for name, value in self.couplings.items()})
        out["ml_charge_ua"] = t["ml"](vdd, 0.0) * 1e6
        out["ml_ceiling_mv"] = ceiling(t["ml"], vdd) * 1e3
        out["switch_ua"] = t["switch"](vdd * 0.3, 0.0) * 1e6
        out["d_sink_ua"] = -t["d"](vdd, vdd / 2) * 1e6
        out["kp_sink_ua"] = -t["kp"](vdd, vdd / 2) * 1e6
        out["mp3_over_sink"] = t["kp"](0.0, vdd / 2) / max(-t["kp"](vdd, vdd / 2), 1e-15) + 1
        out["trip_d_mv"] = trip(t["d"], vdd, vdd / 2) * 1e3
        out["trip_kp_mv"] = trip(t["kp"], vdd, vdd / 2) * 1e3
        return out

    def rows(self):
        """Rows of name and values, as in the committed table."""
        rows = [(name, self.raw_tables[name].ravel()) for name in TABLE_NAMES]
        rows += [(name, self.raw_caps[name]) for name in (*CAP_NAMES, *COUPLING_NAMES)]
        return rows

    def save(self, path):
        with open(path, "w") as stream:
            for name, values in self.rows():
                stream.write(name + " " + " ".join(f"{v:.5g}" for v in values) + "\n")

    @classmethod
    def load(cls, path, vdd):
        rows = {}
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            words = line.split()
            if not words:
                continue
            try:
                rows[words[0]] = [float(w) for w in words[1:]]
            except ValueError:
                raise TableError(f"{path}:{number}: garbled values") from None
        return cls.from_rows(rows, vdd)

    @classmethod
    def from_rows(cls, rows, vdd, spread=None):
        tables, caps = {}, {}
        for name in TABLE_NAMES:
            values = np.asarray(rows.get(name, []), dtype=float)
            side = int(round(math.sqrt(values.size)))
            if values.size == 0 or side * side != values.size:
                raise TableError(f"table {name} has {values.size} values, not a square grid")
            tables[name] = values.reshape(side, side)
        for name in (*CAP_NAMES, *COUPLING_NAMES):
            if name not in rows:
                raise TableError(f"capacitance {name} is missing")
            caps[name] = np.asarray(rows[name], dtype=float)
        return cls(vdd, tables, caps, spread)


def ceiling(table, vdd, floor=1e-9):
    """ML level where the charge current with SEARCH at VDD falls to the floor."""
    volts = np.linspace(0.0, vdd, 1001)
    current = np.array([table(vdd, v) for v in volts])
    below = np.nonzero(current < floor)[0]
    return float(volts[below[0]]) if below.size else vdd


def trip(table, vdd, vout):
    """Input at which a node's current changes sign with the node held at vout."""
    volts = np.linspace(0.0, vdd, 1001)
    current = np.array([table(v, vout) for v in volts])
    signs = np.nonzero(np.diff(np.sign(current)))[0]
    return float(volts[signs[0] + 1]) if signs.size else float("nan")


# ---------------------------------------------------------------- search path


@dataclass
class Decision:
    """One word's search, times in seconds from SEARCH_EN at VDD/2.

    gap is ML 3.0 ns after SEARCH_EN less ML at the match decision (condition 3). race is the time
    from a mismatch decision to the moment SP would have risen had MISMATCH stayed low (condition 2).
    """

    match: bool
    gate: float
    trip: float
    decision: float
    output: float
    ml_at_decision: float
    sml_at_decision: float
    gap: float
    race: float

    @property
    def stages(self):
        return {"gate": self.gate, "line": self.trip - self.gate, "regeneration": self.decision - self.trip,
                "mm": self.output - self.decision}


def crossing(times, volts, level, rising):
    """First time a sampled waveform crosses a level in one direction, or None."""
    volts = np.asarray(volts)
    above = volts >= level if rising else volts <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if hits.size == 0:
        return None
    k = hits[0]
    v0, v1 = volts[k], volts[k + 1]
    if v1 == v0:
        return float(times[k + 1])
    return float(times[k] + (level - v0) / (v1 - v0) * (times[k + 1] - times[k]))


def derivative(parameters, differing):
    """Node equations C(V) dV/dt = I(V_in, V) of one word with some bits differing.

    The sinks of d and KP are switched by SEARCH, so their tables at SEARCH = VDD are corrected
    by the sink alone at the present SEARCH level.
    """
    vdd = parameters.vdd
    t = parameters.tables
    caps = parameters.node_caps()
    c = [caps[name] for name in NODES]
    match = differing == 0
    edge = parameters.couplings["k_en_senb"] * vdd / INPUT_EDGE_S

    def search_en(time):
        return min(max(vdd * (0.5 + time / INPUT_EDGE_S), 0.0), vdd)

    def rates(time, v):
        senb, search, ml, sml, d, kp, mis, sp, spb, qb, mm = v
        switch = differing * t["switch"](ml, sml)
        kick = edge if abs(time) < INPUT_EDGE_S / 2 else 0.0
        currents = (
            t["senb"](search_en(time), senb) + kick,
            t["search"](senb, search),
            t["ml"](search, ml) - switch,
            switch,
            t["d"](ml, d) - t["d_sink"](vdd, d) + t["d_sink"](search, d),
            t["kp"](sml, kp) - t["kp_sink"](vdd, kp) + t["kp_sink"](search, kp)
            + t["latch"](mis, kp) - t["latch"](0.0, kp),
            t["mismatch"](kp, mis),
            t["sp"](d, sp),
            t["spb"](sp, spb),
            t["clear"](spb, qb) if match else t["set"](mis, qb),
            t["mm"](qb, mm),
        )
        return [current / cap(volts) for current, cap, volts in zip(currents, c, v)]

    return rates


def start_state(parameters, match):
    """Node levels at the end of the reset, after a search with the opposite result.

    KP floats once MLRSTB has risen, which lifts it above VDD by its coupling to that line.
    """
    vdd = parameters.vdd
    qb = 0.0 if match else vdd
    kp = vdd * (1 + parameters.couplings["k_mlrstb_kp"] / parameters.caps["c_kp"](vdd))
    return [vdd, 0.0, 0.0, 0.0, vdd, kp, 0.0, 0.0, vdd, qb, vdd - qb]


def simulate(parameters, differing, stop=30e-9):
    """Integrate the node equations until MM has crossed and the gap time has passed."""
    vdd = parameters.vdd
    rates = derivative(parameters, differing)
    match = differing == 0
    start = -INPUT_EDGE_S / 2
    index = NODES.index("mm")

    def mm_crossed(time, v):
        return v[index] - vdd / 2

    mm_crossed.terminal = False
    times, states = [], []
    begin, state = start, start_state(parameters, match)
    for end in (8e-9, stop):
        solution = solve_ivp(rates, (begin, end), state, method="LSODA", rtol=1e-5, atol=1e-6,
                             max_step=10e-12, events=mm_crossed, dense_output=True)
        if solution.status < 0:
            raise RuntimeError(f"the node equations failed: {solution.message}")
        grid = np.arange(begin, end, 1e-12)
        times.append(grid)
        states.append(solution.sol(grid))
        begin, state = end, solution.y[:, -1]
        if solution.t_events[0].size and solution.t_events[0][-1] > GAP_TIME_S:
            break
    return np.concatenate(times), np.concatenate(states, axis=1)


@lru_cache(maxsize=4096)
def _decide(key, differing):
    return decide(_parameters_for(key), differing)


def decide(parameters, differing):
    """Stage times and levels of one word's search."""
    vdd = parameters.vdd
    half = vdd / 2
    times, v = simulate(parameters, differing)
    wave = dict(zip(NODES, v))
    match = differing == 0
    never = float("inf")

    gate = crossing(times, wave["search"], half, True)
    if match:
        trip_time = crossing(times, wave["d"], half, False)
        decision = crossing(times, wave["sp"], half, True)
        output = crossing(times, wave["mm"], half, False)
    else:
        trip_time = crossing(times, wave["kp"], half, False)
        decision = crossing(times, wave["mismatch"], half, True)
        output = crossing(times, wave["mm"], half, True)
    if None in (gate, trip_time, decision, output):
        return Decision(match, gate or never, trip_time or never, decision or never, never,
                        float("nan"), float("nan"), float("-inf"), float("-inf"))

    ml_decision = float(np.interp(decision, times, wave["ml"]))
    sml_decision = float(np.interp(decision, times, wave["sml"]))
    gap = float(np.interp(GAP_TIME_S, times, wave["ml"])) - ml_decision
    race = never
    if not match:
        free = crossing(times, wave["sp"], half, True)
        race = (free if free is not None else times[-1]) - decision
    return Decision(match, gate, trip_time, decision, output, ml_decision, sml_decision, gap, race)


# ---------------------------------------------------------------- energy


def energy_lines(parameters, decisions, changed):
    """Energy of one search by budget line in joules, each a capacitance and a swing at VDD.

    decisions holds each word's Decision; changed counts the MM lines that move.
    """
    vdd = parameters.vdd
    caps = parameters.caps
    node = parameters.node_caps()
    sl = WORDS * (caps["c_sl_word"].mean() + SL_WIRE_F)
    lines = {"sl_drivers": TOGGLED_COLUMNS * sl * vdd * vdd}

    ml_sml = 0.0
    internal = 0.0
    pair = 0.0
    d_sink = -parameters.tables["d"](vdd, vdd / 2)
    kp_sink = -parameters.tables["kp"](vdd, vdd / 2)
    for decision in decisions:
        ml_sml += node["ml"].mean() * decision.ml_at_decision + node["sml"].mean() * decision.sml_at_decision
        if decision.match:
            internal += node["search"].mean() + node["d"].mean() + node["sp"].mean()
        else:
            internal += node["search"].mean() + node["kp"].mean() + node["mismatch"].mean()
        pair += (d_sink + kp_sink) * (decision.decision - decision.gate)
    lines["ml_sml"] = ml_sml * vdd
    lines["dmlsa_nodes"] = internal * vdd * vdd
    lines["pair_sink"] = pair * vdd

    control = sum(WORDS * caps[name].mean() + LINE_WIRE_F
                  for name in ("c_mlrst_word", "c_mlrstb_word", "c_sen_word", "c_senb_word"))
    lines["control_lines"] = control * vdd * vdd
    lines["mm_stages"] = changed * (node["mm"].mean() + node["qb"].mean()) * vdd * vdd
    lines["encoder"] = ENCODER_F * vdd * vdd
    return lines


# ---------------------------------------------------------------- wrong decisions


def wrong_probability(decisions, sigma_gap_v, sigma_race_s):
    """Chance that any word decides wrong, from normal tails of the gap and the race margin."""
    survive = 1.0
    for decision in decisions:
        if decision.match:
            p = norm.cdf(-decision.gap / sigma_gap_v)
        else:
            p = norm.cdf(-decision.race / sigma_race_s)
        survive *= 1.0 - p
    return float(1.0 - survive)


# ---------------------------------------------------------------- committed table


def read_table(path=TABLE_PATH):
    """Read the committed parameter table: {(process, vdd, temp): rows} and the spread rows."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"parameter table {path} is missing; run make model-params")
    points, spread = {}, {}
    with open(path) as stream:
        lines = [line for line in stream if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["process", "vdd", "temp", "name", "values"]:
        raise TableError(f"{path} has no header of process, vdd, temp, name, values")
    for number, row in enumerate(reader, 2):
        if len(row) != 5:
            raise TableError(f"{path}: row {number} has {len(row)} fields, not 5")
        process, vdd, temp, name, values = row
        try:
            key = (process, float(vdd), float(temp))
            numbers = [float(value) for value in values.split()]
        except ValueError:
            raise TableError(f"{path}: row {number} is garbled") from None
        if not numbers or not all(math.isfinite(x) for x in numbers):
            raise TableError(f"{path}: row {number} holds no finite values")
        if name in SPREAD_NAMES:
            spread.setdefault(float(temp), {})[name] = numbers[0]
        else:
            points.setdefault(key, {})[name] = numbers
    return points, spread


@lru_cache(maxsize=1)
def _table():
    return read_table()


@lru_cache(maxsize=64)
def _parameters_for(key):
    process, vdd, temp = key
    points, spread = _table()
    if key not in points:
        raise TableError(f"the parameter table has no point {process} {vdd} V {temp} C")
    return Parameters.from_rows(points[key], vdd, spread_at(spread, temp))


def spread_at(spread, temp):
    """Spread of the margins at a temperature, linear between the sampled temperatures."""
    temps = sorted(spread)
    if not temps:
        raise TableError("the parameter table has no spread rows")
    out = {}
    for name in SPREAD_NAMES:
        known = [(t, spread[t][name]) for t in temps if name in spread[t]]
        if not known:
            raise TableError(f"the parameter table has no {name}")
        out[name] = float(np.interp(temp, [t for t, _ in known], [v for _, v in known]))
    return out


# ---------------------------------------------------------------- checks and interpolation


def check_point(vdd, corner, temp):
    if not isinstance(corner, str) or corner not in PROCESSES:
        raise ValueError(f"process {corner!r} is unknown; valid processes are {', '.join(PROCESSES)}")
    for name, number, (low, high), unit in (("supply", vdd, VDD_RANGE, "V"), ("temperature", temp, TEMP_RANGE, "C")):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ValueError(f"{name} must be a number from {low} to {high} {unit}, not {number!r}")
        if not low <= number <= high:
            raise ValueError(f"{name} {number} {unit} is outside the valid range of {low} to {high} {unit}")


def check_word(word, name="word", size=1 << BITS):
    if type(word) is not int or not 0 <= word < size:
        raise ValueError(f"{name} must be an integer from 0 to {size - 1}, not {word!r}")


def bracket(grid, x):
    """Neighbouring grid points of x and the weight of the upper one."""
    grid = list(grid)
    if x <= grid[0]:
        return grid[0], grid[0], 0.0
    for low, high in zip(grid, grid[1:]):
        if x <= high:
            if x == high:
                return high, high, 0.0
            return low, high, (x - low) / (high - low)
    return grid[-1], grid[-1], 0.0


def interpolate(function, vdd, temp):
    """Bilinear interpolation of function(grid_vdd, grid_temp) over the parameter grid."""
    v0, v1, wv = bracket(GRID_VDD, vdd)
    t0, t1, wt = bracket(GRID_TEMP, temp)
    total = 0.0
    for v, a in ((v0, 1 - wv), (v1, wv)):
        for t, b in ((t0, 1 - wt), (t1, wt)):
            if a * b:
                total = total + a * b * np.asarray(function(v, t), dtype=float)
    return total


# ---------------------------------------------------------------- macro


@dataclass
class SearchResult:
    hit: bool
    address: int | None
    multi_hit: bool
    search_time_ns: float
    energy_fj: float
    p_wrong: float

    def __str__(self):
        return (f"hit={self.hit} address={self.address} multi_hit={self.multi_hit} "
                f"search_time={self.search_time_ns:.3f} ns energy={self.energy_fj:.1f} fJ "
                f"p_wrong={self.p_wrong:.3g}")


def default_words():
    return [KEY ^ 1 << word for word in range(WORDS)]


def evaluate(parameters, words, key, previous_mm=None, decide_one=None):
    """Search time in s, energy in J and chance of a wrong decision at one parameter point."""
    decide_one = decide_one or (lambda differing: decide(parameters, differing))
    differing = [bin(word ^ key).count("1") for word in words]
    decisions = [decide_one(n) for n in differing]
    time = max(d.output for d in decisions)
    mm = sum(1 << w for w, n in enumerate(differing) if n)
    changed = WORDS if previous_mm is None else bin(mm ^ previous_mm).count("1")
    energy = sum(energy_lines(parameters, decisions, changed).values())
    spread = parameters.spread
    if not spread:
        raise TableError("no spread of the decision margins for the wrong-decision chance")
    # The race's spread is the match decision's over the samples, since the match side trips on the
    # slow final approach of ML while SML still rises fast at the mismatch side's trip. It is scaled
    # with the match decision time, because the samples were only taken at ss and sf, 1.0 V.
    sigma_race = spread["sigma_match_share"] * decide_one(0).decision
    p = wrong_probability(decisions, spread["sigma_gap_mv"] * 1e-3, sigma_race)
    return np.array([time, energy, p])


class Macro:
    """A 16-word table with its own contents, searched through the model."""

    def __init__(self, words=None):
        self.words = list(default_words() if words is None else words)
        if len(self.words) != WORDS:
            raise ValueError(f"a macro holds {WORDS} words")
        for word in self.words:
            check_word(word)
        self.mm = None

    def write(self, address, word):
        check_word(address, "address", WORDS)
        check_word(word)
        self.words[address] = word

    def search(self, word, vdd=1.2, corner="tt", temp=27.0):
        check_word(word)
        check_point(vdd, corner, temp)
        words = tuple(self.words)
        mm = sum(1 << w for w, stored in enumerate(words) if stored != word)
        hit, address, multi_hit = encoder.priority(mm)

        def at(grid_vdd, grid_temp):
            key = (corner, grid_vdd, grid_temp)
            parameters = _parameters_for(key)
            return evaluate(parameters, words, word, self.mm, lambda n: _decide(key, n))

        time, energy, p = interpolate(at, vdd, temp)
        self.mm = mm
        return SearchResult(hit, address if hit else None, multi_hit, time * 1e9, energy * 1e15, float(p))


def search(word, vdd=1.2, corner="tt", temp=27.0):
    """Search the default pattern (word w holds 0xB5E6 XOR 2**w)."""
    return Macro().search(word, vdd=vdd, corner=corner, temp=temp)
