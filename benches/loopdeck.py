"""Transistor loop deck"""

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "loop_ctrl.sv"
RTL = ROOT / "rtl" / "holdpll_ctrl.sv"
REF_PERIOD = 10e-9
EDGE = 50e-12
LOGIC_DELAY = 0.3e-9    # clock to output of the control flip-flops
RAIL_MARGIN = 0.15      # vctrl this close to a rail ends the run
MAX_STEP = 25e-12

SAVED = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(clk_out)", "v(slip)", "i(vdd)"]

# Logic in the loop
FIRST_EDGE = 1e-9
RELEASE_EDGE = 2        # the preset leaves one GAIN cycle, one ACQUIRE reset cycle, then the release
BRIDGE_DELAY = 1e-12    # adc_bridge and d_cosim, so that the logic's own clock-to-output is the delay
BRIDGE_EDGE = 50e-12    # dac_bridge ramps
TIMED = ["vco_en", "cp_en", "pfd_rst", "div_rst", "pre"]
OUTPUTS = (["bias_en"] + TIMED + ["pre_sel1", "pre_sel0", "band3", "band2", "band1", "band0",
                                   "icp3", "icp2", "icp1", "icp0", "ratio", "lock"])


@dataclass
class Sequence:
    """Control timing of one loop run, in seconds and reference edges."""
    band: int
    icp: int
    ratio: int = 8
    pre_sel: int = 0            # preset tap held until the release (0: vmid)
    start_edge: int = 3         # reference edge on which the oscillator starts
    ref_late: float = 2e-9      # reference lag behind the oscillator start
    stop: float = 3.06e-6
    standby: list = field(default_factory=list)   # (enter edge, exit edge) pairs


def ref_edge(k, seq):
    """Time of rising reference edge k at the phase detector's source."""
    return 1e-9 + seq.ref_late + k * REF_PERIOD


def _pwl(name, node, points, vdd):
    """PWL source from (time, level) steps with real edges."""
    text = [f"0 {vdd * points[0][1]:g}"]
    for time, level in points[1:]:
        previous = float(text[-1].split()[1])
        text.append(f"{time:.6e} {previous:g}")
        text.append(f"{time + EDGE:.6e} {vdd * level:g}")
    return f"V{name} {node} 0 pwl({' '.join(text)})"


def control_waves(seq):
    """Levels of the standby controls against time (0 or 1)."""
    start = seq.start_edge

    # Release the divider on the falling edge half a cycle ahead of the oscillator
    div_release = ref_edge(start, seq) - seq.ref_late - REF_PERIOD / 2 + LOGIC_DELAY
    run = ref_edge(start, seq) - seq.ref_late + LOGIC_DELAY
    pfd_release = ref_edge(start, seq) + LOGIC_DELAY
    vco_en = [(0, 0), (run, 1)]
    cp_en = [(0, 0), (run, 1)]
    pre = [(0, 1), (run, 0)]
    div_rst = [(0, 1), (div_release, 0)]
    pfd_rst = [(0, 1), (pfd_release, 0)]

    # Standby holds the codes and vctrl, and exits like the start
    for enter, leave in seq.standby:
        stop = ref_edge(enter, seq) + LOGIC_DELAY
        release = ref_edge(leave, seq) + LOGIC_DELAY
        vco_en += [(stop, 0), (release, 1)]
        cp_en += [(stop, 0), (release, 1)]
        pfd_rst += [(stop, 1), (release, 0)]
        div_rst += [(stop, 1), (release - REF_PERIOD / 2, 0)]
    return {"vco_en": vco_en, "cp_en": cp_en, "div_rst": div_rst, "pfd_rst": pfd_rst, "pre": pre}


def write_deck(path, header, netlist, seq, vdd):
    """Write the loop deck; returns the wrdata file name it will write."""
    data = "loop.txt"
    bits = {f"band{i}": (seq.band >> i) & 1 for i in range(4)}
    bits.update({f"icp{i}": (seq.icp >> i) & 1 for i in range(4)})
    bits.update({"ratio": 1 if seq.ratio == 8 else 0, "bias_en": 1,
                 "pre_sel1": (seq.pre_sel >> 1) & 1, "pre_sel0": seq.pre_sel & 1})

    lines = [
        "* holdpll transistor loop",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'holdpll.sp'}",
        "",
        "* supplies: IP, bench logic, link clock driver",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "Vlink vlink 0 {vdd}",
        "",
        "* reference through a kit clock buffer",
        f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_edge(0, seq):.6e} {EDGE} {EDGE} "
        f"{REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})",
        "Xrefbuf refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4",
        "",
        "* static codes through the output resistance of a register",
    ]
    for name, level in bits.items():
        lines.append(f"V{name}_src {name}_src 0 {vdd * level:g}")
        lines.append(f"R{name}_out {name}_src {name} 1k")

    lines += ["", "* standby controls through kit buffers"]
    for name, points in control_waves(seq).items():
        lines.append(_pwl(f"{name}_src", f"{name}_src", points, vdd))
        lines.append(f"X{name}_buf {name}_src 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2")

    lines += [
        "",
        "* the loop",
        "Xpll ref bias_en vco_en cp_en pfd_rst div_rst pre pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ratio",
        "+ band3 band2 band1 band0 clk_out fb slip vdd 0 holdpll",
        "Cslip slip 0 2f",
        "",
        "* link clock driver on its own supply",
        "Xlink clk_out 0 0 vlink vlink clk_link sky130_fd_sc_hd__clkbuf_16",
        "Clink clk_link 0 200f",
        "",
        "* The operating point holds vctrl at the preset tap through the pump's preset switch, with the",
        "* oscillator stopped, which is where the logic leaves it after the band search.",
        ".options method=trap klu",
        f".tran 10p {seq.stop:.6e} 0 25p",
        "",
        ".control",
        "set num_threads=1",
        f"save {' '.join(SAVED)}",
        "* stop a run whose control voltage has left for a rail",
        f"stop when v(xpll.vctrl) > {vdd - RAIL_MARGIN:.3f}",
        f"stop when v(xpll.vctrl) < {RAIL_MARGIN:.3f}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {data} {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return data


def logic_ref_edge(k, seq):
    """Time of rising reference edge k at the source, with the phase step after the release."""
    step = seq.ref_late if k > RELEASE_EDGE else 0.0
    return FIRST_EDGE + k * REF_PERIOD + step


def release_time(seq):
    """Reference edge on which the logic releases the PFD, the pump and the divider."""
    return logic_ref_edge(RELEASE_EDGE, seq)


def preset_levels(seq):
    """Output levels that loop_ctrl.sv loads: the end of GAIN at the vmid tap, oscillator held."""
    levels = {"bias_en": 1, "vco_en": 0, "cp_en": 0, "pfd_rst": 1, "div_rst": 0, "pre": 1,
              "pre_sel1": 0, "pre_sel0": 0, "ratio": 1 if seq.ratio == 8 else 0, "lock": 0}
    levels.update({f"band{i}": (seq.band >> i) & 1 for i in range(4)})
    levels.update({f"icp{i}": (seq.icp >> i) & 1 for i in range(4)})
    return levels


def compile_logic(workdir, seq, name="loop_ctrl.vvp"):
    """Compile the control logic and its preset for d_cosim; returns the vvp file name."""
    command = ["iverilog", "-g2012", "-s", "loop_ctrl", "-o", name,
               "-P", f"loop_ctrl.BAND={seq.band}", "-P", f"loop_ctrl.ICP={seq.icp}",
               "-P", f"loop_ctrl.RATIO_EIGHT={1 if seq.ratio == 8 else 0}",
               "-P", f"loop_ctrl.LOGIC_DELAY_PS={round(LOGIC_DELAY * 1e12)}", str(LOGIC), str(RTL)]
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
    k = 0
    while logic_ref_edge(k, seq) < seq.stop + REF_PERIOD:
        rise = logic_ref_edge(k, seq)
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        k += 1
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def write_logic_deck(path, header, netlist, seq, vdd):
    """Write the loop deck with holdpll_ctrl acting through d_cosim; returns the wrdata file name."""
    data = "loop.txt"
    vvp = compile_logic(Path(path).parent, seq)
    preset = preset_levels(seq)
    saved = SAVED + [f"v({name}_src)" for name in TIMED] + ["v(lock_src)"]

    lines = [
        "* holdpll transistor loop, control logic in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'holdpll.sp'}",
        "",
        "* supplies: IP, logic drivers, link clock driver",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "Vlink vlink 0 {vdd}",
        "",
        "* reference through a kit clock buffer, with its phase step after the release",
        f"Vrefsrc refsrc 0 pwl({reference_pwl(seq, vdd)})",
        "Xrefbuf refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4",
        "",
        "* the control logic, clocked by the reference that the PFD sees",
        f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={BRIDGE_DELAY:g}",
        f".model todigital adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f".model toanalog dac_bridge out_low=0 out_high={vdd:g} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        "* Bits that the preset holds high travel inverted, because d_cosim holds every output low at the",
        "* operating point.",
        f".model toanalog_preset dac_bridge out_low={vdd:g} out_high=0 t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        "ain [ref fb slip] [ref_d fb_d slip_d] todigital",
        f"alogic [ref_d fb_d slip_d] [{' '.join(name + '_d' for name in OUTPUTS)}] ctrl",
    ]
    for name in OUTPUTS:
        model = "toanalog_preset" if preset[name] else "toanalog"
        lines.append(f"a{name} [{name}_d] [{name}_src] {model}")

    lines += ["", "* timed controls through kit buffers, codes through a register's output resistance"]
    for name in TIMED:
        lines.append(f"X{name}_buf {name}_src 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_2")
    for name in OUTPUTS:
        if name not in TIMED and name != "lock":
            lines.append(f"R{name}_out {name}_src {name} 1k")

    lines += [
        "",
        "* the loop",
        "Xpll ref bias_en vco_en cp_en pfd_rst div_rst pre pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ratio",
        "+ band3 band2 band1 band0 clk_out fb slip vdd 0 holdpll",
        "Cslip slip 0 2f",
        "",
        "* link clock driver on its own supply",
        "Xlink clk_out 0 0 vlink vlink clk_link sky130_fd_sc_hd__clkbuf_16",
        "Clink clk_link 0 200f",
        "",
        "* The operating point holds vctrl at the vmid tap through the pump's preset switch, with the",
        "* oscillator stopped; the logic starts it on the first reference edge.",
        ".options method=trap klu",
        f".tran 10p {seq.stop:.6e} 0 {MAX_STEP:g}",
        "",
        ".control",
        "set num_threads=1",
        "* ngspice drops trtol to 1 once an XSPICE device is present, which cost 1.6 times the CPU; keep the",
        "* default of the loop without the logic",
        "set xtrtol=7",
        f"save {' '.join(saved)}",
        "* stop a run whose control voltage has left for a rail",
        f"stop when v(xpll.vctrl) > {vdd - RAIL_MARGIN:.3f}",
        f"stop when v(xpll.vctrl) < {RAIL_MARGIN:.3f}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return data
