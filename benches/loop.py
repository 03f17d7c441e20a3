"""holdpll loop bench"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopdeck, vco                                  # noqa: E402
from meas import edges, ngspice, phase, plots, power, spur, waves  # noqa: E402

F_REF = 100e6
RATIO = 8
LAST_WINDOW = 1e-6


def say(text):
    print(f"loop: {text}", flush=True)


def settle(args):
    """Tune, preset and run the transistor loop; return the figures."""
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(args.vdd)

    # Tune the bands at this corner
    say("running the band set at vmid and the kept band")
    band, vpre = vco.preset(workdir / "tuning", args.header, args.netlist, vdd, RATIO * F_REF)
    say(f"band {band}, vctrl preset {vpre:.3f} V for {RATIO * F_REF / 1e9:.1f} GHz")

    # Run the loop from the preset
    seq = loopdeck.Sequence(band=band, vctrl=vpre, ratio=RATIO, stop=args.stop)
    data = loopdeck.write_deck(workdir / "loop.sp", args.header, args.netlist, seq, vdd)
    say(f"running the transistor loop to {seq.stop * 1e6:.1f} us")
    ngspice.run("loop.sp", workdir, workdir / "loop.log")
    wave = waves.read_wrdata(workdir / data)
    if wave["time"][-1] < 0.999 * seq.stop:
        say(f"vctrl reached {wave['v(xpll.vctrl)'][-1]:.3f} V at "
            f"{wave['time'][-1] * 1e9:.0f} ns and the run stopped there: no lock")
        return {"locked": 0, "band": band, "vctrl_preset_v": vpre,
                "stopped_ns": wave["time"][-1] * 1e9}
    return measure(wave, seq, vdd, workdir)


def measure(wave, seq, vdd, workdir):
    t = wave["time"]
    ref_edges = edges.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb_edges = edges.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    start = loopdeck.ref_edge(seq.start_edge, seq)
    ref_edges = ref_edges[ref_edges > start + 1e-9]
    ref_times, errors = phase.phase_errors(ref_edges, fb_edges, 1 / F_REF)
    locked, static = phase.lock_decision(errors)

    # Window of the last microsecond, whole reference cycles
    t1 = t[-1]
    t0 = t1 - LAST_WINDOW
    supply = power.average_power(t, wave["i(vdd)"], vdd, t0, t1)
    spur_dbc = spur.sideband_dbc(t, wave["v(clk_out)"], seq.ratio * F_REF, F_REF, t0,
                                 round(LAST_WINDOW * F_REF), F_REF)

    # Cycles until the phase error stays inside the lock window
    inside = abs(errors) < 0.5e-9
    lock_cycle = next((k for k in range(len(inside) - 15) if inside[k:k + 16].all()), -1)

    plots.plot_lock(t, wave["v(xpll.vctrl)"], ref_times, errors, workdir / "loop_lock.png",
                    f"holdpll transistor loop, {os.environ.get('SIGNOFF_CORNER', 'dev')}, "
                    f"N = {seq.ratio}, band {seq.band}")
    return {
        "locked": int(locked),
        "power_mw": supply * 1e3,
        "spur_dbc": spur_dbc,
        "static_phase_error_ps": static * 1e12,
        "first_error_ns": errors[0] * 1e9,
        "lock_cycles": lock_cycle,
        "band": seq.band,
        "vctrl_preset_v": seq.vctrl,
        "vctrl_final_v": float(wave["v(xpll.vctrl)"][-1]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", "1.8"))
    parser.add_argument("--stop", type=float, default=3.06e-6)
    args = parser.parse_args()
    if not args.header or not args.netlist:
        sys.exit("loop: need --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    began = time.time()
    try:
        figures = settle(args)
    except (ngspice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"loop: failed: {error}", flush=True)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"loop_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
