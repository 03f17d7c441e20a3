"""Control logic preset for the transistor loop"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loopdeck  # noqa: E402

BENCH = ROOT / "tests" / "cases" / "loop" / "loop_ctrl_tb.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


def run_preset(tmp_path, band, icp):
    seq = loopdeck.Sequence(band=band, icp=icp, ratio=8)
    command = ["iverilog", "-g2012", "-s", "loop_ctrl_tb", "-o", "tb.vvp",
               "-P", f"loop_ctrl_tb.BAND={band}", "-P", f"loop_ctrl_tb.ICP={icp}",
               str(BENCH), str(loopdeck.LOGIC), str(loopdeck.RTL)]
    subprocess.run(command, cwd=tmp_path, check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True,
                            text=True).stdout
    samples = dict(re.findall(r"^sample (\S+) ([01]{18})$", output, re.MULTILINE))
    assert len(samples) == 5, output
    preset = loopdeck.preset_levels(seq)
    levels = {}
    for moment, bits in samples.items():
        levels[moment] = {name: int(bit) ^ preset[name] for name, bit in zip(loopdeck.OUTPUTS, bits)}
    return levels


def code(levels, name):
    return sum(levels[f"{name}{i}"] << i for i in range(4))


@pytest.mark.parametrize("band, icp", [(11, 7), (4, 12)])
def test_preset_and_release_order(tmp_path, band, icp):
    levels = run_preset(tmp_path, band, icp)

    # Nothing moves before the first reference edge: the preset matches the deck's bridges
    before = levels["0.9"]
    assert before == loopdeck.preset_levels(loopdeck.Sequence(band=band, icp=icp))
    assert code(before, "band") == band and code(before, "icp") == icp

    # Edge 0 starts the oscillator, edge 1 resets the divider and drops the preset, edge 2 releases
    assert levels["1.2"]["vco_en"] == 1 and levels["1.2"]["pre"] == 1 and levels["1.2"]["div_rst"] == 0
    assert levels["11.2"]["pre"] == 0 and levels["11.2"]["div_rst"] == 1 and levels["11.2"]["pfd_rst"] == 1
    after = levels["21.2"]
    assert after["pfd_rst"] == 0 and after["cp_en"] == 1 and after["div_rst"] == 0 and after["vco_en"] == 1
    assert code(after, "band") == band and code(after, "icp") == icp and after["bias_en"] == 1
    assert loopdeck.RELEASE_EDGE == 2


def test_compile_fails_on_missing_source(tmp_path, monkeypatch):
    monkeypatch.setattr(loopdeck, "RTL", tmp_path / "absent.sv")
    with pytest.raises(ValueError):
        loopdeck.compile_logic(tmp_path, loopdeck.Sequence(band=3, icp=3))
