#!/usr/bin/env python3
"""holdpll vco tuning bench"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cli, rail  # noqa: E402
from benches import start as product  # noqa: E402
from model import holdpll_model as model  # noqa: E402
from meas import edges, ngspice, plots, tuning, waves  # noqa: E402

VPOINTS = [0.50, 0.675, 0.85, 1.025, 1.20]
BANDS = tuning.BANDS
F_TARGET = 0.8e9
F_LOW = 0.6e9

# Probe guesses, wide enough for every corner
F_SLOWEST_GUESS = 0.25e9
F_FASTEST_GUESS = 1.6e9
PROBE_PERIODS = 6
PROBE_STEPS_PER_PERIOD = 20

ENABLE_AT = 0.5e-9
SETTLE = 3e-9
HOLD_PERIODS = 8
STEPS_PER_PERIOD = 50
PLAN_LOW = 0.85         # margins on the expected frequency of a point
PLAN_HIGH = 1.15

DECK = """\
* holdpll {title}
.include "{header}"
.include "{netlist}"
.options method=trap
* Start the operating point from the rail. With the rail keeper on, the regulator carries the ring's current near
* dropout at ff_cold, where gmin and source stepping fail from ngspice's own start.
.nodeset v(vring)={rail} v(xvreg.vref)={rail}

* supplies, the link driver on its own
Vdd vdd 0 {{vdd}}
Vdriver vdd_driver 0 {{vdd}}

* static codes through the output resistance of a register, enable through a kit buffer
Vhigh bias_en_in 0 {{vdd}}
Vlow div_rst_in 0 0
Venable enable_in 0 PWL(0 0 {enable_at} 0 {enable_edge} {{vdd}})
Vband3 band3_in 0 0
Vband2 band2_in 0 0
Vband1 band1_in 0 0
Vband0 band0_in 0 0
Rbias_en bias_en_in bias_en 1k
Rdiv_rst div_rst_in div_rst 1k
Rband3 band3_in band3 1k
Rband2 band2_in band2 1k
Rband1 band1_in band1 1k
Rband0 band0_in band0 1k
Xbuf_en enable_in 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2
Vvctrl vctrl 0 {vctrl}
{trims}

* oscillator, buffer and loads, with a matching div2 on outn
Xbias bias_en ibp ibn ibv vdd 0 bias
Xvreg bias_en ibp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast vdd 0 vring vreg
Xkeep vco_en vctrl vring 0 railkeep
Xvco vctrl band3 band2 band1 band0 vco_en ibv outp outn vring 0 vco
Xdcbuf outp outn dcout vdd 0 dcbuf
Xdriver dcout 0 0 vdd_driver vdd_driver clkout sky130_fd_sc_hd__clkbuf_16
Cdriver clkout 0 200f
Xdiv2 outp div_rst q qb vdd 0 div2
Xdummy outn vdd dummy_q dummy_qb vdd 0 div2
Cw_outp outp 0 3f
Cw_outn outn 0 3f
.control
set num_threads=1
{optran}
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
""".replace("{optran}", ngspice.OP_BY_TRANSIENT)


def trim_block(code=model.TRIM_SEARCH_CODE):
    """Static sources of the regulator's trim code, for the deck's trims field."""
    levels = product.trim_levels(code, 1.0)
    lines = []
    for name, level in levels.items():
        lines += [f"V{name}_src {name}_src 0 {'{vdd}' if level else '0'}", f"R{name}_out {name}_src {name} 1k"]
    return "\n".join(lines)


def write_deck(path, header, netlist, vdd, points):
    """Write one deck that runs each (band, vctrl, file, stop, step, trim code) point in turn."""
    lines = []
    for band, vctrl, name, stop, max_step, code in points:
        for bit in range(4):
            level = vdd if band >> bit & 1 else 0.0
            lines.append(f"alter vband{bit} dc = {level:g}")
        lines += [f"alter v{port}_src dc = {level:g}" for port, level in product.trim_levels(code, vdd).items()
                  if port != "trim_fast"]
        lines.append(f"alter vvctrl dc = {vctrl:g}")
        lines.append(f"tran {max_step:.4g} {stop:.4g} 0 {max_step:.4g}")
        lines.append(f"wrdata {name} clkout")
        lines.append("destroy all")
    Path(path).write_text(DECK.format(
        title="vco tuning bench", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        enable_at=f"{ENABLE_AT:g}", enable_edge=f"{ENABLE_AT + 50e-12:g}", vctrl="0.85", rail=f"{rail.nominal_rail(vdd):.4f}", trims=trim_block(),
        points="\n".join(lines)))


def measure_point(path, vdd):
    """Return (frequency, whole periods) at the driver output after settling."""
    wave = waves.read_wrdata(path)
    rises = edges.crossings(wave["time"], wave["clkout"], vdd / 2, "rise")
    rises = rises[rises >= SETTLE]
    if rises.size < 5:
        raise RuntimeError(f"{path.name}: {rises.size} rising edges after {SETTLE * 1e9:g} ns, no oscillation")

    # Compare the halves of the hold window to catch a point still settling
    middle = rises.size // 2
    first = middle / (rises[middle] - rises[0])
    second = (rises.size - 1 - middle) / (rises[-1] - rises[middle])
    if abs(second - first) > 0.01 * second:
        raise RuntimeError(f"{path.name}: still settling ({first / 1e9:.4f} then {second / 1e9:.4f} GHz)")
    return (rises.size - 1) / (rises[-1] - rises[0]), rises.size - 1


def simulate(workdir, name, header, netlist, vdd, points):
    deck = workdir / f"{name}.sp"
    write_deck(deck, header, netlist, vdd, points)
    longest = max(point[3] for point in points)
    print(f"vco: {name}, {len(points)} points of up to {longest * 1e9:.1f} ns",
          file=sys.stderr, flush=True)
    ngspice.run(deck.name, workdir, workdir / f"{name}.log", prime_key=("vco", str(header), str(netlist)))
    return [measure_point(workdir / point[2], vdd) for point in points]


def run_plan(band, index, vctrl, expected, code=model.TRIM_SEARCH_CODE):
    """Length and step of one point from the frequency it is expected to run at."""
    stop = SETTLE + (HOLD_PERIODS + 1.05) / (PLAN_LOW * expected)
    return (band, vctrl, f"point_b{band:02d}_{index:02d}.txt", stop,
            1 / (STEPS_PER_PERIOD * PLAN_HIGH * expected), code)


def point_key(key):
    """(band, vctrl, trim code) of a point's key, which may leave out the code for the search code."""
    if len(key) == 2:
        return (*key, model.TRIM_SEARCH_CODE)
    if len(key) != 3:
        raise ValueError(f"a point is (band, vctrl) or (band, vctrl, trim code), got {key!r}")
    return tuple(key)


def measure_points(workdir, header, netlist, vdd, pairs):
    """Frequency in Hz of each (band, vctrl) pair, as a dict keyed by the pair."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # Probe three corners of the band set with a coarse step
    probe_stop = SETTLE + PROBE_PERIODS / F_SLOWEST_GUESS
    probe_step = 1 / (PROBE_STEPS_PER_PERIOD * F_FASTEST_GUESS)
    code = model.TRIM_SEARCH_CODE
    probe = [(0, VPOINTS[0], "probe_slowest.txt", probe_stop, probe_step, code),
             (0, VPOINTS[-1], "probe_tuned.txt", probe_stop, probe_step, code),
             (BANDS - 1, VPOINTS[-1], "probe_fastest.txt", probe_stop, probe_step, code)]
    (low, _), (tuned, _), (high, _) = simulate(workdir, "probe", header, netlist, vdd, probe)

    # Expect a geometric spread over bands and over vctrl
    band_ratio = (high / tuned) ** (1 / (BANDS - 1))
    vctrl_ratio = (tuned / low) ** (1 / (VPOINTS[-1] - VPOINTS[0]))
    expected = {(band, vctrl): low * band_ratio ** band * vctrl_ratio ** (vctrl - VPOINTS[0])
                for band, vctrl in pairs}
    return measure_planned(workdir, header, netlist, vdd, expected)


def measure_planned(workdir, header, netlist, vdd, expected):
    """Frequency in Hz of each (band, vctrl) or (band, vctrl, trim code) point, planned from a dict of expected
    frequencies. A point without a code runs at the search code."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    expected = dict(expected)

    # Run, then run again the points that left their planned length or step
    found = {}
    todo = list(expected)
    for attempt in range(2):
        points = []
        for index, key in enumerate(todo):
            band, vctrl, code = point_key(key)
            points.append(run_plan(band, index, vctrl, expected[key], code))
        results = simulate(workdir, "vco" if attempt == 0 else "vco_again", header, netlist, vdd, points)
        again = []
        for pair, point, (frequency, periods) in zip(todo, points, results):
            found[pair] = frequency
            if periods < HOLD_PERIODS or frequency * point[4] * STEPS_PER_PERIOD > 1:
                again.append(pair)
                expected[pair] = frequency
        if not again:
            return found
        print(f"vco: {len(again)} points outside their planned length or step, running them again",
              file=sys.stderr, flush=True)
        todo = again
    raise RuntimeError("points still outside their planned length or step")


def sweep(workdir, header, netlist, vdd):
    """Frequency of every band (rows) at every vctrl point (columns), in Hz."""
    pairs = [(band, vctrl) for band in range(BANDS) for vctrl in VPOINTS]
    found = measure_points(workdir, header, netlist, vdd, pairs)
    freqs = np.array([[found[band, vctrl] for vctrl in VPOINTS] for band in range(BANDS)])
    for band in range(BANDS):
        row = " ".join(f"{f / 1e9:.4f}" for f in freqs[band])
        print(f"vco: band {band:2d}: {row} GHz", file=sys.stderr, flush=True)
    return freqs


VMID_NEAR = 0.02     # bands whose swept vmid frequencies lie this share of the target apart are both run at vmid


def vmid_candidates(freqs, vpoints, vmid, f_target=F_TARGET):
    """Bands that may run nearest f_target at vmid: the nearest on the window sweep, read between its points, and the
    runner-up where the two lie within VMID_NEAR of the target of each other."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (BANDS, len(vpoints)) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError(f"need {BANDS} bands of positive frequencies at {len(vpoints)} points")
    if not vpoints[0] <= vmid <= vpoints[-1]:
        raise ValueError(f"vmid {vmid} V lies outside the sweep")
    distance = np.abs(np.array([np.interp(vmid, vpoints, row) for row in freqs]) - f_target)
    order = np.argsort(distance, kind="stable")
    nearest, runner = int(order[0]), int(order[1])
    return [nearest, runner] if distance[runner] - distance[nearest] < VMID_NEAR * f_target else [nearest]


def vmid_gain(curves, vmid, f_target=F_TARGET):
    """Band whose vmid frequency lies nearest f_target, and its Kvco/f in %/V at vmid, the slope of its tuning curve
    (a monotone cubic) over its frequency there. curves maps band -> (vctrl points, frequencies), vmid among them."""
    if not curves:
        raise ValueError("no band to take the gain at vmid from")
    at_vmid = {}
    for band, (vpoints, row) in curves.items():
        index = [k for k, v in enumerate(vpoints) if abs(v - vmid) < 1e-9]
        if len(index) != 1:
            raise ValueError(f"band {band} has no point at vmid {vmid:.4f} V")
        at_vmid[band] = float(row[index[0]])
    band = min(sorted(at_vmid), key=lambda k: abs(at_vmid[k] - f_target))
    curve = model.TuningCurve(*curves[band])
    return band, at_vmid[band], 100 * curve.slope(vmid) / at_vmid[band]


def at_taps(workdir, header, netlist, vdd, freqs):
    """Search reach, the lock point at the preset taps of this supply, and the gain at vmid.

    Runs the band that reaches F_TARGET nearest vmid on the window sweep, and the band or two that run nearest
    F_TARGET at vmid, at the three taps, and bands 0 and 15 at vmid. Returns a dict of figures.
    """
    taps = tuning.tap_voltages(vdd)
    vmid = taps["mid"]
    band, _ = tuning.pick_band(freqs, VPOINTS, F_TARGET, centre=vmid)
    candidates = vmid_candidates(freqs, VPOINTS, vmid)
    runs = list(dict.fromkeys([band, *candidates]))

    # Plan the tap points from the window sweep, skipping any that the sweep already holds
    wanted = [(k, taps[name]) for k in runs for name in ("low", "mid", "high")] + [(0, vmid), (BANDS - 1, vmid)]
    known = {}
    expected = {}
    for pair in dict.fromkeys(wanted):
        k, vctrl = pair
        same = [i for i, v in enumerate(VPOINTS) if abs(v - vctrl) < 1e-9]
        if same:
            known[pair] = freqs[k, same[0]]
        else:
            expected[pair] = float(np.interp(vctrl, VPOINTS, freqs[k]))
    if expected:
        known.update(measure_planned(Path(workdir) / "taps", header, netlist, vdd, expected))

    # Merge each run band's taps into its window curve
    curves = {}
    for k in runs:
        merged = {v: f for v, f in zip(VPOINTS, freqs[k])}
        for name in ("low", "mid", "high"):
            if min(abs(v - taps[name]) for v in VPOINTS) >= 1e-9:
                merged[taps[name]] = known[k, taps[name]]
        vpoints = sorted(merged)
        curves[k] = (vpoints, [merged[v] for v in vpoints])
    vpoints, row = (np.array(values) for values in curves[band])
    vlock = tuning.lock_point(row, vpoints, F_TARGET, vmid)
    for k in runs:
        for name in ("low", "mid", "high"):
            print(f"vco: band {k} at the {name} tap {taps[name]:.4f} V: {known[k, taps[name]] / 1e9:.4f} GHz",
                  file=sys.stderr, flush=True)
    gain_band, gain_frequency, gain = vmid_gain({k: curves[k] for k in candidates}, vmid)
    return {
        "vmid": vmid,
        "band": band,
        "vctrl": vlock,
        "gain_lock_vctrl": tuning.row_gain_pct_per_v(row, vpoints, vlock),
        "gain_band": gain_band,
        "gain_frequency": gain_frequency,
        "gain": gain,
        "slowest": known[0, vmid],
        "fastest": known[BANDS - 1, vmid],
    }


def write_table(path, freqs):
    heading = ",".join(["band"] + [f"f_{v:.3f}v_ghz" for v in VPOINTS])
    rows = [heading] + [",".join([str(band)] + [f"{f / 1e9:.5f}" for f in freqs[band]]) for band in range(BANDS)]
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    started = time.monotonic()
    args = cli.parse("holdpll vco tuning bench", corner=True)

    # Sweep the window, then the taps of this supply
    workdir = Path(args.workdir)
    try:
        freqs = sweep(workdir, args.header, args.netlist, args.vdd)
        figures = tuning.tuning_figures(freqs, VPOINTS)
        lock = at_taps(workdir, args.header, args.netlist, args.vdd, freqs)
        low_band, low_vctrl = tuning.pick_band(freqs, VPOINTS, F_LOW, centre=lock["vmid"])
        ring = rail.measure(workdir / "rail", args.header, args.netlist, args.vdd, lock["band"], lock["vctrl"])
    except (ngspice.SimulationError, RuntimeError, ValueError, OSError) as error:
        print(f"vco: FAILED: {error}", file=sys.stderr)
        return 1

    # Report flags and outputs
    for k in figures["falling_bands"]:
        print(f"vco: warning: band {k} does not rise with vctrl", file=sys.stderr)
    for k in figures["misordered_bands"]:
        print(f"vco: warning: band {k} is not above band {k - 1} everywhere", file=sys.stderr)
    print(f"vco: {F_LOW / 1e9:g} GHz on band {low_band} at vctrl {low_vctrl:.3f} V (window sweep)", file=sys.stderr)
    write_table(workdir / "tuning.csv", freqs)
    plots.plot_tuning(freqs, VPOINTS, workdir / "vco_tuning.png", f"vco tuning, {args.corner}")

    print(f"fmin_ghz = {figures['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {figures['fmax'] / 1e9:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"step_max_pct = {figures['step_max_pct']:.2f}")
    print(f"vmid_v = {lock['vmid']:.4f}")
    print(f"f_vmid_slowest_ghz = {lock['slowest'] / 1e9:.4f}")
    print(f"f_vmid_fastest_ghz = {lock['fastest'] / 1e9:.4f}")
    print(f"lock_band = {lock['band']}")
    print(f"lock_vctrl_v = {lock['vctrl']:.4f}")
    print(f"vco: Kvco/f at vmid on band {lock['gain_band']}, the band that runs nearest {F_TARGET / 1e9:g} GHz "
          f"there ({lock['gain_frequency'] / 1e9:.4f} GHz): {lock['gain']:.2f} %/V. The fine trim brings the kept "
          f"band to the target at vmid, so this is the gain at the lock point; at code {model.TRIM_SEARCH_CODE}, "
          f"band {lock['band']} reaches the target at {lock['vctrl']:.3f} V with {lock['gain_lock_vctrl']:.2f} %/V",
          file=sys.stderr)
    print(f"kvco_pct_per_v = {lock['gain']:.2f}")
    print(f"kvco_band = {lock['gain_band']}")
    print(f"kvco_lock_vctrl_pct_per_v = {lock['gain_lock_vctrl']:.2f}")
    print(f"vco: {rail.describe(ring)}", file=sys.stderr)
    print(f"kring_ghz_per_v = {ring.gain / 1e9:.4f}")
    print(f"vco_seconds = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
