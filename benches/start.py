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
    counts: dict                # "search", "low", "high"
    code: int
    vlock: float                # vctrl where the kept band runs at ratio * F_REF
    kvco: float                 # Hz/V at vlock
    worst_codes: dict = field(default_factory=dict)   # "low", "high" stack -> code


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
    """vctrl and Kvco where a piecewise-linear curve meets f_target, extrapolated past its ends."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise ValueError("need two or more (vctrl, frequency) points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("non-finite vctrl or frequency")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("vctrl points do not increase")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError(f"frequency does not rise with vctrl: {freqs}")

    # Pick the segment that holds the target, else the end segment
    index = int(np.searchsorted(freqs, f_target)) - 1
    index = min(max(index, 0), volts.size - 2)
    slope = (freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index])
    return float(volts[index] + (f_target - freqs[index]) / slope), float(slope)


def tap_table(vdd):
    return {name: model.tap_voltage(name, vdd) for name in ("low", "mid", "high")}


def preset_taps(workdir, header, netlist, vdd):
    """vctrl that the pump's preset switch gives at each pre_sel code, from three operating points."""
    from meas import ngspice
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    pump_ports = subckt_ports(netlist, "cpump")
    bias_ports = subckt_ports(netlist, "bias")
    levels = {"bias_en": vdd, "pre": vdd, "cp_en": 0.0, "up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd,
              "pre_sel1": 0.0, "pre_sel0": 0.0}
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
    for name, code in model.PRE_SEL.items():
        lines += [f"alter vpre_sel1_src dc = {vdd if code >> 1 & 1 else 0.0:g}",
                  f"alter vpre_sel0_src dc = {vdd if code & 1 else 0.0:g}",
                  "op", f"echo tap_{name} = $&v(vctrl)"]
    lines += [".endc", ".end"]
    (workdir / "taps.sp").write_text("\n".join(lines) + "\n")
    output = ngspice.run("taps.sp", workdir, workdir / "taps.log")
    found = dict(re.findall(r"^tap_(low|mid|high) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE))
    if sorted(found) != ["high", "low", "mid"]:
        raise ValueError(f"preset taps: read {found} from {workdir / 'taps.log'}")
    taps = {name: float(value) for name, value in found.items()}
    say("preset taps " + " ".join(f"{name} {taps[name]:.4f} V" for name in ("low", "mid", "high")))
    return taps


def by_voltage(taps, freqs):
    """Tap voltages and frequencies in rising vctrl, whatever order the decode gives them."""
    names = sorted(taps, key=lambda name: taps[name])
    return [taps[name] for name in names], [freqs[name] for name in names]


def band_table(column, band, taps, freqs):
    """Oscillator table at the three taps, other bands scaled from the kept band."""
    column = np.asarray(column, dtype=float)
    vpoints, row = by_voltage(taps, freqs)
    table = np.outer(column, np.array(row) / freqs["mid"])
    table[band] = row
    return vpoints, table


def finish(ratio, vdd, column, result, taps, freqs):
    """Start from the search result and the kept band's tap frequencies."""
    count_low, count_high = gain_counts(freqs["low"], freqs["high"], ratio)
    vlock, kvco = lock_point(*by_voltage(taps, freqs), ratio * model.F_REF)
    return Start(ratio=ratio, vdd=vdd, band=result.band, cal_fail=result.cal_fail,
                 visited=list(result.visited), column=[float(f) for f in column], taps=taps,
                 freqs=dict(freqs),
                 counts={"search": result.count, "low": count_low, "high": count_high},
                 code=model.gain_code(count_low, count_high), vlock=vlock, kvco=kvco,
                 worst_codes=worst_codes(count_low, count_high))


# Short frequency runs

def vmid_column(workdir, header, netlist, vdd, vmid):
    """Every band at the vmid tap, in one deck."""
    from benches import vco
    found = vco.measure_points(Path(workdir) / "vmid", header, netlist, vdd,
                               [(band, vmid) for band in range(BANDS)])
    column = [float(found[band, vmid]) for band in range(BANDS)]
    say("vmid column " + " ".join(f"{f / 1e9:.4f}" for f in column) + " GHz")
    return column


def tap_points(workdir, header, netlist, vdd, pairs, expected):
    """Frequencies of (band, vctrl) pairs planned from expected ones, without the band-set probe."""
    from benches import vco
    return vco.measure_planned(workdir, header, netlist, vdd, {pair: expected[pair] for pair in pairs})


def product_starts(workdir, header, netlist, vdd, ratios):
    """Start at each ratio from one vmid column and one run of the kept bands' outer taps."""
    workdir = Path(workdir)
    taps = preset_taps(workdir / "preset", header, netlist, vdd)
    column = vmid_column(workdir, header, netlist, vdd, taps["mid"])

    # Search at each ratio
    results = {}
    for ratio in ratios:
        results[ratio] = search(column, ratio)
        say(f"N = {ratio}: band {results[ratio].band}, visited {results[ratio].visited}, "
            f"cal_fail {results[ratio].cal_fail}")

    # Outer taps of the kept bands, planned from vmid with a typical Kvco/f
    pairs = sorted({(results[r].band, taps[name]) for r in ratios for name in ("low", "high")})
    expected = {(band, v): column[band] * (1 + PLAN_GAIN * (v - taps["mid"])) for band, v in pairs}
    found = tap_points(workdir / "taps", header, netlist, vdd, pairs, expected)

    starts = {}
    for ratio in ratios:
        band = results[ratio].band
        freqs = {"low": float(found[band, taps["low"]]), "mid": float(column[band]),
                 "high": float(found[band, taps["high"]])}
        starts[ratio] = finish(ratio, vdd, column, results[ratio], taps, freqs)
        start = starts[ratio]
        say(f"N = {ratio}: band {band}, taps " +
            " ".join(f"{freqs[n] / 1e9:.4f}" for n in ("low", "mid", "high")) +
            f" GHz, counts {start.counts}, code {start.code}, vlock {start.vlock:.3f} V, "
            f"Kvco {start.kvco / 1e6:.1f} MHz/V")
    return starts


def product_start(workdir, header, netlist, vdd, ratio):
    """Band from the search at vmid, GAIN counts and code, tap frequencies and Kvco at lock."""
    return product_starts(workdir, header, netlist, vdd, [ratio])[ratio]
