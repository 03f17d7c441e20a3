"""Tests of the product start and the model bench's fits"""

import math

import numpy as np
import pytest

from benches import model as bench
from benches import start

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


@pytest.mark.parametrize("ratio", [6, 8])
def test_finish_gives_known_code_at_both_ratios(ratio):
    print(f"start at N = {ratio}, Kvco/f 26 %/V around vmid")
    column = band_column(ratio)
    result = start.search(column, ratio)
    taps = start.tap_table(1.8)
    target = F_TARGET[ratio]
    freqs = {"low": target * (1 - 0.026), "mid": target * 0.995, "high": target * (1 + 0.026)}
    begin = start.finish(ratio, 1.8, column, result, taps, freqs)
    assert begin.counts["low"] == 997 and begin.counts["high"] == 1050
    assert begin.code == 8
    assert begin.vlock == pytest.approx(taps["mid"] + 0.1 * 0.005 / 0.031, abs=1e-6)
    assert begin.kvco == pytest.approx(0.031 * target / 0.1, rel=1e-6)


def test_worst_codes_straddle_threshold():
    print("counts 1000 and 1056: code 7, the high stack reads 54 and picks 8")
    assert start.worst_codes(1000, 1056) == {"low": 7, "high": 8}


def test_gain_counts_reject_bad_frequency():
    with pytest.raises(ValueError):
        start.gain_counts(0.0, 0.8e9, 8)
    with pytest.raises(ValueError):
        start.gain_counts(0.8e9, float("inf"), 8)


def test_lock_point_picks_segment_and_extrapolates():
    volts = [0.75, 0.85, 0.95]
    freqs = [0.76e9, 0.80e9, 0.82e9]
    assert start.lock_point(volts, freqs, 0.78e9) == pytest.approx((0.80, 0.4e9))
    assert start.lock_point(volts, freqs, 0.81e9) == pytest.approx((0.90, 0.2e9))
    assert start.lock_point(volts, freqs, 0.83e9) == pytest.approx((1.00, 0.2e9))
    assert start.lock_point(volts, freqs, 0.74e9) == pytest.approx((0.70, 0.4e9))


@pytest.mark.parametrize("volts, freqs", [
    ([0.75, 0.85, 0.95], [0.82e9, 0.80e9, 0.78e9]),
    ([0.85, 0.75, 0.95], [0.78e9, 0.80e9, 0.82e9]),
    ([0.75], [0.8e9]),
    ([0.75, 0.85], [0.8e9, float("nan")]),
])
def test_lock_point_garbled(volts, freqs):
    with pytest.raises(ValueError):
        start.lock_point(volts, freqs, 0.8e9)


def test_band_table_scales_other_bands():
    taps = start.tap_table(1.8)
    column = band_column(8)
    freqs = {"low": 0.76e9, "mid": 0.80e9, "high": 0.84e9}
    vpoints, table = start.band_table(column, 9, taps, freqs)
    assert vpoints == [taps["low"], taps["mid"], taps["high"]]
    assert table[9].tolist() == [0.76e9, 0.80e9, 0.84e9]
    assert table[3] == pytest.approx(np.array([0.95, 1.0, 1.05]) * column[3])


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
    log = "noise\nRESULT up 8 3 4.1e-05\nRESULT dn 8 3 -3.9e-05\nRESULT leak 6 0 1.5e-12\n"
    found = bench.parse_results(log)
    assert found["up", 8, 3] == 4.1e-05
    assert found["dn", 8, 3] == -3.9e-05
    assert found["leak", 6, 0] == 1.5e-12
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
    blocks = {"bias": "en ibp ibn ibv vdd vss", "cpump": "up upb dn dnb en pre pre_sel1 pre_sel0 icp3 icp2 icp1 "
              "icp0 ibp ibn vctrl vdd vss", "lpf": "vctrl vss", "dcbuf": "inp inn out vdd vss",
              "div2": "clk rst q qb vdd vss", "div34": "clk rst sel out vdd vss"}
    for port, expected in (("ibv", "ibv"), ("ibp", "ibp")):
        text = "".join(f".subckt {cell} {ports}\n.ends\n" for cell, ports in blocks.items())
        text += f".subckt vco vctrl band3 band2 band1 band0 en {port} outp outn vdd vss\n.ends\n"
        netlist = tmp_path / f"cells_{port}.spice"
        netlist.write_text(text)
        cells = bench.Cells(netlist)
        assert cells.code_bits == ["icp3", "icp2", "icp1", "icp0"]
        line = cells.vco("vco", "vctrl", "vco_en", "outp", "outn")
        assert line.split()[7] == expected
        assert cells.pump_code(13) == 13
