"""holdpll loop bench"""

import argparse
import dataclasses
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopdeck, model as model_bench, start as product  # noqa: E402
from meas import edges, ngspice, phase, plots, power, spur, waves     # noqa: E402
from model import holdpll_model as model                               # noqa: E402

F_REF = model.F_REF
RATIO = 8
LOCK_CYCLES = 32          # the lock decision's window, which power and spur share
MARGIN_CYCLES = 12
SETTLE_TOLERANCE = 20e-12
MODEL_CYCLES = 400
FREQUENCY_TOLERANCE = 1e-3


def say(text):
    print(f"loop: {text}", flush=True)


def model_errors(fit, seq, vctrl, offset, cycles):
    """Phase error at each reference edge after the release, from the model on the bench's start.

    The oscillator starts ref_late ahead of the reference edge that releases the PFD, which the model
    takes as a negative restart offset added to the one measured at the corner.
    """
    params = dataclasses.replace(fit.params, ratio=seq.ratio, restart_offset=offset)
    loop = model.CycleLoop(params, fit.oscillator, vctrl=vctrl)
    controls = model.running_controls(band=seq.band, icp_code=seq.icp, ratio=seq.ratio)
    results = [loop.step(controls) for _ in range(cycles + 1)]
    errors = [result.phase_error for result in results[1:]]
    if any(error is None for error in errors):
        raise ValueError("the model lost a feedback edge after the release")
    return np.array(errors)


def bench_offset(fit, seq):
    """First guess of the model's restart offset: the reference steps late by ref_late after the release."""
    return fit.params.restart_offset - seq.ref_late


def settle_cycles(errors, tolerance=SETTLE_TOLERANCE, tail=LOCK_CYCLES):
    """Cycles until every later error stays within tolerance of the final one."""
    final = errors[-tail:].mean()
    outside = np.nonzero(np.abs(errors - final) >= tolerance)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def run_length(fit, seq, vdd):
    """Stop time: the model's settling from this start, then the lock decision and a margin."""
    errors = model_errors(fit, seq, model.tap_voltage("mid", vdd), bench_offset(fit, seq), MODEL_CYCLES)
    cycles = settle_cycles(errors)
    if cycles > MODEL_CYCLES - 2 * LOCK_CYCLES:
        raise ValueError(f"the model does not settle within {MODEL_CYCLES} cycles of this start")
    release = loopdeck.release_time(seq)
    return release + (cycles + LOCK_CYCLES + MARGIN_CYCLES) / F_REF, cycles / F_REF


def settle(args):
    """Start as the product does, run the transistor loop and compare it with the model."""
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(args.vdd)

    # Fit the model at this corner from the product start
    say("running the band search, the GAIN counts and the block fits")
    fit = model_bench.fit_corner(workdir / "model", args.header, args.netlist, vdd, RATIO)
    start = fit.start
    say(f"band {start.band}, pump code {start.code}, vmid tap {model.tap_voltage('mid', vdd):.3f} V")

    # Run the loop from the preset for as long as the model says it needs
    seq = loopdeck.Sequence(band=start.band, icp=start.code, ratio=RATIO, pair=start.pair, trim=start.trim)
    seq.stop, predicted = run_length(fit, seq, vdd)
    found, rail = power_branches(args.netlist)
    saved = sorted({f"v({rail})"} | {vector for branches in found.values() for branch in branches
                                     for vector in branch.vectors()})
    data = loopdeck.write_logic_deck(workdir / "loop.sp", args.header, args.netlist, seq, vdd,
                                     extra_saved=[vector for vector in saved if vector not in loopdeck.SAVED])
    say(f"model settles within {SETTLE_TOLERANCE * 1e12:.0f} ps in {predicted * 1e6:.2f} us; "
        f"running the transistor loop to {seq.stop * 1e6:.2f} us")
    began = time.time()
    output = ngspice.run("loop.sp", workdir, workdir / "loop.log", tolerate=[ngspice.REVERSAL])
    transistor_seconds = time.time() - began
    reversals = ngspice.reversals(output)
    if reversals and max(reversals) > loopdeck.MAX_STEP:
        raise ngspice.SimulationError(f"the logic ran {max(reversals) * 1e12:.1f} ps ahead of a rejected time step, "
                                      f"more than one {loopdeck.MAX_STEP * 1e12:.0f} ps step")
    wave = waves.read_wrdata(workdir / data)
    figures = {"band": start.band, "icp_code": start.code, "run_us": seq.stop * 1e6,
               "transistor_seconds": round(transistor_seconds), "logic_reversals": len(reversals),
               "logic_reversal_ps": max(reversals, default=0.0) * 1e12}
    if wave["time"][-1] < 0.999 * seq.stop:
        say(f"vctrl reached {wave['v(xpll.vctrl)'][-1]:.3f} V at "
            f"{wave['time'][-1] * 1e9:.0f} ns and the run stopped there: no lock")
        figures.update({"locked": 0, "stopped_ns": wave["time"][-1] * 1e9})
        return figures
    figures.update(measure(wave, seq, vdd, workdir, found, rail))
    return compare_model(fit, seq, figures, workdir)


# Blocks whose supply current the power split takes from their devices: (key, instance in holdpll, port)
SPLIT = (("ring_out", "xvreg", "vring"), ("vreg_in", "xvreg", "vdd"), ("dcbuf_in", "xbuf", "vdd"))


def power_branches(netlist):
    """Device currents of the regulator at the rail and at vdd, and of dcbuf at vdd, by the loop deck's names.

    The IP holds no ideal source to measure them by, so each block's current is the sum of its devices' own.
    """
    top = loopdeck.TOP.read_text()
    cells = Path(netlist).read_text()
    nodes = {port: "0" if port == "vss" else port for port in product.subckt_ports(loopdeck.TOP, "holdpll")}
    found = {}
    for key, instance, port in SPLIT:
        cell, inner = power.instance_nodes(top, "holdpll", instance, nodes, "xpll", cells)
        found[key] = power.branches(cells, cell, port, f"xpll.{instance}", inner)
        if key == "ring_out":
            rail = inner[port]
    return found, rail


def compare_model(fit, seq, figures, workdir):
    """Compare with the model on the same start, its first error matched to the transistors'."""
    cycles, measured = figures.pop("_cycles"), figures.pop("_errors")
    vctrl = figures["vctrl_release_v"]
    offset = bench_offset(fit, seq)
    for _ in range(3):
        predicted_errors = model_errors(fit, seq, vctrl, offset, cycles.max() + 1)[cycles]
        offset += measured[0] - predicted_errors[0]
    figures["model_first_error_ns"] = predicted_errors[0] * 1e9
    t, vctrl_wave, ref_times = figures.pop("_plot")
    plots.plot_lock(t, vctrl_wave, ref_times, measured, workdir / "loop_lock.png",
                    f"holdpll loop, {os.environ.get('SIGNOFF_CORNER', 'dev')}, N = {seq.ratio}, band {seq.band}, "
                    f"code {seq.icp}", model_errors=predicted_errors)
    figures["step_error_pct"] = phase.step_deviation_pct(measured, predicted_errors, seq.ref_late)
    return figures


def measure(wave, seq, vdd, workdir, found, rail):
    t = wave["time"]
    period = 1 / F_REF
    ref_edges = edges.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb_edges = edges.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    release = loopdeck.release_time(seq)
    logic = logic_figures(t, wave, ref_edges, release, vdd)
    ref_edges = ref_edges[(ref_edges > release + period / 2) & (ref_edges < t[-1] - period / 2)]
    missing = phase.unmatched_references(ref_edges, fb_edges, period)
    ref_times, errors = phase.phase_errors(ref_edges, fb_edges, period)
    locked, static = phase.lock_decision(errors, last=LOCK_CYCLES)

    # Power, spur and output frequency over the lock decision's window
    t1 = ref_edges[-1]
    t0 = t1 - LOCK_CYCLES * period
    supply = power.average_power(t, wave["i(vdd)"], vdd, t0, t1)
    split = power.split(t, supply * 1e3, vdd, wave[f"v({rail})"], -power.drawn(wave, found["ring_out"]),
                        power.drawn(wave, found["vreg_in"]), power.drawn(wave, found["dcbuf_in"]), t0, t1)
    spur_dbc = spur.sideband_dbc(t, wave["v(clk_out)"], seq.ratio * F_REF, F_REF, t0, LOCK_CYCLES, F_REF)
    f_out = edges.frequency(t[t <= t1], wave["v(clk_out)"][t <= t1], vdd / 2, t0)
    on_frequency = abs(f_out / (seq.ratio * F_REF) - 1) < FREQUENCY_TOLERANCE

    # Cycles until the phase error stays inside the lock window
    inside = abs(errors) < 0.5e-9
    lock_cycle = next((k for k in range(len(inside) - 15) if inside[k:k + 16].all()), -1)

    return {
        "locked": int(locked and missing == 0 and on_frequency and logic["logic_lock"] == 1
                      and logic["logic_release_order"] == 1),
        **logic,
        "power_mw": supply * 1e3,
        **split,
        "spur_dbc": spur_dbc,
        "static_phase_error_ps": static * 1e12,
        "window_start_us": t0 * 1e6,
        "window_stop_us": t1 * 1e6,
        "clk_out_ghz": f_out / 1e9,
        "missing_fb_edges": missing,
        "first_error_ns": errors[0] * 1e9,
        "lock_cycles": lock_cycle,
        "vctrl_release_v": float(np.interp(release, t, wave["v(xpll.vctrl)"])),
        "vctrl_final_v": float(wave["v(xpll.vctrl)"][-1]),
        "_cycles": np.round((ref_times - release) / period).astype(int) - 1,
        "_errors": errors,
        "_plot": (t, wave["v(xpll.vctrl)"], ref_times),
    }


# Reference edge after which each timed output of the logic moves once, from the preset to lock
RELEASE_ORDER = {("vco_en", "rise"): 0, ("pre", "fall"): 1, ("div_rst", "rise"): 1, ("div_rst", "fall"): 2,
                 ("pfd_rst", "fall"): 2, ("cp_en", "rise"): 2, ("vco_en", "fall"): None, ("pre", "rise"): None,
                 ("pfd_rst", "rise"): None, ("cp_en", "fall"): None}


def release_order(t, wave, ref_edges, vdd):
    """1 if each timed output moved once, after the reference edge that the release order gives, else 0."""
    for (name, edge), k in RELEASE_ORDER.items():
        moved = edges.crossings(t, wave[f"v({name}_src)"], vdd / 2, edge)
        if k is None:
            if moved.size:
                return 0
        elif moved.size != 1 or np.searchsorted(ref_edges, moved[0]) - 1 != k:
            return 0
    return 1


def logic_figures(t, wave, ref_edges, release, vdd):
    """The logic's lock flag and release order, and how far the bridges move its edges from its clock-to-output."""
    flag = wave["v(lock_src)"]
    rises = edges.crossings(t, flag, vdd / 2, "rise")
    outputs = np.concatenate([edges.crossings(t, wave[f"v({name}_src)"], vdd / 2, edge)
                              for name in loopdeck.TIMED for edge in ("rise", "fall")])
    expected = loopdeck.LOGIC_DELAY + 2 * loopdeck.BRIDGE_DELAY + loopdeck.BRIDGE_EDGE / 2
    lag = edges.lags(ref_edges, outputs, expected)
    return {
        "logic_release_order": release_order(t, wave, ref_edges, vdd),
        "logic_lock": int(flag[-1] > vdd / 2 and rises.size == 1),
        "logic_lock_cycles": int(round((rises[0] - release) * F_REF)) if rises.size else -1,
        "logic_edges": int(outputs.size),
        "bridge_error_ps": float(np.max(np.abs(lag)) * 1e12),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", "1.8"))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        sys.exit("loop: need --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    began = time.time()
    try:
        figures = settle(args)
    except (ngspice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"loop: failed: {error}", flush=True)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop_cpu_seconds = {used.ru_utime + used.ru_stime:.0f}")
    print(f"loop_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
