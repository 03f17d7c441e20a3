"""ngspice runs"""

import re
import subprocess
from pathlib import Path

# Stop only a hung run. The bench limits of the sign-off configuration are shorter, so this never ends a run that
# signoff would wait for.
SAFETY_TIMEOUT = 6 * 3600

FAILURES = [
    re.compile(r"^\s*Error\b"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Timestep too small"),
]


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


def run(deck, workdir, log, timeout=SAFETY_TIMEOUT, tolerate=()):
    """Run `ngspice -b deck` in workdir, write its output to log and return it.

    The timeout only stops a hung run. Raises SimulationError on a non-zero
    exit or on any line that reports a failed simulation, except lines that
    match a pattern in tolerate, which the caller judges.
    """
    workdir = Path(workdir)
    deck = Path(deck)
    if not (workdir / deck).is_file():
        raise FileNotFoundError(f"no deck {workdir / deck}")
    try:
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
