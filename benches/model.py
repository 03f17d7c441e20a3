#!/usr/bin/env python3
"""holdpll model bench"""

import argparse
import math
import os
import re
import resource
import sys
import threading
import time
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop this folder from the path, since this file's name would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import loopdeck, rail, start as product  # noqa: E402
from meas import edges, ngspice, waves  # noqa: E402
from model import holdpll_model as model  # noqa: E402

RATIOS = (6, 8)
JITTER_RATIO = 8
RELOCK_STANDBY = 100e-6
DEAD_BAND = 0.05            # V either side of vmid, the window comparator's ladder taps
HOLD_SUPPLIES = (1.71, 1.89)
HOLD_PLAN_GAIN = 0.6        # share of frequency a volt of supply that plans the runs at the other supply
HOLD_TEMPERATURES = (-40.0, 125.0)
HOLD_MOVES = tuple((searched, moved) for searched in HOLD_TEMPERATURES for moved in HOLD_TEMPERATURES
                   if searched != moved)    # search temperature, temperature after the move
# Offset of the window comparator, the budget that the vwin bench's offset row bounds
COMPARATOR_OFFSET = 0.02
DRIFT_CURVE = (-0.10, -0.05, 0.0, 0.05, 0.10)  # V about vmid of the curve at the code the tracking keeps
TRACK_SPAN = 32             # codes either side of the planned code that run at vmid after the move
BENCH_THREADS = 3           # ngspice runs at once
FILTER_BAND = 5e7           # Hz, top of the filter fits
BOLTZMANN = 1.380649e-23

# Ring noise runs
KICKS = 20
KICK_SPACING = 5            # oscillator periods between kicks
KICK_GUARD = 2              # periods after a kick left out of the phase fit
KICK_DRIFT_ORDER = 4
KICK_CHARGE = 2e-15         # about 4% of the charge a ring node swings
KICK_RISE = 10e-12
KICK_WIDTH = 20e-12
KICK_NODE = "a1"
RING_NODES = ["a0", "a1", "a2", "b0", "b1", "b2"]
NOISE_PHASES = 12
ISF_SETTLE = 12e-9
RAIL_NOISE_BAND = (100e3, 50e6)     # where the regulator's noise budget applies

# Pump and divider estimates
PFD_RESET_DELAY = 250e-12   # both pump sources on for the reset pulse each cycle in lock
DIVIDER_NODE_CAP = 10e-15   # an output node of div2 and div34 with its wire and next gates
DIVIDER_STAGES = 2
REF_NOISE = {"at_10k_dbc": -130.0, "floor_dbc": -150.0}   # assumed reference source

# The release outputs of the routed logic leave 0.71 ns (fast) to 2.62 ns (slow) after the ref_clk pin
# (development run of the flow). The restart takes the slow figure at every corner, because a later start
# gives the larger first phase error and the longer relock, and the relock row is judged at 125 degrees C.
ROUTED_RELEASE_DELAY = 2.62e-9


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Deck pieces

def head(title, header, netlist, vdd):
    return [f"* holdpll model bench, {title}", f'.include "{Path(header).resolve()}"',
            f'.include "{Path(netlist).resolve()}"', ".options method=trap", "",
            "* supplies", f"Vdd vdd 0 {vdd:g}", f"Vdrv vdrv 0 {vdd:g}", ""]


def static(name, level):
    """A static logic level through the output resistance of a register."""
    return [f"V{name}_src {name}_src 0 {level:g}", f"R{name}_out {name}_src {name} 1k"]


def band_levels(band, vdd, suffix=""):
    lines = []
    for bit in range(4):
        lines += static(f"band{bit}{suffix}", vdd if band >> bit & 1 else 0.0)
    return lines


class Cells:
    """Port lists of the blocks in this run's netlist."""

    def __init__(self, netlist):
        self.ports = {cell: product.subckt_ports(netlist, cell)
                      for cell in ("bias", "vreg", "railkeep", "cpump", "lpf", "vco", "dcbuf", "div2", "div34")}
        self.code_bits = sorted((p for p in self.ports["cpump"] if re.fullmatch(r"icp\d", p)), reverse=True)
        if not self.code_bits:
            raise ValueError("cpump has no icp ports")

    def pump_code(self, code):
        """The pump's own code for a model code; a narrower pump takes the low bits."""
        return code & (2 ** len(self.code_bits) - 1)

    def line(self, name, cell, **nodes):
        nodes.setdefault("vdd", "vdd")
        nodes.setdefault("vss", "0")
        return product.instance(name, cell, self.ports[cell], nodes)

    def bias(self, name="bias"):
        return self.line(name, "bias", en="bias_en", ibp="ibp", ibn="ibn", ibv="ibv")

    def vreg(self, name="vreg", code=model.TRIM_SEARCH_CODE, vdd=None):
        """The regulator with its trim code, whose static sources need vdd; without it the trim nodes are left to
        the deck."""
        trims = {port: port for port in self.ports["vreg"] if port.startswith("trim")}
        line = self.line(name, "vreg", en="bias_en", ibp="ibp", vring="vring", **trims)
        if vdd is None:
            return line
        return "\n".join([line, *product.trim_sources(code, vdd)])

    def keep(self, name="keep", vctrl="vctrl", enable="vco_en"):
        return self.line(name, "railkeep", en=enable, vctrl=vctrl, vring="vring")

    def vco(self, name, vctrl, enable, outp, outn, suffix=""):
        bands = {f"band{bit}": f"band{bit}{suffix}" for bit in range(4)}
        return self.line(name, "vco", vctrl=vctrl, en=enable, ibp="ibp", ibv="ibv", outp=outp, outn=outn,
                         vring="vring",
                         **bands)

    def cpump(self, name, vctrl, suffix=""):
        nodes = {port: f"{port}{suffix}" for port in
                 ("up", "upb", "dn", "dnb", "pre", "pre_sel2", "pre_sel1", "pre_sel0", *self.code_bits)}
        return self.line(name, "cpump", en=f"cp_en{suffix}", ibp="ibp", ibn="ibn", vctrl=vctrl, vhi=f"vhi{suffix}",
                         vlo=f"vlo{suffix}", **nodes)

    def output_loads(self, outp, outn, rst):
        """dcbuf into the link driver, div2 on outp and its dummy on outn, as in the top level."""
        return [self.line("dcbuf", "dcbuf", inp=outp, inn=outn, out="clk_out"),
                "Xlink clk_out 0 0 vdrv vdrv clk_link sky130_fd_sc_hd__clkbuf_16", "Clink clk_link 0 200f",
                self.line("div2", "div2", clk=outp, rst=rst, q="div2q", qb="div2qb"),
                self.line("dummy", "div2", clk=outn, rst="vdd", q="dummy_q", qb="dummy_qb"),
                f"Cw_outp {outp} 0 3f", f"Cw_outn {outn} 0 3f"]


def rail_nodeset(vdd):
    """Operating point's start on the rail.

    With the rail keeper on, the regulator carries the ring's current near dropout at ff_cold, where gmin and
    source stepping fail from ngspice's own start.
    """
    level = rail.nominal_rail(vdd)
    return f".nodeset v(vring)={level:.4f} v(xvreg.vref)={level:.4f}"


def pump_bits(cells, code, vdd, suffix=""):
    lines = []
    for port in cells.code_bits:
        lines += static(f"{port}{suffix}", vdd if cells.pump_code(code) >> int(port[3:]) & 1 else 0.0)
    return lines


def alter_bits(cells, code, vdd):
    return [f"alter v{port}_src dc = {vdd if cells.pump_code(code) >> int(port[3:]) & 1 else 0.0:g}"
            for port in cells.code_bits]


def alter_switches(vdd, up, dn, enable=True):
    levels = {"up": up, "upb": not up, "dn": dn, "dnb": not dn, "cp_en": enable}
    return [f"alter v{name}_src dc = {vdd if on else 0.0:g}" for name, on in levels.items()]


def held_pump(cells, header, netlist, vdd, title, begin):
    """Bias and the pump on a held vctrl, with the stopped oscillator on it."""
    lines = head(title, header, netlist, vdd)
    lines += ["* bias and the pump on a held vctrl, with the stopped oscillator on it",
              cells.bias(), cells.vreg(code=begin.trim, vdd=vdd), cells.keep(), *static("bias_en", vdd),
              *static("vco_en", 0.0),
              cells.cpump("cp", "vctrl"), cells.vco("vco", "vctrl", "vco_en", "outp", "outn"),
              *band_levels(begin.band, vdd), rail_nodeset(vdd)]
    for name in ("up", "upb", "dn", "dnb", "cp_en", "pre", "pre_sel2", "pre_sel1", "pre_sel0"):
        lines += static(name, 0.0)
    lines += pump_bits(cells, begin.code, vdd)
    return lines + [f"Vvctrl vctrl 0 dc {begin.vlock:.4f} ac 1"]


def pump_deck(cells, header, netlist, vdd, starts, cases):
    """Pump currents at each case's lock point and codes, and leakage, as operating points."""
    jitter = starts.get(JITTER_RATIO, next(iter(starts.values())))
    lines = held_pump(cells, header, netlist, vdd, "pump currents", jitter)
    control = [".control", "set num_threads=1"]
    for case in (case for case in cases if case.start is not None):
        control.append(f"alter vvctrl dc = {case.start.vlock:.4f}")
        for code in case.codes:
            control += alter_bits(cells, code, vdd)
            control += alter_switches(vdd, True, False) + ["op", f'echo "RESULT up {case.label} {code} $&i(vvctrl)"']
            control += alter_switches(vdd, False, True) + ["op", f'echo "RESULT dn {case.label} {code} $&i(vvctrl)"']
    for ratio, begin in starts.items():
        control.append(f"alter vvctrl dc = {begin.vlock:.4f}")
        control += alter_switches(vdd, False, False, enable=False)
        control += ["op", f'echo "RESULT leak n{ratio} 0 $&i(vvctrl)"']
    return "\n".join(lines + [""] + control + [".endc", ".end"]) + "\n"


def blocks_deck(cells, header, netlist, vdd, starts):
    """Pump noise (AC), filter admittance bare and loaded (AC)."""
    jitter = starts.get(JITTER_RATIO, next(iter(starts.values())))
    lines = held_pump(cells, header, netlist, vdd, "pump noise and filter", jitter)
    lines += ["Hsense pump_noise 0 Vvctrl 1", ""]

    # Filter alone, and filter with a second idle pump, stopped oscillator and the window comparator
    # The comparator's clk is held low. It then puts about 8 fF on vctrl, half of what it holds over a clocked cycle,
    # and the difference is under 1% of vctrl's load.
    lines += ["* filter admittance", "Xlpfbare fbare 0 lpf", f"Vfbare fbare 0 dc {jitter.vlock:.4f} ac 1",
              "Xlpfload fload 0 lpf", f"Vfload fload 0 dc {jitter.vlock:.4f} ac 1",
              cells.cpump("cpload", "fload", "_l"), cells.vco("vcoload", "fload", "vco_en", "outp_l", "outn_l"),
              cells.keep("keepload", "fload"),
              product.instance("winload", "vwin", product.subckt_ports(netlist, "vwin"),
                               {"clk": "clk_l", "vctrl": "fload", "vhi": "vhi_l", "vlo": "vlo_l", "above": "above_l",
                                "below": "below_l", "vdd": "vdd", "vss": "0"}),
              *static("cp_en_l", vdd), *static("clk_l", 0.0), *pump_bits(cells, jitter.code, vdd, "_l")]
    for name in ("up", "dn", "pre", "pre_sel2", "pre_sel1", "pre_sel0"):
        lines += static(f"{name}_l", 0.0)
    lines += static("upb_l", vdd) + static("dnb_l", vdd)

    # Pump noise with both sources on, as in the reset pulse
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               *alter_switches(vdd, True, True),
               "noise v(pump_noise) vvctrl dec 5 1e3 1e9", "setplot previous",
               "wrdata pump_noise.txt onoise_spectrum",
               "ac dec 10 1e3 1e10", "let bare_re = real(-i(vfbare))", "let bare_im = imag(-i(vfbare))",
               "let load_re = real(-i(vfload))", "let load_im = imag(-i(vfload))",
               "wrdata filter_ac.txt bare_re bare_im load_re load_im", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def pwl(name, node, points, vdd):
    """PWL source from (time, level 0 or 1) steps with real edges."""
    text = [f"0 {vdd * points[0][1]:g}"]
    for moment, level in points[1:]:
        text += [f"{moment:.6e} {text[-1].split()[1]}", f"{moment + loopdeck.EDGE:.6e} {vdd * level:g}"]
    return f"V{name} {node} 0 pwl({' '.join(text)})"


def restart_deck(cells, header, netlist, vdd, begin):
    """Divider released half a cycle before vco_en, with the routed logic's release delay."""
    period = loopdeck.REF_PERIOD
    first_edge = 6e-9
    launch = first_edge
    stop = launch + period + ROUTED_RELEASE_DELAY + 2.5e-9
    step = 1 / (50 * begin.ratio * model.F_REF)
    waves_on = {"vco_en": [(0, 0), (launch + ROUTED_RELEASE_DELAY, 1)],
                "div_rst": [(0, 1), (launch - period / 2 + ROUTED_RELEASE_DELAY, 0)]}

    lines = head(f"restart at N = {begin.ratio}", header, netlist, vdd)
    lines += ["* reference through a kit clock buffer",
              f"Vrefsrc refsrc 0 pulse(0 {vdd:g} {first_edge:.6e} {loopdeck.EDGE} {loopdeck.EDGE} "
              f"{period / 2 - loopdeck.EDGE:.6e} {period:.6e})",
              "Xrefbuf refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4", "",
              "* controls through kit buffers"]
    for name, points in waves_on.items():
        lines += [pwl(f"{name}_src", f"{name}_src", points, vdd),
                  f"X{name}_buf {name}_src 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2"]
    lines += ["", "* oscillator on the filter, divider and loads", *static("bias_en", vdd),
              *static("ratio", vdd if begin.ratio == 8 else 0.0), *band_levels(begin.band, vdd),
              cells.bias(), cells.vreg(code=begin.trim, vdd=vdd), cells.keep(), rail_nodeset(vdd),
              cells.vco("vco", "vctrl", "vco_en", "outp", "outn"),
              cells.line("lpf", "lpf", vctrl="vctrl"), "Cw_vctrl vctrl 0 10f",
              *cells.output_loads("outp", "outn", "div_rst"),
              cells.line("div34", "div34", clk="div2qb", rst="div_rst", sel="ratio", out="fb"), "Cw_fb fb 0 8f",
              f".ic v(vctrl)={begin.vlock:.4f} v(xlpf.vc1)={begin.vlock:.4f}",
              f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
              ".control", "set num_threads=1", ngspice.OP_BY_TRANSIENT, "run", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=10", "wrdata restart.txt v(ref) v(fb) v(div2q) v(outp)", ".endc", ".end"]
    return "\n".join(lines) + "\n", launch


def kick_times(period):
    """Kick centres that walk across the cycle, KICK_SPACING periods apart."""
    return np.array([ISF_SETTLE + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)])


def isf_deck(cells, header, netlist, vdd, begin):
    """Running oscillator with small charge kicks on one ring node.

    An ideal source holds the rail at its nominal value. The regulator's droop after the ring starts moves the
    period by several percent over the run, more than the phase fit's drift terms take up, and the regulator's
    own noise is a source of its own.
    """
    period = 1 / (begin.ratio * model.F_REF)
    centres = kick_times(period)
    stop = centres[-1] + (KICK_SPACING + 1) * period
    step = 1 / (100 * begin.ratio * model.F_REF)
    current = KICK_CHARGE / (KICK_WIDTH + KICK_RISE)
    points = ["0 0"]
    for centre in centres:
        begin_at = centre - KICK_WIDTH / 2 - KICK_RISE
        points += [f"{begin_at:.6e} 0", f"{begin_at + KICK_RISE:.6e} {current:.6e}",
                   f"{begin_at + KICK_RISE + KICK_WIDTH:.6e} {current:.6e}",
                   f"{begin_at + 2 * KICK_RISE + KICK_WIDTH:.6e} 0"]
    saved = ["v(outp)"] + [f"v(xvco.{node})" for node in RING_NODES]
    lines = head("ring kicks", header, netlist, vdd)
    lines += [*static("bias_en", vdd), *band_levels(begin.band, vdd), "Venable enable_in 0 PWL(0 0 0.5n 0 0.55n "
              f"{vdd:g})", "Xbuf_en enable_in 0 0 vdrv vdrv vco_en sky130_fd_sc_hd__buf_2",
              f"Vvctrl vctrl 0 {begin.vlock:.4f}", cells.bias(), f"Vring vring 0 {rail.nominal_rail(vdd):.5f}",
              cells.vco("vco", "vctrl", "vco_en", "outp", "outn"),
              *cells.output_loads("outp", "outn", "vdd"),
              f"Ikick 0 xvco.{KICK_NODE} PWL({' '.join(points)})",
              f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
              ".control", "set num_threads=1", f"save {' '.join(saved)}", "run", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", f"wrdata isf.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", centres


def vreg_noise_deck(cells, header, netlist, vdd, load, code=model.TRIM_SEARCH_CODE):
    """Regulator's output noise at a trim code with its rail loaded by the running ring's mean current."""
    lines = head("regulator noise", header, netlist, vdd)
    lines += ["* bias and regulator, the ring's mean current as the load, which is also the noise run's input",
              *static("bias_en", vdd), cells.bias(), cells.vreg(code=code, vdd=vdd),
              f"Iring vring 0 dc {load:.6e} ac 1"]
    control = [".control", "set num_threads=1", ngspice.OP_BY_TRANSIENT, "set wr_singlescale", "set wr_vecnames",
               "op", 'echo "RESULT vring rail 0 $&v(vring)"', "noise v(vring) iring dec 10 1e3 1e9", "setplot previous",
               "wrdata vreg_noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def ring_noise_deck(cells, header, netlist, vdd, begin, bias_points, vring):
    """Short-circuit noise current into the kicked node with the ring held at points of its cycle.

    An ideal source holds the rail at the regulator's value, so that the regulator's noise, a source of its own,
    is not counted here as well.
    """
    lines = head("ring noise", header, netlist, vdd)
    lines += [*static("bias_en", vdd), *static("vco_en", vdd), *band_levels(begin.band, vdd),
              f"Vvctrl vctrl 0 dc {begin.vlock:.4f} ac 1", cells.bias(), f"Vring vring 0 {vring:.5f}",
              cells.vco("vco", "vctrl", "vco_en", "outp", "outn"), *cells.output_loads("outp", "outn", "vdd")]
    for node, level in zip(RING_NODES, bias_points[0]):
        lines.append(f"Vhold{node} xvco.{node} 0 {level:.4f}")
    lines.append(f"Hsense ring_noise 0 Vhold{KICK_NODE} 1")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, levels in enumerate(bias_points):
        control += [f"alter vhold{node} dc = {level:.4f}" for node, level in zip(RING_NODES, levels)]
        control += ["noise v(ring_noise) vvctrl dec 5 1e3 1e9", "setplot previous",
                    f"wrdata ring_noise_{index:02d}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# Arithmetic on the runs

def parse_results(log):
    """RESULT lines of a log: (kind, label, code) -> value."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["RESULT"]:
            if len(words) != 5:
                raise ValueError(f"garbled result line {line!r}")
            value = float(words[4])
            if not math.isfinite(value):
                raise ValueError(f"non-finite result {line!r}")
            found[words[1], words[2], int(words[3])] = value
    if not found:
        raise ValueError("no RESULT lines in the log")
    return found


def filter_model(freq, r, c1, c2):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(freq, admittance):
    """R, C1 and C2 of the series R-C1 with C2 across, from its input admittance."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 6:
        raise ValueError("need six or more admittance points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))) or np.any(freq <= 0):
        raise ValueError("frequency or admittance not finite and positive")
    s = 2j * np.pi * freq
    weight = 1 / np.abs(admittance)

    def solve(tau):
        columns = np.stack([s, s / (1 + s * tau)], axis=1) * weight[:, None]
        target = admittance * weight
        real = np.concatenate([columns.real, columns.imag])
        wanted = np.concatenate([target.real, target.imag])
        (c2, c1), *_ = np.linalg.lstsq(real, wanted, rcond=None)
        return c1, c2, float(np.sum((real @ np.array([c2, c1]) - wanted) ** 2))

    # Search the time constant on a log grid, then narrow it
    taus = np.logspace(-12, -3, 181)
    errors = [solve(tau)[2] for tau in taus]
    best = int(np.argmin(errors))
    low, high = math.log(taus[max(best - 1, 0)]), math.log(taus[min(best + 1, taus.size - 1)])
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if solve(math.exp(first))[2] < solve(math.exp(second))[2]:
            high = second
        else:
            low = first
    tau = math.exp(0.5 * (low + high))
    c1, c2, _ = solve(tau)
    if c1 <= 0 or c2 <= 0:
        raise ValueError(f"filter fit gave C1 {c1:g} and C2 {c2:g}")
    fitted = filter_model(freq, tau / c1, c1, c2)
    if np.max(np.abs(fitted - admittance) / np.abs(admittance)) > 0.05:
        raise ValueError("admittance is not an R-C1 branch with C2 across (fit off by over 5%)")
    return tau / c1, c1, c2


def kick_shifts(edge_times, kicks, guard, drift_order=0):
    """Period and edge-time step of each kick, from one edge train with steps at the kicks.

    Fits e_i = t0 + i*T + a polynomial drift of i + the steps of the kicks
    before edge i, leaving out the edges within `guard` after a kick. The
    drift terms take up an oscillator still settling from its enable, whose
    period creeps by a few ps over a hundred cycles. Returns (t0, T, steps,
    phases), phases in cycles (0 to 1) of each kick after the last rising edge.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edge_times.ndim != 1 or kicks.ndim != 1 or kicks.size < 1:
        raise ValueError("need 1-D edge and kick times")
    if np.any(np.diff(edge_times) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edge or kick times do not increase")
    if not (edge_times[0] < kicks[0] and edge_times[-1] > kicks[-1]):
        raise ValueError("kicks must lie inside the edge train")
    period = np.median(np.diff(edge_times))

    # Number the edges by whole periods, so a missed edge shows
    index = np.round((edge_times - edge_times[0]) / period).astype(int)
    if np.any(np.diff(index) != 1):
        raise ValueError("edge train has a missing or extra edge")
    keep = np.ones(edge_times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((edge_times > kick) & (edge_times < kick + guard * period))
    after = (edge_times[:, None] > kicks[None, :]).astype(float)
    scaled = index / index[-1]
    drift = [scaled ** power for power in range(2, drift_order + 2)]
    design = np.column_stack([np.ones(edge_times.size), index, *drift, after])[keep]
    counts = after[keep].sum(axis=0)
    if np.any(np.diff(np.concatenate([[0], counts, [keep.sum()]])) == 0):
        raise ValueError("a kick has no clean edge before the next one")
    solution, *_ = np.linalg.lstsq(design, edge_times[keep], rcond=None)
    t0, fitted_period, steps = solution[0], solution[1], solution[2 + drift_order:]

    # Phase of each kick on the grid moved by the drift and the kicks before it
    at = np.interp(kicks, edge_times, index)
    moved = t0 + sum(c * (at / index[-1]) ** (k + 2) for k, c in enumerate(solution[2:2 + drift_order]))
    moved = moved + np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    phases = np.mod((kicks - moved) / fitted_period, 1.0)
    return float(t0), float(fitted_period), steps, phases


def isf_from_steps(steps, period, charge):
    """Phase shift per charge (rad/C); an earlier edge is a phase advance."""
    return -2 * np.pi * np.asarray(steps) / period / charge


def fit_white_flicker(freq, density):
    """White level and flicker coefficient of S(f) = white + k/f, from a density in units/sqrt(Hz)."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.ndim != 1 or freq.shape != power.shape or freq.size < 3:
        raise ValueError("need three or more noise points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(power))) or np.any(freq <= 0):
        raise ValueError("noise points not finite and positive")
    design = np.column_stack([np.ones_like(freq), 1 / freq]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
    if white <= 0:
        raise ValueError(f"white noise level {white:g} is not positive")
    return float(white), float(max(flicker, 0.0))


def ring_phase_noise(isf_phases, isf, noise_phases, white, flicker, nodes):
    """White coefficient (L = n0/f^2, linear) and 1/f^3 corner of a ring with `nodes` equal nodes."""
    isf_phases = np.asarray(isf_phases, dtype=float)
    order = np.argsort(isf_phases)
    gamma = np.interp(np.asarray(noise_phases, dtype=float), isf_phases[order], np.asarray(isf)[order], period=1.0)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    white_term = np.mean(gamma ** 2 * white)
    flicker_term = np.mean(gamma * np.sqrt(flicker)) ** 2
    n0 = nodes * white_term / (8 * np.pi ** 2)
    return float(n0), float(flicker_term / white_term)


def divider_noise(slews, temp):
    """White phase noise (rad^2/Hz at fb, single-sided) from kT/C on each divider output edge."""
    slews = np.asarray(slews, dtype=float)
    if slews.size != DIVIDER_STAGES or np.any(slews <= 0):
        raise ValueError(f"need {DIVIDER_STAGES} positive slews")
    sigma2 = np.sum(BOLTZMANN * (temp + 273.15) / DIVIDER_NODE_CAP / slews ** 2)
    return float((2 * np.pi * model.F_REF) ** 2 * 2 * sigma2 / model.F_REF)


def slew_at(t, v, level, edge_time):
    """dv/dt at one crossing."""
    index = int(np.searchsorted(t, edge_time))
    if index < 1 or index >= t.size:
        raise ValueError("edge outside the wave")
    return float(abs(v[index] - v[index - 1]) / (t[index] - t[index - 1]))


# Corner fit

@dataclass
class LockCase:
    """One part the searches can leave: the corner's own, one at either end of the fine search's residual, or one
    locked at either edge of the dead band."""
    name: str                   # "kept", "slow", "fast", "below" or "above"
    ratio: int
    offset_counts: float        # vmid count off the target, slow below zero
    start: object = None        # the part's product start, None if it cannot lock inside the window
    failure: str = ""           # why it cannot lock
    pump: dict = field(default_factory=dict)   # code -> (I_up, I_dn) at the part's vlock

    @property
    def label(self):
        return f"n{self.ratio}_{self.name}"

    @property
    def outer_codes(self):
        """Worst codes had GAIN counted at the outer taps, as before the pair rule."""
        return product.worst_codes(self.start.counts["low"], self.start.counts["high"])

    @property
    def codes(self):
        return sorted({self.start.code, *self.start.worst_codes.values(), *self.outer_codes.values()})


def lock_cases(begin):
    """The kept part, parts at either end of the fine search's residual, and the kept part locked at either edge of
    the dead band about vmid."""
    cases = [LockCase("kept", begin.ratio, begin.residual_counts, begin)]
    for name, offset in (("slow", -model.FINE_TOLERANCE_COUNTS), ("fast", model.FINE_TOLERANCE_COUNTS)):
        try:
            cases.append(LockCase(name, begin.ratio, offset, product.edge_start(begin, offset)))
        except model.OutOfWindow as error:
            cases.append(LockCase(name, begin.ratio, offset, failure=str(error)))
    vmid = begin.taps["mid"]
    for name, shift in (("below", -DEAD_BAND), ("above", DEAD_BAND)):
        drifted = product.drifted_start(begin, vmid + shift)
        cases.append(LockCase(name, begin.ratio, drifted.residual_counts, drifted))
    return cases


@dataclass
class Fit:
    """Loop parameters, oscillator table and product start at one ratio."""
    start: object
    params: object
    oscillator: object
    pump: dict                  # code -> (I_up, I_dn) at vlock
    worst: dict = field(default_factory=dict)   # "low", "high" -> LoopParams at the worst counts
    cases: list = field(default_factory=list)   # LockCase of the kept part, the residual's ends and the dead band
    c2_bare: float = 0.0                        # the filter's own capacitance at vctrl, without the load
    hold_ends: dict = field(default_factory=dict)   # other supply -> kept band's Hz at the window's ends
    drifts: dict = field(default_factory=dict)      # (search, moved) temperature -> Drift


def run_deck(workdir, name, text):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    say(f"running {name}")
    return folder, ngspice.run(f"{name}.sp", folder, folder / f"{name}.log")


def measure_restart(folder, launch, vdd):
    wave = waves.read_wrdata(folder / "restart.txt")
    t = wave["time"]
    refs = edges.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fbs = edges.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    fbs = fbs[fbs > launch]
    if fbs.size < 1:
        raise ValueError(f"{folder.name}: {fbs.size} feedback edges after the restart")
    first = fbs[0]
    offset = first - refs[np.argmin(np.abs(refs - first))]
    q_rises = edges.crossings(t, wave["v(div2q)"], vdd / 2, "rise")
    q_rises = q_rises[q_rises > launch]
    if q_rises.size < 1:
        raise ValueError(f"{folder.name}: div2 never toggled")
    slews = [slew_at(t, wave["v(div2q)"], vdd / 2, q_rises[0]), slew_at(t, wave["v(fb)"], vdd / 2, first)]
    return float(offset), slews


def header_at_supply(header, vdd, path):
    """Copy of the corner's header with its vdd parameter replaced."""
    text = Path(header).read_text()
    changed, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise ValueError(f"{header}: expected one .param vdd line, found {count}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(changed)
    return Path(path)


def hold_supplies(vdd):
    """Supplies that the hold figure moves to from the corner's."""
    return [supply for supply in HOLD_SUPPLIES if abs(supply - vdd) > 1e-6]


def hold_ends(workdir, header, netlist, vdd, supply, starts):
    """Each ratio's kept band at its kept code at the window's ends, at the corner's process and temperature and the
    other supply."""
    from benches import vco
    folder = Path(workdir) / f"hold_{supply:g}"
    moved = header_at_supply(header, supply, folder / "header.spice")
    # Planned half way between a rail that follows vdd, 1.2 of frequency a volt, and one that does not
    plan = {}
    for begin in starts.values():
        ends = dict(begin.curve)
        plan.update({(begin.band, v, begin.trim): ends[v] * (1 + HOLD_PLAN_GAIN * (supply - vdd))
                     for v in product.WINDOW})
    say(f"running the kept bands at {supply:g} V (the corner's header with its vdd changed)")
    found = vco.measure_planned(folder, moved, netlist, supply, plan)
    return {ratio: tuple(found[begin.band, v, begin.trim] for v in product.WINDOW) for ratio, begin in starts.items()}


def header_at_temperature(header, temp, path):
    """Copy of the corner's header with its .temp line replaced."""
    text = Path(header).read_text()
    changed, count = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise ValueError(f"{header}: expected one .temp line, found {count}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(changed)
    return Path(path)


def search_temperatures(temp):
    """Ends of the temperature range whose searches the hold figure runs; the corner's own is the corner's start."""
    return [end for end in HOLD_TEMPERATURES if abs(end - temp) > 1e-6]


def vmid_plan(after, band):
    """A band's vmid frequency against the trim code at another temperature, planned from the searches there (a
    product.Searched or Start).

    The band runs at the search code as in that search's column, and the code moves it as the search's trim line
    moves its own kept band.
    """
    line = product.TrimLine(after.trim_runs)
    scale = after.column[band] / line.frequency(model.TRIM_SEARCH_CODE)
    return lambda code: scale * line.frequency(code)


@dataclass
class PumpPoint:
    """A lock point of pump_deck: the start holds vctrl, codes are the pump codes run there."""
    label: str
    start: object
    codes: list


@dataclass
class Drift:
    """A ratio's kept band from the search at one end of the temperature range, run at the other end."""
    move: tuple                 # search temperature, temperature after the move
    start: object               # product start at the search temperature
    ends: tuple                 # Hz after the move: code 0 at the window's low end, the top code at its high end
    vmid: float                 # vmid tap after the move
    code: int                   # trim code whose vmid frequency lies nearest the target after the move
    curve: object               # TuningCurve about vmid at that code after the move
    pump: dict                  # vctrl off vmid -> (I_up, I_dn) at the kept pump code after the move
    filter: tuple               # R, C1, and C2 with the vctrl load, after the move


def move_runs(workdir, cells, header, netlist, vdd, move, before, after):
    """Each ratio's kept band from the search at move[0], run at move[1] from the header of that temperature.

    before is the start at the search temperature, after the searches (product.Searched) or the start at the other
    end, whose taps and planning the runs take. The band runs at code 0 at the window's low end and at the top code
    at its high end, and at vmid at the code planned from the searches after the move and TRACK_SPAN codes either
    side of it. The code nearest the target on the line through those is the one that the tracking keeps, and the
    curve about vmid runs at it, beside the pump deck at the kept pump codes and the filter's run.
    """
    from benches import vco
    searched, moved = move
    folder = Path(workdir) / f"from_{searched:g}_to_{moved:g}"
    vmid = after[next(iter(after))].taps["mid"]
    low, high = product.WINDOW
    top = model.TRIM_TOP_CODE
    plan, trials = {}, {}
    for ratio, begin in before.items():
        at_vmid = vmid_plan(after[ratio], begin.band)
        planned = tracked_code(at_vmid, ratio * model.F_REF)
        trials[ratio] = sorted({max(planned - TRACK_SPAN, 0), planned, min(planned + TRACK_SPAN, top)})
        for vctrl, code in ((low, 0), (high, top), *((vmid, code) for code in trials[ratio])):
            plan[begin.band, vctrl, code] = at_vmid(code) * (1 + product.PLAN_GAIN * (vctrl - vmid))
    say(f"running the kept bands of the search at {searched:g} C at {moved:g} C, from the header of {moved:g} C")
    found = vco.measure_planned(folder / "ends", header, netlist, vdd, plan)

    lines, codes = {}, {}
    for ratio, begin in before.items():
        lines[ratio] = product.TrimLine({code: found[begin.band, vmid, code] for code in trials[ratio]})
        codes[ratio] = tracked_code(lines[ratio].frequency, ratio * model.F_REF)
    volts = [vmid + offset for offset in DRIFT_CURVE]
    plan = {(begin.band, v, codes[ratio]): lines[ratio].frequency(codes[ratio]) * (1 + product.PLAN_GAIN * (v - vmid))
            for ratio, begin in before.items() for v in volts}
    plan = {key: value for key, value in plan.items() if key not in found}

    # Pump and filter at the kept codes, with the trim where the tracking keeps it
    held = {ratio: replace(begin, trim=codes[ratio], vlock=vmid) for ratio, begin in before.items()}
    offsets = (-DEAD_BAND, 0.0, DEAD_BAND)
    labels = {(ratio, offset): f"n{ratio}_{offset * 1e3:+.0f}mv" for ratio in before for offset in offsets}
    points = [PumpPoint(labels[ratio, offset], replace(begin, vlock=vmid + offset), [begin.code])
              for ratio, begin in before.items() for offset in offsets]
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump = pool.submit(run_deck, folder, "pump", pump_deck(cells, header, netlist, vdd, held, points))
        blocks = pool.submit(run_deck, folder, "blocks", blocks_deck(cells, header, netlist, vdd, held))
        if plan:
            found.update(vco.measure_planned(folder / "curve", header, netlist, vdd, plan))
        results = parse_results(pump.result()[1])
        r, c1, _, c2 = filter_fit(blocks.result()[0])
    say(f"filter at {moved:g} C: R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 with the vctrl load "
        f"{c2 * 1e12:.3f} pF")

    drifts = {}
    for ratio, begin in before.items():
        curve = model.TuningCurve(volts, [found[begin.band, v, codes[ratio]] for v in volts], points=len(volts))
        pump = {offset: (results["up", labels[ratio, offset], begin.code],
                         -results["dn", labels[ratio, offset], begin.code]) for offset in offsets}
        drifts[ratio] = Drift(move=move, start=begin, ends=(found[begin.band, low, 0], found[begin.band, high, top]),
                              vmid=vmid, code=codes[ratio], curve=curve, pump=pump, filter=(r, c1, c2))
        measured = ", ".join(f"code {code} {found[begin.band, vmid, code] / 1e9:.4f}" for code in trials[ratio])
        residual = 100 * (curve.frequency(vmid) / (ratio * model.F_REF) - 1)
        say(f"N = {ratio}: band {begin.band} from the search at {searched:g} C runs at {moved:g} C at vmid at "
            f"{measured} GHz, codes planned from the search there; the tracking keeps code {codes[ratio]}, where "
            f"vmid runs {residual:+.2f}% off the target and the curve is " +
            " ".join(f"{v:.3f} V {curve.frequency(v) / 1e9:.4f}" for v in volts) +
            f" GHz; Icp at pump code {begin.code} " +
            "/".join(f"{0.5 * sum(pump[offset]) * 1e6:.2f}" for offset in offsets) +
            f" uA at vmid {offsets[0] * 1e3:+.0f}/0/{offsets[-1] * 1e3:+.0f} mV")
    return drifts


class TemperatureMoves:
    """Searches at the ends of the temperature range, and each search's kept bands at the other end.

    They run in the background of the corner's fit, each search from the corner's header with its .temp line changed.
    The search at the corner's own temperature is the corner's start. A move runs once the start at its search
    temperature and the searches at the other end are done, since it takes only the taps and the planning from those.
    """

    def __init__(self, workdir, cells, header, netlist, vdd, temp, ratios):
        self.workdir = Path(workdir)
        self.cells, self.netlist, self.vdd, self.temp, self.ratios = cells, netlist, vdd, temp, list(ratios)
        others = search_temperatures(temp)
        # A worker for every task, since tasks wait on others
        self.pool = ThreadPoolExecutor(max_workers=2 * len(others) + len(HOLD_MOVES))
        self.headers = {end: header for end in HOLD_TEMPERATURES}
        self.searched, self.starts, self.moves = {}, {}, {}
        for end in others:
            folder = self.workdir / f"at_{end:g}"
            self.headers[end] = header_at_temperature(header, end, folder / "header.spice")
            say(f"running the searches at {end:g} C (the corner's header with its .temp changed)")
            self.searched[end] = self.pool.submit(self._noted, end, product.product_searches, folder / "start",
                                                  self.headers[end], netlist, vdd, self.ratios)
            self.starts[end] = self.pool.submit(self._curves, end, folder / "start")

    def _noted(self, end, function, *args):
        product.NOTE.where = f"at {end:g} C: "
        try:
            return function(*args)
        finally:
            product.NOTE.where = ""

    def _curves(self, end, folder):
        searched = self.searched[end].result()
        return self._noted(end, product.curve_starts, folder, self.headers[end], self.netlist, self.vdd, searched)

    def _own(self, move):
        return abs(move[0] - self.temp) <= 1e-6

    def follow_searches(self, searched):
        """Moves from the other ends, once the corner's own searches are done."""
        for move in HOLD_MOVES:
            if not self._own(move):
                after = self.searched[move[1]] if move[1] in self.searched else searched
                self.moves[move] = self.pool.submit(self._move, move, self.starts[move[0]], after)

    def follow_starts(self, starts):
        """The move from the corner's own temperature, once the corner's start is done."""
        for move in HOLD_MOVES:
            if self._own(move):
                self.moves[move] = self.pool.submit(self._move, move, starts, self.searched[move[1]])

    def _move(self, move, before, after):
        before, after = (value.result() if isinstance(value, Future) else value for value in (before, after))
        return move_runs(self.workdir, self.cells, self.headers[move[1]], self.netlist, self.vdd, move, before, after)

    def result(self):
        """ratio -> {move: Drift}, once every run is done."""
        try:
            found = {move: future.result() for move, future in self.moves.items()}
        finally:
            self.pool.shutdown(wait=True, cancel_futures=True)
        return {ratio: {move: found[move][ratio] for move in HOLD_MOVES} for ratio in self.ratios}


def with_moves(fits, moves):
    if moves is not None:
        for ratio, drifts in moves.result().items():
            fits[ratio].drifts = drifts
    return fits


def filter_fit(folder):
    """R, C1 and C2 of the filter alone, and C2 with the vctrl load, from a blocks run.

    The fit runs below 50 MHz, three times the ripple pole and ten times the highest crossover. Above it the stopped
    oscillator's tail devices make the vctrl load lossy and frequency dependent at ss_hot, and with no drawn C2 that
    load is the whole ripple capacitor.
    """
    ac = waves.read_wrdata(Path(folder) / "filter_ac.txt")
    band_limit = ac["time"] <= FILTER_BAND
    freq = ac["time"][band_limit]
    r, c1, c2 = fit_filter(freq, (ac["bare_re"] + 1j * ac["bare_im"])[band_limit])
    _, _, c2_loaded = fit_filter(freq, (ac["load_re"] + 1j * ac["load_im"])[band_limit])
    return r, c1, c2, c2_loaded


def fit_corner(workdir, header, netlist, vdd, ratio, temp=27.0):
    """Loop parameters, oscillator and start at one ratio, for the loop bench."""
    return fit_ratios(workdir, header, netlist, vdd, [ratio], temp=temp)[0][ratio]


def fit_ratios(workdir, header, netlist, vdd, ratios, noise=False, temp=27.0, hold=False):
    """Fit at each ratio; with noise, also the noise inputs at JITTER_RATIO; with hold, the kept bands at the other
    supplies and the searches at the ends of the temperature range with their kept bands at the other end. Those
    run from threads of their own beside the corner's runs, so the caller bounds the ngspice runs with
    ngspice.SLOTS."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = Cells(netlist)
    if len(cells.code_bits) < 4:
        say(f"warning: cpump has {len(cells.code_bits)} code bits, codes take the low bits")
    moves = TemperatureMoves(workdir / "temperature", cells, header, netlist, vdd, temp, ratios) if hold else None
    searched = product.product_searches(workdir / "start", header, netlist, vdd, ratios)
    if moves is not None:
        moves.follow_searches(searched)
    starts = product.curve_starts(workdir / "start", header, netlist, vdd, searched)
    if moves is not None:
        moves.follow_starts(starts)
    cases = {ratio: lock_cases(starts[ratio]) for ratio in ratios}

    # Block runs, two at a time, the longest first
    jobs = {}
    if noise:
        jobs["isf"], centres = isf_deck(cells, header, netlist, vdd, starts[JITTER_RATIO])
        jitter = starts[JITTER_RATIO]
        jobs["rail"], rail_files = rail.deck(header, netlist, vdd, jitter.band, jitter.vlock,
                                             expected=jitter.ratio * model.F_REF)
    jobs["pump"] = pump_deck(cells, header, netlist, vdd, starts, [case for ratio in ratios for case in cases[ratio]])
    jobs["blocks"] = blocks_deck(cells, header, netlist, vdd, starts)
    launches = {}
    for ratio in ratios:
        jobs[f"restart_n{ratio}"], launches[ratio] = restart_deck(cells, header, netlist, vdd, starts[ratio])
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, workdir, name, text) for name, text in jobs.items()}
        holds = {supply: pool.submit(hold_ends, workdir / "hold", header, netlist, vdd, supply, starts)
                 for supply in (hold_supplies(vdd) if hold else [])}
        runs = {name: future.result() for name, future in futures.items()}
        ends = {supply: future.result() for supply, future in holds.items()}

    # Pump and leakage
    results = parse_results(runs["pump"][1])
    for case in (case for ratio in ratios for case in cases[ratio] if case.start is not None):
        case.pump = {code: (results["up", case.label, code], -results["dn", case.label, code])
                     for code in case.codes}
    pumps = {ratio: cases[ratio][0].pump for ratio in ratios}
    leakage = {ratio: results["leak", f"n{ratio}", 0] for ratio in ratios}

    # Filter
    r, c1, c2, c2_loaded = filter_fit(runs["blocks"][0])
    say(f"filter R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, with the vctrl load "
        f"{c2_loaded * 1e12:.3f} pF ({(c2_loaded - c2) * 1e12:.3f} pF of load), ripple pole "
        f"{ripple_ratio(c1, c2_loaded):.1f} times the zero")

    fits = {}
    restart = {}
    for ratio in ratios:
        begin = starts[ratio]
        offset, slews = measure_restart(runs[f"restart_n{ratio}"][0], launches[ratio], vdd)
        restart[ratio] = (offset, slews)
        pump = pumps[ratio]

        def params_at(code):
            up, down = pump[code]
            icp = 0.5 * (up + down)
            if not icp > 0:
                raise ValueError(f"pump code {code} gives no current ({up:g}, {down:g})")
            return model.LoopParams(ratio=ratio, f_ref=model.F_REF, icp=icp, mismatch=(up - down) / icp, r=r,
                                    c1=c1, c2=c2_loaded, kvco=begin.kvco, vdd=vdd, leakage=leakage[ratio],
                                    restart_offset=offset, reset_delay=PFD_RESET_DELAY,
                                    temperature=temp + 273.15)

        vpoints, table = product.band_table(begin.column, begin.band, begin.tuning)
        fits[ratio] = Fit(start=begin, params=params_at(begin.code), oscillator=model.Oscillator(vpoints, table),
                          pump=pump, worst={name: params_at(code) for name, code in begin.worst_codes.items()},
                          cases=cases[ratio], c2_bare=c2,
                          hold_ends={supply: found[ratio] for supply, found in ends.items()})
        say(f"N = {ratio}: Icp {fits[ratio].params.icp * 1e6:.2f} uA at code {begin.code}, mismatch "
            f"{fits[ratio].params.mismatch * 100:.2f}%, leakage {leakage[ratio] * 1e9:.4f} nA, "
            f"restart offset {offset * 1e9:.3f} ns")
    if not noise:
        return with_moves(fits, moves), None

    # Ring's gain from its rail, and the regulator's noise under the ring's mean current
    begin = starts[JITTER_RATIO]
    gain = rail.measure_files(runs["rail"][0], rail_files, vdd)
    say(rail.describe(gain))
    deck = vreg_noise_deck(cells, header, netlist, vdd, gain.current, begin.trim)
    folder, log = run_deck(workdir, "vreg_noise", deck)
    vring = parse_results(log)["vring", "rail", 0]
    spectrum = waves.read_wrdata(folder / "vreg_noise.txt")
    rail_freq, rail_density = spectrum["time"], spectrum["onoise_spectrum"]
    band = (rail_freq >= RAIL_NOISE_BAND[0]) & (rail_freq <= RAIL_NOISE_BAND[1])
    if not band.any():
        raise ValueError("the regulator's noise run has no point between 100 kHz and 50 MHz")
    say(f"regulator: rail {vring:.4f} V under {gain.current * 1e3:.3f} mA, noise up to "
        f"{rail_density[band].max() * 1e9:.2f} nV/rtHz from 100 kHz to 50 MHz")

    # Ring noise at points of one clean cycle before the first kick
    wave = waves.read_wrdata(runs["isf"][0] / "isf.txt")
    t = wave["time"]
    rises = edges.crossings(t, wave["v(outp)"], vdd / 2, "rise")
    rises = rises[rises > 4e-9]
    _, period, steps, phases = kick_shifts(rises, centres, KICK_GUARD, KICK_DRIFT_ORDER)
    isf = isf_from_steps(steps, period, KICK_CHARGE)
    cycle_start = rises[rises < centres[0] - period][-1]
    noise_phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    sample_times = cycle_start + noise_phases * period
    bias_points = [[float(np.interp(time_point, t, wave[f"v(xvco.{node})"])) for node in RING_NODES]
                   for time_point in sample_times]
    folder, _ = run_deck(workdir, "ring_noise",
                         ring_noise_deck(cells, header, netlist, vdd, begin, bias_points, vring))
    whites, flickers = [], []
    for index in range(NOISE_PHASES):
        spectrum = waves.read_wrdata(folder / f"ring_noise_{index:02d}.txt")
        white, flicker = fit_white_flicker(spectrum["time"], spectrum["onoise_spectrum"])
        whites.append(white)
        flickers.append(flicker)
    n0, corner = ring_phase_noise(phases, isf, noise_phases, whites, flickers, len(RING_NODES))

    # Pump, resistor, divider and reference
    spectrum = waves.read_wrdata(runs["blocks"][0] / "pump_noise.txt")
    pump_white, pump_flicker = fit_white_flicker(spectrum["time"], spectrum["onoise_spectrum"])
    noise_inputs = {
        "vco_n0": n0, "vco_corner_hz": corner, "isf_phases": phases, "isf": isf,
        "isf_rms": float(np.sqrt(np.mean(isf ** 2))), "isf_dc": float(np.mean(isf)),
        "pump_white": pump_white, "pump_corner_hz": pump_flicker / pump_white,
        "divider_level": divider_noise(restart[JITTER_RATIO][1], temp) / 2,
        "kring": gain.gain, "rail_frequency": gain.frequency, "rail_current": gain.current, "vring": vring,
        "rail_freq": rail_freq, "rail_density": rail_density,
        "rail_noise_max": float(rail_density[band].max()),
    }
    say(f"ring: ISF rms {noise_inputs['isf_rms']:.3g} rad/C, dc {noise_inputs['isf_dc']:.3g} rad/C, "
        f"n0 {n0:.3g} Hz^2, 1/f^3 corner {corner / 1e3:.1f} kHz")
    return with_moves(fits, moves), noise_inputs


# Figures

def ripple_ratio(c1, c2):
    """Ripple pole over the zero of the series R-C1 with C2 across, (C1 + C2) / C2."""
    c1, c2 = float(c1), float(c2)
    if not (math.isfinite(c1) and math.isfinite(c2) and c1 > 0 and c2 > 0):
        raise ValueError(f"C1 {c1!r} and C2 {c2!r} must be positive")
    return (c1 + c2) / c2


def hold_factors(curve, ratio, vmid, tolerance=model.FINE_TOLERANCE_COUNTS, dead_band=DEAD_BAND):
    """Scale of the kept band's curve for each part that the hold figures take.

    The kept part as measured, the part at either end of the fine search's residual (its vmid count `tolerance`
    slow or fast), and the kept part locked at either edge of the dead band about vmid.
    """
    target = ratio * model.F_REF
    f_mid = curve.frequency(vmid)
    return {"kept": 1.0,
            "slow": (model.SEARCH_CYCLES - tolerance) / model.SEARCH_CYCLES * target / f_mid,
            "fast": (model.SEARCH_CYCLES + tolerance) / model.SEARCH_CYCLES * target / f_mid,
            "below": target / curve.frequency(vmid - dead_band),
            "above": target / curve.frequency(vmid + dead_band)}


def supply_reach(factors, ends, f_target):
    """Least frequency reach left in the window after the supply moves, over the parts and the supplies.

    factors maps each part to the scale of the kept band's curve that makes it (hold_factors); ends maps each
    supply to the kept band's frequencies at the window's low and high end at that supply and the kept code. No
    tracking is counted, so a part keeps its scale. Returns (reach %, supply, part, up %, down %) of the worst.
    """
    if not factors or not ends:
        raise ValueError("need parts and supplies")
    f_target = float(f_target)
    if not (math.isfinite(f_target) and f_target > 0):
        raise ValueError(f"target {f_target!r} must be positive")
    rows = []
    for supply, pair in ends.items():
        low, high = (float(value) for value in pair)
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise ValueError(f"window ends at {supply} V must rise and be positive, got {pair!r}")
        for name, factor in factors.items():
            if not (math.isfinite(factor) and factor > 0):
                raise ValueError(f"scale of the {name} part must be positive, got {factor!r}")
            up = 100 * (factor * high / f_target - 1)
            down = 100 * (1 - factor * low / f_target)
            rows.append((min(up, down), supply, name, up, down))
    return min(rows, key=lambda row: row[0])


def supply_hold(fits):
    """Worst reach over the ratios, printing each ratio's worst; None where no supply was run."""
    worst = None
    for ratio, fit in sorted(fits.items()):
        if not fit.hold_ends:
            return None
        begin = fit.start
        factors = hold_factors(begin.tuning, ratio, begin.taps["mid"])
        reach, supply, part, up, down = supply_reach(factors, fit.hold_ends, ratio * model.F_REF)
        ends = "; ".join(f"{supply:g} V {low / 1e9:.4f} to {high / 1e9:.4f} GHz"
                         for supply, (low, high) in sorted(fit.hold_ends.items()))
        say(f"N = {ratio}: band {begin.band} at code {begin.trim} over the window: {begin.vdd:g} V "
            f"{begin.curve[0][1] / 1e9:.4f} to {begin.curve[-1][1] / 1e9:.4f} GHz; {ends}. Worst after the supply "
            f"moves: the {CASE_TEXT[part]} at {supply:g} V, reach {up:+.2f}% up and {down:+.2f}% down")
        if worst is None or reach < worst:
            worst = reach
    return worst


CASE_TEXT = {"kept": "kept part",
             "slow": f"part the fine search leaves {model.FINE_TOLERANCE_COUNTS} counts slow",
             "fast": f"part the fine search leaves {model.FINE_TOLERANCE_COUNTS} counts fast",
             "below": f"part locked {DEAD_BAND * 1e3:.0f} mV below vmid",
             "above": f"part locked {DEAD_BAND * 1e3:.0f} mV above vmid"}
TRACKED_EDGE = DEAD_BAND + COMPARATOR_OFFSET
TRACKED_TEXT = {**CASE_TEXT,
                "below": f"part locked {TRACKED_EDGE * 1e3:.0f} mV below vmid, the dead band's edge and the offset",
                "above": f"part locked {TRACKED_EDGE * 1e3:.0f} mV above vmid, the dead band's edge and the offset"}


def temperature_reach(factors, ends):
    """Least frequency reach left after the temperature moves, for each move, worst over the ratios and the parts.

    Keys of both mappings are (ratio, move), move being (search temperature, temperature after it). factors maps
    each key to the scale of each part's curve (hold_factors, with the comparator's offset on the dead band). ends
    maps it to the kept band's frequencies after the move at trim code 0 at the window's low end and at the top code
    at its high end, since the tracking takes the whole trim range. Returns {move: (reach %, ratio, part, up %,
    down %)} of each move's worst.
    """
    if not ends or set(factors) != set(ends):
        raise ValueError(f"need the parts and the window ends of the same runs, got {sorted(factors)} and "
                         f"{sorted(ends)}")
    for ratio in {ratio for ratio, _ in ends}:
        missing = [move for move in HOLD_MOVES if (ratio, move) not in ends]
        if missing:
            raise ValueError(f"N = {ratio}: no run after the move {missing}")
    worst = {}
    for (ratio, move), pair in ends.items():
        if move not in HOLD_MOVES:
            raise ValueError(f"N = {ratio}: {move!r} is not a move between {HOLD_TEMPERATURES} C")
        if len(pair) != 2:
            raise ValueError(f"N = {ratio} after {move}: need the low and high ends, got {pair!r}")
        low, high = (float(value) for value in pair)
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise ValueError(f"N = {ratio} after {move}: window ends must rise and be positive, got {pair!r}")
        if not factors[ratio, move]:
            raise ValueError(f"N = {ratio} after {move}: no parts")
        target = ratio * model.F_REF
        for name, factor in factors[ratio, move].items():
            if not (math.isfinite(factor) and factor > 0):
                raise ValueError(f"scale of the {name} part must be positive, got {factor!r}")
            up = 100 * (factor * high / target - 1)
            down = 100 * (1 - factor * low / target)
            row = (min(up, down), ratio, name, up, down)
            if move not in worst or row[0] < worst[move][0]:
                worst[move] = row
    return worst


def temperature_hold(fits):
    """Worst reach over the moves, printing each move's worst; None where no move was run."""
    factors, ends = {}, {}
    for ratio, fit in sorted(fits.items()):
        if not fit.drifts:
            return None
        for move, drift in sorted(fit.drifts.items()):
            begin = drift.start
            factors[ratio, move] = hold_factors(begin.tuning, ratio, begin.taps["mid"], dead_band=TRACKED_EDGE)
            ends[ratio, move] = drift.ends
            say(f"N = {ratio}: band {begin.band} at code {begin.trim} from the search at {move[0]:g} C runs at "
                f"{move[1]:g} C {drift.ends[0] / 1e9:.4f} GHz at code 0 and {product.WINDOW[0]:.2f} V, "
                f"{drift.ends[1] / 1e9:.4f} GHz at code {model.TRIM_TOP_CODE} and {product.WINDOW[1]:.2f} V")
    worst = temperature_reach(factors, ends)
    for move, (_, ratio, part, up, down) in sorted(worst.items()):
        say(f"worst after the search at {move[0]:g} C and the move to {move[1]:g} C: N = {ratio}, the "
            f"{TRACKED_TEXT[part]}, reach {up:+.2f}% up and {down:+.2f}% down")
    return min(row[0] for row in worst.values())


def tracked_code(frequency_of, f_target):
    """Trim code whose vmid frequency lies nearest f_target in log, the lower on a tie; frequency_of maps a code to
    its vmid frequency."""
    f_target = float(f_target)
    if not (math.isfinite(f_target) and f_target > 0):
        raise ValueError(f"target {f_target!r} must be positive")
    distance = {}
    for code in range(model.TRIM_TOP_CODE + 1):
        frequency = float(frequency_of(code))
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"frequency at trim code {code} must be positive, got {frequency!r}")
        distance[code] = abs(math.log(frequency / f_target))
    return min(distance, key=distance.get)


def tracked_kvco(curve, vctrl, f_target):
    """Slope at vctrl of a part whose curve is this one scaled to run at f_target there."""
    f_target = float(f_target)
    if not (math.isfinite(f_target) and f_target > 0):
        raise ValueError(f"target {f_target!r} must be positive")
    return f_target * curve.slope(vctrl) / curve.frequency(vctrl)


@dataclass
class DriftFigure:
    """Crossover and margin of the kept part after the temperature moves, with the codes of its search."""
    ratio: int
    move: tuple                 # search temperature, temperature after the move
    offset: float               # vctrl off vmid after the move, V
    code: int                   # pump code from GAIN at the search
    crossover: float
    margin: float

    def describe(self):
        return (f"N = {self.ratio}, searched at {self.move[0]:g} C and moved to {self.move[1]:g} C, vctrl "
                f"{self.offset * 1e3:+.0f} mV about vmid (pump code {self.code}): {self.crossover / 1e6:.3f} MHz, "
                f"{self.margin:.1f} deg")


def drift_figures(fits):
    """Crossover and margin after each move at each ratio, with the lock point at vmid and either edge of the dead
    band, from the pump current, the filter and the tuning curve at the code the tracking keeps after the move."""
    rows = []
    for ratio, fit in sorted(fits.items()):
        for move, drift in sorted(fit.drifts.items()):
            r, c1, c2 = drift.filter
            for offset in (-DEAD_BAND, 0.0, DEAD_BAND):
                if offset not in drift.pump:
                    raise ValueError(f"N = {ratio} after {move}: no pump current at vmid {offset * 1e3:+.0f} mV")
                up, down = drift.pump[offset]
                icp = 0.5 * (up + down)
                if not icp > 0:
                    raise ValueError(f"N = {ratio} after {move}: pump code {drift.start.code} gives no current "
                                     f"({up:g}, {down:g})")
                kvco = tracked_kvco(drift.curve, drift.vmid + offset, ratio * model.F_REF)
                params = replace(fit.params, icp=icp, mismatch=(up - down) / icp, r=r, c1=c1, c2=c2, kvco=kvco,
                                 temperature=move[1] + 273.15)
                rows.append(DriftFigure(ratio, move, offset, drift.start.code, model.crossover_hz(params),
                                        model.phase_margin_deg(params)))
    return rows


def worst_bandwidth(values):
    """The bandwidth farther from the window's geometric centre, in log terms."""
    centre = math.sqrt(2e6 * 6e6)
    return max(values, key=lambda value: abs(math.log(value / centre)))


@dataclass
class CaseFigure:
    """Crossover and margin of one lock case at one end of the GAIN count error."""
    ratio: int
    case: str
    rule: str                   # "pair" or "outer"
    end: str                    # "low" or "high" stack
    code: int
    crossover: float
    margin: float

    def describe(self):
        return (f"N = {self.ratio}, {CASE_TEXT.get(self.case, self.case + ' part')}, {self.end} stack "
                f"(code {self.code}): {self.crossover / 1e6:.3f} MHz, {self.margin:.1f} deg")


def worst_cases(rows):
    """The row whose crossover lies farthest from the window's centre, and the row of least margin."""
    rows = list(rows)
    if not rows:
        raise ValueError("no lock cases to judge")
    bandwidth = worst_bandwidth([row.crossover for row in rows])
    return (next(row for row in rows if row.crossover == bandwidth), min(rows, key=lambda row: row.margin))


def case_params(fit, case, code):
    """The fit's loop with the part's pump current at its code and vlock, and its slope at vlock."""
    up, down = case.pump[code]
    icp = 0.5 * (up + down)
    if not icp > 0:
        raise ValueError(f"pump code {code} gives no current ({up:g}, {down:g}) at {case.start.vlock:.3f} V")
    return replace(fit.params, icp=icp, mismatch=(up - down) / icp, kvco=case.start.kvco)


def case_figures(fits):
    """Crossover and margin of every lock case at both stacks, by the pair rule and by the outer taps."""
    rows, unlocked = [], []
    for ratio in RATIOS:
        for case in fits[ratio].cases:
            text = CASE_TEXT.get(case.name, f"{case.name} part")
            if case.start is None:
                say(f"N = {ratio}, {text}: vmid {case.offset_counts:+.1f} counts, cannot lock inside "
                    f"the window: {case.failure}")
                unlocked.append(case)
                continue
            begin = case.start
            found = {}
            for rule, codes in (("pair", begin.worst_codes), ("outer", case.outer_codes)):
                for end in ("low", "high"):
                    params = case_params(fits[ratio], case, codes[end])
                    row = CaseFigure(ratio, case.name, rule, end, codes[end], model.crossover_hz(params),
                                     model.phase_margin_deg(params))
                    found[rule, end] = row
                    rows.append(row)
            say(f"N = {ratio}, {text}: vmid {case.offset_counts:+.1f} counts, pair "
                f"{begin.pair[0]}/{begin.pair[1]}, codes {begin.worst_codes['low']}/{begin.worst_codes['high']} "
                f"(outer taps {case.outer_codes['low']}/{case.outer_codes['high']}), vlock {begin.vlock:.3f} V, "
                f"slope {begin.kvco / 1e6:.1f} MHz/V, {begin.kvco / begin.pair_slope:.3f} of the pair's "
                f"{begin.pair_slope / 1e6:.1f}; crossover "
                f"{found['pair', 'low'].crossover / 1e6:.3f}/{found['pair', 'high'].crossover / 1e6:.3f} MHz, "
                f"margin {found['pair', 'low'].margin:.1f}/{found['pair', 'high'].margin:.1f} deg; outer taps "
                f"{found['outer', 'low'].crossover / 1e6:.3f}/{found['outer', 'high'].crossover / 1e6:.3f} MHz, "
                f"{found['outer', 'low'].margin:.1f}/{found['outer', 'high'].margin:.1f} deg")
    return rows, unlocked


CORNERS_FILE = ROOT / "signoff" / "holdpll.limits.toml"


def at_corner_point(corner, vdd, temp, corners_file=CORNERS_FILE):
    """Whether a run is at its corner's own supply and temperature, where the hold rows are judged.

    A run that a row moves to another supply or temperature (a crossing or the relock at 125 C) gives the same hold
    figures as its corner, so it leaves them out.
    """
    try:
        table = tomllib.loads(Path(corners_file).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the corners from {corners_file}: {error}") from error
    found = [entry for entry in table.get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise ValueError(f"{corners_file} has {len(found)} corners named {corner!r}")
    own = found[0]
    return abs(float(own["vdd"]) - float(vdd)) < 1e-6 and abs(float(own["temp"]) - float(temp)) < 1e-6


def main():
    began = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    args = parser.parse_args()
    for name in ("header", "netlist"):
        if not getattr(args, name) or not Path(getattr(args, name)).is_file():
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) must name a file")

    ngspice.SLOTS = threading.BoundedSemaphore(BENCH_THREADS)
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        hold = corner is None or at_corner_point(corner, args.vdd, args.temp)
        if not hold:
            say(f"{corner} at {args.vdd:g} V and {args.temp:g} C is not the corner's own supply and temperature, so "
                f"the hold figures, which the corner's own run gives, are left out")
        fits, noise = fit_ratios(args.workdir, args.header, args.netlist, args.vdd, RATIOS, noise=True,
                                 temp=args.temp, hold=hold)
        figures = figures_of(fits, noise, Path(args.workdir) / "phase_noise.png")
    except (ngspice.SimulationError, ValueError, RuntimeError, OSError, IndexError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    print(f"model_seconds = {time.monotonic() - began:.1f}")
    return 0


def figures_of(fits, noise, plot_path=None):
    figures = []

    # Bound figures, worst over ratios, count stacks and lock cases
    rows, unlocked = case_figures(fits)
    worst = {rule: worst_cases(row for row in rows if row.rule == rule) for rule in ("pair", "outer")}
    for rule, text in (("pair", "pair rule"), ("outer", "outer taps")):
        say(f"worst crossover by the {text}: {worst[rule][0].describe()}")
        say(f"worst margin by the {text}: {worst[rule][1].describe()}")

    # Give no bandwidth or margin while a part the searches can leave cannot lock
    if unlocked:
        say(f"no loop bandwidth or phase margin: {len(unlocked)} part(s) the searches can leave cannot lock")
    else:
        figures += [("bw_mhz", worst["pair"][0].crossover / 1e6), ("pm_deg", worst["pair"][1].margin)]
    figures.append(("unlocked_cases", len(unlocked)))

    # Filter, hold after a supply move, and the fine search
    fit = fits[JITTER_RATIO]
    figures += [("ripple_ratio", ripple_ratio(fit.params.c1, fit.params.c2)),
                ("vctrl_load_pf", (fit.params.c2 - fit.c2_bare) * 1e12)]
    hold = supply_hold(fits)
    if hold is None:
        say("no supply_hold_pct: the kept bands were not run at the other supplies")
    else:
        figures.append(("supply_hold_pct", hold))
    hold = temperature_hold(fits)
    if hold is None:
        say("no temperature_hold_pct, bw_mhz_after_drift or pm_deg_after_drift: the searches at the ends of the "
            "temperature range were not run")
    else:
        bandwidth, margin = worst_cases(drift_figures(fits))
        say(f"worst crossover after the temperature moves: {bandwidth.describe()}")
        say(f"worst margin after the temperature moves: {margin.describe()}")
        figures += [("temperature_hold_pct", hold), ("bw_mhz_after_drift", bandwidth.crossover / 1e6),
                    ("pm_deg_after_drift", margin.margin)]
    for ratio in RATIOS:
        suffix = "" if ratio == JITTER_RATIO else f"_n{ratio}"
        begin = fits[ratio].start
        figures += [(f"trim_code{suffix}", begin.trim), (f"count_fine{suffix}", begin.counts.get("fine", -1)),
                    (f"count_vmid{suffix}", begin.vmid_count), (f"residual_counts{suffix}", begin.residual_counts)]

    params = fit.params
    budget = model.noise_budget(params, noise_sources(params, noise))
    if plot_path is not None:
        corner = os.environ.get("SIGNOFF_CORNER", "dev")
        model.plot_phase_noise(budget, plot_path, f"Phase noise at 0.8 GHz by source, model at {corner} (estimate)")
    relock = model.relock_time(params, fit.oscillator, fit.start.band, fit.start.vlock,
                               standby_s=RELOCK_STANDBY, lock_count=model.LOCK_CYCLES, icp_code=fit.start.code)
    beyond = round(relock * params.f_ref) - model.relock_floor_cycles()
    figures += [("jitter_ps", budget["total"] * 1e12), ("relock_us", relock * 1e6),
                ("relock_cycles_beyond_floor", beyond)]

    # Before the pair rule, and the band search's edges
    slow, fast = model.search_edges(fit.start.step_counts)
    if not unlocked:
        figures += [("bw_mhz_outer_taps", worst["outer"][0].crossover / 1e6),
                    ("pm_deg_outer_taps", worst["outer"][1].margin)]
    figures += [("band_step_counts", fit.start.step_counts), ("edge_slow_counts", slow),
                ("edge_fast_counts", fast)]

    # Unbound figures
    figures += [("closed_loop_3db_mhz", model.closed_loop_3db_hz(params) / 1e6),
                ("crossover_mhz", model.crossover_hz(params) / 1e6),
                ("phase_margin_at_code_deg", model.phase_margin_deg(params)),
                ("l_1mhz_dbc", float(model.oscillator_phase_noise(np.array([1e6]), noise["vco_n0"],
                                                                  noise["vco_corner_hz"], 0.0)[0])),
                ("corner_1f3_khz", noise["vco_corner_hz"] / 1e3)]
    for name, source in (("vco", "vco"), ("vreg", "vreg"), ("pump", "pump"), ("r", "resistor"), ("div", "divider"),
                         ("ref", "reference")):
        figures.append((f"jitter_{name}_ps", budget[source] * 1e12))
    figures += [("kring_ghz_per_v", noise["kring"] / 1e9),
                ("kring_pct_per_v", 100 * noise["kring"] / noise["rail_frequency"]),
                ("ring_rail_ma", noise["rail_current"] * 1e3), ("vring_v", noise["vring"]),
                ("vreg_noise_max_nv", noise["rail_noise_max"] * 1e9)]
    for ratio in RATIOS:
        suffix = "" if ratio == JITTER_RATIO else f"_n{ratio}"
        begin = fits[ratio].start
        figures += [(f"band{suffix}", begin.band), (f"icp_code{suffix}", begin.code),
                    (f"cal_fail{suffix}", int(begin.cal_fail)),
                    (f"count_search{suffix}", begin.counts["search"]),
                    (f"count_low{suffix}", begin.counts["low"]), (f"count_high{suffix}", begin.counts["high"]),
                    (f"count_pair_low{suffix}", begin.counts[begin.pair[0]]),
                    (f"count_pair_high{suffix}", begin.counts[begin.pair[1]]),
                    (f"gain_pair_low_pre_sel{suffix}", model.PRE_SEL[begin.pair[0]]),
                    (f"vlock_v{suffix}", begin.vlock),
                    (f"kvco_pct_per_v{suffix}", 100 * begin.kvco / (ratio * model.F_REF)),
                    (f"kvco_over_pair_slope{suffix}", begin.kvco / begin.pair_slope),
                    (f"icp_ua{suffix}", fits[ratio].params.icp * 1e6),
                    (f"mismatch_pct{suffix}", fits[ratio].params.mismatch * 100),
                    (f"restart_offset_ns{suffix}", fits[ratio].params.restart_offset * 1e9)]
    figures += [("leakage_na", params.leakage * 1e9), ("r_kohm", params.r / 1e3), ("c1_pf", params.c1 * 1e12),
                ("c2_pf", params.c2 * 1e12)]
    return figures


def noise_sources(params, noise):
    """Sources of the model's budget; it adds the resistor itself."""
    return {"vco": model.oscillator_source(noise["vco_n0"], noise["vco_corner_hz"], 0.0),
            "pump": model.pump_source(params.icp, noise["pump_white"], params.reset_delay * params.f_ref,
                                      noise["pump_corner_hz"]),
            "divider": model.divider_source(noise["divider_level"], 0.0),
            "vreg": model.RailSource(noise["rail_freq"], noise["rail_density"], noise["kring"]),
            "reference": model.reference_source(REF_NOISE["at_10k_dbc"], REF_NOISE["floor_dbc"])}


if __name__ == "__main__":
    sys.exit(main())
