#!/usr/bin/env python3
"""holdpll ring supply regulator bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cli, vco  # noqa: E402
from meas import edges, ngspice, vreg, waves  # noqa: E402

# Ring cases at the corners of the band and vctrl window; the first sets the full current
CASES = [(15, 1.20, 1.6e9), (0, 0.50, 0.3e9)]
RING_START = 5e-9
RING_STOP = 0.3e-6
EARLY = (0.1e-6, 0.15e-6)
LATE = (0.2e-6, 0.3e-6)
STEPS_PER_PERIOD = 15
MOVING_LIMIT = 1e-3     # 1 mV of period-mean movement is 0.1% of the ring's frequency
NOT_REGULATING = 0.02   # share of the target at no load past which the rail is not regulated

PASS_CURRENT = "@m.xvreg.xmpass.msky130_fd_pr__pfet_01v8[id]"
SWEEP_DOWN = 1.0
LINE_HALF_WIDTH = 0.05
PSRR_POINTS = {"10k": 1e4, "100k": 1e5, "1m": 1e6, "10m": 1e7, "100m": 1e8}
START_AT = 0.1e-6
START_STOP = 4e-6

DC_DECK = """\
* holdpll {title}
.include "{header}"
.include "{netlist}"

* supply, the bias unit's share sensed apart
Vdd vdd 0 {vdd} ac 1
Vbias_feed vdd vdd_bias 0
Vhigh bias_en_in 0 {vdd}
Rbias_en bias_en_in bias_en 1k
Xbias bias_en ibp ibn ibv vdd_bias 0 bias
Xvreg bias_en ibp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast vdd 0 vring vreg
{trims}

* kit-device load, its current sensed in the ground leg
Vgate load_gate 0 0
XMload vring load_gate load_source 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
Vload_sense load_source 0 0
.control
set num_threads=1
{optran}
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
""".replace("{optran}", ngspice.OP_BY_TRANSIENT)

START_DECK = """\
* holdpll {title}
.include "{header}"
.include "{netlist}"
.options method=trap

Vdd vdd 0 {vdd}
Venable bias_en_in 0 PWL(0 0 {start:g} 0 {edge:g} {vdd})
Rbias_en bias_en_in bias_en 1k
Xbias bias_en ibp ibn ibv vdd 0 bias
Xvreg bias_en ibp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast vdd 0 vring vreg
{trims}
Vgate load_gate 0 {gate:.5f}
XMload vring load_gate load_source 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
Vload_sense load_source 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:g} 0 2n
wrdata start.txt v(bias_en) v(vring)
.endc
.end
"""


def log(text):
    print(f"vreg: {text}", file=sys.stderr, flush=True)


def run_deck(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log(f"running the {name} deck")
    ngspice.run(deck.name, workdir, workdir / f"{name}.log")


def ring_cases(workdir, args):
    """Rail state of each band case with the oscillator running."""
    lines = [f"save vring outp {PASS_CURRENT}"]
    for band, vctrl, f_guess in CASES:
        for bit in range(4):
            lines.append(f"alter vband{bit} dc = {args.vdd if band >> bit & 1 else 0.0:g}")
        lines.append(f"alter vvctrl dc = {vctrl:g}")
        step = 1 / (STEPS_PER_PERIOD * f_guess)
        lines.append(f"tran {step:.4g} {RING_STOP:.4g} 0 {step:.4g}")
        lines.append(f"wrdata ring_b{band:02d}.txt vring outp {PASS_CURRENT}")
        lines.append("destroy all")
    run_deck(workdir, "ring", vco.DECK.format(
        title="vreg ring bench", header=Path(args.header).resolve(), netlist=Path(args.netlist).resolve(),
        enable_at=f"{RING_START:g}", enable_edge=f"{RING_START + 50e-12:g}", vctrl="0.85",
        trims=vco.trim_block(), points="\n".join(lines)))

    results = {}
    for band, vctrl, _ in CASES:
        wave = waves.read_wrdata(workdir / f"ring_b{band:02d}.txt")
        columns = [name for name in wave if name.startswith("@m.xvreg.xmpass")]
        if len(columns) != 1:
            raise RuntimeError(f"ring_b{band:02d}.txt: no pass current column")
        t, rail = wave["time"], wave["vring"]
        rises = edges.crossings(t, wave["outp"], 0.5 * vreg.RATIO * args.vdd, "rise")
        state = vreg.rail_state(t, rail, rises, EARLY, LATE, MOVING_LIMIT)
        late = t >= LATE[0]
        state["current"] = abs(float(np.trapezoid(wave[columns[0]][late], t[late]) / (t[late][-1] - t[late][0])))
        state["frequency"] = (rises[rises >= LATE[0]].size - 1) / (rises[-1] - rises[rises >= LATE[0]][0])
        state["rail"] = float(rail[late].mean())
        results[band] = state
        log(f"band {band:2d} at vctrl {vctrl:.2f} V: {state['frequency'] / 1e9:.3f} GHz, pass {state['current'] * 1e3:.3f} mA, "
            f"rail {state['rail']:.4f} V, ripple {state['ripple'] * 1e3:.3f} mV, period means moving "
            f"{state['moving_early'] * 1e3:.3f} then {state['moving_late'] * 1e3:.3f} mV, "
            f"{'unsettled' if state['unsettled'] else 'settled'}")
    return results


def load_sweep(workdir, args):
    """vring, load current and supply currents against the load's gate, with a check of the no-load rail."""
    run_deck(workdir, "load", DC_DECK.format(trims=vco.trim_block(),
        title="vreg load sweep", header=Path(args.header).resolve(), netlist=Path(args.netlist).resolve(),
        vdd=args.vdd,
        analyses=f"save vring i(vload_sense) i(vdd) i(vbias_feed) {PASS_CURRENT}\ndc vgate 0 1.0 0.004\n"
                 f"wrdata load.txt v(vring) i(vload_sense) i(vdd) i(vbias_feed) {PASS_CURRENT}"))
    load = waves.read_wrdata(workdir / "load.txt")
    error = float(load["v(vring)"][0]) - vreg.RATIO * args.vdd
    log(f"vring {load['v(vring)'][0]:.4f} V at no load, {error * 1e3:+.2f} mV from {vreg.RATIO:.4f} of vdd")
    return load, error


def dc_figures(workdir, args, load, ring_current):
    """Load, line, dropout, PSRR, noise and power with a kit nfet sinking the ring's full current."""
    vdd = args.vdd
    gate, current = load["time"], load["i(vload_sense)"]
    columns = [name for name in load if name.startswith("@m.xvreg.xmpass")]
    if len(columns) != 1:
        raise RuntimeError("load.txt: no pass current column")
    # Take the regulator's own draw from vring (its floor sink) out of the pass current under the ring
    idle_pass = abs(float(load[columns[0]][0]))
    full = ring_current - idle_pass
    if not current.max() > full > current.min():
        raise RuntimeError(f"load sweep reaches {current.max() * 1e3:.3f} mA, under the ring's {full * 1e3:.3f} mA")
    rising = np.maximum.accumulate(current)
    at_full = float(np.interp(full, rising, gate))
    rail_full = float(np.interp(at_full, gate, load["v(vring)"]))
    supply = float(np.interp(at_full, gate, -load["i(vdd)"] - load["i(vbias_feed)"]))
    power = (supply - full) * vdd
    log(f"full load {full * 1e3:.3f} mA at a load gate of {at_full:.4f} V, own current {(supply - full) * 1e6:.1f} uA "
        f"({idle_pass * 1e6:.1f} uA through the pass at no load)")

    analyses = [
        f"alter vgate dc = {at_full:.5f}",
        f"dc vdd {vdd - SWEEP_DOWN:.4f} {vdd + 0.05:.4f} 0.002",
        "wrdata line.txt v(vring)",
        "op",
        f"ac dec 40 1e3 {2e8:g}",
        "let psrr = db(v(vring))",
        "wrdata psrr.txt psrr",
    ]
    run_deck(workdir, "small", DC_DECK.format(trims=vco.trim_block(),
        title="vreg line, dropout and PSRR", header=Path(args.header).resolve(),
        netlist=Path(args.netlist).resolve(), vdd=vdd, analyses="\n".join(analyses)))
    run_deck(workdir, "noise", DC_DECK.format(trims=vco.trim_block(),
        title="vreg noise", header=Path(args.header).resolve(), netlist=Path(args.netlist).resolve(), vdd=vdd,
        analyses=f"alter vgate dc = {at_full:.5f}\nnoise v(vring) vdd dec 40 1e4 1e8\nsetplot previous\n"
                 "wrdata noise.txt onoise_spectrum"))

    line = waves.read_wrdata(workdir / "line.txt")
    supply_sweep, rail = line["time"], line["v(vring)"]
    psrr = waves.read_wrdata(workdir / "psrr.txt")
    noise = waves.read_wrdata(workdir / "noise.txt")
    figures = {
        "full_ma": full * 1e3,
        "dropout_v": vreg.dropout(supply_sweep, rail),
        "headroom_v": vdd - float(np.interp(vdd, supply_sweep, rail)),
        "load_reg_mv": (float(load["v(vring)"][0]) - rail_full) * 1e3,
        "line_reg_pct_per_v": 100 * vreg.slope(supply_sweep, rail, vdd, LINE_HALF_WIDTH),
        "power_mw": power * 1e3,
    }
    for name, where in PSRR_POINTS.items():
        figures[f"psrr_{name}_db"] = vreg.at_frequency(psrr["time"], psrr["psrr"], where)
    figures["psrr_worst_db"] = vreg.band_max(psrr["time"], psrr["psrr"], 1e5, 1e7)
    density = noise["onoise_spectrum"]
    figures["noise_nv"] = vreg.band_max(noise["time"], density, 1e5, 5e7) * 1e9
    figures["noise_1m_nv"] = vreg.at_frequency(noise["time"], density, 1e6) * 1e9
    return figures, at_full


def startup(workdir, args, gate):
    run_deck(workdir, "start", START_DECK.format(trims=vco.trim_block(),
        title="vreg start-up", header=Path(args.header).resolve(), netlist=Path(args.netlist).resolve(),
        vdd=args.vdd, start=START_AT, edge=START_AT + 50e-12, gate=gate, stop=START_STOP))
    wave = waves.read_wrdata(workdir / "start.txt")
    enable = edges.first_crossing(wave["time"], wave["v(bias_en)"], args.vdd / 2, "rise", 0.0)
    return vreg.settle_time(wave["time"], wave["v(vring)"], enable) * 1e6


def main():
    args = cli.parse("vreg bench: dropout, regulation, PSRR, noise, start-up, power and the rail under the ring")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    load, error = load_sweep(workdir, args)
    print(f"regulation_error_mv = {error * 1e3:.6g}")

    # Skip the long runs when the rail is not regulated at all, so their rows fail unmeasured
    if abs(error) > NOT_REGULATING * vreg.RATIO * args.vdd:
        log("not regulating at no load: dropout, PSRR, noise, start-up, power and the ring cases are not measured")
        return
    ring = ring_cases(workdir, args)
    full_band = CASES[0][0]
    figures, gate = dc_figures(workdir, args, load, ring[full_band]["current"])
    figures["startup_us"] = startup(workdir, args, gate)
    for band, state in ring.items():
        figures[f"ripple_b{band:02d}_mv"] = state["ripple"] * 1e3
        figures[f"moving_b{band:02d}_mv"] = state["moving_late"] * 1e3
    figures["ripple_mv"] = max(state["ripple"] for state in ring.values()) * 1e3
    figures["unsettled"] = sum(int(state["unsettled"]) for state in ring.values())

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    log(f"CPU {used.user + used.system:.1f} s in the bench, {used.children_user + used.children_system:.1f} s in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"vreg: failed: {error}", file=sys.stderr)
        sys.exit(1)
