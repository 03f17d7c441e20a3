"""Tests of the power split"""

import numpy as np
import pytest

from meas import power

NETLIST = """\
* test cells
.subckt inv in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv

.subckt reg en vdd vss vring
XMpass vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=40
+ l=0.5  $ pass device
XMamp gate en tail vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMload vdd vdd gate vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XRtop vdd mid vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRbot mid vss vss sky130_fd_pr__res_high_po_0p69 l=20
XRfb vring fb vss sky130_fd_pr__res_high_po w=1 l=5
Rplain fb vss 10k
XCdec vring vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw_vring vring vss 5f
Xstart en start vdd vss inv
.ends reg
"""

NODES = {"en": "bias_en", "vdd": "vdd", "vss": "0", "vring": "xpll.vring"}


def currents(found):
    return sorted(branch.current for branch in found)


# Device currents at a net

def test_branches_at_the_supply():
    found = power.branches(NETLIST, "reg", "vdd", "xpll.xvreg", NODES)
    print("\n".join(f"{b.current} {b.near} {b.far} {b.sign:+g}" for b in found))
    assert currents(found) == [
        "@m.xpll.xvreg.xmload.msky130_fd_pr__pfet_01v8[id]",
        "@m.xpll.xvreg.xmpass.msky130_fd_pr__pfet_01v8[id]",
        "@m.xpll.xvreg.xstart.xmp.msky130_fd_pr__pfet_01v8[id]",
        "@r.xpll.xvreg.xrtop.x0.rend1[i]",
    ]
    by_current = {branch.current: branch for branch in found}
    passing = by_current["@m.xpll.xvreg.xmpass.msky130_fd_pr__pfet_01v8[id]"]
    assert (passing.near, passing.far) == ("vdd", "xpll.vring")
    load = by_current["@m.xpll.xvreg.xmload.msky130_fd_pr__pfet_01v8[id]"]
    assert (load.near, load.far) == ("vdd", "xpll.xvreg.gate")
    inner = by_current["@m.xpll.xvreg.xstart.xmp.msky130_fd_pr__pfet_01v8[id]"]
    assert (inner.near, inner.far) == ("vdd", "xpll.xvreg.start")
    assert by_current["@r.xpll.xvreg.xrtop.x0.rend1[i]"].sign == 1.0


def test_branches_at_the_rail():
    found = power.branches(NETLIST, "reg", "vring", "xpll.xvreg", NODES)
    assert currents(found) == ["@m.xpll.xvreg.xmpass.msky130_fd_pr__pfet_01v8[id]",
                               "@r.xpll.xvreg.xrfb.rhead[i]"]
    vectors = sorted(v for branch in found for v in branch.vectors())
    assert "v(xpll.vring)" in vectors and "v(vdd)" in vectors


def test_branches_r1_end_is_negative():
    found = power.branches(NETLIST, "reg", "vss", "xpll.xvreg", NODES)
    signs = {branch.current: branch.sign for branch in found if branch.current.startswith("@r")}
    assert signs == {"@r.xpll.xvreg.xrbot.x0.rbody[i]": -1.0, "@r.xpll.xvreg.rplain[i]": -1.0}


@pytest.mark.parametrize("netlist, cell, net, message", [
    (NETLIST, "nokit", "vdd", "no .subckt"),
    (NETLIST, "reg", "vbias", "no port"),
    (NETLIST.replace("Rplain fb vss 10k", "Vstandin vring vss 1.5"), "reg", "vring", "no current"),
    (NETLIST.replace("sky130_fd_pr__res_high_po w=1", "nokit_res w=1"), "reg", "vring", "no current"),
    (NETLIST.replace("Xstart en start vdd vss inv", "Xstart en start vdd inv"), "reg", "vdd", "ports"),
])
def test_branches_bad_netlist(netlist, cell, net, message):
    with pytest.raises(ValueError, match=message):
        power.branches(netlist, cell, net, "xpll.xvreg", NODES)


def test_branches_missing_node():
    with pytest.raises(ValueError, match="no node"):
        power.branches(NETLIST, "reg", "vdd", "xpll.xvreg", {"vdd": "vdd"})


# Current drawn from a net

def test_drawn_follows_the_voltages():
    # The channel current enters at the higher terminal: +2 mA while vdd stands above the rail, then -1 mA
    t = np.array([0.0, 1.0, 2.0, 3.0])
    wave = {"time": t, "v(vdd)": np.full(4, 1.8), "v(xpll.vring)": np.array([1.5, 1.5, 1.9, 1.9]),
            "@m.pass[id]": np.array([2e-3, 2e-3, 1e-3, 1e-3]), "@r.fb[i]": np.array([1e-4, 1e-4, 1e-4, 1e-4])}
    found = [power.Branch("@m.pass[id]", near="vdd", far="xpll.vring"), power.Branch("@r.fb[i]", sign=-1.0)]
    assert np.allclose(power.drawn(wave, found), [1.9e-3, 1.9e-3, -1.1e-3, -1.1e-3])
    # From the rail's side the same device delivers
    found = [power.Branch("@m.pass[id]", near="xpll.vring", far="vdd")]
    assert np.allclose(power.drawn(wave, found), [-2e-3, -2e-3, 1e-3, 1e-3])


def test_drawn_to_ground_and_missing():
    t = np.array([0.0, 1.0])
    wave = {"time": t, "v(vdd)": np.full(2, 1.8), "@m.n[id]": np.array([1e-3, 3e-3])}
    assert np.allclose(power.drawn(wave, [power.Branch("@m.n[id]", near="vdd", far="0")]), [1e-3, 3e-3])
    with pytest.raises(KeyError):
        power.drawn(wave, [power.Branch("@m.n[id]", near="vdd", far="xpll.vring")])
    with pytest.raises(ValueError, match="no device"):
        power.drawn(wave, [])


# Split of the supply power

def test_window_mean_known():
    t = np.linspace(0, 4e-9, 401)
    values = np.where(t < 2e-9, 1.0, 3.0)
    assert power.window_mean(t, values, 0.0, 4e-9) == pytest.approx(2.0, abs=0.01)
    assert power.window_mean(t, values, 2.5e-9, 4e-9) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        power.window_mean(t, values, 3e-9, 5e-9)
    with pytest.raises(ValueError):
        power.window_mean(t, values[:-1], 0.0, 1e-9)


def test_split_known():
    # 1 mA into a 1.5 V rail, 1.1 mA from a 1.8 V supply into the regulator, 0.4 mA into dcbuf, 5 mW in all
    t = np.linspace(0, 10e-9, 101)
    ones = np.ones_like(t)
    figures = power.split(t, 5.0, 1.8, 1.5 * ones, 1e-3 * ones, 1.1e-3 * ones, 0.4e-3 * ones, 2e-9, 8e-9)
    print(figures)
    assert figures["power_ring_mw"] == pytest.approx(1.5)
    assert figures["power_vreg_mw"] == pytest.approx(0.18)
    assert figures["power_dcbuf_mw"] == pytest.approx(0.72)
    assert figures["power_rest_mw"] == pytest.approx(5.0 - 1.5 - 0.18 - 0.72)
    assert figures["power_dropout_mw"] == pytest.approx(0.3)


def test_split_uses_the_rail_at_each_point():
    # Current and rail in step: the mean of their product, not the product of their means
    t = np.linspace(0, 2e-9, 2001)
    high = t < 1e-9
    rail = np.where(high, 1.6, 1.4)
    ring = np.where(high, 2e-3, 0.0)
    figures = power.split(t, 10.0, 1.8, rail, ring, ring, np.zeros_like(t), 0.0, 2e-9)
    assert figures["power_ring_mw"] == pytest.approx(1.6, rel=2e-3)
    assert figures["power_vreg_mw"] == pytest.approx(0.0, abs=1e-9)
    assert figures["power_rest_mw"] == pytest.approx(8.4, rel=1e-3)


def test_split_window_outside_the_wave():
    t = np.linspace(0, 10e-9, 101)
    ones = np.ones_like(t)
    with pytest.raises(ValueError):
        power.split(t, 5.0, 1.8, ones, ones, ones, ones, 2e-9, 12e-9)


TOP = """\
.subckt chip ref vdd vss
Xreg bias_en vdd vss vring reg
Xbuf vring out vdd vss inv
.ends chip
"""


def test_instance_nodes():
    cell, nodes = power.instance_nodes(TOP, "chip", "xreg", {"ref": "ref", "vdd": "vdd", "vss": "0"}, "xpll",
                                       NETLIST)
    assert cell == "reg"
    assert nodes == {"en": "xpll.bias_en", "vdd": "vdd", "vss": "0", "vring": "xpll.vring"}
    found = power.branches(NETLIST, cell, "vring", "xpll.xreg", nodes)
    assert len(found) == 2


@pytest.mark.parametrize("parent, instance, message", [("nokit", "xreg", "no .subckt"), ("chip", "xpump", "no instance")])
def test_instance_nodes_bad(parent, instance, message):
    with pytest.raises(ValueError, match=message):
        power.instance_nodes(TOP, parent, instance, {"vdd": "vdd", "vss": "0"}, "xpll", NETLIST)
    with pytest.raises(ValueError, match="ports"):
        power.instance_nodes(TOP.replace("vring reg", "reg"), "chip", "xreg", {"vdd": "vdd", "vss": "0"}, "xpll",
                             NETLIST)
