"""Product start of the loop"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import holdpll_model as model  # noqa: E402

BANDS = 16
COUNT_SLIP = 2      # worst error of a count difference, one count at each tap
PLAN_GAIN = 0.3     # Kvco/f in 1/V that plans the tap runs, within their margins at every corner
TAPS = ("bottom", "low", "mid", "high", "top")
WINDOW = (0.50, 1.20)   # control window ends, the outer points of the tuning curve
TABLE_STEP = 0.025      # V between the points of the time-domain oscillator table


@dataclass
class Start:
    """What the logic finds at a corner before it releases the loop."""
    ratio: int
    vdd: float
    band: int
    cal_fail: bool
    visited: list
    column: list                # every band at vmid, Hz
    taps: dict                  # tap name -> V
    freqs: dict                 # tap name -> Hz on the kept band
    counts: dict                # "search" and each tap name
    code: int
    vlock: float                # vctrl where the kept band runs at ratio * F_REF
    kvco: float                 # Hz/V at vlock
    worst_codes: dict = field(default_factory=dict)   # "low", "high" stack -> code
    pair: tuple = ("low", "high")                     # taps GAIN counts on
    curve: list = field(default_factory=list)         # (vctrl, Hz) of the kept band across the window
    step_counts: float = 0.0                          # largest band step at vmid, in SEARCH counts
    trim: int = model.TRIM_SEARCH_CODE                # rail trim code that the fine search keeps

    @property
    def tuning(self):
        return model.TuningCurve(*zip(*self.curve))

    @property
    def pair_slope(self):
        """Hz/V between the two taps of the GAIN pair."""
        low, high = self.pair
        return (self.freqs[high] - self.freqs[low]) / (self.taps[high] - self.taps[low])


def say(text):
    print(f"start: {text}", file=sys.stderr, flush=True)


# Netlist ports

def subckt_ports(netlist, cell):
    """Port names of one .subckt in a netlist file, continuation lines joined."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def trim_levels(code, vdd):
    """Level of each trim port of the regulator for a trim code, and trim_fast low."""
    if not 0 <= int(code) < 1 << model.TRIM_BITS:
        raise ValueError(f"trim code {code} is outside 0 to {(1 << model.TRIM_BITS) - 1}")
    levels = {f"trim{bit}": vdd if int(code) >> bit & 1 else 0.0 for bit in reversed(range(model.TRIM_BITS))}
    levels["trim_fast"] = 0.0
    return levels


def trim_sources(code, vdd):
    """Static trim code through the output resistance of a register."""
    lines = []
    for name, level in trim_levels(code, vdd).items():
        lines += [f"V{name}_src {name}_src 0 {level:g}", f"R{name}_out {name}_src {name} 1k"]
    return lines


def instance(name, cell, ports, nodes):
    """Instance line that connects each port through the nodes mapping.

    The mapping may name ports that this version of the cell lacks, so one
    bench serves both port lists while a block changes.
    """
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ValueError(f"{cell}: no node for ports {missing}")
    return f"X{name} {' '.join(str(nodes[port]) for port in ports)} {cell}"


# Search and gain arithmetic

def search(column, ratio):
    """Band search of the logic on counts from the vmid column."""
    column = np.asarray(column, dtype=float)
    if column.shape != (BANDS,) or not np.all(np.isfinite(column)) or np.any(column <= 0):
        raise ValueError(f"need {BANDS} positive frequencies at vmid, got {column!r}")
    return model.band_search(lambda band: model.count_cycles(column[band], ratio, model.SEARCH_CYCLES))


def gain_counts(f_low, f_high, ratio):
    """GAIN counts at the low and high taps."""
    for value in (f_low, f_high):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"tap frequency must be positive, got {value}")
    return (model.count_cycles(f_low, ratio, model.GAIN_CYCLES),
            model.count_cycles(f_high, ratio, model.GAIN_CYCLES))


def worst_codes(count_low, count_high):
    """Codes with the count difference off by COUNT_SLIP either way.

    A difference read too large gives a smaller code, so "low" is the stack
    that lowers Icp * Kvco / N and "high" the one that raises it.
    """
    slip = COUNT_SLIP // 2
    return {"low": model.gain_code(max(count_low - slip, 0), count_high + slip),
            "high": model.gain_code(count_low + slip, max(count_high - slip, 0))}


def lock_point(volts, freqs, f_target):
    """vctrl and Kvco where a band's tuning curve, a monotone cubic through its points, meets f_target."""
    curve = model.TuningCurve(volts, freqs)
    vlock = curve.lock_vctrl(f_target)
    return vlock, curve.slope(vlock)


def largest_step_counts(column):
    """Largest step between neighbouring bands at vmid, in SEARCH counts of a band at the target."""
    column = np.asarray(column, dtype=float)
    if column.shape != (BANDS,) or not np.all(np.isfinite(column)) or np.any(column <= 0):
        raise ValueError(f"need {BANDS} positive frequencies at vmid, got {column!r}")
    return float(model.SEARCH_CYCLES * np.max(column[1:] / column[:-1] - 1))


def tap_table(vdd):
    return {name: model.tap_voltage(name, vdd) for name in TAPS}


def curve_volts(taps):
    """The window's ends and the five preset taps, in rising vctrl, whatever order the decode gives the taps."""
    volts = sorted([WINDOW[0], *(taps[name] for name in TAPS), WINDOW[1]])
    if volts[0] != WINDOW[0] or volts[-1] != WINDOW[1] or np.any(np.diff(volts) <= 0):
        raise ValueError(f"preset taps {taps} do not lie apart inside the window {WINDOW}")
    return volts


def tap_frequencies(taps, volts, freqs):
    """Frequency at each preset tap, read from the curve's points."""
    found = {}
    for name in TAPS:
        index = [k for k, v in enumerate(volts) if abs(v - taps[name]) < 1e-9]
        if len(index) != 1:
            raise ValueError(f"the curve has no point at the {name} tap {taps[name]:.4f} V")
        found[name] = float(freqs[index[0]])
    return found


def gain_arithmetic(search_count, tap_freqs, ratio):
    """GAIN tap pair from the search count, counts at every tap, and the code and worst codes at the pair."""
    pair = model.gain_taps(search_count)
    counts = {"search": search_count}
    for name in TAPS:
        if not (np.isfinite(tap_freqs[name]) and tap_freqs[name] > 0):
            raise ValueError(f"{name} tap frequency must be positive, got {tap_freqs[name]}")
        counts[name] = model.count_cycles(tap_freqs[name], ratio, model.GAIN_CYCLES)
    low, high = counts[pair[0]], counts[pair[1]]
    return pair, counts, model.gain_code(low, high), worst_codes(low, high)


def preset_taps(workdir, header, netlist, vdd):
    """vctrl that the pump's preset switch gives at each pre_sel code, from one operating point a code."""
    from meas import ngspice
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    pump_ports = subckt_ports(netlist, "cpump")
    bias_ports = subckt_ports(netlist, "bias")
    select = sorted((port for port in pump_ports if re.fullmatch(r"pre_sel\d", port)), reverse=True)
    levels = {"bias_en": vdd, "pre": vdd, "cp_en": 0.0, "up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd}
    levels.update({port: 0.0 for port in select})
    levels.update({port: 0.0 for port in pump_ports if re.fullmatch(r"icp\d", port)})
    lines = ["* holdpll preset taps", f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"', "", "* supply, controls through a register's resistance",
             f"Vdd vdd 0 {vdd:g}"]
    for name, level in levels.items():
        lines += [f"V{name}_src {name}_src 0 {level:g}", f"R{name}_out {name}_src {name} 1k"]
    nodes = {port: port for port in pump_ports}
    nodes.update({"en": "cp_en", "vss": "0"})
    lines += ["", "* bias and pump with the filter",
              instance("bias", "bias", bias_ports, {"en": "bias_en", "ibp": "ibp", "ibn": "ibn", "ibv": "ibv",
                                                    "vdd": "vdd", "vss": "0"}),
              instance("pump", "cpump", pump_ports, nodes),
              instance("filter", "lpf", subckt_ports(netlist, "lpf"), {"vctrl": "vctrl", "vss": "0"}),
              "", ".control", "set num_threads=1"]

    # Read every tap the pump decodes; one with two select bits has low, mid and high alone
    reached = {name: code for name, code in model.PRE_SEL.items() if len(select) >= 3 or code <= 2}
    for name, code in reached.items():
        lines += [f"alter v{port}_src dc = {vdd if code >> int(port[7:]) & 1 else 0.0:g}" for port in select]
        lines += ["op", f"echo tap_{name} = $&v(vctrl)"]
    lines += [".endc", ".end"]
    (workdir / "taps.sp").write_text("\n".join(lines) + "\n")
    output = ngspice.run("taps.sp", workdir, workdir / "taps.log")
    found = dict(re.findall(r"^tap_(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE))
    if sorted(found) != sorted(reached):
        raise ValueError(f"preset taps: read {found} from {workdir / 'taps.log'}")
    taps = {name: float(value) for name, value in found.items()}

    # Stand in the ladder fractions for taps the pump lacks
    for name in TAPS:
        if name not in taps:
            taps[name] = model.tap_voltage(name, vdd)
            say(f"warning: cpump has {len(select)} select bits, the {name} tap is its ladder fraction")

    # Carry a decode out of order on to GAIN, as the logic would, since it can't see it
    if [name for name in sorted(taps, key=taps.get) if name in TAPS] != list(TAPS):
        say(f"warning: preset taps out of order: {taps}")
    say("preset taps " + " ".join(f"{name} {taps[name]:.4f} V" for name in TAPS))
    return taps


def by_voltage(taps, freqs):
    """Tap voltages and frequencies in rising vctrl, whatever order the decode gives them."""
    names = sorted(taps, key=lambda name: taps[name])
    return [taps[name] for name in names], [freqs[name] for name in names]


def band_table(column, band, curve):
    """Oscillator table sampled from the kept band's curve, other bands scaled from it at vmid."""
    column = np.asarray(column, dtype=float)
    ends = curve.vpoints[0], curve.vpoints[-1]
    count = int(round((ends[1] - ends[0]) / TABLE_STEP)) + 1
    vpoints = np.unique(np.concatenate([np.linspace(*ends, count), curve.vpoints]))
    row = np.array([curve.frequency(v) for v in vpoints])
    table = np.outer(column / column[band], row)
    table[band] = row
    return vpoints.tolist(), table


def finish(ratio, vdd, column, result, taps, volts, freqs, step_counts=0.0):
    """Start from the search result and the kept band's tuning curve."""
    volts = [float(v) for v in volts]
    freqs = [float(f) for f in freqs]
    tap_freqs = tap_frequencies(taps, volts, freqs)
    pair, counts, code, worst = gain_arithmetic(result.count, tap_freqs, ratio)
    vlock, kvco = lock_point(volts, freqs, ratio * model.F_REF)
    return Start(ratio=ratio, vdd=vdd, band=result.band, cal_fail=result.cal_fail,
                 visited=list(result.visited), column=[float(f) for f in column], taps=dict(taps),
                 freqs=tap_freqs, counts=counts, code=code, vlock=vlock, kvco=kvco, worst_codes=worst,
                 pair=pair, curve=list(zip(volts, freqs)), step_counts=float(step_counts))


def edge_start(begin, offset_counts):
    """Start of a part whose kept band runs offset_counts SEARCH counts off the target at vmid.

    The part's curve is the kept band's scaled so that its vmid count lands on the offset (negative:
    slow). It picks its own GAIN pair from that count, rounded to the count the logic reads.
    """
    target = model.SEARCH_CYCLES + float(offset_counts)
    if not 0 < target < 2 * model.SEARCH_CYCLES:
        raise ValueError(f"edge offset {offset_counts} counts is out of range")
    factor = target * begin.ratio * model.F_REF / model.SEARCH_CYCLES / begin.freqs["mid"]
    result = model.SearchResult(begin.band, int(round(target)), False, [])
    volts, freqs = zip(*begin.curve)
    return finish(begin.ratio, begin.vdd, [f * factor for f in begin.column], result, begin.taps, volts,
                  [f * factor for f in freqs], begin.step_counts)


# Short frequency runs

END_GUESS = (0.44e9, 1.18e9)   # bands 0 and 15 at vmid at tt; a miss of over 15% is run again


def vmid_column(workdir, header, netlist, vdd, vmid):
    """Every band at the vmid tap: the end bands first, then the rest planned between them."""
    from benches import vco
    workdir = Path(workdir) / "vmid"
    ends = vco.measure_planned(workdir / "ends", header, netlist, vdd,
                               {(0, vmid): END_GUESS[0], (BANDS - 1, vmid): END_GUESS[1]})

    # Plan the rest on a geometric spread between the ends
    ratio = (ends[BANDS - 1, vmid] / ends[0, vmid]) ** (1 / (BANDS - 1))
    found = vco.measure_planned(workdir / "rest", header, netlist, vdd,
                                {(band, vmid): ends[0, vmid] * ratio ** band for band in range(1, BANDS - 1)})
    found.update(ends)
    column = [float(found[band, vmid]) for band in range(BANDS)]
    say("vmid column " + " ".join(f"{f / 1e9:.4f}" for f in column) + " GHz")
    return column


def tap_points(workdir, header, netlist, vdd, pairs, expected):
    """Frequencies of (band, vctrl) pairs planned from expected ones, without the band-set probe."""
    from benches import vco
    return vco.measure_planned(workdir, header, netlist, vdd, {pair: expected[pair] for pair in pairs})


def product_starts(workdir, header, netlist, vdd, ratios):
    """Start at each ratio from one vmid column and one run of the kept bands' tuning curves."""
    workdir = Path(workdir)
    taps = preset_taps(workdir / "preset", header, netlist, vdd)
    column = vmid_column(workdir, header, netlist, vdd, taps["mid"])
    step = largest_step_counts(column)
    say(f"largest band step {step:.1f} counts at vmid")

    # Search at each ratio
    results = {}
    for ratio in ratios:
        results[ratio] = search(column, ratio)
        say(f"N = {ratio}: band {results[ratio].band}, visited {results[ratio].visited}, "
            f"cal_fail {results[ratio].cal_fail}")

    # Seven points on each kept band, vmid from the column, the rest planned from it with a typical Kvco/f
    volts = curve_volts(taps)
    bands = sorted({results[ratio].band for ratio in ratios})
    pairs = [(band, v) for band in bands for v in volts if v != taps["mid"]]
    expected = {(band, v): column[band] * (1 + PLAN_GAIN * (v - taps["mid"])) for band, v in pairs}
    found = tap_points(workdir / "curve", header, netlist, vdd, pairs, expected)
    found.update({(band, taps["mid"]): column[band] for band in bands})

    starts = {}
    for ratio in ratios:
        band = results[ratio].band
        freqs = [float(found[band, v]) for v in volts]
        starts[ratio] = start = finish(ratio, vdd, column, results[ratio], taps, volts, freqs, step)
        say(f"N = {ratio}: band {band} curve " + " ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in start.curve) +
            f" GHz, pair {start.pair[0]}/{start.pair[1]}, counts {start.counts}, code {start.code}, "
            f"vlock {start.vlock:.3f} V, Kvco {start.kvco / 1e6:.1f} MHz/V ({start.kvco / start.pair_slope:.2f} "
            f"of the pair's)")
    return starts


def product_start(workdir, header, netlist, vdd, ratio):
    """Band from the search at vmid, GAIN pair, counts and code, tuning curve and Kvco at lock."""
    return product_starts(workdir, header, netlist, vdd, [ratio])[ratio]
