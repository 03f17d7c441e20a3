#!/usr/bin/env python3
"""holdpll fast-path bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import edges, fastpath, ngspice, waves  # noqa: E402
from model.holdpll_model import PRE_SEL  # noqa: E402

# Pump code that GAIN keeps at N = 8 at each corner (product start on the extracted oscillator)
WORKING_CODE = {"tt": 11, "ss_hot": 11, "ff_cold": 10}

PERIOD = 10e-9
EDGE = 50e-12
PRESET_END = 1e-9
LOCK_RISE = 5e-9
FIRST_EDGE = 10e-9
MAX_STEP = 25e-12

# Locked run: feedback late, then early, by more than any offset in lock, and no trip
LOCKED_OFFSETS = [1e-9] * 3 + [-1e-9] * 3
LOCKED_END = 66e-9

# Stop run: aligned cycles, then the reference stops, the fast path trips, and lock falls
ALIGNED_CYCLES = 3
FEEDBACK_AFTER_STOP = 5
STOP_LOCK_FALL = 85e-9
CLEAR_WAIT = 5e-9
STOP_END = 92e-9
SETTLE_LIMIT = 100e-9

SAVED = ["v(ref)", "v(fb)", "v(lock)", "v(hold)", "v(up)", "v(dn)", "v(vctrl)", "v(xcp.dnon)", "v(xcp.uponb)",
         "v(xpfd.reset)", "v(xpfd.ramp)"]

DECK = """\
* holdpll fast-path bench
.include "{header}"
.include "{netlist}"

* supply and bias
Vdd vdd 0 {vdd}
Vbias_en bias_en_in 0 {vdd}
Rbias_en bias_en_in bias_en 1k
Xbias bias_en ibp ibn ibv vdd 0 bias

* reference and feedback through kit clock buffers
Vref_src ref_src 0 PWL({ref})
Vfb_src fb_src 0 PWL({fb})
Rref_in ref_src ref_in 1k
Rfb_in fb_src fb_in 1k
Xref_buf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
Xfb_buf fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4
Cw_fb fb 0 8f

* lock flag and preset through kit buffers, as from the logic's flip-flops
Vlock_src lock_src 0 PWL({lock})
Vpre_src pre_src 0 PWL({pre})
Rlock_in lock_src lock_in 1k
Rpre_in pre_src pre_in 1k
Xlock_buf lock_in 0 0 vdd vdd lock sky130_fd_sc_hd__buf_2
Xpre_buf pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
Cw_lock lock 0 5f

* static controls through the output resistance of a register
{statics}

* phase detector, pump and filter
Xpfd ref fb rst lock up upb dn dnb slip hold vdd 0 pfd
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Xcp up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vhi vlo vdd 0 cpump
Xlpf vctrl 0 lpf

* slip and hold into logic inputs
Cw_slip slip 0 5f
Cw_hold hold 0 5f
Xslip_load slip 0 0 vdd vdd slip_sink sky130_fd_sc_hd__buf_2
Xhold_load hold 0 0 vdd vdd hold_sink sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata fastpath.txt {saved}
.endc
.end
"""


def say(text):
    print(f"fastpath: {text}", file=sys.stderr, flush=True)


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def clock(vdd, rises):
    """PWL of a 50% clock with a rising edge at each time in rises."""
    points = [(0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points)


def step(vdd, at, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return pwl([(0, low), (at, low), (at + EDGE, high)])


def locked_edges():
    """Reference and feedback rises at the sources of the locked run."""
    references = [FIRST_EDGE + k * PERIOD for k in range(len(LOCKED_OFFSETS))]
    return references, [ref + offset for ref, offset in zip(references, LOCKED_OFFSETS)]


def stop_edges():
    """Reference and feedback rises at the sources of the stop run, the feedback running on alone."""
    references = [FIRST_EDGE + k * PERIOD for k in range(ALIGNED_CYCLES)]
    return references, references + [references[-1] + k * PERIOD for k in range(1, FEEDBACK_AFTER_STOP + 1)]


def write_deck(path, header, netlist, vdd, code, clocks, lock_fall, stop):
    references, feedbacks = clocks
    levels = {f"icp{bit}": code >> bit & 1 for bit in range(4)}
    levels.update({f"pre_sel{bit}": PRE_SEL["mid"] >> bit & 1 for bit in range(3)})
    levels.update({"en": 1, "rst": 0})
    statics = []
    for name, level in levels.items():
        statics += [f"V{name}_src {name}_src 0 {vdd * level:g}", f"R{name}_out {name}_src {name} 1k"]
    lock = [(0, 0.0), (LOCK_RISE, 0.0), (LOCK_RISE + EDGE, vdd)]
    if lock_fall is not None:
        lock += [(lock_fall, vdd), (lock_fall + EDGE, 0.0)]
    path.write_text(DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), vdd=vdd,
                                ref=clock(vdd, references), fb=clock(vdd, feedbacks), lock=pwl(lock),
                                pre=step(vdd, PRESET_END, rising=False), statics="\n".join(statics),
                                step=f"{MAX_STEP:g}", stop=f"{stop:g}", saved=" ".join(SAVED)))


def run(workdir, name, header, netlist, vdd, code, clocks, lock_fall, stop):
    write_deck(workdir / f"{name}.sp", header, netlist, vdd, code, clocks, lock_fall, stop)
    say(f"running the {name} deck")
    ngspice.run(f"{name}.sp", workdir, workdir / f"{name}.log")
    wave = waves.read_wrdata(workdir / "fastpath.txt")
    (workdir / "fastpath.txt").rename(workdir / f"{name}.txt")
    if wave["time"][-1] < 0.999 * stop:
        raise RuntimeError(f"the {name} run stopped at {wave['time'][-1] * 1e9:.1f} ns")
    return wave


def reference_edges(wave, vdd, expected):
    rises = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    if rises.size != expected:
        raise ValueError(f"{rises.size} reference edges at the phase detector, expected {expected}")
    return rises


def measure_locked(wave, vdd):
    """Trips and the longest UP or DN pulse with the feedback 1 ns late and early."""
    t = wave["time"]
    half = vdd / 2
    rises = reference_edges(wave, vdd, len(LOCKED_OFFSETS))
    lock_rise = fastpath.first_edge(t, wave["v(lock)"], half, "rise", 0.0)
    end = float(rises[-1]) + PERIOD / 2
    false_trips = fastpath.count_rises(t, wave["v(hold)"], half, 0.0, t[-1])
    widths = np.concatenate([fastpath.pulse_widths(t, wave[name], half, lock_rise, end)
                             for name in ("v(up)", "v(dn)")])

    # A trip holds the PFD in reset, so pulses are missing only after one
    if widths.size < 2 * len(LOCKED_OFFSETS) and not false_trips:
        raise ValueError(f"only {widths.size} UP and DN pulses in the locked run")
    if not widths.size:
        raise ValueError("no UP or DN pulse in the locked run")
    return {"false_trips": false_trips, "lock_pulse_max_ns": float(np.max(widths)) * 1e9,
            "lock_ramp_peak_v": float(np.max(wave["v(xpfd.ramp)"][t >= lock_rise]))}


def measure_stop(wave, vdd):
    """Reset delay in lock, then the trip, the vctrl move and the release after the reference stops."""
    t = wave["time"]
    half = vdd / 2
    low = 0.1 * vdd
    rises = reference_edges(wave, vdd, ALIGNED_CYCLES)
    last_edge = float(rises[-1])
    lock_rise = fastpath.first_edge(t, wave["v(lock)"], half, "rise", 0.0)
    lock_fall = fastpath.first_edge(t, wave["v(lock)"], half, "fall", lock_rise)

    # Time the reset on the aligned cycles
    delays = []
    for ref in rises:
        up = fastpath.first_edge(t, wave["v(up)"], half, "rise", ref - PERIOD / 4)
        delays.append(fastpath.first_edge(t, wave["v(xpfd.reset)"], half, "rise", up) - up)

    # Time the trip from the DN pulse that the first feedback edge without a reference starts
    # A pump that is still on when lock falls counts as tripping there, so that its move is still judged.
    dn_start, trip, tripped = fastpath.trip(t, wave["v(dn)"], wave["v(xcp.dnon)"], half, last_edge + PERIOD / 2,
                                            "fall", lock_fall)
    if not tripped:
        say("the DN switch was still on when lock fell")
    tristate = dn_start + trip
    hold_rises = edges.crossings(t, wave["v(hold)"], half, "rise")
    hold_rises = hold_rises[hold_rises > dn_start]
    hold_rise = float(hold_rises[0]) if hold_rises.size else float("nan")
    settled_at = min(lock_fall, tristate + SETTLE_LIMIT)
    move = fastpath.holdover_move(t, wave["v(vctrl)"], last_edge, PERIOD, settled_at)

    # Check that the pump stays off while held, and that the latch starts and ends clear
    held = 1
    if tripped:
        held = sum(fastpath.count_rises(t, wave[name], half, tristate, lock_fall) for name in ("v(up)", "v(dn)"))
        held += fastpath.count_rises(t, vdd - wave["v(xcp.uponb)"], half, tristate, lock_fall)
    stuck = int(fastpath.value_at(t, wave["v(hold)"], lock_rise - EDGE) > low)
    stuck += int(fastpath.value_at(t, wave["v(hold)"], lock_fall + CLEAR_WAIT) > low)

    say(f"last reference edge {last_edge * 1e9:.2f} ns, DN from {dn_start * 1e9:.2f} ns, hold at "
        f"{hold_rise * 1e9:.2f} ns, switch off at {tristate * 1e9:.2f} ns, settled vctrl at {settled_at * 1e9:.1f} ns")
    return {"trip_ns": trip * 1e9, "move_mv": abs(move) * 1e3, "move_signed_mv": move * 1e3,
            "held_pulses": held, "stuck_holds": stuck, "reset_delay_ps": float(np.mean(delays)) * 1e12}


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not all((header, netlist, workdir, vdd_text, corner)):
        raise SystemExit("fastpath: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER "
                         "must be set")
    if corner not in WORKING_CODE:
        raise SystemExit(f"fastpath: no working pump code for corner {corner!r}")
    vdd = float(vdd_text)
    code = WORKING_CODE[corner]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    say(f"corner {corner}, pump code {code}")

    # Run both decks
    locked = run(workdir, "locked", header, netlist, vdd, code, locked_edges(), None, LOCKED_END)
    stopped = run(workdir, "stop", header, netlist, vdd, code, stop_edges(), STOP_LOCK_FALL, STOP_END)

    # Print the figures
    figures = {**measure_locked(locked, vdd), **measure_stop(stopped, vdd)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    say(f"CPU {used.user + used.system:.1f} s in the bench, {used.children_user + used.children_system:.1f} s "
        "in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"fastpath: failed: {error}", file=sys.stderr)
        sys.exit(1)
