"""Control logic preset and host writes for the transistor loop"""

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loopdeck  # noqa: E402

BENCH = ROOT / "tests" / "cases" / "loop" / "loop_ctrl_tb.sv"
NAMES = loopdeck.OUTPUTS + loopdeck.BENCH_OUTPUTS

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


def run_wrapper(tmp_path, seq):
    """Levels of every output at 100 ps steps, decoded against the deck's preset."""
    parameters = {"BAND": seq.band, "ICP": seq.icp, "TRIM": seq.trim, "START_LOCKED": int(seq.locked),
                  "STANDBY_EDGE": seq.standby_edge, "RELEASE_EDGE": seq.release_edge,
                  "STOP_LOCKED_EDGES": seq.stop_locked_edges, "STOP_EDGE": seq.stop_edge,
                  "HOLDOVER_PS": loopdeck.holdover_ps(seq), "TRIM_STEP_EDGE": seq.trim_step_edge}
    command = ["iverilog", "-g2012", "-s", "loop_ctrl_tb", "-o", "tb.vvp"]
    for key, value in parameters.items():
        command += ["-P", f"loop_ctrl_tb.{key}={value}"]
    subprocess.run(command + [str(BENCH), str(loopdeck.LOGIC), str(loopdeck.RTL)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True,
                            text=True).stdout
    rows = re.findall(rf"^sample (\d+) ([01]{{{len(NAMES)}}})$", output, re.MULTILINE)
    assert len(rows) == 12000, output[-2000:]
    preset = loopdeck.preset_levels(seq)
    times = np.array([int(step) * 100e-12 for step, _ in rows])
    levels = {name: np.array([int(bits[i]) ^ preset.get(name, 0) for _, bits in rows])
              for i, name in enumerate(NAMES)}
    return times, levels


def at(times, levels, moment):
    index = int(np.searchsorted(times, moment - 1e-13))
    return {name: int(values[index]) for name, values in levels.items()}


def changes(times, levels, name):
    """Times at which an output changes, with the level it takes."""
    values = levels[name]
    index = np.nonzero(np.diff(values))[0] + 1
    return [(float(times[i]), int(values[i])) for i in index]


def code(levels, name, bits=4):
    return sum(levels[f"{name}{i}"] << i for i in range(bits))


@pytest.mark.parametrize("band, icp, trim", [(11, 7, 93), (4, 12, 200)])
def test_gain_preset_and_release_order(tmp_path, band, icp, trim):
    seq = loopdeck.Sequence(band=band, icp=icp, ratio=8, trim=trim)
    times, levels = run_wrapper(tmp_path, seq)
    print(f"gain preset, band {band}, code {icp}, trim {trim}")

    # Nothing moves before the first reference edge: the preset matches the deck's bridges
    before = at(times, levels, 0.9e-9)
    assert {name: before[name] for name in loopdeck.OUTPUTS} == loopdeck.preset_levels(seq)
    assert code(before, "band") == band and code(before, "icp") == icp

    # Edge 0 starts the oscillator, edge 1 resets the divider and drops the preset, edge 2 releases
    first = at(times, levels, 1.4e-9)
    assert first["vco_en"] == 1 and first["pre"] == 1 and first["div_rst"] == 0
    second = at(times, levels, 11.4e-9)
    assert second["pre"] == 0 and second["div_rst"] == 1 and second["pfd_rst"] == 1
    after = at(times, levels, 21.4e-9)
    assert after["pfd_rst"] == 0 and after["cp_en"] == 1 and after["div_rst"] == 0 and after["vco_en"] == 1
    assert code(after, "band") == band and code(after, "icp") == icp and after["bias_en"] == 1
    assert code(before, "trim", 8) == code(after, "trim", 8) == trim
    assert before["trim_fast"] == after["trim_fast"] == 0
    assert after["pre_sel2"] == after["pre_sel1"] == after["pre_sel0"] == 0
    assert loopdeck.release_time(seq) == loopdeck.logic_ref_edge(loopdeck.RELEASE_EDGE, seq)

    # The loop bench never stops its reference
    assert not levels["ref_stop"].any() and not levels["done"].any()


def standby_sequence():
    return loopdeck.Sequence(band=9, icp=6, ratio=8, ref_late=0.0, locked=True, vlock=0.8, standby_edge=5,
                             release_edge=27, stop_locked_edges=3, stop_edge=120, holdover=250e-9)


def test_locked_start(tmp_path):
    seq = standby_sequence()
    times, levels = run_wrapper(tmp_path, seq)
    print("locked start")

    # The operating point holds the stopped loop with the divider in reset, then lock rises alone
    start = at(times, levels, 0.4e-9)
    assert {name: start[name] for name in loopdeck.OUTPUTS} == loopdeck.preset_levels(seq)
    assert start["div_rst"] == 1 and start["vco_en"] == 0 and start["pre"] == 0 and start["lock"] == 0
    early = at(times, levels, 0.95e-9)
    assert early["lock"] == 1 and early["vco_en"] == 0 and early["div_rst"] == 1 and early["pfd_rst"] == 1

    # The falling edge at 1 ns releases the divider, rising edge 0 at 6 ns the oscillator, pump and PFD
    released = at(times, levels, 1.4e-9)
    assert released["div_rst"] == 0 and released["vco_en"] == 0
    running = at(times, levels, 6.4e-9)
    assert running["vco_en"] == 1 and running["cp_en"] == 1 and running["pfd_rst"] == 0 and running["lock"] == 1
    assert code(running, "band") == 9 and code(running, "icp") == 6
    assert changes(times, levels, "vco_en")[0] == pytest.approx((6.3e-9, 1), abs=0.11e-9)
    assert loopdeck.release_time(seq) == pytest.approx(6e-9)


def test_standby_exit_and_reference_stop(tmp_path):
    seq = standby_sequence()
    times, levels = run_wrapper(tmp_path, seq)
    print("standby write, release, relock and reference stop")
    edge = [loopdeck.logic_ref_edge(k, seq) for k in range(60)]

    # The write that lands on edge 5 enters standby on edge 6
    vco = changes(times, levels, "vco_en")
    assert [level for _, level in vco] == [1, 0, 1]
    assert vco[1][0] == pytest.approx(edge[6] + 0.3e-9, abs=0.11e-9)
    lock = changes(times, levels, "lock")
    assert lock[1] == pytest.approx((edge[6] + 0.3e-9, 0), abs=0.11e-9)

    # The release on edge 27 frees the divider on the falling edge after 28 and the oscillator on edge 29
    divider = changes(times, levels, "div_rst")
    assert divider[-2] == pytest.approx((edge[6] + 0.3e-9, 1), abs=0.11e-9)
    assert divider[-1] == pytest.approx((edge[28] + 5e-9 + 0.3e-9, 0), abs=0.11e-9)
    assert vco[2][0] == pytest.approx(edge[29] + 0.3e-9, abs=0.11e-9)

    # Lock 18 edges after the exit, the reference gated after three locked edges, lock lost within 14
    assert lock[2] == pytest.approx((edge[47] + 0.3e-9, 1), abs=0.11e-9)
    stop = changes(times, levels, "ref_stop")
    assert stop == [pytest.approx((edge[50] + 5e-9 + 0.3e-9, 1), abs=0.11e-9)]
    assert lock[3][1] == 0 and edge[50] < lock[3][0] < edge[50] + 14 * loopdeck.REF_PERIOD

    # The run ends the holdover's length after the last rising edge
    done = changes(times, levels, "done")
    assert done == [pytest.approx((edge[50] + 250e-9 + 0.3e-9, 1), abs=0.11e-9)]


@pytest.mark.parametrize("trim", [121, 127])
def test_trim_step_in_lock(tmp_path, trim):
    seq = dataclasses.replace(standby_sequence(), standby_edge=0, release_edge=0, stop_locked_edges=0, stop_edge=0,
                              holdover=0.0, trim=trim, trim_step_edge=8)
    times, levels = run_wrapper(tmp_path, seq)
    print(f"trim step from {trim} in lock")
    edge = loopdeck.logic_ref_edge(8, seq)

    # Every trim bit that differs between the codes moves once, 300 ps after edge 8, and nothing else moves
    assert code(at(times, levels, edge), "trim", 8) == trim
    assert code(at(times, levels, edge + 0.5e-9), "trim", 8) == trim + 1
    assert code(at(times, levels, times[-1]), "trim", 8) == trim + 1
    for bit in range(8):
        moved = changes(times, levels, f"trim{bit}")
        if (trim ^ (trim + 1)) >> bit & 1:
            assert moved == [pytest.approx((edge + 0.3e-9, (trim + 1) >> bit & 1), abs=0.11e-9)]
        else:
            assert moved == []
    assert code(at(times, levels, times[-1]), "band") == 9 and levels["lock"][-1] == 1
    assert [level for _, level in changes(times, levels, "vco_en")] == [1]

    # Without a step edge the code holds
    held = dataclasses.replace(seq, trim_step_edge=0)
    times, levels = run_wrapper(tmp_path, held)
    assert all(changes(times, levels, f"trim{bit}") == [] for bit in range(8))


def test_deck_sequence_guards():
    seq = standby_sequence()
    seq.droop = (100e-9, 102e-9, 1e-6)
    with pytest.raises(ValueError):
        loopdeck.droop_pwl(seq)
    seq.droop = (100e-9, 300e-9, 1e-6)
    assert loopdeck.droop_charge(seq) == pytest.approx(1e-6 * 199e-9)


def test_compile_fails_on_missing_source(tmp_path, monkeypatch):
    monkeypatch.setattr(loopdeck, "RTL", tmp_path / "absent.sv")
    with pytest.raises(ValueError):
        loopdeck.compile_logic(tmp_path, loopdeck.Sequence(band=3, icp=3))
