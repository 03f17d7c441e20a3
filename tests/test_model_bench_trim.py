"""Tests of the fine search in the product start, the hold figure and the gain at vmid"""

import math

import numpy as np
import pytest

from benches import model as bench
from benches import start
from benches import vco
from model import holdpll_model as hm

STEP = 1.003    # frequency ratio of one trim code


def exponential_line(f_search, step=STEP):
    return lambda code: f_search * step ** (code - hm.TRIM_SEARCH_CODE)


# Trim line and the fine search's codes

def test_trim_line_interpolates_in_log_frequency():
    print("three codes of an exponential line: exact at and between them, carried on along the end pieces")
    line_of = exponential_line(0.78e9)
    line = start.TrimLine({code: line_of(code) for code in (64, 128, 150)})
    for code in (0, 64, 100, 128, 140, 150, 255):
        assert line.frequency(code) == pytest.approx(line_of(code), rel=1e-12)

    # A bend between the codes: read along each piece, not along a single line
    bent = start.TrimLine({0: 1.0e9, 100: 1.1e9, 200: 1.3e9})
    assert bent.frequency(50) == pytest.approx(math.sqrt(1.0e9 * 1.1e9), rel=1e-12)
    assert bent.frequency(150) == pytest.approx(math.sqrt(1.1e9 * 1.3e9), rel=1e-12)
    assert bent.frequency(250) == pytest.approx(1.3e9 * math.sqrt(1.3 / 1.1), rel=1e-12)


@pytest.mark.parametrize("runs", [{128: 0.8e9}, {128: 0.8e9, 256: 0.9e9}, {128: 0.8e9, 192: 0.0},
                                  {128: 0.8e9, 192: float("nan")}, {128: 0.8e9, True: 0.9e9}])
def test_trim_line_garbled(runs):
    with pytest.raises(ValueError):
        start.TrimLine(runs)


def test_trim_line_rejects_a_code_out_of_range():
    line = start.TrimLine({64: 0.7e9, 192: 0.9e9})
    for code in (-1, 256, 12.5):
        with pytest.raises(ValueError):
            line.frequency(code)


@pytest.mark.parametrize("count, code", [(255, 192), (256, 192), (257, 64)])
def test_first_trim_code_follows_the_logic(count, code):
    assert start.first_trim_code(count) == code


def test_second_trim_code_meets_the_target():
    print("a band 3% slow at the search code on 0.3% a code: the line meets the target near code 138")
    line_of = exponential_line(0.97 * 0.8e9)
    runs = {128: line_of(128), 192: line_of(192)}
    assert start.second_trim_code(runs, 0.8e9) == round(128 + math.log(1 / 0.97) / math.log(STEP))

    # Falling toward the target from above, the guess lies below the search code
    line_of = exponential_line(1.02 * 0.8e9)
    runs = {64: line_of(64), 128: line_of(128)}
    assert start.second_trim_code(runs, 0.8e9) == round(128 - math.log(1.02) / math.log(STEP))


def test_second_trim_code_on_a_dead_trim_runs_the_mirror():
    print("the trim does not move the band: the other side of the search code runs instead")
    assert start.second_trim_code({128: 0.8e9, 192: 0.8001e9}, 0.81e9) == 64
    assert start.second_trim_code({64: 0.8e9, 128: 0.8001e9}, 0.81e9) == 192


def test_second_trim_code_never_repeats_a_run():
    line_of = exponential_line(0.8e9 / STEP ** 64)
    runs = {128: line_of(128), 192: line_of(192)}
    assert start.second_trim_code(runs, 0.8e9) in (191, 193)
    with pytest.raises(ValueError):
        start.second_trim_code({128: 0.8e9}, 0.8e9)
    with pytest.raises(ValueError):
        start.second_trim_code({128: 0.8e9, 192: -1.0}, 0.8e9)


@pytest.mark.parametrize("share", [0.97, 1.025])
def test_trim_fine_search_keeps_the_nearest_code(share):
    print(f"band {100 * (share - 1):+.1f}% at the search code: the kept code is the one counted nearest 256")
    line_of = exponential_line(share * 0.8e9)
    line = start.TrimLine({code: line_of(code) for code in (64, 128, 192)})
    found, visited = start.trim_fine_search(line, 8)
    counts = {code: hm.count_cycles(line_of(code), 8, hm.SEARCH_CYCLES) for code in range(256)}
    best = min(abs(count - 256) for count in counts.values())
    assert abs(found.count - 256) == best <= hm.FINE_TOLERANCE_COUNTS
    assert found.count == counts[found.code]
    assert visited[0] == (128, counts[128]) and (found.code, found.count) in visited


def test_fine_searches_run_three_codes_and_interpolate(monkeypatch, tmp_path):
    print("fine search on a band 3% slow: runs at codes 192 and about 138, the kept code as on every code")
    line_of = exponential_line(0.97 * 0.8e9, 1.0025)
    runs = []

    def measured(workdir, header, netlist, vdd, expected):
        runs.append(sorted(expected))
        return {key: line_of(key[2]) for key in expected}

    monkeypatch.setattr(vco, "measure_planned", measured)
    result = hm.SearchResult(9, hm.count_cycles(line_of(128), 8, hm.SEARCH_CYCLES), False, [])
    column = [line_of(128) * 1.08 ** (band - 9) for band in range(16)]
    found = start.fine_searches(tmp_path, "header", "netlist", 1.8, 0.85, column, {8: result})
    fine, visited, measured_runs = found[8]
    assert [key[2] for keys in runs for key in keys] == [192, round(128 + math.log(1 / 0.97) / math.log(1.0025))]
    assert all(key[:2] == (9, 0.85) for keys in runs for key in keys)
    assert sorted(measured_runs) == sorted([128, 192, runs[1][0][2]])
    exact, _ = start.trim_fine_search(start.TrimLine({code: line_of(code) for code in range(256)}), 8)
    assert fine.code == exact.code
    assert visited[0][0] == 128


# Band search on the bands it counts

@pytest.mark.parametrize("share", [0.995, 1.03])
def test_vmid_searches_run_only_the_counted_bands(monkeypatch, tmp_path, share):
    print("searches at both ratios on bands 7% apart: the same result as on every band, from fewer runs")
    column = [0.45e9 * 1.07 ** band * share for band in range(16)]
    decks = []

    def measured(workdir, header, netlist, vdd, expected):
        decks.append(sorted(band for band, _ in expected))
        for band, vctrl in expected:
            assert vctrl == 0.85 and 0.7 < expected[band, vctrl] / column[band] < 1.4
        return {key: column[key[0]] for key in expected}

    monkeypatch.setattr(vco, "measure_planned", measured)
    runs, results = start.vmid_searches(tmp_path, "header", "netlist", 1.8, 0.85, (6, 8))
    for ratio in (6, 8):
        full = start.search(column, ratio)
        assert (results[ratio].band, results[ratio].count, results[ratio].visited) == \
            (full.band, full.count, full.visited)
    assert decks[0] == [0, 15] and len(decks) <= 6 and decks[1] == [8]
    assert sorted(runs) == sorted({band for deck in decks for band in deck})
    assert len(runs) < 12
    assert all(runs[band] == column[band] for band in runs)


def test_band_runs_and_filled_column():
    runs = {0: 0.4e9, 8: 0.64e9, 15: 1.2e9}
    column = start.filled_column(runs)
    assert column[0] == 0.4e9 and column[8] == 0.64e9 and column[15] == 1.2e9
    assert column[4] == pytest.approx(math.sqrt(0.4e9 * 0.64e9))
    assert start.largest_step_counts({7: 1.0e9, 8: 1.08e9, 12: 1.5e9}) == pytest.approx(0.08 * 256)
    with pytest.raises(ValueError, match="did not run"):
        start.search({8: 0.8e9, 12: 1.0e9}, 8)
    for garbled in ({16: 1e9}, {3: -1.0}, {}, {True: 1e9}, [1e9] * 15):
        with pytest.raises(ValueError):
            start.band_runs(garbled)
    with pytest.raises(ValueError):
        start.planned_frequency({3: 1e9, 9: 2e9}, 12)
    with pytest.raises(ValueError):
        start.largest_step_counts({3: 1e9, 9: 2e9})


# Hold after a supply move

def straight_curve(f_mid, gain=0.26, vmid=0.85):
    volts = [0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2]
    return hm.TuningCurve(volts, [f_mid * (1 + gain * (v - vmid)) for v in volts])


def test_hold_factors_known():
    print("straight curve 0.5% slow at vmid: the residual and dead-band parts scale it to their lock points")
    curve = straight_curve(0.995 * 0.8e9)
    factors = bench.hold_factors(curve, 8, 0.85)
    assert factors["kept"] == 1.0
    assert factors["slow"] == pytest.approx(254 / 256 / 0.995)
    assert factors["fast"] == pytest.approx(258 / 256 / 0.995)
    assert factors["below"] == pytest.approx(1 / (0.995 * (1 - 0.26 * 0.05)))
    assert factors["above"] == pytest.approx(1 / (0.995 * (1 + 0.26 * 0.05)))


def test_supply_reach_known():
    print("window 0.74 to 0.85 GHz at the other supply, part on target: 6.25% up, 7.5% down")
    reach, supply, part, up, down = bench.supply_reach({"kept": 1.0}, {1.71: (0.74e9, 0.85e9)}, 0.8e9)
    assert (reach, supply, part) == (pytest.approx(6.25), 1.71, "kept")
    assert (up, down) == (pytest.approx(6.25), pytest.approx(7.5))


@pytest.mark.parametrize("order", [1, -1])
def test_supply_reach_both_directions(order):
    print("a low supply takes the reach up, a high supply the reach down; the worst is found in either order")
    ends = {1.71: (0.72e9, 0.81e9), 1.89: (0.795e9, 0.90e9)}
    factors = {"below": 0.99, "above": 1.01}
    reach, supply, part, up, down = bench.supply_reach(dict(list(factors.items())[::order]),
                                                       dict(list(ends.items())[::order]), 0.8e9)
    assert (supply, part) == (1.89, "above")
    assert reach == pytest.approx(100 * (1 - 1.01 * 0.795 / 0.8)) and down == reach
    reach, supply, part, up, down = bench.supply_reach({"below": 0.99}, dict(list(ends.items())[::order]), 0.8e9)
    assert (supply, part) == (1.71, "below")
    assert reach == pytest.approx(100 * (0.99 * 0.81 / 0.8 - 1)) and up == reach


def test_supply_reach_out_of_the_window_is_negative():
    reach, *_ = bench.supply_reach({"kept": 1.0}, {1.89: (0.81e9, 0.9e9)}, 0.8e9)
    assert reach == pytest.approx(-1.25)


@pytest.mark.parametrize("factors, ends, target", [
    ({}, {1.71: (0.7e9, 0.9e9)}, 0.8e9),
    ({"kept": 1.0}, {}, 0.8e9),
    ({"kept": 1.0}, {1.71: (0.9e9, 0.7e9)}, 0.8e9),
    ({"kept": 1.0}, {1.71: (float("nan"), 0.9e9)}, 0.8e9),
    ({"kept": 1.0}, {1.71: (0.7e9,)}, 0.8e9),
    ({"kept": -1.0}, {1.71: (0.7e9, 0.9e9)}, 0.8e9),
    ({"kept": 1.0}, {1.71: (0.7e9, 0.9e9)}, 0.0),
])
def test_supply_reach_garbled(factors, ends, target):
    with pytest.raises(ValueError):
        bench.supply_reach(factors, ends, target)


def test_header_at_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.spice\n.temp 125\n.param vdd=1.71\n")
    moved = bench.header_at_supply(header, 1.89, tmp_path / "hold" / "header.spice")
    assert moved.read_text() == "* ss\n.include models.spice\n.temp 125\n.param vdd=1.89\n"
    for text in ("* no supply\n.temp 27\n", ".param vdd=1.8\n.param vdd=1.8\n"):
        header.write_text(text)
        with pytest.raises(ValueError):
            bench.header_at_supply(header, 1.89, tmp_path / "bad.spice")


@pytest.mark.parametrize("vdd, supplies", [(1.8, [1.71, 1.89]), (1.71, [1.89]), (1.89, [1.71])])
def test_hold_supplies(vdd, supplies):
    assert bench.hold_supplies(vdd) == supplies


def test_ripple_ratio():
    assert bench.ripple_ratio(15e-12, 1e-12) == pytest.approx(16.0)
    with pytest.raises(ValueError):
        bench.ripple_ratio(15e-12, 0.0)


# Gain at vmid in the vco bench

def test_vmid_gain_on_the_band_nearest_the_target():
    print("two bands near 0.8 GHz at vmid: the nearer one's slope at vmid on its cubic curve")
    volts = [0.5, 0.675, 0.75, 0.85, 0.95, 1.025, 1.2]
    line = lambda f, v: f * (1 + 0.26 * (v - 0.85) + 0.3 * (v - 0.85) ** 2)   # noqa: E731
    curves = {10: (volts, [line(0.77e9, v) for v in volts]), 11: (volts, [line(0.81e9, v) for v in volts])}
    band, frequency, gain = vco.vmid_gain(curves, 0.85)
    assert (band, frequency) == (11, pytest.approx(0.81e9))
    assert gain == pytest.approx(26.0, rel=1e-9)
    curves[10] = (volts, [line(0.795e9, v) for v in volts])
    assert vco.vmid_gain(dict(reversed(list(curves.items()))), 0.85)[0] == 10
    with pytest.raises(ValueError):
        vco.vmid_gain({10: (volts[:3] + volts[4:], [line(0.8e9, v) for v in volts[:3] + volts[4:]])}, 0.85)
    with pytest.raises(ValueError):
        vco.vmid_gain({}, 0.85)


def test_vmid_candidates():
    print("bands read at vmid between the sweep's points; the runner-up joins when it is nearly as near")
    vpoints = [0.5, 0.675, 0.85, 1.025, 1.2]
    column = [0.5e9 * 1.06 ** band for band in range(16)]
    freqs = np.array([[f * (1 + 0.26 * (v - 0.8075)) for v in vpoints] for f in column])
    nearest = int(np.argmin([abs(f - 0.8e9) for f in column]))
    found = vco.vmid_candidates(freqs, vpoints, 0.8075)
    assert found[0] == nearest
    assert len(found) == 1 or abs(abs(column[found[1]] - 0.8e9) - abs(column[nearest] - 0.8e9)) < 0.02 * 0.8e9
    with pytest.raises(ValueError):
        vco.vmid_candidates(freqs[:15], vpoints, 0.8075)
    with pytest.raises(ValueError):
        vco.vmid_candidates(np.array([[f * (1 + 0.26 * (v - 0.8075)) for v in vpoints] for f in column]),
                            vpoints, 1.3)


def test_vmid_candidates_take_the_runner_up_when_near():
    vpoints = [0.5, 0.675, 0.85, 1.025, 1.2]
    column = [0.4e9 + 0.02e9 * band for band in range(16)]
    column[10] = 0.795e9
    column[11] = 0.81e9
    freqs = np.array([[f * (1 + 0.26 * (v - 0.85)) for v in vpoints] for f in column])
    assert vco.vmid_candidates(freqs, vpoints, 0.85) == [10, 11]
    column[11] = 0.86e9
    freqs = np.array([[f * (1 + 0.26 * (v - 0.85)) for v in vpoints] for f in column])
    assert vco.vmid_candidates(freqs, vpoints, 0.85) == [10]


def test_vco_deck_sets_each_point_trim_code(tmp_path):
    print("a point at code 200 alters the trim sources to 11001000 before its run, the next point back to 128")
    deck = tmp_path / "vco.sp"
    vco.write_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8,
                   [(3, 0.85, "a.txt", 20e-9, 2e-11, 200), (3, 0.85, "b.txt", 20e-9, 2e-11, 128)])
    lines = deck.read_text().splitlines()
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2
    first, second = lines[runs[0] - 14:runs[0]], lines[runs[1] - 14:runs[1]]
    for bit in range(8):
        assert f"alter vtrim{bit}_src dc = {1.8 if 200 >> bit & 1 else 0:g}" in first
        assert f"alter vtrim{bit}_src dc = {1.8 if 128 >> bit & 1 else 0:g}" in second
    assert not any("trim_fast" in line for line in first + second)
    assert vco.point_key((3, 0.85)) == (3, 0.85, 128)
    with pytest.raises(ValueError):
        vco.point_key((3,))
