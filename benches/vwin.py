#!/usr/bin/env python3
"""holdpll window comparator bench"""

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

from benches import cli  # noqa: E402
from meas import ngspice, power, vwin  # noqa: E402

PERIOD = 10e-9
EDGE = 50e-12
FIRST_RISE = 1e-9
MAX_STEP = 40e-12
VMID_SHARE = 17 / 36
TAP_SHARES = {"vhi": 18 / 36, "vlo": 16 / 36}
TAP_TOLERANCE = 0.02        # V, taps against their ladder share before the bench trusts them
TAP_PROBE = 1e-6            # A into each tap for its source resistance
WINDOW_ENDS = (0.5, 1.2)    # V, vctrl's window, beyond both taps
READ_SETUP = 0.2e-9         # the logic's read, before and after its rising edge
READ_HOLD = 0.1e-9
BEFORE_SAMPLE = 50e-12      # levels are read this long before the sampling edge
STEADY_MOVE = 4e-3          # V that vctrl may move from a judged sampling edge to the next, twice the ramp's step

# Offset run: vctrl through the filter's zero resistor with its ripple load, so the comparator's own charge moves
# it as it would in the loop. The source ramps slowly through each tap and back.
ZERO_RESISTOR = 12e3
RIPPLE_LOAD = 0.9e-12
SPAN = 0.024                # V either side of each tap
RAMP_STEP = 2e-3            # V a cycle
SETTLE_CYCLES = 6           # after a jump to a ramp, 5.5 time constants of the zero resistor on the ripple load
END_CYCLES = 8              # after a jump to a window end
START_CYCLES = 4            # at vmid
SKIP_CYCLES = 2             # decisions left out at the start of the run

# Load run: vctrl held by an ideal source in holds of four cycles, the middle two of each measured
LOAD_STEP = 0.05
LOAD_OFFSET = 0.06          # V beyond each tap for the points outside
LOAD_HOLD = 4
LOAD_CYCLES = 2
LEVEL_DELAY = 1e-9          # a new level starts this long after the rising edge, in the reset half
LEVEL_RAMP = 0.5e-9

TAPS = """\
* holdpll window comparator bench, the pump's ladder taps in lock
.include "{header}"
.include "{netlist}"

* supply, bias and the pump as in lock: enabled, no preset, no pulses, code 0
Vdd vdd 0 {vdd}
Xbias bias_en ibp ibn ibv vdd 0 bias
{statics}
Vpump vpump 0 {vmid}
Xcp up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vpump vhi vlo vdd 0 cpump
Ihi 0 vhi 0
Ilo 0 vlo 0
.control
set num_threads=1
op
echo "vwindata vhi $&v(vhi)"
echo "vwindata vlo $&v(vlo)"
let pump_on = -i(vdd)
echo "vwindata pump_on $&pump_on"
alter ihi dc = {probe:g}
op
echo "vwindata vhi_probed $&v(vhi)"
alter ihi dc = 0
alter ilo dc = {probe:g}
op
echo "vwindata vlo_probed $&v(vlo)"
alter ilo dc = 0
alter ven_src dc = 0
op
let pump_off = -i(vdd)
echo "vwindata pump_off $&pump_off"
.endc
.end
"""

# The transient decks hold the taps as the ladder's Thevenin source, which the taps deck measures. The pump's own
# devices would set most of the run's time while they only hold their operating point.
COMMON = """\
.include "{header}"
.include "{netlist}"
.options method=trap

* supplies: the comparator and the bench's drivers
Vwin vdd_win 0 {vdd}
Vdrv vdrv 0 {vdd}

* the pump's ladder taps
Vhi_source vhi_source 0 {vhi:.6g}
Rhi vhi_source vhi {rhi:.6g}
Vlo_source vlo_source 0 {vlo:.6g}
Rlo vlo_source vlo {rlo:.6g}

* reference through a kit clock buffer, its source through 1 kOhm as an ideal edge on a gate stalls the time step
Vclk_src clk_src 0 pwl({clock})
Rclk_in clk_src clk_in 1k
Xclk_buf clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4

* outputs into logic inputs
Xabove_load above 0 0 vdrv vdrv above_sink sky130_fd_sc_hd__buf_2
Xbelow_load below 0 0 vdrv vdrv below_sink sky130_fd_sc_hd__buf_2
"""

OFFSET = """\
* holdpll window comparator bench, trip points
{common}
* vctrl through the filter's zero resistor, with the oscillator's, keeper's and pump's load on it
Vsource vsource 0 pwl({source})
Rzero vsource vctrl {resistor:g}
Cripple vctrl 0 {ripple:g}
Xwin clk vctrl vhi vlo above below vdd_win 0 vwin
.ic v(vctrl)={vmid:.6g}
.control
set num_threads=1
tran {step:g} {stop:.6e} 0 {step:g}
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(vctrl) v(vhi) v(vlo) v(above) v(below)
.endc
.end
"""

LOAD = """\
* holdpll window comparator bench, load, kickback and power
{common}
* vctrl from an ideal source, the comparator's current through a sense source
Vctrl vctrl_src 0 pwl({source})
Vsense vctrl_src vctrl 0
Xwin clk vctrl vhi vlo above below vdd_win 0 vwin
.control
set num_threads=1
tran {step:g} {stop:.6e} 0 {step:g}
set wr_singlescale
set wr_vecnames
wrdata load.txt v(clk) v(vctrl) v(above) v(below) i(vsense) i(vwin)
.endc
.end
"""

STATIC_LEVELS = ("bias_en", "en", "up", "upb", "dn", "dnb", "pre", "pre_sel2", "pre_sel1", "pre_sel0",
                 "icp3", "icp2", "icp1", "icp0")


def say(text):
    print(f"vwin: {text}", file=sys.stderr, flush=True)


def statics(vdd):
    """Pump controls as in lock, each through the output resistance of a register."""
    high = {"bias_en", "en", "upb", "dnb"}
    lines = []
    for name in STATIC_LEVELS:
        lines += [f"V{name}_src {name}_src 0 {vdd if name in high else 0:g}", f"R{name}_out {name}_src {name} 1k"]
    return "\n".join(lines)


def measure_taps(workdir, header, netlist, vdd):
    """Tap voltages in lock, their Thevenin resistance and the ladder's current, from the pump's own devices."""
    output = run_deck(workdir, "taps", TAPS.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                                   vdd=vdd, statics=statics(vdd), vmid=f"{VMID_SHARE * vdd:.6g}",
                                                   probe=TAP_PROBE))
    found = vwindata(output)
    wanted = ["pump_off", "pump_on", "vhi", "vhi_probed", "vlo", "vlo_probed"]
    if sorted(found) != wanted:
        raise RuntimeError(f"taps deck printed {sorted(found)}, not {wanted}")
    taps = {}
    for name, share in TAP_SHARES.items():
        if abs(found[name] - share * vdd) > TAP_TOLERANCE:
            raise RuntimeError(f"{name} sits at {found[name]:.4f} V against {share * vdd:.4f} V")
        resistance = (found[f"{name}_probed"] - found[name]) / TAP_PROBE
        if not 1e3 < resistance < 1e5:
            raise RuntimeError(f"{name} has a source resistance of {resistance:.4g} Ohm")
        taps[name] = (found[name], resistance)
    say(f"taps: vhi {taps['vhi'][0]:.4f} V through {taps['vhi'][1]:.0f} Ohm, vlo {taps['vlo'][0]:.4f} V through "
        f"{taps['vlo'][1]:.0f} Ohm")
    return taps, found["pump_on"] - found["pump_off"]


def clock_points(vdd, cycles):
    """The reference: low until its first rise, then a rising and a falling edge each period."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        points += [(rise(cycle), 0.0), (rise(cycle) + EDGE, vdd), (rise(cycle) + PERIOD / 2, vdd),
                   (rise(cycle) + PERIOD / 2 + EDGE, 0.0)]
    return points


def common(header, netlist, vdd, taps, cycles):
    return COMMON.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), vdd=vdd,
                         vhi=taps["vhi"][0], rhi=taps["vhi"][1], vlo=taps["vlo"][0], rlo=taps["vlo"][1],
                         clock=pwl(clock_points(vdd, cycles)))


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def offset_schedule(vdd):
    """Source points of the offset run: vmid, both window ends, then a slow ramp up and down through each tap.

    Returns the points and the run's length in cycles.
    """
    points = [(0.0, VMID_SHARE * vdd)]
    cycle = START_CYCLES

    def jump(level, hold):
        nonlocal cycle
        start = rise(cycle) + LEVEL_DELAY
        if start > points[-1][0]:
            points.append((start, points[-1][1]))
        points.append((start + LEVEL_RAMP, level))
        cycle += hold

    for end in WINDOW_ENDS:
        jump(end, END_CYCLES)
    steps = int(round(2 * SPAN / RAMP_STEP))
    for share in (TAP_SHARES["vlo"], TAP_SHARES["vhi"]):
        tap = share * vdd
        jump(tap - SPAN, SETTLE_CYCLES)
        start = rise(cycle) + LEVEL_DELAY
        points.extend([(start, tap - SPAN), (start + steps * PERIOD, tap + SPAN),
                       (start + 2 * steps * PERIOD, tap - SPAN)])
        cycle += 2 * steps
    return points, cycle + 1


def load_schedule(vdd):
    """Held levels of the load run: each point, a step up, back, then the taps themselves.

    Returns the points, the cycles as (level, first cycle) and the run's length in cycles.
    """
    vmid = VMID_SHARE * vdd
    holds = []
    for level in (vmid - LOAD_STEP / 2, TAP_SHARES["vlo"] * vdd - LOAD_OFFSET - LOAD_STEP,
                  TAP_SHARES["vhi"] * vdd + LOAD_OFFSET):
        holds += [level, level + LOAD_STEP, level]
    holds += [TAP_SHARES["vlo"] * vdd, TAP_SHARES["vhi"] * vdd]
    points = [(0.0, holds[0])]
    starts = []
    cycle = 1
    for level in holds:
        start = rise(cycle) + LEVEL_DELAY
        points.extend([(start, points[-1][1]), (start + LEVEL_RAMP, level)])
        starts.append((level, cycle))
        cycle += LOAD_HOLD
    return points, starts, cycle + 1


def run_deck(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    say(f"running the {name} deck")
    return ngspice.run(deck.name, workdir, workdir / f"{name}.log")


def vwindata(output):
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "vwindata":
            found[fields[1]] = float(fields[2])
    return found


def measure_offset(workdir, header, netlist, vdd, taps):
    points, cycles = offset_schedule(vdd)
    stop = rise(cycles)
    text = OFFSET.format(common=common(header, netlist, vdd, taps, cycles), source=pwl(points),
                         resistor=ZERO_RESISTOR, ripple=RIPPLE_LOAD, vmid=VMID_SHARE * vdd, step=MAX_STEP, stop=stop)
    run_deck(workdir, "offset", text)
    wave = vwin.read_run(workdir / "offset.txt")
    t = wave["time"]
    falls, reads = vwin.sampling_edges(t, wave["v(clk)"], vdd)
    falls, reads = falls[SKIP_CYCLES:], reads[SKIP_CYCLES:]
    if falls.size < cycles - SKIP_CYCLES - 2:
        raise RuntimeError(f"offset run has {falls.size} decisions, planned {cycles - SKIP_CYCLES}")

    # Levels as the comparator samples them, from the decisions while vctrl is steady
    # The first stage integrates for up to a few nanoseconds after the edge, so a decision while vctrl still
    # settles from a jump compares a later level than the one at the edge. The ramps move slowly enough.
    level = np.interp(falls - BEFORE_SAMPLE, t, wave["v(vctrl)"])
    moved = np.abs(np.interp(falls + PERIOD - BEFORE_SAMPLE, t, wave["v(vctrl)"]) - level)
    steady = moved < STEADY_MOVE
    taps = {name: np.interp(falls - BEFORE_SAMPLE, t, wave[f"v({name})"]) for name in TAP_SHARES}
    decided = {name: vwin.decisions(t, wave[f"v({name})"], vdd, reads, READ_SETUP, READ_HOLD)
               for name in ("above", "below")}
    unclear = {name: int(np.sum(values[steady] == vwin.UNCLEAR)) for name, values in decided.items()}
    offsets = {"above": vwin.trip_offset(level[steady], taps["vhi"][steady], decided["above"][steady], True),
               "below": vwin.trip_offset(level[steady], taps["vlo"][steady], decided["below"][steady], False)}

    # Latest output edge after a sampling edge, within its half cycle
    latest = 0.0
    for name in ("above", "below"):
        out = wave[f"v({name})"]
        crossing = np.nonzero(np.diff(np.sign(out - vdd / 2)))[0]
        for index in crossing:
            before = falls[falls <= t[index]]
            if before.size and t[index] - before[-1] < PERIOD / 2:
                latest = max(latest, t[index] - before[-1])
    say(f"offsets: above {offsets['above'] * 1e3:+.2f} mV, below {offsets['below'] * 1e3:+.2f} mV, from "
        f"{int(steady.sum())} of {falls.size} decisions with vctrl steady, unclear reads {unclear['above']} and "
        f"{unclear['below']}")
    return {"offset_mv": 1e3 * max(abs(value) for value in offsets.values()),
            "offset_above_mv": 1e3 * offsets["above"], "offset_below_mv": 1e3 * offsets["below"],
            "unclear_reads": unclear["above"] + unclear["below"], "latest_decision_ns": latest * 1e9,
            "tap_hi_v": float(np.mean(taps["vhi"])), "tap_lo_v": float(np.mean(taps["vlo"]))}


def measure_load(workdir, header, netlist, vdd, taps):
    points, starts, cycles = load_schedule(vdd)
    text = LOAD.format(common=common(header, netlist, vdd, taps, cycles), source=pwl(points), step=MAX_STEP,
                       stop=rise(cycles))
    run_deck(workdir, "load", text)
    wave = vwin.read_run(workdir / "load.txt")
    t = wave["time"]
    current = wave["i(vsense)"]
    falls, _ = vwin.sampling_edges(t, wave["v(clk)"], vdd)

    def measured(cycle):
        """Whole periods of a hold after its first, each from the same phase, before the next level."""
        begin = rise(cycle + 1) + LEVEL_DELAY + LEVEL_RAMP
        return begin, begin + LOAD_CYCLES * PERIOD

    def falls_of(cycle):
        return [fall for fall in falls if rise(cycle) < fall < rise(cycle + 2)]

    # Charge per volt at each point, the step up and the step back averaged, so that a slow drift of the held
    # charge cancels
    loads = []
    for point in range(3):
        (low, first), (high, second), (_, third) = starts[3 * point:3 * point + 3]
        up = vwin.load_capacitance(t, current, measured(first), measured(second), high - low)
        down = vwin.load_capacitance(t, current, measured(third), measured(second), high - low)
        say(f"load from {low:.3f} to {high:.3f} V: {up * 1e15:.2f} fF up, {down * 1e15:.2f} fF down")
        loads.append((up + down) / 2)

    # Kickback in the first two decisions of every hold
    kick_falls = [fall for _, first in starts for fall in falls_of(first)]
    kick = vwin.kickback(t, current, kick_falls, PERIOD)

    # Power inside the window and outside it
    def hold_power(index):
        begin, end = measured(starts[index][1])
        return power.average_power(t, wave["i(vwin)"], vdd, begin, end)

    inside = max(hold_power(0), hold_power(1))
    outside = max(hold_power(index) for index in range(3, 9))
    return {"load_ff": 1e15 * max(loads), "kickback_fc": 1e15 * kick, "power_uw": 1e6 * max(inside, outside),
            "power_inside_uw": 1e6 * inside, "power_outside_uw": 1e6 * outside}


def main():
    args = cli.parse(__doc__)
    header, netlist, vdd = args.header, args.netlist, args.vdd
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    began = time.monotonic()
    taps, ladder = measure_taps(workdir, header, netlist, vdd)
    figures = measure_offset(workdir, header, netlist, vdd, taps)
    figures.update(measure_load(workdir, header, netlist, vdd, taps))
    figures["ladder_ua"] = 1e6 * ladder
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    say(f"{time.monotonic() - began:.1f} s wall, {used.children_user + used.children_system:.1f} s in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"vwin: failed: {error}", file=sys.stderr)
        sys.exit(1)
