"""Transistor loop deck"""

from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 10e-9
EDGE = 50e-12
LOGIC_DELAY = 0.3e-9    # clock to output of the control flip-flops
RAIL_MARGIN = 0.15      # vctrl this close to a rail ends the run

SAVED = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(clk_out)", "v(slip)", "i(vdd)"]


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
