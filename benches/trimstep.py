"""holdpll trim step bench"""

import argparse
import dataclasses
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import loopdeck, standby, start as product   # noqa: E402
from meas import edges, ngspice, paired, plots             # noqa: E402
from model import holdpll_model as model                   # noqa: E402

F_REF = model.F_REF
PERIOD = 1 / F_REF

# The logic steps the trim one code up on STEP_EDGE of the locked start, and the run goes on for WINDOW_CYCLES.
# The reference filter turns the step into a ramp of 120 us. The DAC's switching glitch and the ramp's phase error
# peaked 260 ns after the step at tt (development run), so 600 ns covers the peak and shows the tail.
STEP_EDGE = 8
WINDOW_CYCLES = 60
TAIL_CYCLES = 15            # the window's last 15 cycles against the 15 before them
SETTLED_SHARE = 0.05        # growth in the tail under this share of the peak counts as settled
# At the loop decks' 25 ps step, two runs that differ only by an edge into an isolated RC at the step's time
# differ by up to 0.26 ps in phase, more than the trim step's own response; at 10 ps they agree within 0.006 ps.
MAX_STEP = 10e-12
RAIL = "v(xpll.vring)"
REFERENCE = "v(xpll.xvreg.vref)"
DAC = "v(xpll.xvreg.dac)"
RUNS = ("held", "stepped")


def say(text):
    print(f"trimstep: {text}", flush=True)


def stepped_bits(code):
    """Trim ports whose level changes from code to code + 1."""
    if not 0 <= int(code) < model.TRIM_TOP_CODE:
        raise ValueError(f"trim code {code} has no code above it")
    return [f"trim{bit}" for bit in range(model.TRIM_BITS) if (int(code) ^ (int(code) + 1)) >> bit & 1]


def plan(start):
    """Locked start at the product start's codes, run to WINDOW_CYCLES after the step edge; no step yet."""
    stepped_bits(start.trim)
    seq = loopdeck.Sequence(band=start.band, icp=start.code, ratio=start.ratio, pair=tuple(start.pair),
                            trim=start.trim, ref_late=0.0, locked=True, vlock=start.vlock, max_step=MAX_STEP)
    seq.stop = loopdeck.logic_ref_edge(STEP_EDGE + WINDOW_CYCLES, seq) + PERIOD / 2
    return seq


def run_deck(workdir, name, header, netlist, seq, vdd, saved):
    """One loop run in its own folder; returns the wrdata file and the logic's time reversals."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    data = loopdeck.write_logic_deck(workdir / f"{name}.sp", header, netlist, seq, vdd, saved)
    output = ngspice.run(f"{name}.sp", workdir, workdir / f"{name}.log", tolerate=[ngspice.REVERSAL])
    reversals = ngspice.reversals(output)
    if reversals and max(reversals) > seq.max_step:
        raise ngspice.SimulationError(f"the logic ran {max(reversals) * 1e12:.1f} ps ahead of a rejected time step, "
                                      f"more than one {seq.max_step * 1e12:.0f} ps step")
    return workdir / data, reversals


def step_time(wave, bits, vdd, seq):
    """When the first trim port crosses half the supply after the logic's step edge; None if none does."""
    t = wave["time"]
    found = []
    for bit in bits:
        values = wave[f"v({bit})"]
        found += [*edges.crossings(t, values, vdd / 2, "rise"), *edges.crossings(t, values, vdd / 2, "fall")]
    found = [moment for moment in found if moment > loopdeck.release_time(seq)]
    return min(found) if found else None


def measure(waves_by_run, edges_by_run, seq, vdd):
    """Phase difference after the step and the moves of the rail, the reference and the DAC in both runs."""
    bits = stepped_bits(seq.trim)
    held, stepped = waves_by_run["held"], waves_by_run["stepped"]
    if step_time(held, bits, vdd, seq) is not None:
        raise ValueError("a trim port moved in the run without the step")
    stepped_at = step_time(stepped, bits, vdd, seq)
    if stepped_at is None:
        raise ValueError(f"no trim port of {', '.join(bits)} moved in the stepped run")
    edge = loopdeck.logic_ref_edge(STEP_EDGE, seq)
    if not edge < stepped_at < edge + PERIOD / 2:
        raise ValueError(f"the trim moved at {stepped_at * 1e9:.3f} ns, not within half a cycle of edge {STEP_EDGE}")

    # Phase error of both runs on every reference edge from the release to the window's end
    begin = loopdeck.release_time(seq) + PERIOD / 2
    end = loopdeck.logic_ref_edge(STEP_EDGE + WINDOW_CYCLES, seq) + PERIOD / 4
    times, errors_stepped, errors_held, skew = paired.paired_errors(edges_by_run["stepped"], edges_by_run["held"],
                                                                      PERIOD, begin, end)
    found = paired.step_difference(times, errors_stepped, errors_held, stepped_at, TAIL_CYCLES)
    settled = found["growth_s"] < SETTLED_SHARE * abs(found["peak_s"])
    if not settled:
        say(f"the phase difference still grows at the window's end, by {found['growth_s'] * 1e12:.4f} ps over "
            f"the last {TAIL_CYCLES} cycles against {abs(found['peak_s']) * 1e12:.4f} ps at its peak")
    after = times > stepped_at
    figures = {"step_ns": stepped_at * 1e9, "step_after_edge_ns": (stepped_at - edge) * 1e9,
               "window_us": (times[-1] - stepped_at) * 1e6,
               "phase_ps": abs(found["peak_s"]) * 1e12, "phase_signed_ps": found["peak_s"] * 1e12,
               "phase_peak_ns": found["peak_after_s"] * 1e9, "phase_final_ps": found["final_s"] * 1e12,
               "phase_growth_ps": found["growth_s"] * 1e12, "phase_settled": bool(settled),
               "phase_before_ps": found["before_s"] * 1e12,
               "reference_skew_ps": float(np.max(np.abs(skew[after]))) * 1e12}

    # Node means over the cycle before the step and each cycle after it, ended by the reference edges
    cycles = np.concatenate([times[~after][-2:], times[after]])
    means = {(run, node): paired.cycle_means(waves_by_run[run], node, cycles)
             for run in RUNS for node in (RAIL, REFERENCE, DAC)}
    series = {"time_s": times[after] - stepped_at, "phase_difference_s": (errors_stepped - errors_held)[after],
              "reference_skew_s": skew[after]}
    for name, node, scale, unit in (("rail", RAIL, 1e6, "uv"), ("reference", REFERENCE, 1e6, "uv"),
                                    ("dac", DAC, 1e3, "mv")):
        for run in RUNS:
            figures[f"{name}_move_{run}_{unit}"] = scale * float(means[run, node][-1] - means[run, node][0])
        difference = means["stepped", node] - means["held", node]
        series[f"{name}_difference_v"] = difference[1:]
        figures[f"{name}_difference_{unit}"] = scale * float(difference[-1] - difference[0])
        largest = int(np.argmax(np.abs(difference[1:]))) + 1
        figures[f"{name}_largest_difference_{unit}"] = scale * float(difference[largest] - difference[0])
    return figures, series


def write_series(series, path):
    names = list(series)
    rows = np.column_stack([series[name] for name in names])
    np.savetxt(path, rows, delimiter=",", header=",".join(names), comments="", fmt="%.9e")


def bench(args):
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(args.vdd)

    # Product start, then the locked start with the reference on the first feedback edge, as the standby bench
    say(f"running the product start at N = {args.ratio}")
    start = product.product_start(workdir / "start", args.header, args.netlist, vdd, args.ratio)
    if start.cal_fail:
        raise ValueError(f"the band search failed at this corner (band {start.band})")
    say(f"band {start.band}, pump code {start.code}, trim code {start.trim}, lock voltage {start.vlock:.4f} V")
    seq = plan(start)
    seq.ref_late = standby.align(workdir / "align", args.header, args.netlist, seq, vdd)
    say(f"first feedback edge {seq.ref_late * 1e9:.3f} ns from reference edge 1; the reference steps by it")

    # Two runs, one thread each, identical but for the step
    bits = stepped_bits(seq.trim)
    runs = {"held": seq, "stepped": dataclasses.replace(seq, trim_step_edge=STEP_EDGE)}
    saved = [RAIL, REFERENCE, DAC] + [f"v({bit})" for bit in bits]
    say(f"two runs to {seq.stop * 1e6:.3f} us, one stepping the trim from {seq.trim} to {seq.trim + 1} "
        f"({', '.join(bits)}) on reference edge {STEP_EDGE}")
    used_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.time()
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run_deck, workdir / name, name, args.header, args.netlist, run, vdd, saved)
                   for name, run in runs.items()}
        results = {name: future.result() for name, future in futures.items()}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    pair_seconds = time.time() - began
    pair_cpu = used.ru_utime + used.ru_stime - used_before.ru_utime - used_before.ru_stime

    waves_by_run, edges_by_run = {}, {}
    for name in RUNS:
        wave, refs, fbs = paired.run_edges(results[name][0], vdd)
        if wave["time"][-1] < seq.stop * 0.999:
            raise ValueError(f"the {name} run stopped at {wave['time'][-1] * 1e6:.3f} us, before its end")
        waves_by_run[name], edges_by_run[name] = wave, (refs, fbs)
    figures = {"band": start.band, "icp_code": start.code, "trim_code": start.trim, "vlock_v": start.vlock,
               "align_ns": seq.ref_late * 1e9, "run_us": seq.stop * 1e6,
               "pair_seconds": round(pair_seconds), "pair_cpu_seconds": round(pair_cpu),
               "logic_reversals": sum(len(results[name][1]) for name in RUNS)}
    measured, series = measure(waves_by_run, edges_by_run, seq, vdd)
    figures.update(measured)
    write_series(series, workdir / "trimstep_difference.csv")
    plots.plot_difference(series["time_s"], series["phase_difference_s"], series["rail_difference_v"],
                          workdir / "trimstep.png",
                          f"holdpll trim step {seq.trim} to {seq.trim + 1} in lock, "
                          f"{os.environ.get('SIGNOFF_CORNER', 'dev')}, N = {seq.ratio}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/trimstep"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", "1.8"))
    parser.add_argument("--ratio", type=int, choices=(6, 8), default=8)
    args = parser.parse_args()
    if not args.header or not args.netlist:
        sys.exit("trimstep: need --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    began = time.time()
    try:
        figures = bench(args)
    except (ngspice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"trimstep: failed: {error}", flush=True)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trimstep_cpu_seconds = {used.ru_utime + used.ru_stime:.0f}")
    print(f"trimstep_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
