"""ngspice runs"""

import contextlib
import re
import subprocess
import sys
from pathlib import Path

# Stop only a hung run. The bench limits of the sign-off configuration are shorter, so this never ends a run that
# signoff would wait for.
SAFETY_TIMEOUT = 6 * 3600

# Runs at once in this process. A bench that runs decks from several threads sets a semaphore here, and None leaves
# the runs unbounded.
SLOTS = None

FAILURES = [
    re.compile(r"^\s*Error\b"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Timestep too small"),
]


# Let ngspice's last fallback for an operating point, a transient from the start, run 2 ms in 5 us steps, so the
# regulator's 120 us reference filter charges before the point is taken. The default 10 us leaves the rail regulated
# to a half-charged reference.
OP_BY_TRANSIENT = "optran 1 1 1 5u 2m 0"


# Icarus in d_cosim can't go back with a rejected time step, and says so
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")


class SimulationError(RuntimeError):
    pass


def reversals(output):
    """How far back, in seconds, each rejected time step took ngspice behind the Verilog's time."""
    found = []
    for line in output.splitlines():
        match = REVERSAL.match(line.strip())
        if match:
            found.append(float(match.group(1)) - float(match.group(2)))
    return found


# A node voltage in the output of `print all` after `op`: lower-case node names, branch currents hold a '#'
NODE_VALUE = re.compile(r"^([a-z0-9_][a-z0-9_.]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)
NODESETS_A_LINE = 6


def operating_point(path):
    """Node voltages from a `print all` file of an operating point, as a dict of floats."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        match = NODE_VALUE.match(line.strip())
        if match:
            nodes[match.group(1).lower()] = float(match.group(2))
    if not nodes:
        raise SimulationError(f"{path}: no node voltage in the operating point")
    return nodes


def control_start(lines, path):
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise ValueError(f"{path}: {len(starts)} control blocks, node sets need one")
    return starts[0]


def add_nodesets(path, nodesets):
    """Write .nodeset lines into a deck just before its control block."""
    lines = Path(path).read_text().splitlines()
    start = control_start(lines, path)
    Path(path).write_text("\n".join(lines[:start] + list(nodesets) + lines[start:]) + "\n")


def prime(deck, workdir, log):
    """Node sets from an operating point of a deck's own circuit, written into the deck before its control block.

    A deck that runs many analyses of one circuit pays for ngspice's gmin and source stepping in each of them
    when Newton's method can't find the operating point from zero. Started from the circuit's own operating point,
    each analysis converges in a few iterations. The operating point is that of the netlist as written, before the
    control block alters anything. When ngspice finds none, the deck is left as it was and a note says so.
    Returns the .nodeset lines, empty when there are none.
    """
    workdir = Path(workdir)
    path = workdir / deck
    lines = path.read_text().splitlines()
    head = lines[:control_start(lines, path)]
    stem = Path(deck).stem
    (workdir / f"{stem}_op.sp").write_text("\n".join(
        head + [".control", "set num_threads=1", OP_BY_TRANSIENT, "op", f"print all > {stem}_op.txt", ".endc", ".end",
                ""]))
    try:
        run(f"{stem}_op.sp", workdir, log)
    except SimulationError as error:
        print(f"ngspice: no operating point to prime {deck} ({error}); it runs without node sets",
              file=sys.stderr, flush=True)
        return []
    nodes = operating_point(workdir / f"{stem}_op.txt")
    pairs = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    nodesets = ["* node sets from the operating point of this circuit, written by the bench's priming run"]
    nodesets += [".nodeset " + " ".join(pairs[i:i + NODESETS_A_LINE]) for i in range(0, len(pairs), NODESETS_A_LINE)]
    add_nodesets(path, nodesets)
    return nodesets


# Node sets of each circuit primed in this process, by the caller's key
PRIMED = {}


def run(deck, workdir, log, timeout=SAFETY_TIMEOUT, tolerate=(), prime_key=None):
    """Run `ngspice -b deck` in workdir, write its output to log and return it.

    The timeout only stops a hung run. Raises SimulationError on a non-zero
    exit or on any line that reports a failed simulation, except lines that
    match a pattern in tolerate, which the caller judges. With a prime_key, the
    deck gets node sets from its circuit's operating point (see prime), found once
    for each key: decks that share a key must hold the same circuit.
    """
    workdir = Path(workdir)
    deck = Path(deck)
    if not (workdir / deck).is_file():
        raise FileNotFoundError(f"no deck {workdir / deck}")
    if prime_key is not None:
        if prime_key in PRIMED:
            add_nodesets(workdir / deck, PRIMED[prime_key])
        else:
            PRIMED[prime_key] = prime(deck, workdir, Path(log).with_name(f"{deck.stem}_op.log"))
    try:
        with SLOTS if SLOTS is not None else contextlib.nullcontext():
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                                    text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or ""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        Path(log).write_text(partial)
        raise SimulationError(f"{deck}: ngspice still running after {timeout} s") from None
    output = result.stdout + result.stderr
    Path(log).write_text(output)

    # Scan the log, since ngspice exits 0 after errors in a control block
    bad = [line.strip() for line in output.splitlines()
           if any(p.search(line) for p in FAILURES) and not any(p.match(line.strip()) for p in tolerate)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or "no error line"
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}: {detail} (log {log})")
    return output
