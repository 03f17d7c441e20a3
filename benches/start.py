"""Product start of the loop"""

import math
import re
import sys
import threading
from dataclasses import dataclass, field, replace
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
FINE_FIRST_STEP = 64    # codes from the search code to the fine search's second trial
FINE_PLAN_STEP = 0.002  # share of frequency a trim code that plans the trim runs, 0.18 to 0.3% over corners
FINE_FLAT = 0.02        # the trim moves the kept band by less than this over FINE_FIRST_STEP codes: no slope


@dataclass
class Start:
    """What the logic finds at a corner before it releases the loop."""
    ratio: int
    vdd: float
    band: int
    cal_fail: bool
    visited: list
    column: list                # every band at vmid, Hz, those the search did not run read between the rest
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
    fine_count: int = None                            # the fine search's count at the kept code, interpolated
    fine_visited: list = field(default_factory=list)  # (code, interpolated count) in the fine search's order
    trim_runs: dict = field(default_factory=dict)     # trim code -> Hz of the kept band at vmid, measured

    @property
    def tuning(self):
        return model.TuningCurve(*zip(*self.curve))

    @property
    def vmid_count(self):
        """SEARCH count at vmid on the kept band at the kept code, from the curve's vmid point."""
        return model.count_cycles(self.freqs["mid"], self.ratio, model.SEARCH_CYCLES)

    @property
    def residual_counts(self):
        """The curve's vmid frequency off the target, in SEARCH counts, not floored (slow below zero)."""
        return model.SEARCH_CYCLES * (self.freqs["mid"] / (self.ratio * model.F_REF) - 1)

    @property
    def pair_slope(self):
        """Hz/V between the two taps of the GAIN pair."""
        low, high = self.pair
        return (self.freqs[high] - self.freqs[low]) / (self.taps[high] - self.taps[low])


# Words that begin this thread's lines, so that a start run beside another can be told apart in the log
NOTE = threading.local()


def say(text):
    print(f"start: {getattr(NOTE, 'where', '')}{text}", file=sys.stderr, flush=True)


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

def band_runs(column):
    """Frequencies at vmid by band from a column of all bands, or from a mapping of the bands that ran."""
    if isinstance(column, dict):
        runs = dict(column)
        if not runs or any(isinstance(band, bool) or band not in range(BANDS) for band in runs):
            raise ValueError(f"need frequencies of bands 0 to {BANDS - 1} at vmid, got {column!r}")
    else:
        values = np.asarray(column, dtype=float)
        if values.shape != (BANDS,):
            raise ValueError(f"need {BANDS} positive frequencies at vmid, got {column!r}")
        runs = dict(enumerate(values))
    runs = {int(band): float(f) for band, f in runs.items()}
    if not all(np.isfinite(f) and f > 0 for f in runs.values()):
        raise ValueError(f"frequencies at vmid must be positive, got {column!r}")
    return runs


def search(column, ratio):
    """Band search of the logic on counts from the vmid column, or from the bands that ran."""
    runs = band_runs(column)

    def count(band):
        if band not in runs:
            raise ValueError(f"the band search counts band {band}, which did not run")
        return model.count_cycles(runs[band], ratio, model.SEARCH_CYCLES)

    return model.band_search(count)


def planned_frequency(runs, band):
    """A band's vmid frequency read in log between the nearest bands that ran on either side of it."""
    runs = band_runs(runs)
    if band in runs:
        return runs[band]
    below = [k for k in runs if k < band]
    above = [k for k in runs if k > band]
    if not below or not above:
        raise ValueError(f"band {band} does not lie between bands that ran: {sorted(runs)}")
    low, high = max(below), min(above)
    share = (band - low) / (high - low)
    return float(runs[low] * (runs[high] / runs[low]) ** share)


def filled_column(runs):
    """Every band at vmid, the bands that did not run read between those that did."""
    return [planned_frequency(runs, band) for band in range(BANDS)]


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
    """Largest step between neighbouring bands at vmid that both ran, in SEARCH counts of a band at the target."""
    runs = band_runs(column)
    steps = [runs[band + 1] / runs[band] - 1 for band in range(BANDS - 1) if band in runs and band + 1 in runs]
    if not steps:
        raise ValueError(f"no two neighbouring bands ran: {sorted(runs)}")
    return float(model.SEARCH_CYCLES * max(steps))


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


# Fine search arithmetic

class TrimLine:
    """The kept band's vmid frequency against the trim code.

    Piecewise linear in log frequency through the measured codes, and carried on along the end pieces beyond them.
    """

    def __init__(self, runs):
        codes = sorted(runs)
        if len(codes) < 2:
            raise ValueError(f"a trim line needs two or more measured codes, got {codes}")
        for code in codes:
            check_trim_code(code)
            if not (np.isfinite(runs[code]) and runs[code] > 0):
                raise ValueError(f"frequency at trim code {code} must be positive, got {runs[code]}")
        self.codes = np.array(codes, dtype=float)
        self.logs = np.log([float(runs[code]) for code in codes])

    def frequency(self, code):
        code = check_trim_code(code)
        piece = min(max(int(np.searchsorted(self.codes, code, side="right")) - 1, 0), self.codes.size - 2)
        slope = (self.logs[piece + 1] - self.logs[piece]) / (self.codes[piece + 1] - self.codes[piece])
        return float(np.exp(self.logs[piece] + slope * (code - self.codes[piece])))


def check_trim_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 1 << model.TRIM_BITS:
        raise ValueError(f"trim code {code!r} is not a whole number from 0 to {(1 << model.TRIM_BITS) - 1}")
    return int(code)


def first_trim_code(search_count):
    """The fine search's second trial: up from the search code when the count there is not over the target."""
    if search_count <= model.SEARCH_CYCLES:
        return model.TRIM_SEARCH_CODE + FINE_FIRST_STEP
    return model.TRIM_SEARCH_CODE - FINE_FIRST_STEP


def second_trim_code(runs, f_target):
    """The code where the line through the two measured codes meets f_target, or the first code's mirror about the
    search code where the trim barely moves the band; never a code already measured."""
    if len(runs) != 2:
        raise ValueError(f"need the runs at two trim codes, got {sorted(runs)}")
    (low, f_low), (high, f_high) = sorted(runs.items())
    if not (f_low > 0 and f_high > 0 and f_target > 0):
        raise ValueError(f"frequencies must be positive: {runs}, target {f_target}")
    rise = math.log(f_high / f_low)
    if abs(rise) < FINE_FLAT:
        first = high if low == model.TRIM_SEARCH_CODE else low
        guess = 2 * model.TRIM_SEARCH_CODE - first
    else:
        guess = low + math.log(f_target / f_low) / rise * (high - low)
    top = (1 << model.TRIM_BITS) - 1
    guess = min(max(int(round(guess)), 0), top)
    for distance in range(1 << model.TRIM_BITS):
        for code in (guess - distance, guess + distance):
            if 0 <= code <= top and code not in runs:
                return code
    raise ValueError("no trim code left to run")


def trim_fine_search(line, ratio):
    """The logic's fine search on counts from the trim line, and the codes it visits with their counts."""
    visited = []

    def count(code):
        value = model.count_cycles(line.frequency(code), ratio, model.SEARCH_CYCLES)
        visited.append((int(code), value))
        return value

    return model.fine_search(count), visited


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


def finish(ratio, vdd, column, result, taps, volts, freqs, step_counts=0.0, trim=model.TRIM_SEARCH_CODE,
           fine_count=None, fine_visited=(), trim_runs=None):
    """Start from the search results and the kept band's tuning curve at the kept trim code.

    GAIN counts on the pair that the last count at vmid picks, the fine search's where it ran.
    """
    volts = [float(v) for v in volts]
    freqs = [float(f) for f in freqs]
    tap_freqs = tap_frequencies(taps, volts, freqs)
    pair, counts, code, worst = gain_arithmetic(result.count if fine_count is None else fine_count, tap_freqs, ratio)
    counts["search"] = result.count
    if fine_count is not None:
        counts["fine"] = fine_count
    vlock, kvco = lock_point(volts, freqs, ratio * model.F_REF)
    return Start(ratio=ratio, vdd=vdd, band=result.band, cal_fail=result.cal_fail,
                 visited=list(result.visited), column=[float(f) for f in column], taps=dict(taps),
                 freqs=tap_freqs, counts=counts, code=code, vlock=vlock, kvco=kvco, worst_codes=worst,
                 pair=pair, curve=list(zip(volts, freqs)), step_counts=float(step_counts), trim=check_trim_code(trim),
                 fine_count=fine_count, fine_visited=list(fine_visited), trim_runs=dict(trim_runs or {}))


def edge_start(begin, offset_counts):
    """Start of a part whose kept band runs offset_counts SEARCH counts off the target at vmid after the searches.

    The part's curve is the kept band's scaled so that its vmid count lands on the offset (negative:
    slow). It picks its own GAIN pair from that count, rounded to the count the logic reads.
    """
    target = model.SEARCH_CYCLES + float(offset_counts)
    if not 0 < target < 2 * model.SEARCH_CYCLES:
        raise ValueError(f"edge offset {offset_counts} counts is out of range")
    factor = target * begin.ratio * model.F_REF / model.SEARCH_CYCLES / begin.freqs["mid"]
    result = model.SearchResult(begin.band, begin.counts["search"], False, [])
    volts, freqs = zip(*begin.curve)
    return finish(begin.ratio, begin.vdd, [f * factor for f in begin.column], result, begin.taps, volts,
                  [f * factor for f in freqs], begin.step_counts, trim=begin.trim, fine_count=int(round(target)))


def drifted_start(begin, vlock):
    """Start of the kept part once drift has moved its lock point to vlock and no trim step has followed.

    Its curve is the kept band's scaled so that it runs at the target at vlock. GAIN ran at the search, so the
    part keeps the kept part's pair, counts and codes, with the slope and pump current of its new lock point.
    """
    curve = begin.tuning
    factor = begin.ratio * model.F_REF / curve.frequency(vlock)
    return replace(begin, column=[f * factor for f in begin.column],
                   freqs={name: f * factor for name, f in begin.freqs.items()},
                   curve=[(v, f * factor) for v, f in begin.curve], vlock=float(vlock),
                   kvco=factor * curve.slope(vlock), counts=dict(begin.counts), worst_codes=dict(begin.worst_codes))


# Short frequency runs

END_GUESS = (0.44e9, 1.18e9)   # bands 0 and 15 at vmid at tt; a miss of over 15% is run again


def vmid_searches(workdir, header, netlist, vdd, vmid, ratios):
    """Band search at vmid at each ratio, running only the bands that the searches count.

    Bands 0 and 15 run first and plan the rest on a geometric spread. Each bit's trials of every ratio then run
    together, and last the kept bands' neighbours. Returns the bands that ran (band -> Hz) and each ratio's result.
    """
    from benches import vco
    workdir = Path(workdir) / "vmid"
    ends = vco.measure_planned(workdir / "ends", header, netlist, vdd,
                               {(0, vmid): END_GUESS[0], (BANDS - 1, vmid): END_GUESS[1]})
    runs = {band: float(ends[band, vmid]) for band in (0, BANDS - 1)}

    def run(stage, bands):
        wanted = sorted(set(bands) - set(runs))
        if wanted:
            found = vco.measure_planned(workdir / stage, header, netlist, vdd,
                                        {(band, vmid): planned_frequency(runs, band) for band in wanted})
            runs.update({band: float(found[band, vmid]) for band in wanted})

    # Trials MSB first, as the logic sets the bits, then the neighbours it counts again
    kept = {ratio: 0 for ratio in ratios}
    for bit in range(3, -1, -1):
        trials = {ratio: kept[ratio] | 1 << bit for ratio in ratios}
        run(f"bit{bit}", trials.values())
        for ratio, trial in trials.items():
            if model.count_cycles(runs[trial], ratio, model.SEARCH_CYCLES) <= model.SEARCH_CYCLES:
                kept[ratio] = trial
    run("neighbours", [band + 1 if band < BANDS - 1 else band - 1 for band in kept.values()])
    results = {ratio: search(runs, ratio) for ratio in ratios}
    say("bands at vmid " + ", ".join(f"{band} {runs[band] / 1e9:.4f}" for band in sorted(runs)) +
        " GHz; the searches count no others")
    return runs, results


def tap_points(workdir, header, netlist, vdd, pairs, expected):
    """Frequencies of (band, vctrl) or (band, vctrl, trim code) points planned from expected ones, without the
    band-set probe."""
    from benches import vco
    return vco.measure_planned(workdir, header, netlist, vdd, {pair: expected[pair] for pair in pairs})


def fine_searches(workdir, header, netlist, vdd, vmid, column, results):
    """Fine search of the trim at vmid on each ratio's kept band.

    Running every code that the search visits costs a frequency run a count, so the kept band runs at vmid at the
    search code (from the column), at the search's second trial, and at the code where the line through those two
    meets the target. The counts at the codes that the search visits are read from the line through the three.
    """
    from benches import vco
    runs = {ratio: {model.TRIM_SEARCH_CODE: column[result.band]} for ratio, result in results.items()}
    for stage in ("second", "third"):
        codes = {}
        for ratio, result in results.items():
            if stage == "second":
                codes[ratio] = first_trim_code(result.count)
            else:
                codes[ratio] = second_trim_code(runs[ratio], ratio * model.F_REF)
        plan = {(result.band, vmid, codes[ratio]):
                column[result.band] * (1 + FINE_PLAN_STEP) ** (codes[ratio] - model.TRIM_SEARCH_CODE)
                for ratio, result in results.items()}
        found = vco.measure_planned(Path(workdir) / stage, header, netlist, vdd, plan)
        for ratio, result in results.items():
            runs[ratio][codes[ratio]] = found[result.band, vmid, codes[ratio]]

    searches = {}
    for ratio, result in results.items():
        line = TrimLine(runs[ratio])
        found, visited = trim_fine_search(line, ratio)
        searches[ratio] = (found, visited, runs[ratio])
        measured = ", ".join(f"code {code} {runs[ratio][code] / 1e9:.4f}" for code in sorted(runs[ratio]))
        say(f"N = {ratio}: fine search on band {result.band}, measured at vmid at {measured} GHz; the counts at the "
            f"codes it visits are interpolated in log frequency between those: visited {visited}, kept code "
            f"{found.code} at {found.count} counts")
        rise = runs[ratio][max(runs[ratio])] / runs[ratio][min(runs[ratio])]
        if abs(math.log(rise)) < FINE_FLAT:
            say(f"warning: N = {ratio}: the trim moves band {result.band} by only {100 * (rise - 1):+.2f}% from code "
                f"{min(runs[ratio])} to {max(runs[ratio])}")
    return searches


@dataclass
class Searched:
    """A ratio's band search and fine search, before its kept band's curve runs."""
    ratio: int
    taps: dict                  # tap name -> V
    column: list                # every band at vmid at the search code, those that did not run read between the rest
    step_counts: float          # largest band step at vmid, in SEARCH counts
    result: object              # the band search's SearchResult
    fine: object                # the fine search's FineResult
    fine_visited: list          # (code, interpolated count) in the fine search's order
    trim_runs: dict             # trim code -> Hz of the kept band at vmid, measured


def product_searches(workdir, header, netlist, vdd, ratios):
    """Preset taps, then the band search at vmid and the fine search at each ratio."""
    workdir = Path(workdir)
    taps = preset_taps(workdir / "preset", header, netlist, vdd)
    runs, results = vmid_searches(workdir, header, netlist, vdd, taps["mid"], ratios)
    column = filled_column(runs)
    step = largest_step_counts(runs)
    say(f"largest step {step:.1f} counts at vmid between neighbouring bands that ran")
    for ratio in ratios:
        say(f"N = {ratio}: band {results[ratio].band}, visited {results[ratio].visited}, "
            f"cal_fail {results[ratio].cal_fail}")
    fines = fine_searches(workdir / "fine", header, netlist, vdd, taps["mid"], column, results)
    return {ratio: Searched(ratio, dict(taps), list(column), step, results[ratio], *fines[ratio]) for ratio in ratios}


def curve_starts(workdir, header, netlist, vdd, searched):
    """Start at each ratio from its searches and one run of the kept bands' tuning curves."""
    workdir = Path(workdir)

    # Seven points on each kept band at its kept code, planned with a typical Kvco/f
    taps = next(iter(searched.values())).taps
    volts = curve_volts(taps)
    expected = {}
    for found in searched.values():
        f_mid = TrimLine(found.trim_runs).frequency(found.fine.code)
        expected.update({(found.result.band, v, found.fine.code): f_mid * (1 + PLAN_GAIN * (v - taps["mid"]))
                         for v in volts})
    points = tap_points(workdir / "curve", header, netlist, vdd, list(expected), expected)

    starts = {}
    for ratio, found in searched.items():
        band, fine = found.result.band, found.fine
        freqs = [float(points[band, v, fine.code]) for v in volts]
        starts[ratio] = start = finish(ratio, vdd, found.column, found.result, found.taps, volts, freqs,
                                       found.step_counts, trim=fine.code, fine_count=fine.count,
                                       fine_visited=found.fine_visited, trim_runs=found.trim_runs)
        say(f"N = {ratio}: band {band} at trim code {start.trim} curve " +
            " ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in start.curve) +
            f" GHz; its vmid point counts {start.vmid_count}, a residual of {start.residual_counts:+.2f} counts (not "
            f"floored), where the fine search's interpolated count was {fine.count}; pair {start.pair[0]}/"
            f"{start.pair[1]}, counts {start.counts}, "
            f"code {start.code}, vlock {start.vlock:.3f} V, Kvco {start.kvco / 1e6:.1f} MHz/V "
            f"({start.kvco / start.pair_slope:.2f} of the pair's)")
    return starts


def product_starts(workdir, header, netlist, vdd, ratios):
    """Start at each ratio from the band searches at vmid, the fine searches and one run of the kept bands' tuning
    curves."""
    return curve_starts(workdir, header, netlist, vdd, product_searches(workdir, header, netlist, vdd, ratios))


def product_start(workdir, header, netlist, vdd, ratio):
    """Band from the search at vmid, GAIN pair, counts and code, tuning curve and Kvco at lock."""
    return product_starts(workdir, header, netlist, vdd, [ratio])[ratio]
