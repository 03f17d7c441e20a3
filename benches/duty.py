#!/usr/bin/env python3
"""holdpll output duty bench"""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cli, vco  # noqa: E402
from meas import duty, edges, ngspice, waves  # noqa: E402

TARGETS = (0.6e9, 0.8e9)
VMID_SHARE = 17 / 36
TOP_BAND = duty.BANDS - 1

ENABLE_AT = 0.5e-9
SETTLE = 4e-9
FIRST_EDGE_CENTRE = 150.0   # ps, middle of the start window

# Probe plan for the drawn ring at every corner; a band outside it runs again
# Probe band 7 rather than band 0, which at the slow corner would set the longest run of the sample.
# The period is linear in the code, so bands 7 and 15 place the bands below 7 as well.
PROBE_SETTLE = 3e-9
PROBE_PERIODS = 3
PROBE_STEPS_PER_PERIOD = 20
PROBE_PLAN = {7: (0.28e9, 1.0e9), TOP_BAND: (0.6e9, 1.75e9)}
PROBE_AGAIN_LOW = 0.8    # margins about a band's first frequency when it ran outside its plan
PROBE_AGAIN_HIGH = 1.25

HOLD_PERIODS = 10
STEPS_PER_PERIOD = 50

# Margins on the expected frequency of a band, which the probe predicts within 1%
PLAN_LOW = 0.95
PLAN_HIGH = 1.03


def write_deck(path, header, netlist, vdd, runs):
    """Write one deck that runs each (band, file, stop, step) in turn.

    Every deck of a sample holds the same circuit text, so the header's seed gives
    each device the same mismatch in the probe and in the duty runs.
    """
    lines = []
    for band, name, stop, max_step in runs:
        for bit in range(4):
            level = vdd if band >> bit & 1 else 0.0
            lines.append(f"alter vband{bit} dc = {level:g}")
        lines.append(f"tran {max_step:.4g} {stop:.4g} 0 {max_step:.4g}")
        lines.append(f"wrdata {name} dcout clkout outp outn vco_en vring")
        lines.append("destroy all")
    Path(path).write_text(vco.DECK.format(rail=f"{vco.rail.nominal_rail(1.8):.4f}", 
        title="output duty bench", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        enable_at=f"{ENABLE_AT:g}", enable_edge=f"{ENABLE_AT + 50e-12:g}",
        vctrl=f"{VMID_SHARE * vdd:.6g}", trims=vco.trim_block(), points="\n".join(lines)))


def simulate(workdir, name, header, netlist, vdd, runs):
    deck = workdir / f"{name}.sp"
    write_deck(deck, header, netlist, vdd, runs)
    bands = ", ".join(str(run[0]) for run in runs)
    print(f"duty: {name}, bands {bands}", file=sys.stderr, flush=True)
    before = os.times()
    ngspice.run(deck.name, workdir, workdir / f"{name}.log", prime_key=("vco", str(header), str(netlist)))
    after = os.times()
    print(f"duty: {name} took {after.children_user - before.children_user:.1f} s of ngspice CPU",
          file=sys.stderr, flush=True)
    return [waves.read_wrdata(workdir / run[1]) for run in runs]


def frequency(wave, vdd, settle, periods, max_step, steps_per_period):
    """Frequency at the driver output after settle, checked against the run's length and step.

    Raises if the two halves of the window differ in length by more than two time steps.
    """
    rises = edges.crossings(wave["time"], wave["clkout"], vdd / 2, "rise")
    rises = rises[rises >= settle]
    if rises.size < 3:
        raise RuntimeError(f"{rises.size} rising edges after {settle * 1e9:g} ns, no oscillation")
    found = (rises.size - 1) / (rises[-1] - rises[0])

    # Compare the halves of the window to catch a run still settling
    middle = rises.size // 2
    first = middle / (rises[middle] - rises[0])
    second = (rises.size - 1 - middle) / (rises[-1] - rises[middle])
    if abs(second - first) > 2 * second / (steps_per_period * (rises.size // 2)):
        raise RuntimeError(f"still settling ({first / 1e9:.4f} then {second / 1e9:.4f} GHz)")
    if rises.size - 1 < periods or found * max_step * steps_per_period > 1:
        return found, False
    return found, True


def probe(workdir, header, netlist, vdd):
    """Frequency of each probed band at vmid, as {band: Hz}.

    A band outside its plan runs once more, planned about the frequency it showed.
    """
    plan = dict(PROBE_PLAN)
    found = {}
    for attempt in range(2):
        runs = [(band, f"probe_b{band:02d}.txt", PROBE_SETTLE + (PROBE_PERIODS + 1) / slowest,
                 1 / (PROBE_STEPS_PER_PERIOD * fastest)) for band, (slowest, fastest) in plan.items()]
        again = {}
        for run, wave in zip(runs, simulate(workdir, "probe" if attempt == 0 else "probe_again", header, netlist,
                                            vdd, runs)):
            frequency_found, planned = frequency(wave, vdd, PROBE_SETTLE, PROBE_PERIODS, run[3],
                                                 PROBE_STEPS_PER_PERIOD)
            if planned:
                found[run[0]] = frequency_found
            else:
                again[run[0]] = (PROBE_AGAIN_LOW * frequency_found, PROBE_AGAIN_HIGH * frequency_found)
        if not again:
            return found
        print(f"duty: probed bands {sorted(again)} outside their plan, running them again", file=sys.stderr,
              flush=True)
        plan = again
    raise RuntimeError(f"probed bands {sorted(plan)} still outside their plan")


def duty_plan(band, expected):
    stop = SETTLE + (HOLD_PERIODS + 1.05) / (PLAN_LOW * expected)
    return (band, f"duty_b{band:02d}.txt", stop, 1 / (STEPS_PER_PERIOD * PLAN_HIGH * expected))


def measure(wave, vdd):
    t = wave["time"]
    level = vdd / 2

    # Judge outp and outn at half their own rail, which dcbuf and the driver do not share
    rail = float(np.mean(wave["vring"][t >= SETTLE]))
    start = duty.start_edges(t, wave["vco_en"], wave["outp"], wave["outn"], level, wave["vring"])
    return {
        "duty_pct": duty.duty_pct(t, wave["clkout"], level, SETTLE, HOLD_PERIODS),
        "duty_dcbuf_pct": duty.duty_pct(t, wave["dcout"], level, SETTLE, HOLD_PERIODS),
        "duty_outp_pct": duty.duty_pct(t, wave["outp"], rail / 2, SETTLE, HOLD_PERIODS),
        "skew_ps": duty.skew_ps(t, wave["outp"], wave["outn"], rail / 2, SETTLE),
        "first_edge_ps": duty.first_edge_ps(start),
        "start_skew_ps": duty.start_skew_ps(start),
        "vring_v": rail,
    }


def run_bands(workdir, header, netlist, vdd, expected):
    """Run each band of `expected` (band -> Hz), again once if it left its plan; return band -> (Hz, wave)."""
    found = {}
    todo = dict(expected)
    for attempt in range(2):
        runs = [duty_plan(band, f) for band, f in todo.items()]
        name = "duty" if attempt == 0 else "duty_again"
        again = {}
        for run, wave in zip(runs, simulate(workdir, name, header, netlist, vdd, runs)):
            frequency_found, planned = frequency(wave, vdd, SETTLE, HOLD_PERIODS, run[3], STEPS_PER_PERIOD)
            found[run[0]] = (frequency_found, wave)
            if not planned:
                again[run[0]] = frequency_found
        if not again:
            return found
        print(f"duty: bands {sorted(again)} outside their planned length or step, running them again",
              file=sys.stderr, flush=True)
        todo = again
    raise RuntimeError(f"bands {sorted(todo)} still outside their planned length or step")


def main():
    started = time.monotonic()
    args = cli.parse("holdpll output duty bench")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # Probe two bands, then run the band nearest each target
    try:
        probes = probe(workdir, args.header, args.netlist, args.vdd)
        summary = ", ".join(f"band {band} at {f / 1e9:.4f} GHz" for band, f in probes.items())
        print(f"duty: {summary}", file=sys.stderr, flush=True)
        bands = [duty.nearest_band(probes, target) for target in TARGETS]
        expected = {band: duty.band_frequency(probes, band) for band in bands}
        found = run_bands(workdir, args.header, args.netlist, args.vdd, expected)
        figures = [(target, band, found[band][0], measure(found[band][1], args.vdd))
                   for target, band in zip(TARGETS, bands)]
    except (ngspice.SimulationError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"duty: FAILED: {error}", file=sys.stderr)
        return 1

    # Report each target
    for target, band, frequency_found, values in figures:
        print(f"duty: {target / 1e9:g} GHz target on band {band}: {frequency_found / 1e9:.4f} GHz, "
              f"vring {values['vring_v']:.3f} V, outp {values['duty_outp_pct']:.2f}%, "
              f"dcbuf {values['duty_dcbuf_pct']:.2f}%, first edge {values['first_edge_ps']:.1f} ps, "
              f"start skew {values['start_skew_ps']:.1f} ps", file=sys.stderr)
    for target, band, frequency_found, values in figures:
        print(f"f_ghz = {frequency_found / 1e9:.4f}")
        print(f"duty_pct = {values['duty_pct']:.3f}")
        print(f"duty_dcbuf_pct = {values['duty_dcbuf_pct']:.3f}")
        print(f"skew_ps = {values['skew_ps']:.2f}")

    # Report the start of the sample's worst run
    print(f"first_edge_ps = "
          f"{duty.worst_from([values['first_edge_ps'] for *_, values in figures], FIRST_EDGE_CENTRE):.2f}")
    print(f"start_skew_ps = {duty.worst_magnitude([values['start_skew_ps'] for *_, values in figures]):.2f}")
    print(f"duty_seconds = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
