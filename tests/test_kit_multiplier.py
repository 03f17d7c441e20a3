"""Kit device multiplier in ngspice"""

import os
import re
from pathlib import Path

import pytest

from meas import ngspice

# The regulator's and the bias's unit arrays are written as one kit device with m and mult
DECK = """\
* kit multiplier against repeated instances
.lib "{kit}/sky130A/libs.tech/combined/sky130.lib.spice" tt
Va a 0 dc 1.0 ac 1
Vb b 0 dc 1.0 ac 1
Vg g 0 1.0
XMarray a g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMunit1 b g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMunit2 b g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMunit3 b g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMunit4 b g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vc c 0 dc 0 ac 1
Vd d 0 dc 0 ac 1
XCarray c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3 mult=3
XCunit1 d 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCunit2 d 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCunit3 d 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCsingle e 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Ve e 0 dc 0 ac 1
.control
set num_threads=1
op
print i(va) i(vb)
ac lin 1 1meg 1meg
let gates = imag(i(va)) / imag(i(vb))
let mim = imag(i(vc)) / imag(i(vd))
let mim_unit = imag(i(vc)) / imag(i(ve))
print gates mim mim_unit
.endc
.end
"""


def value(output, name):
    match = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)", output, re.MULTILINE)
    assert match, f"no {name} in the output"
    return float(match.group(1))


def test_kit_device_multiplier(tmp_path):
    kit = os.environ.get("PDK_ROOT")
    assert kit and Path(kit, "sky130A").is_dir(), "PDK_ROOT must name the kit"
    (tmp_path / "multiplier.sp").write_text(DECK.format(kit=kit))
    output = ngspice.run("multiplier.sp", tmp_path, tmp_path / "multiplier.log")

    # Four units in one device carry the current of four instances
    assert value(output, "i(va)") < 0
    assert value(output, "i(va)") == pytest.approx(value(output, "i(vb)"), rel=1e-6)

    # Capacitance of the arrays against repeated units and against one unit
    assert value(output, "gates") == pytest.approx(1.0, rel=1e-6)
    assert value(output, "mim") == pytest.approx(1.0, rel=1e-6)
    assert value(output, "mim_unit") == pytest.approx(3.0, rel=1e-6)
