#!/usr/bin/env python3
"""holdpll vco alone: ring wiring and the fastest band at the top of the window"""

import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Drop the bench folder from the path, where benches/model.py would hide the model package
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cli, vco  # noqa: E402
from meas import ngspice  # noqa: E402

F_GUESS = 1.0e9
RING_PAIRS = [("a0", "b0"), ("a1", "b1"), ("a2", "b2")]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """A SPICE value with its scale suffix (1.5f, 2e-15, 3meg) as a float."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        fields = line.lower().split()
        if fields[:2] == [".subckt", name]:
            inside, found = True, True
        elif inside and fields[:1] == [".ends"]:
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return lines


def wiring(text, nodes, cell="vco"):
    """Capacitance in fF that the extraction adds on each node, summed over its capacitors."""
    totals = {node: 0.0 for node in nodes}
    seen = set()
    for line in subcircuit_lines(text, cell):
        if not line[:1].lower() == "c":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"capacitor line without two nodes and a value: {line!r}")
        value = spice_number(fields[3]) * 1e15
        for node in set(fields[1:3]):
            if node in totals:
                totals[node] += value
                seen.add(node)
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise ValueError(f"no wiring capacitor on {', '.join(missing)}")
    return totals


def pair_difference(totals, pairs=RING_PAIRS):
    """Largest difference between the nodes of a pair, in fF, and that pair."""
    return max((abs(totals[a] - totals[b]), (a, b)) for a, b in pairs)


def main():
    started = time.monotonic()
    args = cli.parse("holdpll vco alone, fastest band at the top of the window")

    # Read each ring node's wiring from the extracted netlist
    nodes = [node for pair in RING_PAIRS for node in pair]
    try:
        totals = wiring(Path(args.netlist).read_text(), nodes)
    except (ValueError, OSError) as error:
        print(f"vco_alone: FAILED: wiring: {error}", file=sys.stderr)
        return 1
    for node in nodes:
        print(f"wiring_{node}_ff = {totals[node]:.3f}")
    difference, worst = pair_difference(totals)
    print(f"wiring_pair_diff_ff = {difference:.3f}")
    print(f"vco_alone: widest wiring difference on {worst[0]}/{worst[1]}", file=sys.stderr)

    # One point, planned from a guess and run again if the guess was far off
    pair = (vco.BANDS - 1, vco.VPOINTS[-1])
    try:
        found = vco.measure_planned(args.workdir, args.header, args.netlist, args.vdd, {pair: F_GUESS})
    except (ngspice.SimulationError, RuntimeError, ValueError, OSError) as error:
        print(f"vco_alone: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {found[pair] / 1e9:.4f}")
    print(f"vco_alone_seconds = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
