"""Supply power"""

import re
from dataclasses import dataclass

import numpy as np


def average_power(t, current, vdd, t0, t1):
    """Mean power delivered by a supply over [t0, t1].

    vdd is a number or a waveform on the same time points.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or current.shape != t.shape:
        raise ValueError(f"time and current must be 1-D of one length, got {t.shape} and {current.shape}")
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)

    # An ngspice source that feeds the circuit reports negative current, so the
    # sign is flipped to give the power the supply delivers as positive.
    return window_mean(t, -voltage * current, t0, t1)


def window_mean(t, values, t0, t1):
    """Mean of a waveform over [t0, t1], the ends interpolated."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or values.shape != t.shape:
        raise ValueError(f"time and values must be 1-D of one length, got {t.shape} and {values.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not t0 < t1:
        raise ValueError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] is outside the waveform [{t[0]:g}, {t[-1]:g}]")
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    samples = np.concatenate(([np.interp(t0, t, values)], values[inner], [np.interp(t1, t, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / (t1 - t0))


# Supply current of one block, from its devices

# Kit transistors whose subcircuit holds one device named after the model
KIT_FET = re.compile(r"sky130_fd_pr__([np])fet_(01v8|01v8_lvt|01v8_hvt|g5v0d10v5)")

# Kit resistors: the inner elements at the r0 and r1 ends, and the level of the scalable resistor
KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_(x?high)_po(_\dp\d\d)?")
RESISTOR_ENDS = {"high": ("rhead", "rbody"), "xhigh": ("rend1", "rend2")}

# Capacitors carry no charge over whole cycles, so they draw nothing on average
KIT_CAPACITOR = re.compile(r"sky130_fd_pr__cap_(mim_m3_[12]|var_lvt|var_hvt)")

GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Branch:
    """One device current at a net.

    A transistor's current is its channel current, which ngspice gives as a magnitude, so it enters the net's
    terminal when the net stands above the far terminal. A resistor's current is signed, into the net's terminal
    times `sign`.
    """
    current: str
    near: str = ""
    far: str = ""
    sign: float = 1.0

    def vectors(self):
        return [self.current] + [f"v({node})" for node in (self.near, self.far) if node not in GROUND and node]


def subcircuits(text):
    """Each .subckt of a netlist as name -> (ports, element lines), continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    current = None
    for line in joined.splitlines():
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    return cells


def _node(path, nodes, net):
    """Deck-level name of a net of the instance at `path`: a port through `nodes`, an inner net under the path."""
    if net in nodes:
        return nodes[net]
    if net.lower() in GROUND:
        return "0"
    return f"{path}.{net}".lower()


def instance_nodes(top, parent, instance, nodes, path, netlist):
    """Cell of `instance` inside `parent` and the deck node of each of its ports.

    top holds `parent` and netlist the instance's cell, both as netlist text; nodes maps the parent's ports to
    their deck nodes, and path is the parent's instance path.
    """
    parents = subcircuits(top)
    if parent not in parents:
        raise ValueError(f"no .subckt {parent} in the top netlist")
    ports, lines = parents[parent]
    for words in lines:
        if words[0].lower() == instance.lower():
            pins = [word for word in words[1:] if "=" not in word]
            cell, pins = pins[-1], pins[:-1]
            cells = subcircuits(netlist)
            if cell not in cells:
                raise ValueError(f"no .subckt {cell} in the netlist")
            inner_ports = cells[cell][0]
            if len(inner_ports) != len(pins):
                raise ValueError(f"{instance} has {len(pins)} nodes, {cell} has {len(inner_ports)} ports")
            outer = {port: nodes[port] for port in ports if port in nodes}
            return cell, {port: _node(path.lower(), outer, pin) for port, pin in zip(inner_ports, pins)}
    raise ValueError(f"no instance {instance} in {parent}")


def branches(netlist, cell, net, path, nodes):
    """Device currents of `cell`, instanced at `path` (such as "xpll.xvreg"), at its port `net`.

    nodes maps each port of the cell to its node in the deck ("0" for ground). Subcircuits of the netlist inside the
    cell are followed. Transistor gates and bodies are left out (their leakage is under a nanoampere), and so are
    capacitors. Anything else on the net raises, since its current would go uncounted.
    """
    cells = subcircuits(netlist)
    if cell not in cells:
        raise ValueError(f"no .subckt {cell} in the netlist")
    ports, _ = cells[cell]
    if net not in ports:
        raise ValueError(f"{cell} has no port {net}")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ValueError(f"{cell}: no node for ports {missing}")
    return _branches(cells, cell, path.lower(), {port: nodes[port].lower() for port in ports}, nodes[net].lower())


def _branches(cells, cell, path, nodes, target):
    found = []
    for words in cells[cell][1]:
        name = words[0].lower()
        kind = name[0]
        pins = [word for word in words[1:] if "=" not in word]
        if kind == "c":
            continue
        if kind == "r":
            ends = [_node(path, nodes, pin) for pin in pins[:2]]
            for end, sign in zip(ends, (1.0, -1.0)):
                if end == target:
                    found.append(Branch(f"@r.{path}.{name}[i]", sign=sign))
            continue
        if kind != "x":
            if target in (_node(path, nodes, pin) for pin in pins):
                raise ValueError(f"{cell}: no current for {words[0]} on {target}")
            continue
        model, pins = pins[-1], pins[:-1]
        at = [_node(path, nodes, pin) for pin in pins]
        if target not in at:
            continue
        fet = KIT_FET.fullmatch(model)
        resistor = KIT_RESISTOR.fullmatch(model)
        if fet:
            drain, _, source = at[:3]
            current = f"@m.{path}.{name}.m{model.lower()}[id]"
            if drain == target and source != target:
                found.append(Branch(current, near=drain, far=source))
            elif source == target and drain != target:
                found.append(Branch(current, near=source, far=drain))
        elif resistor:
            inner = f"{path}.{name}.x0" if resistor.group(2) else f"{path}.{name}"
            for end, element, sign in zip(at[:2], RESISTOR_ENDS[resistor.group(1)], (1.0, -1.0)):
                if end == target:
                    found.append(Branch(f"@r.{inner}.{element}[i]", sign=sign))
        elif KIT_CAPACITOR.fullmatch(model):
            continue
        elif model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(pins):
                raise ValueError(f"{cell}: {words[0]} has {len(pins)} nodes, {model} has {len(inner_ports)} ports")
            found += _branches(cells, model, f"{path}.{name}", dict(zip(inner_ports, at)), target)
        else:
            raise ValueError(f"{cell}: no current for {words[0]} ({model}) on {target}")
    return found


def _voltage(wave, node, shape):
    if node in GROUND:
        return np.zeros(shape)
    return np.asarray(wave[f"v({node})"], dtype=float)


def drawn(wave, found):
    """Current that the branches draw from their net at each time point, positive into the devices."""
    if not found:
        raise ValueError("no device currents at the net")
    shape = np.shape(wave["time"])
    total = np.zeros(shape)
    for branch in found:
        current = np.asarray(wave[branch.current], dtype=float)
        if branch.near:
            above = np.sign(_voltage(wave, branch.near, shape) - _voltage(wave, branch.far, shape))
            total += above * np.abs(current)
        else:
            total += branch.sign * current
    return total


def split(t, total_mw, vdd, rail, ring_out, vreg_in, dcbuf_in, t0, t1):
    """Power of the ring, the regulator's own, dcbuf and the rest, in mW, over [t0, t1].

    ring_out is the current that the regulator delivers into the rail, vreg_in and dcbuf_in the currents that they
    draw from vdd, all on the time points t, and rail the rail's voltage there. The regulator's own power is its
    supply current less what it delivers, at vdd, so its dropout across the pass device falls in the rest, and
    power_dropout_mw gives that part of the rest.
    """
    ring = window_mean(t, np.asarray(ring_out, dtype=float) * rail, t0, t1)
    delivered = window_mean(t, ring_out, t0, t1)
    regulator = vdd * (window_mean(t, vreg_in, t0, t1) - delivered)
    buffer = vdd * window_mean(t, dcbuf_in, t0, t1)
    figures = {"power_ring_mw": 1e3 * ring, "power_vreg_mw": 1e3 * regulator, "power_dcbuf_mw": 1e3 * buffer}
    figures["power_rest_mw"] = total_mw - sum(figures.values())
    figures["power_dropout_mw"] = 1e3 * (vdd * delivered - ring)
    return figures
