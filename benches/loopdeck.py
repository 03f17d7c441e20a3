"""Transistor loop deck"""

import subprocess
from dataclasses import dataclass
from pathlib import Path

from benches import rail
from benches import start as product
from meas import ngspice

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "loop_ctrl.sv"
RTL = ROOT / "rtl" / "holdpll_ctrl.sv"
TOP = ROOT / "spice" / "holdpll.sp"
REF_PERIOD = 10e-9
EDGE = 50e-12
LOGIC_DELAY = 0.3e-9    # clock to output of the control flip-flops
RAIL_MARGIN = 0.15      # vctrl this close to a rail ends the run
MAX_STEP = 25e-12

SAVED = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(clk_out)", "v(slip)", "v(hold)", "i(vdd)"]

# Logic in the loop
FIRST_EDGE = 1e-9
RELEASE_EDGE = 2        # the preset leaves one GAIN cycle, one ACQUIRE reset cycle, then the release
BRIDGE_DELAY = 1e-12    # adc_bridge and d_cosim, so that the logic's own clock-to-output is the delay
BRIDGE_EDGE = 50e-12    # dac_bridge ramps
INPUTS = ["above", "below", "ref", "fb", "slip", "hold"]
TIMED = ["vco_en", "cp_en", "pfd_rst", "div_rst", "pre", "lock"]
OUTPUTS = (["bias_en", "vco_en", "cp_en", "pfd_rst", "div_rst", "pre", "pre_sel2", "pre_sel1", "pre_sel0",
            "band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0", "ratio", "lock",
            "trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "trim_fast"])
BENCH_OUTPUTS = ["ref_stop", "done"]
GAIN_PAIRS = {("low", "high"): 0, ("bottom", "mid"): 1, ("mid", "top"): 2}


@dataclass
class Sequence:
    """One loop run: codes, start, the reference's phase step and what the host does, in seconds and edges."""
    band: int
    icp: int
    trim: int = product.model.TRIM_SEARCH_CODE
    ratio: int = 8
    pair: tuple = ("low", "high")   # GAIN's tap pair
    ref_late: float = 2e-9      # reference phase step after the release edge
    stop: float = 3.06e-6
    locked: bool = False        # start in LOCKED at vlock rather than at the end of GAIN at vmid
    vlock: float = 0.0
    standby_edge: int = 0       # reference edge that takes the host's standby write (0: none)
    release_edge: int = 0       # reference edge that takes its release
    stop_locked_edges: int = 0  # the reference stops after this many locked edges past the release
    stop_edge: int = 0          # or after this edge whatever the lock flag (0: it never stops)
    holdover: float = 0.0       # run after the last reference edge
    droop: tuple = ()           # (start, stop, amperes into vctrl) during standby
    trim_step_edge: int = 0     # reference edge on which the logic steps the trim up by one code (0: none)
    max_step: float = MAX_STEP  # largest time step of the transient


def pfd_release_edge(seq):
    """Reference edge on which the logic releases the PFD and the pump."""
    return 0 if seq.locked else RELEASE_EDGE


def logic_ref_edge(k, seq):
    """Time of rising reference edge k at the source, with the phase step after the release.

    The locked start begins high with a falling edge half a cycle ahead of edge 0, on which the logic releases the
    divider, as a standby exit does.
    """
    first = FIRST_EDGE + (REF_PERIOD / 2 if seq.locked else 0.0)
    step = seq.ref_late if k > pfd_release_edge(seq) else 0.0
    return first + k * REF_PERIOD + step


def release_time(seq):
    """Reference edge on which the logic releases the PFD, the pump and the divider."""
    return logic_ref_edge(pfd_release_edge(seq), seq)


def preset_levels(seq):
    """Output levels at the operating point, which loop_ctrl.sv encodes its outputs against."""
    levels = {"bias_en": 1, "vco_en": 0, "cp_en": 0, "pfd_rst": 1, "div_rst": 1 if seq.locked else 0,
              "pre": 0 if seq.locked else 1, "pre_sel2": 0, "pre_sel1": 0, "pre_sel0": 0,
              "ratio": 1 if seq.ratio == 8 else 0, "lock": 0}
    levels.update({f"band{i}": (seq.band >> i) & 1 for i in range(4)})
    levels.update({f"icp{i}": (seq.icp >> i) & 1 for i in range(4)})
    levels.update({name: 1 if level else 0 for name, level in product.trim_levels(seq.trim, 1.0).items()})
    return levels


def holdover_ps(seq):
    """Delay from the falling edge that stops the reference to the end of the run."""
    return round((seq.holdover - REF_PERIOD / 2) * 1e12) if seq.stop_edge else 0


def compile_logic(workdir, seq, name="loop_ctrl.vvp"):
    """Compile the control logic and its preset for d_cosim; returns the vvp file name."""
    if tuple(seq.pair) not in GAIN_PAIRS:
        raise ValueError(f"no GAIN tap pair {seq.pair}")
    parameters = {"BAND": seq.band, "ICP": seq.icp, "TRIM": seq.trim, "RATIO_EIGHT": 1 if seq.ratio == 8 else 0,
                  "GAIN_PAIR": GAIN_PAIRS[tuple(seq.pair)],
                  "LOGIC_DELAY_PS": round(LOGIC_DELAY * 1e12), "START_LOCKED": int(seq.locked),
                  "STANDBY_EDGE": seq.standby_edge, "RELEASE_EDGE": seq.release_edge,
                  "STOP_LOCKED_EDGES": seq.stop_locked_edges, "STOP_EDGE": seq.stop_edge,
                  "HOLDOVER_PS": holdover_ps(seq), "TRIM_STEP_EDGE": seq.trim_step_edge}
    command = ["iverilog", "-g2012", "-s", "loop_ctrl", "-o", name]
    for key, value in parameters.items():
        command += ["-P", f"loop_ctrl.{key}={value}"]
    command += [str(LOGIC), str(RTL)]
    try:
        subprocess.run(command, cwd=workdir, check=True, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ValueError(f"iverilog is missing: {error}") from error
    except subprocess.CalledProcessError as error:
        raise ValueError(f"iverilog failed on the control logic: {error.stderr.strip()}") from error
    return name


def reference_pwl(seq, vdd):
    """Reference source with real edges and the phase step after the release edge."""
    points = [(0.0, 0.0)]
    if seq.locked:
        fall = logic_ref_edge(0, seq) - REF_PERIOD / 2
        points = [(0.0, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    k = 0
    while logic_ref_edge(k, seq) < seq.stop + REF_PERIOD:
        rise = logic_ref_edge(k, seq)
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        k += 1
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def droop_pwl(seq):
    """Bench current into vctrl over the standby window, with 1 ns ramps."""
    start, stop, amperes = seq.droop
    if not stop - start > 4e-9:
        raise ValueError(f"droop window {start:g} to {stop:g} s is too short")
    ramp = 1e-9
    points = [(0.0, 0.0), (start, 0.0), (start + ramp, amperes), (stop - ramp, amperes), (stop, 0.0)]
    return " ".join(f"{time:.6e} {level:.6e}" for time, level in points)


def droop_charge(seq):
    """Charge that droop_pwl puts into vctrl."""
    start, stop, amperes = seq.droop
    return amperes * (stop - start - 1e-9)


def _reference(seq, vdd):
    """Reference through a kit clock buffer; a gated reference stops low when the logic's bench output says so."""
    if not seq.stop_edge:
        return ["* reference through a kit clock buffer, with its phase step after the release",
                f"Vrefsrc refsrc 0 pwl({reference_pwl(seq, vdd)})",
                "Xrefbuf refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4"]
    return ["* reference through a kit clock buffer, with its phase step after the release",
            "* The gate falls half a cycle after the last rising edge, so the source stops low with a whole last",
            "* cycle, and the buffer holds the reference node low.",
            f"Vrefpulse refpulse 0 pwl({reference_pwl(seq, vdd)})",
            f"Brefsrc refsrc 0 v = v(refpulse) * v(ref_gate) / {vdd:g}",
            "Xrefbuf refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4"]


def _logic(seq, vdd, vvp):
    """holdpll_ctrl in d_cosim with its bridges, timed outputs through kit buffers and codes through 1 kOhm."""
    preset = preset_levels(seq)
    outputs = OUTPUTS + BENCH_OUTPUTS
    lines = [
        "* the control logic, clocked by the reference that the PFD sees",
        f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={BRIDGE_DELAY:g}",
        f".model todigital adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f".model toanalog dac_bridge out_low=0 out_high={vdd:g} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        "* Bits that the preset holds high travel inverted, because d_cosim holds every output low at the",
        "* operating point.",
        f".model toanalog_preset dac_bridge out_low={vdd:g} out_high=0 t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        f"ain [{' '.join(INPUTS)}] [{' '.join(name + '_d' for name in INPUTS)}] todigital",
        f"alogic [{' '.join(name + '_d' for name in INPUTS)}] [{' '.join(name + '_d' for name in outputs)}] ctrl",
    ]
    for name in OUTPUTS:
        model = "toanalog_preset" if preset[name] else "toanalog"
        lines.append(f"a{name} [{name}_d] [{name}_src] {model}")
    lines += ["aref_stop [ref_stop_d] [ref_gate] toanalog_preset", "adone [done_d] [done_src] toanalog", "",
              "* timed controls through kit buffers, codes through a register's output resistance"]
    for name in TIMED:
        lines.append(f"X{name}_buf {name}_src 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2")
    for name in OUTPUTS:
        if name not in TIMED:
            lines.append(f"R{name}_out {name}_src {name} 1k")
    return lines


def _loop(seq, vdd, saved, data, stops=()):
    """The loop and its loads, the analysis and the control block that every loop deck shares."""
    ports = product.subckt_ports(TOP, "holdpll")
    nodes = {port: port for port in ports}
    nodes["vss"] = "0"
    lines = [
        "* the loop",
        product.instance("pll", "holdpll", ports, nodes),
        "Cslip slip 0 2f",
        "Chold hold 0 2f",
        "Cabove above 0 2f",
        "Cbelow below 0 2f",
        "",
        "* link clock driver on its own supply",
        "Xlink clk_out 0 0 vlink vlink clk_link sky130_fd_sc_hd__clkbuf_16",
        "Clink clk_link 0 200f",
        "",
        "* ngspice's default solver: with KLU the operating point at ff_cold found no solution through the",
        "* regulator's pnp, and the run went on from a rail of 0.69 V",
        ".options method=trap",
        f".tran 10p {seq.stop:.6e} 0 {seq.max_step:g}",
        "",
        ".control",
        "set num_threads=1",
        "* ngspice drops trtol to 1 once an XSPICE device is present, which cost 1.6 times the CPU; keep the",
        "* default of the loop without the logic",
        "set xtrtol=7",
        "* Let the operating point's last fallback charge the reference filter, as in the oscillator decks: in a",
        "* deck started in lock at ff_cold, gmin and source stepping fail and the default 10 us left vring at 0.59 V",
        ngspice.OP_BY_TRANSIENT,
        f"save {' '.join(saved)}",
        "* stop a run whose control voltage has left for a rail",
        f"stop when v(xpll.vctrl) > {vdd - RAIL_MARGIN:.3f}",
        f"stop when v(xpll.vctrl) < {RAIL_MARGIN:.3f}",
        *stops,
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return lines


def write_logic_deck(path, header, netlist, seq, vdd, extra_saved=()):
    """Write the loop deck with holdpll_ctrl acting through d_cosim; returns the wrdata file name."""
    data = "loop.txt"
    vvp = compile_logic(Path(path).parent, seq)
    saved = SAVED + [f"v({name}_src)" for name in TIMED] + list(extra_saved)
    if seq.stop_edge:
        saved.append("v(done_src)")

    lines = [
        "* holdpll transistor loop, control logic in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
        "* supplies: IP, logic drivers, link clock driver",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "Vlink vlink 0 {vdd}",
        "",
        *_reference(seq, vdd),
        "",
        *_logic(seq, vdd, vvp),
        "",
    ]
    if seq.locked:
        lines += ["* The operating point holds vctrl and the integrating capacitor at the lock voltage, with the",
                  "* oscillator stopped and the divider in reset; the logic starts the loop as a standby exit does.",
                  f".ic v(xpll.vctrl)={seq.vlock:.5f} v(xpll.xlpf.vc1)={seq.vlock:.5f}"]
    else:
        lines += ["* The operating point holds vctrl at the vmid tap through the pump's preset switch, with the",
                  "* oscillator stopped; the logic starts it on the first reference edge."]
    rail_level = rail.nominal_rail(vdd)
    lines += ["* Start the operating point's solve on the rail, which the keeper loads near dropout at ff_cold",
              f".nodeset v(xpll.vring)={rail_level:.4f} v(xpll.xvreg.vref)={rail_level:.4f}"]
    if seq.droop:
        lines += ["* standby droop of the filter node as a bench current", f"Idroop 0 xpll.vctrl pwl({droop_pwl(seq)})"]
    stops = [f"stop when v(done_src) > {vdd / 2:.3f}"] if seq.stop_edge else []
    lines += ["", *_loop(seq, vdd, saved, data, stops)]
    Path(path).write_text("\n".join(lines) + "\n")
    return data
