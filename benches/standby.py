"""holdpll standby exit bench"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, loopdeck, model as model_bench           # noqa: E402
from meas import edges, ngspice, phase, plots, waves               # noqa: E402

F_REF = 100e6
WINDOW = 0.5e-9
WINDOW_CYCLES = 16


def say(text):
    print(f"standby: {text}", flush=True)


def cycles_to_window(errors):
    """Index of the first of WINDOW_CYCLES consecutive errors inside the lock window."""
    inside = np.abs(errors) < WINDOW
    for k in range(len(inside) - WINDOW_CYCLES + 1):
        if inside[k:k + WINDOW_CYCLES].all():
            return k
    raise ValueError("the phase error never stays inside the lock window for 16 cycles")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/standby"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", "1.8"))
    parser.add_argument("--ratio", type=int, choices=(6, 8), default=int(os.environ.get("HOLDPLL_RATIO", "8")))
    parser.add_argument("--enter", type=int, default=0,
                        help="reference edge that enters standby (default: 40 cycles after the model settles)")
    parser.add_argument("--hold", type=int, default=20, help="standby length in reference cycles")
    parser.add_argument("--after", type=float, default=0.8e-6, help="run time after the exit")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        sys.exit("standby: need --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(args.vdd)
    began = time.time()

    try:
        # Start as the loop bench does
        say(f"running the band search and the GAIN counts at N = {args.ratio}")
        fit = model_bench.fit_corner(workdir / "model", args.header, args.netlist, vdd, args.ratio)
        start = fit.start
        band = start.band

        # Enter standby once the model says the loop has settled
        seq = loopdeck.Sequence(band=band, icp=start.code, ratio=args.ratio)
        if not args.enter:
            errors = loop.model_errors(fit, seq, start.taps["mid"], loop.bench_offset(fit, seq), loop.MODEL_CYCLES)
            args.enter = seq.start_edge + loop.settle_cycles(errors) + 40

        # Lock, hold standby, exit
        leave = args.enter + args.hold
        seq.standby = [(args.enter, leave)]
        seq.stop = loopdeck.ref_edge(leave, seq) + args.after
        data = loopdeck.write_deck(workdir / "standby.sp", args.header, args.netlist, seq, vdd)
        say(f"band {band}, code {start.code}, standby from edge {args.enter} to {leave}, "
            f"run to {seq.stop * 1e6:.2f} us")
        ngspice.run("standby.sp", workdir, workdir / "standby.log")
        wave = waves.read_wrdata(workdir / data)

        # Compare feedback with reference from the exit on
        t = wave["time"]
        ref_edges = edges.crossings(t, wave["v(ref)"], vdd / 2, "rise")
        fb_edges = edges.crossings(t, wave["v(fb)"], vdd / 2, "rise")
        exit_time = loopdeck.ref_edge(leave, seq)
        before = ref_edges[(ref_edges > loopdeck.ref_edge(args.enter - 40, seq)) &
                           (ref_edges < loopdeck.ref_edge(args.enter, seq))]
        _, errors_before = phase.phase_errors(before, fb_edges, 1 / F_REF)
        first_fb = fb_edges[fb_edges > exit_time][0]
        after = ref_edges[ref_edges > exit_time]
        ref_times, errors = phase.phase_errors(after, fb_edges[fb_edges > exit_time], 1 / F_REF)
        nearest = after[np.argmin(np.abs(after - first_fb))]
        cycles = cycles_to_window(errors)
        vctrl = wave["v(xpll.vctrl)"]
        droop = (np.interp(exit_time, t, vctrl) -
                 np.interp(loopdeck.ref_edge(args.enter, seq), t, vctrl))

        plots.plot_lock(t, vctrl, ref_times, errors, workdir / "standby_exit.png",
                        f"holdpll standby exit, {os.environ.get('SIGNOFF_CORNER', 'dev')}, "
                        f"{args.hold} cycles of standby")
    except (ngspice.SimulationError, ValueError, FileNotFoundError, IndexError) as error:
        print(f"standby: failed: {error}", flush=True)
        sys.exit(1)

    print(f"band = {band}")
    print(f"icp_code = {start.code}")
    print(f"enter_edge = {args.enter}")
    print(f"peak_error_after_exit_ps = {errors[np.argmax(np.abs(errors))] * 1e12:.1f}")
    print(f"peak_error_cycle = {int(np.argmax(np.abs(errors)))}")
    print(f"error_before_standby_ps = {np.mean(errors_before[-16:]) * 1e12:.1f}")
    print(f"first_fb_error_ns = {(first_fb - nearest) * 1e9:.3f}")
    print(f"cycles_to_window = {cycles}")
    print(f"vctrl_droop_mv = {droop * 1e3:.2f}")
    print(f"standby_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
