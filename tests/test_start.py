"""Tests of the product start and the model bench's fits"""

import math

import numpy as np
import pytest

from benches import model as bench
from benches import start
from model import holdpll_model as hm

F_TARGET = {6: 0.6e9, 8: 0.8e9}


def band_column(ratio, kept=9, step=1.08, share=0.995):
    """Geometric bands with band `kept` 0.5% under the target at vmid."""
    return [F_TARGET[ratio] * share * step ** (band - kept) for band in range(16)]


# Search and gain

@pytest.mark.parametrize("ratio", [6, 8])
def test_search_keeps_known_band(ratio):
    print(f"search at N = {ratio} on a table with band 9 at 254 counts")
    result = start.search(band_column(ratio), ratio)
    assert result.band == 9
    assert result.count == 254
    assert not result.cal_fail
    assert [band for band, _ in result.visited[:4]] == [8, 12, 10, 9]


def test_search_far_band_fails_calibration():
    print("search on a table with no band within 20 counts of the target")
    column = [0.5e9 * 1.01 ** band for band in range(16)]
    assert start.search(column, 8).cal_fail


@pytest.mark.parametrize("column", [[1e9] * 15, [1e9] * 15 + [float("nan")], [1e9] * 15 + [-1.0]])
def test_search_garbled_column(column):
    with pytest.raises(ValueError):
        start.search(column, 8)


def curve_of(volts, line):
    return [float(line(v)) for v in volts]


def curved_start():
    """Product start at N = 8 on a curve that steepens with vctrl, with a 28.4-count band step."""
    target = F_TARGET[8]
    column = band_column(8)
    taps = start.tap_table(1.8)
    volts = start.curve_volts(taps)
    freqs = curve_of(volts, lambda v: target * (0.995 + 0.26 * (v - 0.85) + 0.2 * (v - 0.85) ** 2))
    return start.finish(8, 1.8, column, start.search(column, 8), taps, volts, freqs, 28.4)


@pytest.mark.parametrize("ratio", [6, 8])
def test_finish_gives_known_code_at_both_ratios(ratio):
    print(f"start at N = {ratio}, a straight curve of 26 %/V, 0.5% slow at vmid")
    column = band_column(ratio)
    result = start.search(column, ratio)
    taps = start.tap_table(1.8)
    target = F_TARGET[ratio]
    volts = start.curve_volts(taps)
    freqs = curve_of(volts, lambda v: target * (0.995 + 0.26 * (v - 0.85)))
    begin = start.finish(ratio, 1.8, column, result, taps, volts, freqs, 22.0)
    assert begin.pair == ("low", "high")
    assert begin.counts["low"] == 992 and begin.counts["high"] == 1045
    assert begin.counts["bottom"] == 965 and begin.counts["top"] == 1072
    assert begin.code == 11
    assert begin.vlock == pytest.approx(0.85 + 0.005 / 0.26, abs=1e-6)
    assert begin.kvco == pytest.approx(0.26 * target, rel=1e-6)
    assert begin.pair_slope == pytest.approx(0.26 * target, rel=1e-6)
    assert begin.step_counts == 22.0 and len(begin.curve) == 7


@pytest.mark.parametrize("share, pair", [(1.03, ("bottom", "mid")), (0.97, ("mid", "top")),
                                         (1.015, ("low", "high")), (0.985, ("low", "high"))])
def test_finish_counts_on_the_pair_the_search_count_picks(share, pair):
    print(f"kept band {100 * (share - 1):+.1f}% at vmid counts at {pair}")
    target = F_TARGET[8]
    column = band_column(8, share=share)
    result = start.search(column, 8)
    taps = start.tap_table(1.8)
    volts = start.curve_volts(taps)

    # Bend the curve so that each pair's difference differs
    freqs = curve_of(volts, lambda v: target * (share + 0.26 * (v - 0.85) + 0.2 * (v - 0.85) ** 2))
    begin = start.finish(8, 1.8, column, result, taps, volts, freqs)
    assert begin.pair == pair
    low, high = begin.counts[pair[0]], begin.counts[pair[1]]
    assert begin.code == hm.gain_code(low, high)
    assert begin.worst_codes == start.worst_codes(low, high)
    assert begin.counts[pair[0]] == hm.count_cycles(begin.freqs[pair[0]], 8, hm.GAIN_CYCLES)


def test_worst_codes_straddle_threshold():
    print("counts 1000 and 1062: code 9, the high stack reads 60 and picks 10")
    assert hm.gain_code(1000, 1062) == 9
    assert start.worst_codes(1000, 1062) == {"low": 9, "high": 10}


def test_gain_counts_reject_bad_frequency():
    with pytest.raises(ValueError):
        start.gain_counts(0.0, 0.8e9, 8)
    with pytest.raises(ValueError):
        start.gain_counts(0.8e9, float("inf"), 8)


def test_lock_point_on_a_quadratic_curve():
    print("lock point and slope on a quadratic through seven points")
    volts = start.curve_volts(start.tap_table(1.8))
    line = lambda v: 0.70e9 + 125e6 * (v - 0.5) + 190e6 * (v - 0.5) ** 2   # noqa: E731
    freqs = curve_of(volts, line)
    vlock, kvco = start.lock_point(volts, freqs, line(0.69))
    assert vlock == pytest.approx(0.69, abs=1e-6)
    assert kvco == pytest.approx(125e6 + 380e6 * 0.19, rel=1e-6)


@pytest.mark.parametrize("volts, freqs", [
    ([0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2], [0.82e9, 0.81e9, 0.80e9, 0.79e9, 0.78e9, 0.77e9, 0.76e9]),
    ([0.5, 0.65, 0.85, 0.75, 0.95, 1.05, 1.2], [0.74e9, 0.76e9, 0.78e9, 0.80e9, 0.82e9, 0.84e9, 0.86e9]),
    ([0.75, 0.85, 0.95], [0.78e9, 0.80e9, 0.82e9]),
    ([0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2], [0.74e9, 0.76e9, 0.78e9, float("nan"), 0.82e9, 0.84e9, 0.86e9]),
    ([0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2], [0.60e9, 0.61e9, 0.62e9, 0.63e9, 0.64e9, 0.65e9, 0.66e9]),
])
def test_lock_point_garbled(volts, freqs):
    with pytest.raises(ValueError):
        start.lock_point(volts, freqs, 0.8e9)


def test_curve_points_and_tap_frequencies():
    taps = start.tap_table(1.8)
    volts = start.curve_volts(taps)
    assert volts == pytest.approx([0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2])
    freqs = [1e9 + k for k in range(7)]
    assert start.tap_frequencies(taps, volts, freqs) == {"bottom": 1e9 + 1, "low": 1e9 + 2, "mid": 1e9 + 3,
                                                         "high": 1e9 + 4, "top": 1e9 + 5}
    with pytest.raises(ValueError):
        start.curve_volts(dict(taps, top=1.25))
    with pytest.raises(ValueError, match="no point"):
        start.tap_frequencies(taps, volts[:3] + volts[4:], freqs[:6])


def test_taps_decoded_out_of_order_reach_gain_swapped():
    print("low and high taps swapped by the decode: the curve stays in order, GAIN sees a negative difference")
    taps = dict(start.tap_table(1.8), low=0.95, high=0.75)
    volts = start.curve_volts(taps)
    assert volts == pytest.approx([0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2])
    freqs = [0.70e9, 0.74e9, 0.77e9, 0.80e9, 0.83e9, 0.86e9, 0.90e9]
    found = start.tap_frequencies(taps, volts, freqs)
    assert found["low"] > found["mid"] > found["high"]
    with pytest.raises(ValueError):
        start.curve_volts(dict(taps, low=taps["mid"]))


def test_largest_step_counts():
    assert start.largest_step_counts(band_column(8, step=1.08)) == pytest.approx(0.08 * 256)
    column = band_column(8)
    column[12] *= 1.05
    assert start.largest_step_counts(column) == pytest.approx(256 * (1.08 * 1.05 - 1))
    with pytest.raises(ValueError):
        start.largest_step_counts(column[:15])


@pytest.mark.parametrize("offset, pair", [(-16.4, ("mid", "top")), (12.0, ("bottom", "mid"))])
def test_edge_start_lands_on_its_count(offset, pair):
    print(f"part {offset:+} counts at vmid, the kept band's curve scaled")
    target = F_TARGET[8]
    begin = curved_start()
    edge = start.edge_start(begin, offset)
    assert edge.freqs["mid"] == pytest.approx(target * (256 + offset) / 256, rel=1e-12)
    assert edge.counts["fine"] == round(256 + offset)
    assert edge.counts["search"] == begin.counts["search"]
    assert edge.pair == pair
    factor = edge.freqs["mid"] / begin.freqs["mid"]
    assert edge.tuning.frequency(edge.vlock) == pytest.approx(target, rel=1e-9)
    assert edge.kvco == pytest.approx(factor * begin.tuning.slope(edge.vlock), rel=1e-9)
    assert (edge.vlock - begin.vlock) * offset < 0
    assert edge.step_counts == 28.4


def test_band_table_samples_the_curve():
    taps = start.tap_table(1.8)
    column = band_column(8)
    volts = start.curve_volts(taps)
    curve = hm.TuningCurve(volts, curve_of(volts, lambda v: 0.8e9 * (1 + 0.26 * (v - 0.85) + 0.2 * (v - 0.85) ** 2)))
    vpoints, table = start.band_table(column, 9, curve)
    assert vpoints[0] == 0.5 and vpoints[-1] == 1.2 and len(vpoints) >= 29
    assert np.all(np.diff(vpoints) <= 0.025 + 1e-12)
    assert table[9][vpoints.index(0.5)] == pytest.approx(curve.frequency(0.5))
    assert table[3] == pytest.approx(np.array(table[9]) * column[3] / column[9])


# Netlist ports

def test_ports_and_instance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt cpump up dn icp3\n+ icp0 vctrl vss w=1\nR1 up 0 1k\n.ends\n")
    ports = start.subckt_ports(netlist, "cpump")
    assert ports == ["up", "dn", "icp3", "icp0", "vctrl", "vss"]
    line = start.instance("cp", "cpump", ports, {"up": "u", "dn": "d", "icp3": "b3", "icp0": "b0",
                                                  "vctrl": "v", "vss": "0", "ibp": "unused"})
    assert line == "Xcp u d b3 b0 v 0 cpump"
    with pytest.raises(ValueError, match="icp0"):
        start.instance("cp", "cpump", ports, {"up": "u", "dn": "d", "icp3": "b3", "vctrl": "v", "vss": "0"})
    with pytest.raises(ValueError, match="no .subckt"):
        start.subckt_ports(netlist, "nokit")


# Charge kicks

def kicked_train(period, kicks, steps, count=200, start_time=1e-9):
    edges = start_time + np.arange(count) * period
    for kick, step in zip(kicks, steps):
        edges[edges > kick] += step
    return edges


def test_kick_shifts_recover_steps_and_phases():
    period = 1.25e-9
    kicks = 5e-9 + np.arange(20) * (5 + 1 / 20) * period
    phases = np.mod((kicks - 1e-9) / period, 1.0)
    steps = -2e-12 * np.sin(2 * np.pi * phases) + 0.3e-12
    edges = kicked_train(period, kicks, steps)
    print("kick steps of 2.3 ps at most on a 1.25 ns train")
    _, fitted_period, found, found_phases = bench.kick_shifts(edges, kicks, 2)
    assert fitted_period == pytest.approx(period, rel=1e-9)
    assert found == pytest.approx(steps, abs=1e-16)

    # Phases move with the steps of the kicks before
    expected = np.mod((kicks - 1e-9 - np.concatenate([[0], np.cumsum(steps)[:-1]])) / period, 1.0)
    assert found_phases == pytest.approx(expected, abs=1e-6)


def test_isf_sign_and_scale():
    gamma = bench.isf_from_steps([-1e-12, 2e-12], 1.25e-9, 1e-15)
    assert gamma[0] == pytest.approx(2 * math.pi * 1e-12 / 1.25e-9 / 1e-15)
    assert gamma[1] == pytest.approx(-2 * gamma[0])


def test_kick_shifts_garbled():
    period = 1.25e-9
    kicks = 5e-9 + np.arange(10) * 5.1 * period
    edges = kicked_train(period, kicks, np.zeros(10), count=80)
    with pytest.raises(ValueError, match="missing"):
        bench.kick_shifts(np.delete(edges, 30), kicks, 2)
    with pytest.raises(ValueError, match="inside"):
        bench.kick_shifts(edges[:40], kicks, 2)
    with pytest.raises(ValueError, match="clean edge"):
        bench.kick_shifts(edges, kicks, 6)
    with pytest.raises(ValueError):
        bench.kick_shifts(edges[::-1], kicks, 2)


# Ring noise arithmetic

def test_white_flicker_fit():
    freq = np.logspace(3, 9, 31)
    density = np.sqrt(1e-24 + 1e-20 / freq)
    white, flicker = bench.fit_white_flicker(freq, density)
    assert white == pytest.approx(1e-24, rel=1e-6)
    assert flicker == pytest.approx(1e-20, rel=1e-6)
    with pytest.raises(ValueError):
        bench.fit_white_flicker(freq, np.full(freq.size, np.nan))
    with pytest.raises(ValueError):
        bench.fit_white_flicker(freq[:2], density[:2])


def test_ring_phase_noise_known_answers():
    phases = np.arange(24) / 24
    grid = np.arange(12) / 12
    print("constant ISF, white only")
    n0, corner = bench.ring_phase_noise(phases, np.full(24, 3e12), grid, np.full(12, 1e-24), np.zeros(12), 6)
    assert n0 == pytest.approx(6 * 9e24 * 1e-24 / (8 * math.pi ** 2))
    assert corner == 0

    print("ISF 1 + sin: the mean carries flicker, the rms carries white")
    gamma = 1e12 * (1 + np.sin(2 * np.pi * phases))
    n0, corner = bench.ring_phase_noise(phases, gamma, grid, np.full(12, 1e-24), np.full(12, 1e-20), 6)
    assert n0 == pytest.approx(6 * 1.5e24 * 1e-24 / (8 * math.pi ** 2), rel=1e-3)
    assert corner == pytest.approx(1e-20 / (1.5 * 1e-24), rel=1e-3)

    print("odd ISF: no flicker upconversion")
    _, corner = bench.ring_phase_noise(phases, 1e12 * np.sin(2 * np.pi * phases), grid, np.full(12, 1e-24),
                                       np.full(12, 1e-20), 6)
    assert corner == pytest.approx(0, abs=1e-6)


def test_divider_noise_scale():
    level = bench.divider_noise([1e10, 1e10], 27.0)
    sigma2 = 2 * bench.BOLTZMANN * 300.15 / bench.DIVIDER_NODE_CAP / 1e20
    assert level == pytest.approx((2 * math.pi * 1e8) ** 2 * 2 * sigma2 / 1e8)
    with pytest.raises(ValueError):
        bench.divider_noise([1e10], 27.0)
    with pytest.raises(ValueError):
        bench.divider_noise([1e10, 0.0], 27.0)


# Filter and log parsing

def test_filter_fit_recovers_kit_values():
    freq = np.logspace(3, 9, 61)
    r, c1, c2 = bench.fit_filter(freq, bench.filter_model(freq, 21e3, 11e-12, 0.45e-12))
    assert r == pytest.approx(21e3, rel=1e-3)
    assert c1 == pytest.approx(11e-12, rel=1e-3)
    assert c2 == pytest.approx(0.45e-12, rel=1e-3)


def test_filter_fit_garbled():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        bench.fit_filter(freq, np.full(freq.size, 1e-4 + 0j))
    with pytest.raises(ValueError):
        bench.fit_filter(freq[:3], bench.filter_model(freq[:3], 21e3, 11e-12, 0.45e-12))
    bad = bench.filter_model(freq, 21e3, 11e-12, 0.45e-12)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        bench.fit_filter(freq, bad)


def test_parse_results():
    log = "noise\nRESULT up n8_kept 3 4.1e-05\nRESULT dn n8_slow 3 -3.9e-05\nRESULT leak n6 0 1.5e-12\n"
    found = bench.parse_results(log)
    assert found["up", "n8_kept", 3] == 4.1e-05
    assert found["dn", "n8_slow", 3] == -3.9e-05
    assert found["leak", "n6", 0] == 1.5e-12
    with pytest.raises(ValueError, match="garbled"):
        bench.parse_results("RESULT up 8 4.1e-05\n")
    with pytest.raises(ValueError):
        bench.parse_results("RESULT up 8 3 abc\n")
    with pytest.raises(ValueError, match="no RESULT"):
        bench.parse_results("nothing here\n")


@pytest.mark.parametrize("values, worst", [([2.5e6, 5.0e6], 5.0e6), ([5.0e6, 2.5e6], 5.0e6),
                                           ([2.2e6, 4.0e6], 2.2e6), ([4.0e6, 2.2e6], 2.2e6)])
def test_worst_bandwidth_either_order(values, worst):
    assert bench.worst_bandwidth(values) == worst


def test_cells_follow_either_oscillator_port(tmp_path):
    print("vco on ibv where it has that port, on ibp where it has the older one")
    blocks = {"bias": "en ibp ibn ibv vdd vss", "vreg": "en ibp vdd vss vring", "railkeep": "en vctrl vring vss",
              "cpump": "up upb dn dnb en pre pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vdd vss",
              "lpf": "vctrl vss", "dcbuf": "inp inn out vdd vss",
              "div2": "clk rst q qb vdd vss", "div34": "clk rst sel out vdd vss"}
    for port, expected in (("ibv", "ibv"), ("ibp", "ibp")):
        text = "".join(f".subckt {cell} {ports}\n.ends\n" for cell, ports in blocks.items())
        text += f".subckt vco vctrl band3 band2 band1 band0 en {port} outp outn vring vss\n.ends\n"
        netlist = tmp_path / f"cells_{port}.spice"
        netlist.write_text(text)
        cells = bench.Cells(netlist)
        assert cells.code_bits == ["icp3", "icp2", "icp1", "icp0"]
        line = cells.vco("vco", "vctrl", "vco_en", "outp", "outn")
        assert line.split()[7] == expected
        assert cells.pump_code(13) == 13


def figure_row(case, crossover, margin):
    return bench.CaseFigure(8, case, "pair", "low", 7, crossover, margin)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_either_order(order):
    print("the case farthest from the window's centre sets the crossover, the least margin the margin")
    rows = [figure_row("kept", 3.4e6, 58.0), figure_row("slow", 5.2e6, 61.0), figure_row("fast", 1.9e6, 63.0)]
    bandwidth, margin = bench.worst_cases(rows[::order])
    assert (bandwidth.case, margin.case) == ("fast", "kept")
    rows = [figure_row("kept", 3.4e6, 58.0), figure_row("slow", 5.9e6, 52.0), figure_row("fast", 2.2e6, 63.0)]
    bandwidth, margin = bench.worst_cases(rows[::order])
    assert (bandwidth.case, margin.case) == ("slow", "slow")
    with pytest.raises(ValueError):
        bench.worst_cases([])


def test_lock_cases_cover_the_residual_and_the_dead_band():
    print("kept part, both ends of the fine search's residual, and the kept part locked 50 mV either side of vmid")
    begin = curved_start()
    cases = bench.lock_cases(begin)
    assert [case.name for case in cases] == ["kept", "slow", "fast", "below", "above"]
    assert [case.offset_counts for case in cases[:3]] == pytest.approx([256 * 0.995 - 256, -2, 2])
    assert [case.start.pair for case in cases] == [("low", "high")] * 5
    assert [case.start.vlock for case in cases[3:]] == pytest.approx([0.80, 0.90], abs=1e-6)

    # The slow part locks higher on the curve where it is steeper, the fast part lower
    assert cases[1].start.kvco > cases[0].start.kvco > cases[2].start.kvco
    assert cases[4].start.kvco > cases[0].start.kvco > cases[3].start.kvco

    # GAIN ran at the search, so a part that drifted keeps the kept part's codes
    for case in cases[3:]:
        assert case.start.code == begin.code and case.start.worst_codes == begin.worst_codes
        assert case.start.tuning.frequency(case.start.vlock) == pytest.approx(F_TARGET[8], rel=1e-9)
    assert set(cases[1].codes) >= {cases[1].start.code, *cases[1].outer_codes.values()}


def test_pump_deck_holds_pre_sel2_low_and_measures_every_code(tmp_path):
    print("pump deck on a cpump with pre_sel2: the bit held low, two operating points a code and case")
    blocks = {"bias": "en ibp ibn ibv vdd vss", "vreg": "en ibp vdd vss vring", "railkeep": "en vctrl vring vss",
              "cpump": "up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vdd vss",
              "lpf": "vctrl vss", "dcbuf": "inp inn out vdd vss",
              "div2": "clk rst q qb vdd vss", "div34": "clk rst sel out vdd vss",
              "vco": "vctrl band3 band2 band1 band0 en ibv outp outn vring vss"}
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} {ports}\n.ends\n" for cell, ports in blocks.items()))
    cells = bench.Cells(netlist)
    assert cells.cpump("cp", "vctrl").split()[7] == "pre_sel2"

    begin = curved_start()
    cases = bench.lock_cases(begin)
    deck = bench.pump_deck(cells, tmp_path / "header.spice", netlist, 1.8, {8: begin}, cases)
    assert "Vpre_sel2_src pre_sel2_src 0 0" in deck
    assert deck.count("\nop\n") == sum(2 * len(case.codes) for case in cases) + 1
    for case in cases:
        assert f"alter vvctrl dc = {case.start.vlock:.4f}" in deck
        for code in case.codes:
            assert f"RESULT up {case.label} {code} " in deck and f"RESULT dn {case.label} {code} " in deck


def test_edge_part_beyond_the_window_is_reported_unlocked():
    print("a flat bottom: the fast edge part never reaches the target inside the window")
    target = F_TARGET[6]
    column = band_column(6)
    taps = start.tap_table(1.71)
    volts = start.curve_volts(taps)
    freqs = curve_of(volts, lambda v: target * (0.995 + 0.02 * (v - 0.81) + 0.8 * max(v - 0.81, 0) ** 2))
    begin = start.finish(6, 1.71, column, start.search(column, 6), taps, volts, freqs, 37.7)
    cases = bench.lock_cases(begin)
    fast = cases[2]
    assert fast.name == "fast" and fast.start is None and "never" in fast.failure
    assert cases[1].start is not None


def test_case_figures_follow_each_part_and_name_the_unlocked():
    print("crossover of each locked part scales with its own slope and current; an unlocked part is listed")
    target = F_TARGET[8]
    column = band_column(8)
    taps = start.tap_table(1.8)
    volts = start.curve_volts(taps)
    freqs = curve_of(volts, lambda v: target * (0.995 + 0.26 * (v - 0.85) + 0.2 * (v - 0.85) ** 2))
    fits = {}
    for ratio in bench.RATIOS:
        begin = start.finish(ratio, 1.8, column, start.search(column, ratio), taps, volts,
                             [f * ratio / 8 for f in freqs], 28.4)
        cases = bench.lock_cases(begin)
        for case in cases:
            case.pump = {code: (30e-6, 30e-6) for code in case.codes}
        params = hm.LoopParams(ratio=ratio, icp=30e-6, r=21e3, c1=11e-12, c2=0.45e-12, kvco=begin.kvco)
        fits[ratio] = bench.Fit(start=begin, params=params, oscillator=None, pump={}, cases=cases)
    fits[6].cases[2] = bench.LockCase("fast", 6, 12.0, failure="never at 0.6000 GHz")
    rows, unlocked = bench.case_figures(fits)
    assert [(case.ratio, case.name) for case in unlocked] == [(6, "fast")]
    assert len(rows) == 9 * 4
    by_case = {(row.ratio, row.case): row.crossover for row in rows if row.rule == "pair" and row.end == "low"}
    assert by_case[8, "slow"] > by_case[8, "kept"] > by_case[8, "fast"]
    assert by_case[8, "above"] > by_case[8, "kept"] > by_case[8, "below"]
