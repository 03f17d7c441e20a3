"""Tests of the oscillator layout script's schematic reader"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "vco.py"

READ = """
import json, sys
sys.path.insert(0, sys.argv[1])
import vco
print(json.dumps(vco.read_sizes(sys.argv[2])))
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set; it must name a python with the klayout module"
    return exe


def read_sizes(path):
    print("reading sizes of", path)
    return subprocess.run([python_exe(), "-c", READ, str(ROOT / "layout"), str(path)], capture_output=True, text=True)


def test_sizes_from_instances(tmp_path):
    path = tmp_path / "vco.sp"
    path.write_text("* title\n.subckt vco a b vdd vss\n"
                    "XMpa0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 ad=1 as=1 $ note w=9 l=9\n"
                    "XCa0_0_0 a a_bit0 sky130_fd_pr__cap_mim_m3_1 w=1.38 l=2.5\n"
                    "Rload a b 1k\n.ends vco\n")
    run = read_sizes(path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == '{"Mpa0": [4.68, 0.15], "Ca0_0_0": [1.38, 2.5]}'


def test_no_devices_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* title\n.subckt vco a b\nRload a b 1k\n.ends vco\n")
    run = read_sizes(path)
    assert run.returncode != 0
    assert "no devices" in run.stderr


def test_missing_file_fails(tmp_path):
    assert read_sizes(tmp_path / "none.sp").returncode != 0


def test_device_missing_from_schematic_fails(tmp_path):
    text = (ROOT / "spice" / "vco.sp").read_text().splitlines()
    path = tmp_path / "vco.sp"
    path.write_text("\n".join(line for line in text if not line.startswith("XMpa1 ")) + "\n")
    print("drawing from a schematic without XMpa1")
    run = subprocess.run([python_exe(), str(SCRIPT), str(tmp_path / "vco.gds"), "--schematic", str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no device Mpa1" in run.stderr
    assert not (tmp_path / "vco.gds").exists()


def draw_from(tmp_path, text):
    path = tmp_path / "vco.sp"
    path.write_text(text)
    return subprocess.run([python_exe(), str(SCRIPT), str(tmp_path / "vco.gds"), "--schematic", str(path)],
                          capture_output=True, text=True)


def test_rings_drawn_as_mirror_images(tmp_path):
    print("drawing the schematic as it stands")
    run = draw_from(tmp_path, (ROOT / "spice" / "vco.sp").read_text())
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "vco.gds").stat().st_size > 0


@pytest.mark.parametrize("device", ["XMpb1 ", "XMhnb0 ", "XMxpa2 ", "XMpa0en "])
def test_unmatched_ring_fails(tmp_path, device):
    print(f"drawing a schematic where {device.strip()} is wider than its partner")
    lines = (ROOT / "spice" / "vco.sp").read_text().splitlines()
    changed = [line.replace(" w=", " w=1", 1) if line.startswith(device) else line for line in lines]
    assert changed != lines
    run = draw_from(tmp_path, "\n".join(changed) + "\n")
    assert run.returncode != 0
    assert "not the mirror image" in run.stderr
    assert not (tmp_path / "vco.gds").exists()
