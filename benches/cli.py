"""Command line of the block benches"""

import argparse
import os
from pathlib import Path


def parse(description, corner=False):
    """Header, netlist, run folder and supply, from the options or from signoff's environment."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    if corner:
        parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "dev"))
    args = parser.parse_args()
    for name in ("header", "netlist", "workdir"):
        if not getattr(args, name):
            parser.error(f"--{name} is needed outside signoff")
    for name in ("header", "netlist"):
        if not Path(getattr(args, name)).is_file():
            parser.error(f"no file {getattr(args, name)}")
    return args
