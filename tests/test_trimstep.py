"""Trim step in lock: paired runs and their difference"""

import dataclasses
import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopdeck, trimstep  # noqa: E402
from meas import edges, paired  # noqa: E402

PERIOD = 10e-9
VDD = 1.8


def settling(k):
    """Phase error of a locked start still settling from its kick, tens of ps."""
    return -30e-12 * np.exp(-k / 40) * np.cos(k / 9)


def response(k, step_edge, peak, cycles=15):
    """Difference that rises from zero after the step edge towards peak."""
    after = np.clip(k - step_edge, 0, None)
    return peak * (1 - np.exp(-after / cycles))


def runs(peak, edges=110, step_edge=8):
    """Reference and feedback edges of two runs that differ only by the response after the step edge."""
    k = np.arange(edges)
    refs = 6e-9 + 0.05e-9 + PERIOD * k
    held = (refs, refs + settling(k))
    stepped = (refs.copy(), refs + settling(k) + response(k, step_edge, peak))
    return held, stepped


def test_paired_difference_known_answer():
    print("difference of a known response after the step")
    held, stepped = runs(-0.42e-12)
    times, changed, unchanged, skew = paired.paired_errors(stepped, held, PERIOD, 6.5e-9, 1.2e-6)
    assert times.size == 109 and np.all(skew == 0)
    found = paired.step_difference(times, changed, unchanged, 86.3e-9, 20)
    print(found)
    assert found["before_s"] == 0
    assert found["peak_s"] == pytest.approx(-0.42e-12 * (1 - np.exp(-101 / 15)), rel=1e-9)
    assert found["peak_after_s"] == pytest.approx(6.05e-9 + 109 * PERIOD - 86.3e-9, abs=1e-12)
    assert found["final_s"] == pytest.approx(-0.42e-12, rel=0.01)
    assert 0 <= found["growth_s"] < 0.01 * 0.42e-12

    # The figure is the difference, not either run's error, which the settling keeps at tens of ps
    assert np.max(np.abs(changed)) > 10e-12


def test_swapped_runs_give_the_same_magnitude():
    print("both orders of the two runs")
    for peak in (+0.3e-12, -0.3e-12):
        held, stepped = runs(peak)
        one = paired.step_difference(*paired.paired_errors(stepped, held, PERIOD, 6.5e-9, 1.2e-6)[:3], 86.3e-9, 20)
        other = paired.step_difference(*paired.paired_errors(held, stepped, PERIOD, 6.5e-9, 1.2e-6)[:3], 86.3e-9, 20)
        assert one["peak_s"] == pytest.approx(-other["peak_s"], rel=1e-9)
        assert np.sign(one["peak_s"]) == np.sign(peak)
        assert one["growth_s"] == pytest.approx(other["growth_s"], abs=1e-18)


def test_larger_lobe_is_the_peak_in_either_order():
    print("peak picks the larger lobe")
    times = 6e-9 + PERIOD * np.arange(80)
    for first, second in ((+0.2e-12, -0.5e-12), (+0.5e-12, -0.2e-12)):
        changed = np.zeros(80)
        changed[20], changed[50] = first, second
        found = paired.step_difference(times, changed, np.zeros(80), 86.3e-9, 10)
        larger = first if abs(first) > abs(second) else second
        assert found["peak_s"] == pytest.approx(larger)


def test_growth_shows_a_window_too_short():
    print("a difference still growing at the window's end")
    times = 6e-9 + PERIOD * np.arange(60)
    ramp = np.where(times > 86.3e-9, -(times - 86.3e-9) * 1e-5, 0.0)
    found = paired.step_difference(times, ramp, np.zeros(60), 86.3e-9, 10)
    assert found["growth_s"] == pytest.approx(10 * PERIOD * 1e-5, rel=1e-9)
    assert found["peak_s"] == pytest.approx(ramp[-1])

    # A response that has turned back shows a negative growth, also when its peak lies on the other side
    turned = np.where(times > 86.3e-9, -(times - 86.3e-9) * 1e-5 * np.exp(-(times - 86.3e-9) / 100e-9), 0.0)
    assert paired.step_difference(times, turned, np.zeros(60), 86.3e-9, 10)["growth_s"] < 0
    turned[10] = +0.5e-12
    found = paired.step_difference(times, turned, np.zeros(60), 86.3e-9, 10)
    assert found["peak_s"] == pytest.approx(+0.5e-12) and found["growth_s"] < 0


def test_runs_that_differ_before_the_step_show_it():
    held, stepped = runs(-0.3e-12, step_edge=3)
    times, changed, unchanged, _ = paired.paired_errors(stepped, held, PERIOD, 6.5e-9, 1.2e-6)
    found = paired.step_difference(times, changed, unchanged, 86.3e-9, 20)
    assert found["before_s"] == pytest.approx(0.3e-12 * (1 - np.exp(-5 / 15)), rel=1e-9)


def test_missing_or_moved_edges_raise():
    print("edges missing in one run")
    held, stepped = runs(-0.3e-12)

    # A feedback edge missing in either run
    for which in (0, 1):
        pair = [held, stepped]
        refs, fbs = pair[which]
        pair[which] = (refs, np.delete(fbs, 40))
        with pytest.raises(ValueError, match="no feedback edge"):
            paired.paired_errors(pair[1], pair[0], PERIOD, 6.5e-9, 1.2e-6)

    # A reference edge missing, or the references not one source
    with pytest.raises(ValueError, match="reference edges"):
        paired.paired_errors(stepped, (np.delete(held[0], 50), held[1]), PERIOD, 6.5e-9, 1.2e-6)
    with pytest.raises(ValueError, match="differ"):
        paired.paired_errors(stepped, (held[0] - 3e-9, held[1]), PERIOD, 6.5e-9, 1.2e-6)
    with pytest.raises(ValueError):
        paired.paired_errors(stepped, held, PERIOD, 2e-6, 3e-6)

    # Too few edges after the step, or none before it
    times, changed, unchanged, _ = paired.paired_errors(stepped, held, PERIOD, 6.5e-9, 1.2e-6)
    with pytest.raises(ValueError):
        paired.step_difference(times, changed, unchanged, times[-30], 20)
    with pytest.raises(ValueError):
        paired.step_difference(times, changed, unchanged, 1e-9, 20)
    with pytest.raises(ValueError):
        paired.step_difference(times, changed[:-1], unchanged, 86.3e-9, 20)
    bad = changed.copy()
    bad[60] = np.nan
    with pytest.raises(ValueError):
        paired.step_difference(times, bad, unchanged, 86.3e-9, 20)


def square(t, rises, vdd=VDD, edge=20e-12):
    """Clock with linear edges of `edge`, rising at each of rises, high for half a period."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge, 0, 1)
        down = np.clip((t - rise - PERIOD / 2) / edge, 0, 1)
        v += vdd * (up - down)
    return v


def write_wave(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_run_edges_reads_the_file_and_raises_on_a_bad_one(tmp_path):
    print("wrdata of one run: good, missing, garbled, lacking a column")
    t = np.arange(0, 60e-9, 5e-12)
    rises = 6e-9 + PERIOD * np.arange(5)
    wave = {"time": t, "v(ref)": square(t, rises), "v(fb)": square(t, rises + 12e-12)}
    write_wave(tmp_path / "loop.txt", wave)
    _, refs, fbs = paired.run_edges(tmp_path / "loop.txt", VDD)
    assert refs == pytest.approx(rises + 10e-12, abs=1e-15)
    assert fbs - refs == pytest.approx(np.full(5, 12e-12), abs=1e-15)

    with pytest.raises(FileNotFoundError):
        paired.run_edges(tmp_path / "absent.txt", VDD)
    (tmp_path / "garbled.txt").write_text("time v(ref) v(fb)\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(ValueError):
        paired.run_edges(tmp_path / "garbled.txt", VDD)
    (tmp_path / "cut.txt").write_text("time v(ref) v(fb)\n0 0 0\n1e-9 0\n")
    with pytest.raises(ValueError):
        paired.run_edges(tmp_path / "cut.txt", VDD)
    del wave["v(fb)"]
    write_wave(tmp_path / "nofb.txt", wave)
    with pytest.raises(ValueError, match="v\\(fb\\)"):
        paired.run_edges(tmp_path / "nofb.txt", VDD)


def test_cycle_means_of_a_ramp():
    t = np.linspace(0, 100e-9, 20001)
    wave = {"time": t, "v(x)": 1.0 + 1e6 * t}
    means = paired.cycle_means(wave, "v(x)", [10e-9, 20e-9, 40e-9])
    assert means == pytest.approx([1.015, 1.030], abs=1e-9)
    with pytest.raises(ValueError):
        paired.cycle_means(wave, "v(y)", [10e-9, 20e-9])
    with pytest.raises(ValueError):
        paired.cycle_means(wave, "v(x)", [20e-9, 10e-9])


# Bench arithmetic and the measurement on two synthetic runs

def fake_start(trim=121):
    return SimpleNamespace(band=12, code=6, vlock=0.86, ratio=8, pair=("low", "high"), cal_fail=False, trim=trim)


def test_stepped_bits_and_plan():
    assert trimstep.stepped_bits(121) == ["trim0", "trim1"]
    assert trimstep.stepped_bits(127) == [f"trim{bit}" for bit in range(8)]
    assert trimstep.stepped_bits(0) == ["trim0"]
    with pytest.raises(ValueError):
        trimstep.stepped_bits(255)
    with pytest.raises(ValueError):
        trimstep.plan(fake_start(255))
    seq = trimstep.plan(fake_start())
    assert seq.locked and seq.trim == 121 and seq.trim_step_edge == 0 and seq.stop_edge == 0
    assert seq.stop > loopdeck.logic_ref_edge(trimstep.STEP_EDGE + trimstep.WINDOW_CYCLES, seq)
    assert seq.stop - loopdeck.logic_ref_edge(trimstep.STEP_EDGE, seq) < 1.1e-6
    assert seq.max_step == trimstep.MAX_STEP < loopdeck.MAX_STEP


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_deck_takes_the_step_edge_and_the_time_step(tmp_path):
    seq = dataclasses.replace(trimstep.plan(fake_start()), trim_step_edge=trimstep.STEP_EDGE)
    loopdeck.write_logic_deck(tmp_path / "stepped.sp", "header.spice", "cells.spice", seq, VDD, ["v(trim0)"])
    text = (tmp_path / "stepped.sp").read_text()
    assert re.search(rf"^\.tran 10p {seq.stop:.6e} 0 1e-11$", text, re.MULTILINE)
    assert "v(trim0)" in re.search(r"^save .*$", text, re.MULTILINE).group(0)
    (tmp_path / "held").mkdir()
    loopdeck.write_logic_deck(tmp_path / "held" / "held.sp", "header.spice", "cells.spice",
                              dataclasses.replace(seq, max_step=loopdeck.MAX_STEP), VDD)
    assert re.search(r"^\.tran 10p \S+ 0 2.5e-11$", (tmp_path / "held" / "held.sp").read_text(), re.MULTILINE)


def synthetic_runs(seq, peak, rail_slope, dac_step, stepped_trim=True):
    """Two runs on a 2 ps grid: the stepped one's feedback moves by response(), its rail ramps, its DAC steps."""
    edges = trimstep.STEP_EDGE + trimstep.WINDOW_CYCLES + 1
    k = np.arange(edges)
    rises = np.array([loopdeck.logic_ref_edge(i, seq) for i in k])
    t = np.arange(0, seq.stop, 2e-12)
    step = loopdeck.logic_ref_edge(trimstep.STEP_EDGE, seq) + 0.3e-9
    ramp = np.clip(t - step, 0, None)
    common = {"time": t, "v(ref)": square(t, rises), "v(xpll.vring)": 1.25 + 0.4e-3 * np.sin(t / 37e-9),
              "v(xpll.xvreg.vref)": np.full_like(t, 1.25), "v(xpll.xvreg.dac)": np.full_like(t, 1.25),
              "v(trim0)": np.full_like(t, VDD), "v(trim1)": np.zeros_like(t)}
    held = dict(common, **{"v(fb)": square(t, rises + settling(k))})
    stepped = dict(common, **{"v(fb)": square(t, rises + settling(k) + response(k, trimstep.STEP_EDGE, peak, cycles=8))})
    stepped["v(xpll.vring)"] = common["v(xpll.vring)"] + rail_slope * ramp
    stepped["v(xpll.xvreg.vref)"] = common["v(xpll.xvreg.vref)"] + rail_slope * ramp
    stepped["v(xpll.xvreg.dac)"] = common["v(xpll.xvreg.dac)"] + dac_step * (t > step)
    if stepped_trim:
        stepped["v(trim0)"] = VDD * np.clip(1 - (t - step) / 50e-12, 0, 1)
        stepped["v(trim1)"] = VDD * np.clip((t - step) / 50e-12, 0, 1)
    return {"held": held, "stepped": stepped}


def edges_of(waves_by_run):
    return {name: tuple(edges.crossings(wave["time"], wave[node], VDD / 2, "rise") for node in ("v(ref)", "v(fb)"))
            for name, wave in waves_by_run.items()}


def test_measure_two_synthetic_runs():
    print("bench measurement on two synthetic runs")
    seq = trimstep.plan(fake_start())
    waves_by_run = synthetic_runs(seq, peak=-0.5e-12, rail_slope=10.0, dac_step=1.2e-3)
    figures, series = trimstep.measure(waves_by_run, edges_of(waves_by_run), seq, VDD)
    print(figures)
    step = loopdeck.logic_ref_edge(trimstep.STEP_EDGE, seq) + 0.3e-9
    assert figures["step_ns"] == pytest.approx(step * 1e9 + 0.025, abs=1e-3)
    assert figures["step_after_edge_ns"] == pytest.approx(0.325, abs=1e-3)
    assert figures["phase_ps"] == pytest.approx(0.5, rel=0.01)
    assert figures["phase_signed_ps"] == pytest.approx(-0.5, rel=0.01)
    assert figures["phase_before_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["phase_settled"] is True
    assert figures["reference_skew_ps"] == pytest.approx(0, abs=1e-6)

    # Rail ramp of 10 uV/us over the window: the cycle means move by about 10 uV in the stepped run only
    window = loopdeck.logic_ref_edge(trimstep.STEP_EDGE + trimstep.WINDOW_CYCLES, seq) - step
    assert figures["rail_difference_uv"] == pytest.approx(10.0 * window * 1e6, rel=0.02)
    assert figures["rail_move_stepped_uv"] - figures["rail_move_held_uv"] == pytest.approx(
        figures["rail_difference_uv"], abs=1e-6)
    assert figures["reference_difference_uv"] == pytest.approx(figures["rail_difference_uv"], rel=1e-6)
    assert figures["dac_difference_mv"] == pytest.approx(1.2, abs=1e-6)
    assert series["time_s"].size == series["phase_difference_s"].size == series["rail_difference_v"].size


def test_measure_raises_when_the_step_is_missing_or_in_the_wrong_run():
    seq = trimstep.plan(fake_start())
    waves_by_run = synthetic_runs(seq, peak=-0.5e-12, rail_slope=10.0, dac_step=1.2e-3, stepped_trim=False)
    with pytest.raises(ValueError, match="no trim port"):
        trimstep.measure(waves_by_run, edges_of(waves_by_run), seq, VDD)
    waves_by_run = synthetic_runs(seq, peak=-0.5e-12, rail_slope=10.0, dac_step=1.2e-3)
    swapped = {"held": waves_by_run["stepped"], "stepped": waves_by_run["held"]}
    with pytest.raises(ValueError, match="without the step"):
        trimstep.measure(swapped, edges_of(swapped), seq, VDD)
