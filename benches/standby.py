"""holdpll standby bench"""

import argparse
import dataclasses
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import loopdeck, model as model_bench, start as product   # noqa: E402
from meas import edges, ngspice, phase, plots, relock, supply, waves   # noqa: E402
from model import holdpll_model as model                               # noqa: E402

F_REF = model.F_REF
PERIOD = 1 / F_REF

# Droop of the held filter node
STANDBY_TIME = 100e-6
DROOP_TEMP = 125.0
FILTER_BAND = 5e7           # fit below the ripple pole's 13 to 18 MHz times three, as the model bench does

# Supply step in lock, and the supply change in standby with the reference's filtered share of it
STEP_EDGE = 16              # the step comes a quarter cycle after this edge, 16 cycles into the locked start
STEP_BEFORE = 8             # cycles before the step that give the mean phase error
STEP_CYCLES = 20            # cycles after the step for the excursion to peak and turn
SUPPLY_STEP = 10e-3
SUPPLY_EDGE = 100e-12
SUPPLY_CHANGE = 10e-3
CHANGE_EDGES = 4            # standby edges before the change, so the rail has settled from the ring's stop
CHANGE_RAMP = 20e-9
REFERENCE_PROBE = 10e-3     # vdd step of the reference deck, whose share at the reference the standby change takes
REFERENCE_NODE = "xpll.xvreg.vref"
RING_LOAD_OHMS = 2e3        # about the running ring's mean current from its rail

# Host writes and run length, in reference edges from the locked start's edge 0
STANDBY_EDGE = STEP_EDGE + STEP_CYCLES  # the write lands after the step's window, and standby starts on the next edge
STANDBY_CYCLES = 22         # edges in STANDBY, at least 20
RELOCK_EDGES = 100          # the reference stops this long after the exit even without a lock flag
LOCKED_EDGES = 5            # locked cycles after the relock before the reference stops
HOLDOVER = 160e-9           # run after the last reference edge, past the lock flag's fall 10 cycles in
ALIGN_EDGES = 3             # length of the run that finds the first feedback edge
LOCK_COUNT = model.LOCK_CYCLES


def say(text):
    print(f"standby: {text}", flush=True)


# Droop inputs at 125 C

def header_at(header, temp, path):
    """Copy of the corner's header with its temperature replaced."""
    text = Path(header).read_text()
    changed, count = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{header}: expected one .temp line, found {count}")
    Path(path).write_text(changed)
    return Path(path)


def droop_deck(header, netlist, vdd, start):
    """Tristated pump, stopped oscillator and filter on vctrl held at the lock voltage: DC current, then AC."""
    ports = {cell: product.subckt_ports(netlist, cell) for cell in ("bias", "vreg", "cpump", "vco", "lpf")}
    levels = {"bias_en": vdd, "vco_en": 0.0, "cp_en": 0.0, "up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd,
              "pre": 0.0}
    levels.update({port: 0.0 for port in ports["cpump"] if re.fullmatch(r"pre_sel\d", port)})
    levels.update({port: vdd if start.code >> int(port[3:]) & 1 else 0.0
                   for port in ports["cpump"] if re.fullmatch(r"icp\d", port)})
    levels.update({f"band{bit}": vdd if start.band >> bit & 1 else 0.0 for bit in range(4)})
    levels.update(product.trim_levels(start.trim, vdd))

    def nodes(cell, **names):
        table = {port: port for port in ports[cell]}
        table.update({"vss": "0", **names})
        return table

    lines = ["* holdpll standby bench, pump leakage and loaded filter at 125 C", f'.include "{header}"',
             f'.include "{Path(netlist).resolve()}"', "", "* supply, controls through a register's resistance",
             f"Vdd vdd 0 {vdd:g}"]
    for name, level in levels.items():
        lines += [f"V{name}_src {name}_src 0 {level:g}", f"R{name}_out {name}_src {name} 1k"]
    lines += ["", "* bias, tristated pump, stopped oscillator and filter on the held node",
              product.instance("bias", "bias", ports["bias"], nodes("bias", en="bias_en")),
              product.instance("vreg", "vreg", ports["vreg"], nodes("vreg", en="bias_en")),
              product.instance("cp", "cpump", ports["cpump"], nodes("cpump", en="cp_en")),
              product.instance("vco", "vco", ports["vco"], nodes("vco", en="vco_en")),
              product.instance("lpf", "lpf", ports["lpf"], nodes("lpf")),
              f"Vvctrl vctrl 0 dc {start.vlock:.5f} ac 1",
              "", ".control", "set num_threads=1", ngspice.OP_BY_TRANSIENT, "set wr_singlescale", "set wr_vecnames",
              "op",
              'echo "droopdata leakage $&i(vvctrl)"', "ac dec 10 1e3 1e9",
              "let load_re = real(-i(vvctrl))", "let load_im = imag(-i(vvctrl))",
              "wrdata filter_ac.txt load_re load_im", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def droop_inputs(workdir, header, netlist, vdd, start):
    """Leakage into vctrl at 125 C (A, positive into the node) and C1 and C2 of the loaded filter (F)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    hot = header_at(header, DROOP_TEMP, workdir / "header_125c.spice")
    (workdir / "droop.sp").write_text(droop_deck(hot.resolve(), netlist, vdd, start))
    say(f"running the pump leakage and filter deck at {DROOP_TEMP:g} C")
    output = ngspice.run("droop.sp", workdir, workdir / "droop.log")
    found = re.findall(r"^droopdata leakage ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"droop deck printed {len(found)} leakage lines (log {workdir / 'droop.log'})")
    leakage = float(found[0])
    ac = waves.read_wrdata(workdir / "filter_ac.txt")
    band = ac["time"] <= FILTER_BAND
    _, c1, c2 = model_bench.fit_filter(ac["time"][band], (ac["load_re"] + 1j * ac["load_im"])[band])
    return leakage, c1, c2


# Reference of the ring's regulator

def reference_deck(header, netlist, vdd, trim=model.TRIM_SEARCH_CODE):
    """Bias and regulator with en high: the reference at vdd and 10 mV above it, then its node's admittance (AC)."""
    ports = {cell: product.subckt_ports(netlist, cell) for cell in ("bias", "vreg")}
    nodes = {cell: {**{port: port for port in ports[cell]}, "vss": "0", "en": "bias_en"} for cell in ports}
    lines = ["* holdpll standby bench, reference of the ring's regulator", f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"', "", "* supply, enable through a register's resistance",
             f"Vdd vdd 0 {vdd:g}", f"Vbias_en_src bias_en_src 0 {vdd:g}", "Rbias_en_out bias_en_src bias_en 1k",
             *product.trim_sources(trim, vdd),
             "", "* bias and regulator, the rail loaded as the running ring loads it",
             product.instance("bias", "bias", ports["bias"], nodes["bias"]),
             product.instance("vreg", "vreg", ports["vreg"], nodes["vreg"]),
             f"Rload vring 0 {RING_LOAD_OHMS:g}",
             "Iprobe 0 xvreg.vref dc 0 ac 1",
             "", ".control", "set num_threads=1", ngspice.OP_BY_TRANSIENT, "set wr_singlescale", "set wr_vecnames",
              "op",
             'echo "referencedata vref $&v(xvreg.vref)"', 'echo "referencedata vring $&v(vring)"',
             f"alter vdd dc = {vdd + REFERENCE_PROBE:g}", "op", 'echo "referencedata vref_up $&v(xvreg.vref)"',
             f"alter vdd dc = {vdd:g}", "op", "ac dec 10 10 1e5", "let admittance_re = real(1 / v(xvreg.vref))",
             "let admittance_im = imag(1 / v(xvreg.vref))", "wrdata reference_ac.txt admittance_re admittance_im",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_inputs(workdir, header, netlist, vdd):
    """Share of a vdd change at the reference at DC, and the conductance and capacitance of its filtered node."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "reference.sp").write_text(reference_deck(header, netlist, vdd))
    say("running the regulator's reference deck")
    output = ngspice.run("reference.sp", workdir, workdir / "reference.log")
    found = dict(re.findall(r"^referencedata (\w+) ([-+0-9.eE]+)\s*$", output, re.MULTILINE))
    if set(found) != {"vref", "vref_up", "vring"}:
        raise ValueError(f"reference deck printed {sorted(found)} (log {workdir / 'reference.log'})")
    ac = waves.read_wrdata(workdir / "reference_ac.txt")
    conductance, capacitance = supply.node_rc(ac["time"], ac["admittance_re"] + 1j * ac["admittance_im"])
    fraction = (float(found["vref_up"]) - float(found["vref"])) / REFERENCE_PROBE
    return fraction, float(found["vring"]), conductance, capacitance


@dataclasses.dataclass
class SupplyPlan:
    """IP supply with a step in lock and a change in standby, and the charge that moves the reference."""
    step_time: float
    change: float           # V, during standby
    change_begin: float
    change_end: float
    charge: float           # C into the reference node over the change


def supply_plan(seq, droop, capacitance, fraction, tau):
    """The supply change in standby takes the droop's sign, so that both move the held frequency one way."""
    change = SUPPLY_CHANGE if droop >= 0 else -SUPPLY_CHANGE
    move = supply.filtered_move(change, fraction, tau, STANDBY_TIME)
    begin = loopdeck.logic_ref_edge(seq.standby_edge + 1 + CHANGE_EDGES, seq) + 2e-9
    return SupplyPlan(step_time=loopdeck.logic_ref_edge(STEP_EDGE, seq) + PERIOD / 4, change=change,
                      change_begin=begin, change_end=begin + CHANGE_RAMP, charge=capacitance * move)


def supply_lines(plan, vdd):
    """IP supply as a PWL, and a current into the reference node that carries 100 us of its low-pass."""
    stepped = vdd + SUPPLY_STEP
    points = [(0.0, vdd), (plan.step_time, vdd), (plan.step_time + SUPPLY_EDGE, stepped),
              (plan.change_begin, stepped), (plan.change_end, stepped + plan.change)]
    ramp = 1e-9
    amperes = plan.charge / (CHANGE_RAMP - ramp)
    pulse = [(0.0, 0.0), (plan.change_begin, 0.0), (plan.change_begin + ramp, amperes),
             (plan.change_end - ramp, amperes), (plan.change_end, 0.0)]
    return ["* IP supply: step in lock, change in standby; the logic's drivers and the link keep their own",
            f"Vdd vdd 0 pwl({' '.join(f'{time:.6e} {level:.6f}' for time, level in points)})",
            "* The reference's low-pass would pass this share of the standby change in 100 us; a bench current",
            "* puts it on the filtered node, since the run holds standby for only 22 cycles.",
            f"Ireference 0 {REFERENCE_NODE} pwl({' '.join(f'{time:.6e} {level:.6e}' for time, level in pulse)})"]


def with_supply(path, plan, vdd):
    """Replace the loop deck's fixed IP supply by the plan's sources."""
    path = Path(path)
    text = path.read_text()
    changed, count = re.subn(r"^Vdd vdd 0 \S+[ \t]*$", lambda _: "\n".join(supply_lines(plan, vdd)), text,
                             flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{path}: expected one IP supply line, found {count}")
    path.write_text(changed)


# Transistor runs

def plan(start):
    """Sequence of the locked start, the host's standby write and release, relock and reference stop."""
    release = STANDBY_EDGE + STANDBY_CYCLES - 1
    seq = loopdeck.Sequence(band=start.band, icp=start.code, ratio=start.ratio, pair=tuple(start.pair), trim=start.trim,
                            ref_late=0.0, locked=True,
                            vlock=start.vlock, standby_edge=STANDBY_EDGE, release_edge=release,
                            stop_locked_edges=LOCKED_EDGES, stop_edge=release + 2 + RELOCK_EDGES,
                            holdover=HOLDOVER)
    seq.stop = loopdeck.logic_ref_edge(seq.stop_edge, seq) + HOLDOVER + 2 * PERIOD
    return seq


def run_deck(workdir, name, header, netlist, seq, vdd, extra_saved=(), supply_at=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    data = loopdeck.write_logic_deck(workdir / f"{name}.sp", header, netlist, seq, vdd, extra_saved)
    if supply_at is not None:
        with_supply(workdir / f"{name}.sp", supply_at, vdd)
    output = ngspice.run(f"{name}.sp", workdir, workdir / f"{name}.log", tolerate=[ngspice.REVERSAL])
    reversals = ngspice.reversals(output)
    if reversals and max(reversals) > loopdeck.MAX_STEP:
        raise ngspice.SimulationError(f"the logic ran {max(reversals) * 1e12:.1f} ps ahead of a rejected time step, "
                                      f"more than one {loopdeck.MAX_STEP * 1e12:.0f} ps step")
    return waves.read_wrdata(workdir / data), reversals


def align(workdir, header, netlist, seq, vdd):
    """Offset of the first feedback edge from reference edge 1, from the first cycles of the same start."""
    trial = dataclasses.replace(seq, ref_late=0.0, droop=(),
                                stop=loopdeck.logic_ref_edge(ALIGN_EDGES, seq) + PERIOD / 2)
    say(f"running the first {ALIGN_EDGES} cycles to place the reference on the first feedback edge")
    wave, _ = run_deck(workdir, "align", header, netlist, trial, vdd)
    t = wave["time"]
    release = loopdeck.release_time(trial)
    refs = edges.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fbs = edges.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    refs, fbs = refs[refs > release + PERIOD / 2], fbs[fbs > release]
    if refs.size == 0 or fbs.size == 0:
        raise ValueError("no reference edge or no feedback edge after the start")
    offset = float(fbs[0] - refs[0])
    if abs(offset) >= PERIOD / 2:
        raise ValueError(f"first feedback edge {offset * 1e9:.3f} ns from reference edge 1")
    return offset


def droop_window(seq, leakage):
    """Bench current over the standby, from just after its first edge to the edge that takes the release."""
    begin = loopdeck.logic_ref_edge(seq.standby_edge + 1, seq) + 2e-9
    end = loopdeck.logic_ref_edge(seq.release_edge, seq)
    charge = leakage * STANDBY_TIME
    return begin, end, charge / (end - begin - 1e-9)


# Figures

def measure_supply(wave, seq, plan, times, errors):
    """Excursion after the step in lock, and the reference's and the rail's moves over standby."""
    t = wave["time"]
    window_end = loopdeck.logic_ref_edge(seq.standby_edge, seq)
    figures = {"supply_change_mv": plan.change * 1e3}
    leave = loopdeck.logic_ref_edge(seq.release_edge + 2, seq)
    for name, node in (("reference", REFERENCE_NODE), ("rail", "xpll.vring")):
        values = wave[f"v({node})"]
        before = relock.time_average(t, values, plan.change_begin - 5e-9, plan.change_begin)
        figures[f"{name}_standby_move_mv"] = 1e3 * (float(np.interp(leave, t, values)) - before)
    try:
        step = supply.step_excursion(times, errors, plan.step_time, window_end, STEP_BEFORE)
    except ValueError as error:
        say(f"no supply_step_ps: {error}")
        return figures
    figures.update({"supply_step_ps": abs(step["excursion_s"]) * 1e12,
                    "supply_step_signed_ps": step["excursion_s"] * 1e12,
                    "supply_step_mean_ps": step["mean_s"] * 1e12,
                    "supply_step_peak_ns": step["peak_after_s"] * 1e9,
                    "supply_step_drift_ps": step["drift_s"] * 1e12})
    return figures


def measure(wave, seq, vdd):
    t = wave["time"]
    level = vdd / 2
    ref_edges = edges.crossings(t, wave["v(ref)"], level, "rise")
    fb_edges = edges.crossings(t, wave["v(fb)"], level, "rise")
    vctrl = wave["v(xpll.vctrl)"]
    vco_falls = edges.crossings(t, wave["v(vco_en_src)"], level, "fall")
    vco_rises = edges.crossings(t, wave["v(vco_en_src)"], level, "rise")
    lock_rises = edges.crossings(t, wave["v(lock_src)"], level, "rise")
    lock_falls = edges.crossings(t, wave["v(lock_src)"], level, "fall")
    hold_rises = edges.crossings(t, wave["v(hold)"], level, "rise")

    # Standby entry and exit edges from the logic's oscillator enable
    if vco_falls.size == 0:
        request = loopdeck.logic_ref_edge(seq.standby_edge, seq)
        fell = lock_falls[lock_falls < request]
        reason = f", since the lock flag fell at {fell[0] * 1e6:.3f} us before the request" if fell.size else ""
        raise ValueError(f"the logic never entered standby{reason}")
    entry = relock.edge_before(ref_edges, vco_falls[0], "reference edges")
    restart = relock.first_after(vco_rises, vco_falls[0])
    if restart is None:
        raise ValueError("the logic never left standby")
    exit_edge = relock.edge_before(ref_edges, restart, "reference edges")

    # Relock up to the reference's stop
    last_ref = float(ref_edges[-1])
    if last_ref > t[-1] - HOLDOVER / 2:
        raise ValueError(f"the reference still ran at {t[-1] * 1e6:.3f} us, the end of the run")
    lock_rise = relock.first_after(lock_rises, exit_edge)
    if lock_rise is not None and lock_rise > last_ref:
        lock_rise = None
    found = relock.relock(ref_edges, fb_edges, exit_edge, lock_rise, last_ref, PERIOD, LOCK_COUNT)
    if not found["locked"]:
        say("no lock flag between the exit and the reference's stop; relock_us is the run after the exit "
            f"plus {relock.NO_LOCK_PENALTY * 1e6:g} us")

    # Holdover once the reference stops
    trip = relock.first_after(hold_rises, last_ref)
    lock_fall = relock.first_after(lock_falls, last_ref)
    move, taken = relock.holdover(t, vctrl, last_ref, PERIOD, trip=trip, lock_fall=lock_fall)
    if lock_fall is None:
        say("the lock flag never fell after the reference stopped; lock_fall_cycles counts to the run's end")
        fall_cycles = relock.missing_cycles(fb_edges, last_ref, t[-1], PERIOD) + 1
    else:
        fall_cycles = relock.missing_cycles(fb_edges, last_ref, lock_fall, PERIOD)

    figures = {
        "standby_cycles": int(round((exit_edge - entry) / PERIOD)),
        "standby_vctrl_mv": 1e3 * (float(np.interp(exit_edge, t, vctrl))
                                   - relock.time_average(t, vctrl, entry - PERIOD, entry)),
        "relock_us": found["relock_s"] * 1e6,
        "first_error_ps": found["first_error_s"] * 1e12,
        "largest_error_ps": found["largest_error_s"] * 1e12,
        "cycles_beyond_floor": found["cycles_beyond_floor"],
        "relocked": found["locked"],
        "holdover_mv": abs(move) * 1e3,
        "holdover_move_mv": move * 1e3,
        "holdover_taken_ns": (taken - last_ref) * 1e9,
        "lock_fall_cycles": fall_cycles,
        "hold_trips_before_stop": int(np.count_nonzero(hold_rises < last_ref)),
    }
    if trip is not None:
        dn_rises = edges.crossings(t, wave["v(xpll.dn)"], level, "rise")
        figures["tristate_ns"] = relock.tristate_delay(dn_rises, hold_rises, last_ref, PERIOD) * 1e9
    else:
        say("the fast path never tripped after the reference stopped")
    # Phase error of every cycle with a feedback edge, broken where standby leaves a gap
    times, errors = phase.phase_errors(ref_edges[ref_edges > loopdeck.release_time(seq) + PERIOD / 2], fb_edges,
                                       PERIOD)
    gaps = np.nonzero(np.diff(times) > 1.5 * PERIOD)[0] + 1
    times = np.insert(times, gaps, times[gaps - 1] + PERIOD)
    errors = np.insert(errors, gaps, np.nan)
    return figures, (t, vctrl, times, errors)


def bench(args):
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(args.vdd)

    # Product start: band search, GAIN counts and code, and the lock voltage on the kept band
    # The run starts in lock, as the two-run form of the transistor loop allows: vctrl and C1 are preset to the lock
    # voltage of the product start's tuning curve and the logic to LOCKED with its band and code, and the reference
    # is stepped onto the first feedback edge, so that the exit is the only disturbance the relock sees.
    say(f"running the product start at N = {args.ratio}")
    start = product.product_start(workdir / "start", args.header, args.netlist, vdd, args.ratio)
    if start.cal_fail:
        raise ValueError(f"the band search failed at this corner (band {start.band})")
    say(f"band {start.band}, pump code {start.code}, lock voltage {start.vlock:.4f} V")

    # Droop of 100 us at 125 C
    leakage, c1, c2 = droop_inputs(workdir / "droop", args.header, args.netlist, vdd, start)
    droop = leakage * STANDBY_TIME / (c1 + c2)
    say(f"leakage {leakage * 1e9:.4f} nA into vctrl at {DROOP_TEMP:g} C, C1 {c1 * 1e12:.3f} pF, "
        f"C2 {c2 * 1e12:.3f} pF with the vctrl load: droop {droop * 1e3:.2f} mV over {STANDBY_TIME * 1e6:g} us")

    # Regulator's reference: its share of a vdd change, and the filtered node's time constant
    fraction, rail, conductance, capacitance = reference_inputs(workdir / "reference", args.header, args.netlist,
                                                                vdd)
    tau = capacitance / conductance
    say(f"reference moves {fraction:.4f} of a vdd change, rail {rail:.4f} V, filtered node {capacitance * 1e12:.2f} pF and "
        f"{1e-6 / conductance:.3f} MOhm: {tau * 1e6:.1f} us")

    # Start in lock with the reference on the first feedback edge
    seq = plan(start)
    seq.ref_late = align(workdir / "align", args.header, args.netlist, seq, vdd)
    seq.droop = droop_window(seq, leakage)
    say(f"first feedback edge {seq.ref_late * 1e9:.3f} ns from reference edge 1; the reference steps by it")
    supplied = supply_plan(seq, droop, capacitance, fraction, tau)
    say(f"supply +{SUPPLY_STEP * 1e3:g} mV at {supplied.step_time * 1e9:.2f} ns in lock, then "
        f"{supplied.change * 1e3:+g} mV in standby with {supplied.charge / capacitance * 1e3:+.3f} mV on the reference")

    # Lock, standby with the droop, exit, relock, reference stop
    say(f"standby from edge {seq.standby_edge + 1} to the exit at edge {seq.release_edge + 2}; the reference "
        f"stops {LOCKED_EDGES} locked cycles after the relock, at the latest after edge {seq.stop_edge}")
    began = time.time()
    wave, reversals = run_deck(workdir, "standby", args.header, args.netlist, seq, vdd,
                               extra_saved=["v(xpll.dn)", f"v({REFERENCE_NODE})", "v(xpll.vring)"],
                               supply_at=supplied)
    transistor_seconds = time.time() - began
    end_vctrl = float(wave["v(xpll.vctrl)"][-1])
    if min(end_vctrl, vdd - end_vctrl) <= loopdeck.RAIL_MARGIN + 0.01:
        raise ValueError(f"vctrl left for a rail ({end_vctrl:.3f} V) and stopped the run at "
                         f"{wave['time'][-1] * 1e6:.3f} us")
    figures = {"band": start.band, "icp_code": start.code, "vlock_v": start.vlock,
               "align_ns": seq.ref_late * 1e9, "leakage_125c_na": leakage * 1e9, "filter_c_pf": (c1 + c2) * 1e12,
               "droop_mv": droop * 1e3, "reference_fraction": fraction, "reference_tau_us": tau * 1e6,
               "reference_target_mv": supplied.charge / capacitance * 1e3, "run_us": float(wave["time"][-1]) * 1e6,
               "transistor_seconds": round(transistor_seconds), "logic_reversals": len(reversals)}
    measured, plot = measure(wave, seq, vdd)
    figures.update(measured)
    t, vctrl, times, errors = plot
    figures.update(measure_supply(wave, seq, supplied, times, errors))
    plots.plot_lock(t, vctrl, times, errors, workdir / "standby_exit.png",
                    f"holdpll standby exit and reference stop, {os.environ.get('SIGNOFF_CORNER', 'dev')}, "
                    f"N = {seq.ratio}, band {seq.band}, code {seq.icp}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/standby"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", "1.8"))
    parser.add_argument("--ratio", type=int, choices=(6, 8), default=8)
    args = parser.parse_args()
    if not args.header or not args.netlist:
        sys.exit("standby: need --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    began = time.time()
    try:
        figures = bench(args)
    except (ngspice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"standby: failed: {error}", flush=True)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"standby_cpu_seconds = {used.ru_utime + used.ru_stime:.0f}")
    print(f"standby_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    main()
