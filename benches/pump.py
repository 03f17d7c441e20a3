#!/usr/bin/env python3
"""holdpll pump bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import ngspice, pump, waves  # noqa: E402
from model.holdpll_model import PRE_SEL, TAP_FRACTIONS  # noqa: E402

# Every preset select, the unused codes included, which must fall through to the mid tap
SELECTS = {**PRE_SEL, **{f"code{code}": code for code in range(5, 8)}}
SELECT_FRACTIONS = {**TAP_FRACTIONS, **{f"code{code}": TAP_FRACTIONS["mid"] for code in range(5, 8)}}

WINDOW = (0.50, 1.20)
WINDOW_STEP = 0.1
TOP_CODE = pump.CODES - 1

# Enable run: 100 MHz reference. The pump is first toggled with UP and DN idle, to see what the enable alone does to
# the shared bias, then enabled again on a reference edge with a pulse pair every cycle.
PERIOD = 10e-9
TOGGLE = 20e-9
TOGGLE_HOLD = 20e-9
EDGE = 60e-9
ENABLED_CYCLES = 8
EDGE_TIME = 50e-12
UP_PULSE = (0.52e-9, 2.02e-9)
DN_PULSE = (5.02e-9, 6.52e-9)
PULSE_SKIP = 0.5e-9
SETTLED_CYCLES = 3
QUIET_BEFORE = 10e-9
WATCH_AFTER = 30e-9
MAX_STEP = 10e-12

# End the run off the pulse grid: a stop on it ended the run with a time step too small at the last point
STOP_MARGIN = 1.37e-9

COMMON = """\
.include "{header}"
.include "{netlist}"

* supply and bias
Vdd vdd 0 {vdd}
Vbias_en bias_en_in 0 {vdd}
Rbias_en bias_en_in bias_en 1k
Xbias bias_en ibp ibn ibv vdd 0 bias

* bias unit, a unit nfet on ibn with its drain at the ibn voltage
Eunit unit_drain 0 ibn 0 1
Vunit unit_drain unit_sense 0
Xunit unit_sense ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* codes and preset selects through the output resistance of a register
Vicp3 icp3_in 0 0
Vicp2 icp2_in 0 0
Vicp1 icp1_in 0 0
Vicp0 icp0_in 0 0
Vpre pre_in 0 0
Vpre_sel2 pre_sel2_in 0 0
Vpre_sel1 pre_sel1_in 0 0
Vpre_sel0 pre_sel0_in 0 0
Ricp3 icp3_in icp3 1k
Ricp2 icp2_in icp2 1k
Ricp1 icp1_in icp1 1k
Ricp0 icp0_in icp0 1k
Rpre pre_in pre 1k
Rpre_sel2 pre_sel2_in pre_sel2 1k
Rpre_sel1 pre_sel1_in pre_sel1 1k
Rpre_sel0 pre_sel0_in pre_sel0 1k

* pump controls through kit buffers
* An ideal source straight on a buffer input stopped the enable run with a time step too small, so each
* source drives its buffer through 1 kOhm.
Ren_in en_src en_in 1k
Rup_in up_src up_in 1k
Rupb_in upb_src upb_in 1k
Rdn_in dn_src dn_in 1k
Rdnb_in dnb_src dnb_in 1k
Xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_up up_in 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xbuf_upb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
Xbuf_dn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
Xbuf_dnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f

Xcp up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vhi vlo vdd 0 cpump
"""

STATIC = """\
* holdpll pump bench, static currents and leakage
{common}
Ven en_src 0 {vdd}
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Vvctrl vctrl_source 0 0.85
Rvctrl vctrl_source vctrl 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let unit_current = i(vunit)
echo "pumpdata unit $&unit_current"
destroy all
{sweeps}
.endc
.end
"""

TAPS = """\
* holdpll pump bench, preset taps
{common}
Ven en_src 0 0
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Xlpf vctrl 0 lpf
.control
set num_threads=1
{points}
.endc
.end
"""

ENABLE = """\
* holdpll pump bench, enable
{common}
Ven en_src 0 PWL({enable})
Vup up_src 0 PWL({up})
Vupb upb_src 0 PWL({upb})
Vdn dn_src 0 PWL({dn})
Vdnb dnb_src 0 PWL({dnb})
Vvctrl vctrl_source 0 {vmid}
Rvctrl vctrl_source vctrl 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{codes}
tran {step} {stop} 0 {step}
linearize i(vvctrl) v(ibp) v(ibn) v(en)
wrdata enable.txt i(vvctrl) v(ibp) v(ibn) v(en)
.endc
.end
"""


def code_levels(code, vdd):
    return {f"vicp{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(4)}


def alter_lines(levels):
    return [f"alter {name} dc = {level:g}" for name, level in levels.items()]


def window_points():
    count = int(round((WINDOW[1] - WINDOW[0]) / WINDOW_STEP)) + 1
    return np.linspace(WINDOW[0], WINDOW[1], count)


def static_deck(common, vdd):
    """Every code with UP alone and DN alone across the window, then the tristate current at the top code."""
    lines = []
    sweep = f"dc vvctrl {WINDOW[0]:g} {WINDOW[1]:g} {WINDOW_STEP:g}"
    for code in range(pump.CODES):
        lines += alter_lines(code_levels(code, vdd))
        for side, up, dn in (("up", vdd, 0.0), ("dn", 0.0, vdd)):
            lines += [f"alter vup dc = {up:g}", f"alter vupb dc = {vdd - up:g}",
                      f"alter vdn dc = {dn:g}", f"alter vdnb dc = {vdd - dn:g}",
                      sweep, f"wrdata {side}_{code:02d}.txt i(vvctrl)", "destroy all"]
    lines += alter_lines(code_levels(TOP_CODE, vdd))
    lines += ["alter ven dc = 0", "alter vup dc = 0", f"alter vupb dc = {vdd:g}", "alter vdn dc = 0",
              f"alter vdnb dc = {vdd:g}", sweep, "wrdata leakage.txt i(vvctrl)", "destroy all"]
    return STATIC.format(common=common, vdd=vdd, sweeps="\n".join(lines))


def taps_deck(common, vdd):
    lines = [f"alter vpre dc = {vdd:g}"]
    for name, select in SELECTS.items():
        lines += [f"alter vpre_sel2 dc = {vdd if select >> 2 & 1 else 0:g}",
                  f"alter vpre_sel1 dc = {vdd if select >> 1 & 1 else 0:g}",
                  f"alter vpre_sel0 dc = {vdd if select & 1 else 0:g}",
                  "op", "let tap = v(vctrl)", f'echo "pumpdata tap_{name} $&tap"', "destroy all"]
    return TAPS.format(common=common, vdd=vdd, points="\n".join(lines))


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def pulses(vdd, window, cycles, invert=False):
    """PWL of one pulse a cycle from EDGE, at the offsets of `window`."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0, low)]
    for cycle in range(cycles):
        start = EDGE + cycle * PERIOD + window[0]
        stop = EDGE + cycle * PERIOD + window[1]
        points += [(start, low), (start + EDGE_TIME, high), (stop, high), (stop + EDGE_TIME, low)]
    return pwl(points)


def enable_deck(common, vdd):
    disable = EDGE + ENABLED_CYCLES * PERIOD
    stop = disable + WATCH_AFTER + STOP_MARGIN
    release = TOGGLE + TOGGLE_HOLD
    enable = pwl([(0, 0), (TOGGLE, 0), (TOGGLE + EDGE_TIME, vdd), (release, vdd), (release + EDGE_TIME, 0),
                  (EDGE, 0), (EDGE + EDGE_TIME, vdd), (disable, vdd), (disable + EDGE_TIME, 0)])
    codes = "\n".join(alter_lines(code_levels(TOP_CODE, vdd)))
    return ENABLE.format(common=common, vdd=vdd, enable=enable,
                         up=pulses(vdd, UP_PULSE, ENABLED_CYCLES), upb=pulses(vdd, UP_PULSE, ENABLED_CYCLES, True),
                         dn=pulses(vdd, DN_PULSE, ENABLED_CYCLES), dnb=pulses(vdd, DN_PULSE, ENABLED_CYCLES, True),
                         vmid=f"{TAP_FRACTIONS['mid'] * vdd:.6g}", codes=codes,
                         step=f"{MAX_STEP:g}", stop=f"{stop:g}"), disable


def pumpdata(output):
    """Values echoed as 'pumpdata NAME VALUE' lines."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "pumpdata":
            found[fields[1]] = float(fields[2])
    return found


def read_sweep(path):
    wave = waves.read_wrdata(path)
    columns = [name for name in wave if name != "time"]
    if len(columns) != 1:
        raise ValueError(f"{path}: expected one current column, got {columns}")
    if not np.allclose(wave["time"], window_points(), atol=1e-6):
        raise ValueError(f"{path}: sweep points {wave['time']} are not the window")
    return wave[columns[0]]


def run_deck(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    print(f"pump: running the {name} deck", file=sys.stderr, flush=True)
    return ngspice.run(deck.name, workdir, workdir / f"{name}.log")


def measure_static(workdir, common, vdd):
    output = run_deck(workdir, "static", static_deck(common, vdd))
    values = pumpdata(output)
    if "unit" not in values:
        raise RuntimeError("static deck printed no bias unit")
    unit = values["unit"]

    # Current into vctrl is positive for UP and negative for DN
    up = np.array([read_sweep(workdir / f"up_{code:02d}.txt") for code in range(pump.CODES)])
    dn = -np.array([read_sweep(workdir / f"dn_{code:02d}.txt") for code in range(pump.CODES)])
    if np.any(up <= 0) or np.any(dn <= 0):
        raise RuntimeError("UP must source and DN must sink current at every code and point")
    leakage = read_sweep(workdir / "leakage.txt")
    return unit, up, dn, leakage


def measure_taps(workdir, common, vdd):
    values = pumpdata(run_deck(workdir, "taps", taps_deck(common, vdd)))
    missing = [name for name in SELECTS if f"tap_{name}" not in values]
    if missing:
        raise RuntimeError(f"taps deck printed no voltage for {missing}")
    return {name: values[f"tap_{name}"] for name in SELECTS}


def measure_enable(workdir, common, vdd):
    text, disable = enable_deck(common, vdd)
    run_deck(workdir, "enable", text)
    wave = waves.read_wrdata(workdir / "enable.txt")
    current = wave["i(vvctrl)"]

    # Average each pulse after its switching edge
    def pulse_current(cycle, window):
        start = EDGE + cycle * PERIOD + window[0] + PULSE_SKIP
        stop = EDGE + cycle * PERIOD + window[1]
        return pump.window_mean(wave["time"], current, start, stop)

    settled_cycles = range(ENABLED_CYCLES - SETTLED_CYCLES, ENABLED_CYCLES)
    up_first = pulse_current(0, UP_PULSE)
    dn_first = -pulse_current(0, DN_PULSE)
    up_settled = np.mean([pulse_current(c, UP_PULSE) for c in settled_cycles])
    dn_settled = -np.mean([pulse_current(c, DN_PULSE) for c in settled_cycles])
    print(f"pump: enable at code {TOP_CODE}: UP {up_first * 1e6:.2f} then {up_settled * 1e6:.2f} uA, "
          f"DN {dn_first * 1e6:.2f} then {dn_settled * 1e6:.2f} uA", file=sys.stderr, flush=True)
    if up_settled <= 0 or dn_settled <= 0:
        raise RuntimeError("settled UP or DN pulse has the wrong sign")
    error = pump.enable_error_pct([up_first, dn_first], [up_settled, dn_settled])

    # Shared bias nodes around the idle toggle, then under the pulses
    steps = {}
    for node in ("ibp", "ibn"):
        volts = wave[f"v({node})"]
        rise = pump.excursion_mv(wave["time"], volts, TOGGLE, QUIET_BEFORE, TOGGLE_HOLD)
        fall = pump.excursion_mv(wave["time"], volts, TOGGLE + TOGGLE_HOLD, QUIET_BEFORE, EDGE - TOGGLE - TOGGLE_HOLD)
        steps[f"{node}_step_mv"] = max(rise, fall)
        steps[f"{node}_pulse_mv"] = pump.excursion_mv(wave["time"], volts, EDGE, QUIET_BEFORE,
                                                      disable + WATCH_AFTER - EDGE)
    return error, steps


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not all((header, netlist, workdir, vdd_text)):
        raise SystemExit("pump: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd_text)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    common = COMMON.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), vdd=vdd)

    # Run the three decks
    unit, up, dn, leakage = measure_static(workdir, common, vdd)
    taps = measure_taps(workdir, common, vdd)
    enable_error, steps = measure_enable(workdir, common, vdd)

    # Report each code at the window centre
    centre = int(np.argmin(np.abs(window_points() - np.mean(WINDOW))))
    for code in range(pump.CODES):
        print(f"pump: code {code:2d}: UP {up[code, centre] * 1e6:6.2f} uA, DN {dn[code, centre] * 1e6:6.2f} uA, "
              f"nominal {pump.PUMP_RATIO[code] * unit * 1e6:6.2f} uA at {window_points()[centre]:.2f} V",
              file=sys.stderr, flush=True)

    figures = {
        "unit_ua": unit * 1e6,
        "icp_error_pct": pump.code_error_pct(up, dn, unit),
        "icp_monotonic": int(pump.monotonic(up) and pump.monotonic(dn)),
        "mismatch_pct": pump.mismatch_pct(up, dn),
        "enable_error_pct": enable_error,
        "ibp_step_mv": steps["ibp_step_mv"],
        "ibn_step_mv": steps["ibn_step_mv"],
        "ibp_pulse_mv": steps["ibp_pulse_mv"],
        "ibn_pulse_mv": steps["ibn_pulse_mv"],
        "tap_low_v": taps["low"],
        "tap_mid_v": taps["mid"],
        "tap_high_v": taps["high"],
        "tap_bottom_v": taps["bottom"],
        "tap_top_v": taps["top"],
        "tap_error_mv": pump.tap_error_mv(taps, vdd, SELECT_FRACTIONS),
        "leakage_na": pump.leakage_na(leakage),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    print(f"pump: CPU {used.user + used.system:.1f} s in the bench, {used.children_user + used.children_system:.1f} s "
          "in ngspice", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"pump: failed: {error}", file=sys.stderr)
        sys.exit(1)
