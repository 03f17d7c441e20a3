"""Tests of the layout plot script"""

import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "plot.py"

# Cell "chip" of 20 x 11 um on diff, poly, met1, met3, capm and met4, cell "tall" of 10 x 40 um
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
chip = layout.create_cell("chip")
for layer, box in [((65, 20), (0, 0, 20, 4)), ((66, 20), (9, -1, 10, 5)), ((68, 20), (0, 5, 20, 6)),
                   ((70, 20), (2, 6.5, 18, 10)), ((89, 44), (3, 7, 17, 9.5)), ((71, 20), (2.5, 6.8, 17.5, 9.8))]:
    chip.shapes(layout.layer(*layer)).insert(db.DBox(*box))
tall = layout.create_cell("tall")
tall.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 40))
layout.write(sys.argv[1])
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set; it must name a python with the klayout module"
    check = subprocess.run([exe, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    assert check.returncode == 0, f"{exe} cannot import klayout: {check.stderr.strip()}"
    return exe


def plot(*args):
    print("running plot.py", *args)
    return subprocess.run([python_exe(), str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()[:24]
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "tiny.gds"
    made = subprocess.run([python_exe(), "-c", MAKE_GDS, str(path)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return path


# Images

def test_plot_wide_cell(gds, tmp_path):
    png = tmp_path / "chip.png"
    run = plot(gds, png, "--cell", "chip", "--width", 800)
    assert run.returncode == 0, run.stderr
    assert "wrote" in run.stderr

    # Frame of 21.2 x 12.2 um after the 3% margin
    width, height = png_size(png)
    assert width == 800
    assert height == pytest.approx(800 * 12.2 / 21.2, abs=1)
    assert 1000 < png.stat().st_size < 300 * 1024


def test_plot_tall_cell_keeps_height_limit(gds, tmp_path):
    png = tmp_path / "tall.png"
    run = plot(gds, png, "--cell", "tall")
    assert run.returncode == 0, run.stderr

    # Frame of 12.4 x 42.4 um, height capped at 1200 px
    width, height = png_size(png)
    assert height == 1200
    assert width == pytest.approx(1200 * 12.4 / 42.4, abs=1)


# Faults

def test_missing_gds_fails(tmp_path):
    png = tmp_path / "none.png"
    run = plot(tmp_path / "absent.gds", png)
    assert run.returncode != 0
    assert "absent.gds" in run.stderr
    assert not png.exists()


def test_missing_cell_fails(gds, tmp_path):
    png = tmp_path / "none.png"
    run = plot(gds, png, "--cell", "vco")
    assert run.returncode != 0
    assert "cell vco is not in the layout" in run.stderr
    assert not png.exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    run = plot(garbled, tmp_path / "none.png")
    assert run.returncode != 0
    assert "cannot read" in run.stderr


def test_several_top_cells_need_a_name(gds, tmp_path):
    run = plot(gds, tmp_path / "none.png")
    assert run.returncode != 0
    assert "chip, tall" in run.stderr
