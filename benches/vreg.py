#!/usr/bin/env python3
"""holdpll ring supply regulator bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cli, vco  # noqa: E402
from benches.standby import header_at  # noqa: E402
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

# Trim code, the search code in the middle of the range, the top code for the headroom
SEARCH_CODE = 128
TOP_CODE = 255
TRIM_BITS = 8
LINE_LOW, LINE_HIGH = 1.71, 1.89
OTHER_TEMPS = (-40, 125)
NODESET_GUESS = 1.485       # the rail near the search code, where the operating point search starts
TOP_FIT = (0.05, 0.2)       # the top code's sweep reaches this far above the corner's vdd
TOP_SWEEP_DOWN = 0.3
STEP_TOLERANCE = 1.25e-3    # one trim step
FAST_BIT = 6                # the search's first step, 64 codes
FAST_STEP_AT = 1e-6
FAST_STEP_BACK = 11e-6
FAST_STOP = 21e-6
FAST_BAND = 0.5e-3          # under half a trim step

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
.nodeset v(vring)={guess} v(xvreg.vref)={guess}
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


def trim_alters(code, vdd):
    """alter lines that set the static trim sources of vco.trim_block to a code."""
    return [f"alter vtrim{bit}_src dc = {vdd if code >> bit & 1 else 0.0:g}" for bit in range(TRIM_BITS)]


def ring_cases(workdir, args):
    """Rail state of each band case with the oscillator running, at the search code and then the top code."""
    lines = [f"save vring outp {PASS_CURRENT}"]
    cases = [(band, vctrl, f_guess, SEARCH_CODE) for band, vctrl, f_guess in CASES]
    cases.append((CASES[0][0], CASES[0][1], CASES[0][2], TOP_CODE))
    for band, vctrl, f_guess, code in cases:
        lines += trim_alters(code, args.vdd)
        for bit in range(4):
            lines.append(f"alter vband{bit} dc = {args.vdd if band >> bit & 1 else 0.0:g}")
        lines.append(f"alter vvctrl dc = {vctrl:g}")
        step = 1 / (STEPS_PER_PERIOD * f_guess)
        lines.append(f"tran {step:.4g} {RING_STOP:.4g} 0 {step:.4g}")
        lines.append(f"wrdata ring_b{band:02d}_c{code}.txt vring outp {PASS_CURRENT}")
        lines.append("destroy all")
    run_deck(workdir, "ring", vco.DECK.format(rail=f"{vco.rail.nominal_rail(1.8):.4f}", 
        title="vreg ring bench", header=Path(args.header).resolve(), netlist=Path(args.netlist).resolve(),
        enable_at=f"{RING_START:g}", enable_edge=f"{RING_START + 50e-12:g}", vctrl="0.85",
        trims=vco.trim_block(), points="\n".join(lines)))

    results = {}
    for band, vctrl, _, code in cases:
        wave = waves.read_wrdata(workdir / f"ring_b{band:02d}_c{code}.txt")
        columns = [name for name in wave if name.startswith("@m.xvreg.xmpass")]
        if len(columns) != 1:
            raise RuntimeError(f"ring_b{band:02d}_c{code}.txt: no pass current column")
        t, rail = wave["time"], wave["vring"]
        rises = edges.crossings(t, wave["outp"], 0.5 * float(np.mean(rail)), "rise")
        state = vreg.rail_state(t, rail, rises, EARLY, LATE, MOVING_LIMIT)
        late = t >= LATE[0]
        state["current"] = abs(float(np.trapezoid(wave[columns[0]][late], t[late]) / (t[late][-1] - t[late][0])))
        state["frequency"] = (rises[rises >= LATE[0]].size - 1) / (rises[-1] - rises[rises >= LATE[0]][0])
        state["rail"] = float(rail[late].mean())
        results[(band, code)] = state
        log(f"band {band:2d} at vctrl {vctrl:.2f} V, code {code}: {state['frequency'] / 1e9:.3f} GHz, pass {state['current'] * 1e3:.3f} mA, "
            f"rail {state['rail']:.4f} V, ripple {state['ripple'] * 1e3:.3f} mV, period means moving "
            f"{state['moving_early'] * 1e3:.3f} then {state['moving_late'] * 1e3:.3f} mV, "
            f"{'unsettled' if state['unsettled'] else 'settled'}")
    return results


def dc_deck(args, title, analyses, code=SEARCH_CODE, header=None):
    return DC_DECK.format(trims=vco.trim_block(code), title=title, header=Path(header or args.header).resolve(),
                          netlist=Path(args.netlist).resolve(), vdd=args.vdd, guess=NODESET_GUESS,
                          analyses=analyses)


def load_sweep(workdir, args):
    """vring, load current and supply currents against the load's gate, and the no-load rail against its reference."""
    run_deck(workdir, "load", dc_deck(args, "vreg load sweep",
        "op\necho \"referencedata $&v(vring) $&v(xvreg.vref)\"\n"
        f"save vring i(vload_sense) i(vdd) i(vbias_feed) {PASS_CURRENT}\ndc vgate 0 1.0 0.004\n"
        f"wrdata load.txt v(vring) i(vload_sense) i(vdd) i(vbias_feed) {PASS_CURRENT}"))
    found = re.findall(r"^referencedata (\S+) (\S+)\s*$", (workdir / "load.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"load deck printed {len(found)} reference lines, expected one")
    rail, reference = (float(value) for value in found[0])
    load = waves.read_wrdata(workdir / "load.txt")
    error = rail - reference
    log(f"vring {rail:.4f} V at no load, {error * 1e3:+.2f} mV from the filtered reference at {reference:.4f} V")
    return load, error, rail


def full_load_gate(load, ring_current):
    """Load gate that sinks the ring's full current, less the regulator's own draw from vring at no load."""
    gate, current = load["time"], load["i(vload_sense)"]
    columns = [name for name in load if name.startswith("@m.xvreg.xmpass")]
    if len(columns) != 1:
        raise RuntimeError("load.txt: no pass current column")
    idle_pass = abs(float(load[columns[0]][0]))
    full = ring_current - idle_pass
    if not current.max() > full > current.min():
        raise RuntimeError(f"load sweep reaches {current.max() * 1e3:.3f} mA, under the ring's {full * 1e3:.3f} mA")
    rising = np.maximum.accumulate(current)
    return float(np.interp(full, rising, gate)), full, idle_pass


def dc_figures(workdir, args, load, ring_current, no_load_rail):
    """Load, line, dropout, PSRR, noise and power with a kit nfet sinking the ring's full current."""
    vdd = args.vdd
    gate = load["time"]
    at_full, full, idle_pass = full_load_gate(load, ring_current)
    rail_full = float(np.interp(at_full, gate, load["v(vring)"]))
    supply = float(np.interp(at_full, gate, -load["i(vdd)"] - load["i(vbias_feed)"]))
    power = (supply - full) * vdd
    log(f"full load {full * 1e3:.3f} mA at a load gate of {at_full:.4f} V, own current {(supply - full) * 1e6:.1f} uA "
        f"({idle_pass * 1e6:.1f} uA through the pass at no load)")

    analyses = [
        f"alter vgate dc = {at_full:.5f}",
        f"dc vdd {min(vdd, LINE_LOW) - SWEEP_DOWN:.4f} {max(vdd, LINE_HIGH) + 0.05:.4f} 0.002",
        "wrdata line.txt v(vring)",
        "op",
        f"ac dec 40 1e3 {2e8:g}",
        "let psrr = db(v(vring))",
        "wrdata psrr.txt psrr",
    ]
    run_deck(workdir, "small", dc_deck(args, "vreg line, dropout and PSRR", "\n".join(analyses)))
    run_deck(workdir, "noise", dc_deck(args, "vreg noise",
        f"alter vgate dc = {at_full:.5f}\nnoise v(vring) vdd dec 40 1e4 1e8\nsetplot previous\n"
        "wrdata noise.txt onoise_spectrum"))

    line = waves.read_wrdata(workdir / "line.txt")
    supply_sweep, rail = line["time"], line["v(vring)"]
    psrr = waves.read_wrdata(workdir / "psrr.txt")
    noise = waves.read_wrdata(workdir / "noise.txt")
    line_move = float(np.interp(LINE_HIGH, supply_sweep, rail) - np.interp(LINE_LOW, supply_sweep, rail))
    figures = {
        "full_ma": full * 1e3,
        "rail_v": rail_full,
        "dropout_v": vreg.dropout(supply_sweep, rail, no_load_rail),
        "headroom_v": vdd - float(np.interp(vdd, supply_sweep, rail)),
        "load_reg_mv": (float(load["v(vring)"][0]) - rail_full) * 1e3,
        "line_move_mv": line_move * 1e3,
        "line_mv": abs(line_move) * 1e3,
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


def trim_sweep(workdir, args, gate, name, header=None):
    """Rail at every trim code in turn, the load nfet at the ring's full current."""
    lines = [f"alter vgate dc = {gate:.5f}"]
    for code in range(1 << TRIM_BITS):
        lines += trim_alters(code, args.vdd)
        lines += ["op", f'echo "trimdata {code} $&v(vring)"']
    run_deck(workdir, name, dc_deck(args, f"vreg trim sweep {name}", "\n".join(lines), header=header))
    found = re.findall(r"^trimdata (\d+) (\S+)\s*$", (workdir / f"{name}.log").read_text(), re.MULTILINE)
    codes = np.array([int(code) for code, _ in found])
    rails = np.array([float(rail) for _, rail in found])
    steps = vreg.trim_steps(codes, rails)
    steps["rail"] = float(rails[codes == SEARCH_CODE][0])
    log(f"{name}: code {SEARCH_CODE} at {steps['rail']:.4f} V, steps {steps['step_min'] * 1e3:.3f} to "
        f"{steps['step_max'] * 1e3:.3f} mV (largest above code {steps['worst_code']}), span "
        f"{steps['span'] * 1e3:.1f} mV, {'monotonic' if steps['monotonic'] else 'NOT monotonic'}")
    return steps


def top_code_margin(workdir, args, load, ring_current):
    """Supply margin at the top code out of the point where the full load pulls the rail one trim step further down."""
    vdd = args.vdd
    # The load sweep ran at the search code; the pass current at no load hardly depends on the code
    at_full, full, _ = full_load_gate(load, ring_current)
    low, high = vdd - TOP_SWEEP_DOWN, vdd + TOP_FIT[1]
    run_deck(workdir, "top", dc_deck(args, "vreg top code headroom",
        f"dc vdd {low:.4f} {high:.4f} 0.002\nwrdata top_light.txt v(vring)\nalter vgate dc = {at_full:.5f}\n"
        f"dc vdd {low:.4f} {high:.4f} 0.002\nwrdata top_full.txt v(vring)", code=TOP_CODE))
    light = waves.read_wrdata(workdir / "top_light.txt")
    loaded = waves.read_wrdata(workdir / "top_full.txt")
    if not np.allclose(light["time"], loaded["time"]):
        raise RuntimeError("top code: the two supply sweeps differ")
    edge = vreg.load_edge(light["time"], light["v(vring)"], loaded["v(vring)"], STEP_TOLERANCE)
    rail = float(np.interp(vdd, loaded["time"], loaded["v(vring)"]))
    log(f"top code: {full * 1e3:.3f} mA load, rail {rail:.4f} V at {vdd:.2f} V, one trim step further down under "
        f"load at {edge:.4f} V")
    return (vdd - edge) * 1e3, rail


def trim_settling(workdir, args, gate):
    """Rail settling after the search's largest code step, up and back, with trim_fast high."""
    vdd = args.vdd
    text = dc_deck(args, "vreg trim step with trim_fast high",
        f"tran 2n {FAST_STOP:g} 0 5n\nwrdata fast.txt v(vring) v(xvreg.vref)")
    # The step's bit and trim_fast as sources of their own; the load at the ring's full current
    text = re.sub(rf"^Vtrim{FAST_BIT}_src .*$",
                  f"Vtrim{FAST_BIT}_src trim{FAST_BIT}_src 0 PWL(0 0 {FAST_STEP_AT:g} 0 {FAST_STEP_AT + 1e-9:g} {vdd:g} "
                  f"{FAST_STEP_BACK:g} {vdd:g} {FAST_STEP_BACK + 1e-9:g} 0)", text, flags=re.MULTILINE)
    text = re.sub(r"^Vtrim_fast_src .*$", f"Vtrim_fast_src trim_fast_src 0 {vdd:g}", text, flags=re.MULTILINE)
    text = text.replace("Vgate load_gate 0 0", f"Vgate load_gate 0 {gate:.5f}")
    if f"PWL(0 0 {FAST_STEP_AT:g}" not in text or f"trim_fast_src 0 {vdd:g}" not in text:
        raise RuntimeError("trim step deck: the trim sources were not found")
    run_deck(workdir, "fast", text.replace(".control", ".options method=trap\n.control", 1))
    wave = waves.read_wrdata(workdir / "fast.txt")
    up = vreg.settle_within(wave["time"], wave["v(vring)"], FAST_STEP_AT, FAST_STEP_BACK, FAST_BAND)
    down = vreg.settle_within(wave["time"], wave["v(vring)"], FAST_STEP_BACK, FAST_STOP, FAST_BAND)
    log(f"trim_fast high: {1 << FAST_BIT} codes up settle in {up * 1e6:.3f} us, back down in {down * 1e6:.3f} us")
    return up * 1e6, down * 1e6


def startup(workdir, args, gate, rail):
    """en to the rail's last entry within 1% of its operating point at the same load, rail.

    The reference's bypass opens some microseconds after the run ends and leaves the rail where it is for the filter's
    120 us, so a slow tail is measured against the operating point rather than against the end of the run.
    """
    run_deck(workdir, "start", START_DECK.format(trims=vco.trim_block(),
        title="vreg start-up", header=Path(args.header).resolve(), netlist=Path(args.netlist).resolve(),
        vdd=args.vdd, start=START_AT, edge=START_AT + 50e-12, gate=gate, stop=START_STOP))
    wave = waves.read_wrdata(workdir / "start.txt")
    enable = edges.first_crossing(wave["time"], wave["v(bias_en)"], args.vdd / 2, "rise", 0.0)
    log(f"start: rail {wave['v(vring)'][-1]:.4f} V at the end of the run, {rail:.4f} V at the operating point")
    return vreg.settle_time(wave["time"], wave["v(vring)"], enable, final=rail) * 1e6


def main():
    args = cli.parse("vreg bench: dropout, regulation, PSRR, noise, start-up, power and the rail under the ring")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    load, error, no_load_rail = load_sweep(workdir, args)
    print(f"regulation_error_mv = {error * 1e3:.6g}")

    # Skip the long runs when the rail is not regulated at all, so their rows fail unmeasured
    if abs(error) > NOT_REGULATING * no_load_rail:
        log("not regulating at no load: dropout, PSRR, noise, start-up, power, the trim and the ring cases are "
            "not measured")
        return
    ring = ring_cases(workdir, args)
    full_band = CASES[0][0]
    figures, gate = dc_figures(workdir, args, load, ring[(full_band, SEARCH_CODE)]["current"], no_load_rail)
    # A rail that does not settle leaves its rows unmeasured, and the rest of the bench still runs
    try:
        figures["startup_us"] = startup(workdir, args, gate, figures["rail_v"])
    except ValueError as error:
        log(f"no startup_us: {error}")
    for (band, code), state in ring.items():
        suffix = f"b{band:02d}" if code == SEARCH_CODE else f"b{band:02d}_top"
        figures[f"ripple_{suffix}_mv"] = state["ripple"] * 1e3
        figures[f"moving_{suffix}_mv"] = state["moving_late"] * 1e3
    figures["ripple_mv"] = max(state["ripple"] for state in ring.values()) * 1e3
    figures["unsettled"] = sum(int(state["unsettled"]) for state in ring.values())

    # Trim at the corner and at the ends of the temperature range, from copies of the corner's header
    sweeps = {"": trim_sweep(workdir, args, gate, "trim")}
    for temp in OTHER_TEMPS:
        name = f"m{-temp}c" if temp < 0 else f"{temp}c"
        log(f"trim sweep at {temp} C on a copy of the corner's header with its .temp line changed")
        copy = header_at(args.header, temp, workdir / f"header_{name}.spice")
        sweeps[name] = trim_sweep(workdir, args, gate, f"trim_{name}", header=copy)
    for name, steps in sweeps.items():
        tag = f"_{name}" if name else ""
        figures[f"rail{tag}_128_v"] = steps["rail"]
        figures[f"trim_step_min{tag}_mv"] = steps["step_min"] * 1e3
        figures[f"trim_step_max{tag}_mv"] = steps["step_max"] * 1e3
        figures[f"trim_span{tag}_mv"] = steps["span"] * 1e3
    figures["trim_step_max_mv"] = max(steps["step_max"] for steps in sweeps.values()) * 1e3
    figures["trim_step_min_mv"] = min(steps["step_min"] for steps in sweeps.values()) * 1e3
    figures["trim_span_mv"] = min(steps["span"] for steps in sweeps.values()) * 1e3
    figures["trim_monotonic"] = min(steps["monotonic"] for steps in sweeps.values())

    figures["top_margin_mv"], figures["top_rail_v"] = top_code_margin(
        workdir, args, load, ring[(full_band, TOP_CODE)]["current"])
    try:
        figures["fast_settle_up_us"], figures["fast_settle_down_us"] = trim_settling(workdir, args, gate)
        figures["fast_settle_us"] = max(figures["fast_settle_up_us"], figures["fast_settle_down_us"])
    except ValueError as error:
        log(f"no fast_settle_us: {error}")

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
