#!/usr/bin/env python3
"""holdpll vco alone: fastest band at the top of the control window"""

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


def main():
    started = time.monotonic()
    args = cli.parse("holdpll vco alone, fastest band at the top of the window")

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
