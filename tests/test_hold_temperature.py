"""Tests of the hold figure after a temperature move, and the bandwidth and margin after it"""

import math
from dataclasses import replace

import pytest

from benches import model as bench
from benches import start
from benches import vco
from model import holdpll_model as hm

COLD_TO_HOT, HOT_TO_COLD = (-40.0, 125.0), (125.0, -40.0)


def both_moves(ratio, cold_to_hot, hot_to_cold):
    return {(ratio, COLD_TO_HOT): cold_to_hot, (ratio, HOT_TO_COLD): hot_to_cold}


def test_moves_and_searches():
    assert bench.HOLD_MOVES == (COLD_TO_HOT, HOT_TO_COLD)
    assert bench.TRACKED_EDGE == pytest.approx(0.07)
    assert bench.search_temperatures(27.0) == [-40.0, 125.0]
    assert bench.search_temperatures(125.0) == [-40.0]
    assert bench.search_temperatures(-40.0) == [125.0]


def test_header_at_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss temp=125\n.include models.spice\n.temp 125\n.param vdd=1.71\n")
    moved = bench.header_at_temperature(header, -40.0, tmp_path / "at" / "header.spice")
    assert moved.read_text() == "* ss temp=125\n.include models.spice\n.temp -40\n.param vdd=1.71\n"
    for text in ("* no temperature\n.param vdd=1.8\n", ".temp 27\n.temp 27\n"):
        header.write_text(text)
        with pytest.raises(ValueError):
            bench.header_at_temperature(header, 125.0, tmp_path / "bad.spice")


# Reach after the move

def test_temperature_reach_known():
    print("code 255 at the high end 5% over the target: 5.00% up; code 0 at the low end 12% under: 12.00% down")
    ends = both_moves(8, (0.704e9, 0.84e9), (0.72e9, 0.86e9))
    factors = {key: {"kept": 1.0} for key in ends}
    worst = bench.temperature_reach(factors, ends)
    assert sorted(worst) == [COLD_TO_HOT, HOT_TO_COLD]
    reach, ratio, part, up, down = worst[COLD_TO_HOT]
    assert (ratio, part) == (8, "kept")
    assert up == pytest.approx(5.0) and down == pytest.approx(12.0) and reach == pytest.approx(5.0)
    reach, _, _, up, down = worst[HOT_TO_COLD]
    assert up == pytest.approx(7.5) and down == pytest.approx(10.0) and reach == pytest.approx(7.5)

    # A part scaled 2% faster moves both ends with it
    worst = bench.temperature_reach({key: {"fast": 1.02} for key in ends}, ends)
    assert worst[COLD_TO_HOT][3] == pytest.approx(100 * (1.02 * 1.05 - 1))
    assert worst[COLD_TO_HOT][4] == pytest.approx(100 * (1 - 1.02 * 0.88))


def test_temperature_reach_takes_the_ratio_target():
    print("N = 6 against 0.6 GHz: code 255 at 0.66 GHz is 10% up")
    ends = both_moves(6, (0.5e9, 0.66e9), (0.5e9, 0.66e9))
    worst = bench.temperature_reach({key: {"kept": 1.0} for key in ends}, ends)
    assert worst[COLD_TO_HOT][3] == pytest.approx(10.0)
    assert worst[COLD_TO_HOT][4] == pytest.approx(100 * (1 - 0.5 / 0.6))


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_reach_worst_part(order):
    print("the part scaled up runs out of reach down, the part scaled down out of reach up; either order")
    ends = both_moves(8, (0.72e9, 0.88e9), (0.72e9, 0.88e9))
    parts = {"below": 1.08, "kept": 1.0, "above": 0.95}
    factors = {key: dict(list(parts.items())[::order]) for key in ends}
    reach, _, part, up, down = bench.temperature_reach(factors, ends)[COLD_TO_HOT]
    assert part == "below" and reach == down == pytest.approx(100 * (1 - 1.08 * 0.9))
    factors = {key: dict(list({"kept": 1.0, "above": 0.95}.items())[::order]) for key in ends}
    reach, _, part, up, down = bench.temperature_reach(factors, ends)[COLD_TO_HOT]
    assert part == "above" and reach == up == pytest.approx(100 * (0.95 * 1.1 - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_reach_worst_ratio_in_each_move(order):
    print("N = 6 is worst after the move to 125 C and N = 8 after the move to -40 C, in either order")
    ends = {**both_moves(6, (0.57e9, 0.63e9), (0.54e9, 0.69e9)), **both_moves(8, (0.72e9, 0.88e9), (0.77e9, 0.86e9))}
    keys = list(ends)[::order]
    worst = bench.temperature_reach({key: {"kept": 1.0} for key in keys}, {key: ends[key] for key in keys})
    assert worst[COLD_TO_HOT][1:3] == (6, "kept") and worst[COLD_TO_HOT][0] == pytest.approx(5.0)
    assert worst[HOT_TO_COLD][1:3] == (8, "kept") and worst[HOT_TO_COLD][0] == pytest.approx(3.75)


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_hold_is_the_worse_move(monkeypatch, order):
    print("the figure is the lesser of the two moves' worst, whichever comes first")
    curve = hm.TuningCurve([0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2],
                           [0.8e9 * (1 + 0.26 * (v - 0.85)) for v in (0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2)])

    class Begin:
        band, trim, tuning, taps = 12, 121, curve, {"mid": 0.85}

    drifts = {COLD_TO_HOT: bench.Drift(COLD_TO_HOT, Begin, (0.70e9, 0.86e9), 0.85, 100, None, {}, ()),
              HOT_TO_COLD: bench.Drift(HOT_TO_COLD, Begin, (0.76e9, 0.90e9), 0.85, 150, None, {}, ())}
    drifts = dict(list(drifts.items())[::order])
    fits = {8: bench.Fit(start=None, params=None, oscillator=None, pump={}, drifts=drifts)}
    edge = 1 / (1 - 0.26 * 0.07)
    assert bench.temperature_hold(fits) == pytest.approx(100 * (1 - edge * 0.76 / 0.8))
    fits[8].drifts = {}
    assert bench.temperature_hold(fits) is None


@pytest.mark.parametrize("ends", [
    {(8, COLD_TO_HOT): (0.7e9, 0.9e9)},
    both_moves(8, (0.9e9, 0.7e9), (0.7e9, 0.9e9)),
    both_moves(8, (0.7e9, 0.7e9), (0.7e9, 0.9e9)),
    both_moves(8, (0.0, 0.9e9), (0.7e9, 0.9e9)),
    both_moves(8, (-0.7e9, 0.9e9), (0.7e9, 0.9e9)),
    both_moves(8, (float("nan"), 0.9e9), (0.7e9, 0.9e9)),
    both_moves(8, (0.7e9,), (0.7e9, 0.9e9)),
    {**both_moves(8, (0.7e9, 0.9e9), (0.7e9, 0.9e9)), (6, COLD_TO_HOT): (0.5e9, 0.7e9)},
    {(8, COLD_TO_HOT): (0.7e9, 0.9e9), (8, (125.0, 27.0)): (0.7e9, 0.9e9)},
    {},
])
def test_temperature_reach_garbled_ends(ends):
    with pytest.raises(ValueError):
        bench.temperature_reach({key: {"kept": 1.0} for key in ends}, ends)


@pytest.mark.parametrize("parts", [{}, {"kept": 0.0}, {"kept": -1.0}, {"kept": float("nan")}])
def test_temperature_reach_garbled_parts(parts):
    ends = both_moves(8, (0.7e9, 0.9e9), (0.7e9, 0.9e9))
    factors = {key: {"kept": 1.0} for key in ends}
    factors[8, HOT_TO_COLD] = parts
    with pytest.raises(ValueError):
        bench.temperature_reach(factors, ends)
    with pytest.raises(ValueError):
        bench.temperature_reach({(8, COLD_TO_HOT): {"kept": 1.0}}, ends)


def test_hold_factors_with_the_comparator_offset():
    print("the dead band's edge widened by the offset: parts locked 70 mV either side of vmid")
    volts = [0.5, 0.65, 0.75, 0.85, 0.95, 1.05, 1.2]
    curve = hm.TuningCurve(volts, [0.8e9 * (1 + 0.26 * (v - 0.85)) for v in volts])
    factors = bench.hold_factors(curve, 8, 0.85, dead_band=bench.TRACKED_EDGE)
    assert factors["below"] == pytest.approx(1 / (1 - 0.26 * 0.07))
    assert factors["above"] == pytest.approx(1 / (1 + 0.26 * 0.07))


# Code the tracking keeps and the gain there

def test_tracked_code_nearest_in_log():
    print("0.25% a code from 0.75 GHz at code 0: 0.8 GHz lies at code 26")
    frequency_of = lambda code: 0.75e9 * 1.0025 ** code   # noqa: E731
    wanted = math.log(0.8 / 0.75) / math.log(1.0025)
    assert bench.tracked_code(frequency_of, 0.8e9) == round(wanted) == 26
    assert bench.tracked_code(lambda code: 0.9e9 * 1.0025 ** code, 0.8e9) == 0
    assert bench.tracked_code(lambda code: 0.3e9 * 1.0025 ** code, 0.8e9) == hm.TRIM_TOP_CODE
    line = start.TrimLine({0: 0.6e9, 128: 0.75e9, 255: 0.95e9})
    found = bench.tracked_code(line.frequency, 0.8e9)
    assert abs(line.frequency(found) / 0.8e9 - 1) <= abs(line.frequency(found + 1) / 0.8e9 - 1)
    assert abs(line.frequency(found) / 0.8e9 - 1) <= abs(line.frequency(found - 1) / 0.8e9 - 1)


def test_tracked_code_garbled():
    with pytest.raises(ValueError):
        bench.tracked_code(lambda code: 0.8e9, 0.0)
    with pytest.raises(ValueError):
        bench.tracked_code(lambda code: 0.8e9 - 1e7 * code, 0.8e9)
    with pytest.raises(ValueError):
        bench.tracked_code(lambda code: float("nan"), 0.8e9)


def test_tracked_kvco_known():
    print("a straight curve 1% slow at vmid, the part scaled to the target at vmid + 50 mV")
    volts = [0.75, 0.80, 0.85, 0.90, 0.95]
    curve = hm.TuningCurve(volts, [0.792e9 * (1 + 0.26 * (v - 0.85)) for v in volts], points=5)
    assert bench.tracked_kvco(curve, 0.90, 0.8e9) == pytest.approx(0.8e9 * 0.26 / (1 + 0.26 * 0.05))
    assert bench.tracked_kvco(curve, 0.85, 0.6e9) == pytest.approx(0.6e9 * 0.26)
    with pytest.raises(ValueError):
        bench.tracked_kvco(curve, 0.85, -0.8e9)
    with pytest.raises(ValueError):
        bench.tracked_kvco(curve, 1.0, 0.8e9)


def test_vmid_plan_moves_the_band_as_the_search_moves_its_own():
    print("band 11 at 0.79 GHz in the column; the search's own band rises 10% from code 128 to 192")
    column = [0.5e9 * 1.05 ** band for band in range(16)]
    column[11] = 0.79e9

    class After:
        trim_runs = {128: 0.76e9, 192: 0.836e9, 150: 0.76e9 * 1.1 ** (22 / 64)}

    After.column = column
    plan = bench.vmid_plan(After, 11)
    assert plan(128) == pytest.approx(0.79e9)
    assert plan(192) == pytest.approx(0.79e9 * 1.1)
    assert plan(0) == pytest.approx(0.79e9 * 1.1 ** (-2), rel=1e-9)


# Runs after the move, on stand-in simulations

def curve_start(ratio, band, trim, code, f_mid, vdd=1.8):
    taps = start.tap_table(vdd)
    volts = start.curve_volts(taps)
    freqs = [f_mid * (1 + 0.27 * (v - taps["mid"])) for v in volts]
    column = [f_mid * 1.08 ** (k - band) for k in range(16)]
    result = hm.SearchResult(band, 256, False, [])
    begin = start.finish(ratio, vdd, column, result, taps, volts, freqs, 20.0, trim=trim, fine_count=256,
                         trim_runs={128: column[band], 192: column[band] * 1.003 ** 64})
    return replace(begin, code=code)


def test_move_runs_keep_the_nearest_code(monkeypatch, tmp_path):
    print("a band 12% fast after the move at 0.25% a code: the ends at codes 0 and 255, the curve at the code nearest")
    ratio, band = 8, 12
    target = ratio * hm.F_REF
    vmid = hm.tap_voltage("mid", 1.8)

    def frequency(key):
        point_band, vctrl, code = key
        assert point_band == band
        return 1.12 * target * 1.0025 ** (code - 128) * (1 + 0.27 * (vctrl - vmid))

    stages = []

    def measured(workdir, header, netlist, vdd, expected):
        stages.append((workdir.name, sorted(expected)))
        for key, value in expected.items():
            assert 0.6 < value / frequency(key) < 1.5
        return {key: frequency(key) for key in expected}

    decks = {}

    def ran(workdir, name, text):
        decks[name] = text
        folder = workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        if name == "blocks":
            rows = ["time bare_re bare_im load_re load_im"]
            for k in range(61):
                f = 1e3 * 10 ** (k / 10)
                bare = bench.filter_model([f], 12e3, 20e-12, 4e-15)[0]
                load = bench.filter_model([f], 12e3, 20e-12, 0.93e-12)[0]
                rows.append(f"{f:.6e} {bare.real:.6e} {bare.imag:.6e} {load.real:.6e} {load.imag:.6e}")
            (folder / "filter_ac.txt").write_text("\n".join(rows) + "\n")
            return folder, ""
        lines = [f"RESULT up n{ratio}_{mv}mv 13 {55e-6 + 1e-7 * int(mv):.6e}" for mv in ("-50", "+0", "+50")]
        lines += [f"RESULT dn n{ratio}_{mv}mv 13 {-54e-6:.6e}" for mv in ("-50", "+0", "+50")]
        lines += [f"RESULT leak n{ratio} 0 1e-13"]
        return folder, "\n".join(lines)

    monkeypatch.setattr(vco, "measure_planned", measured)
    monkeypatch.setattr(bench, "run_deck", ran)
    blocks = "\n".join([".subckt bias en ibp ibn ibv vdd vss", ".ends", ".subckt vreg en ibp trim7 trim6 trim5 "
                        "trim4 trim3 trim2 trim1 trim0 trim_fast vdd vss vring", ".ends",
                        ".subckt railkeep en vctrl vring vss", ".ends",
                        ".subckt cpump up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn "
                        "vctrl vhi vlo vdd vss", ".ends", ".subckt lpf vctrl vss", ".ends",
                        ".subckt vwin clk vctrl vhi vlo above below vdd vss", ".ends",
                        ".subckt vco vctrl band3 band2 band1 band0 en ibv outp outn vring vss", ".ends",
                        ".subckt dcbuf inp inn out vdd vss", ".ends", ".subckt div2 clk rst q qb vdd vss", ".ends",
                        ".subckt div34 clk rst sel out vdd vss", ".ends"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(blocks + "\n")
    cells = bench.Cells(netlist)
    before = {ratio: curve_start(ratio, band, 121, 13, target)}
    after = {ratio: curve_start(ratio, 10, 128, 12, target)}
    after[ratio].column[band] = 1.12 * target

    drifts = bench.move_runs(tmp_path, cells, tmp_path / "header.spice", netlist, 1.8, COLD_TO_HOT, before, after)
    drift = drifts[ratio]
    wanted = round(-math.log(1.12) / math.log(1.0025) + 128)
    assert drift.code == wanted
    assert drift.ends == (pytest.approx(frequency((band, 0.5, 0))), pytest.approx(frequency((band, 1.2, 255))))
    assert [name for name, _ in stages] == ["ends", "curve"]
    assert {(v, code) for _, v, code in stages[0][1] if v != vmid} == {(0.5, 0), (1.2, 255)}
    trials = sorted(code for _, v, code in stages[0][1] if v == vmid)
    assert len(trials) == 3 and trials[1] - trials[0] == trials[2] - trials[1] == bench.TRACK_SPAN
    assert trials[0] <= wanted <= trials[2]
    assert all(code == wanted for _, _, code in stages[1][1])
    assert drift.curve.frequency(vmid) == pytest.approx(frequency((band, vmid, wanted)))
    assert drift.pump[0.05] == (pytest.approx(60e-6), pytest.approx(54e-6))
    assert drift.filter == (pytest.approx(12e3, rel=1e-3), pytest.approx(20e-12, rel=1e-3),
                            pytest.approx(0.93e-12, rel=1e-3))
    assert "alter vvctrl dc = 0.9000" in decks["pump"] and "RESULT up n8_-50mv 13" in decks["pump"]

    # After the move the part's slope at the lock point comes from the curve at the kept code
    params = hm.LoopParams(ratio=ratio, icp=60e-6, r=12e3, c1=20e-12, c2=0.93e-12, kvco=200e6)
    fits = {ratio: bench.Fit(start=before[ratio], params=params, oscillator=None, pump={},
                             drifts={COLD_TO_HOT: drift, HOT_TO_COLD: replace(drift, move=HOT_TO_COLD)})}
    rows = bench.drift_figures(fits)
    assert len(rows) == 6
    kept = next(row for row in rows if row.offset == 0.0 and row.move == COLD_TO_HOT)
    expected = replace(params, icp=0.5 * (55e-6 + 54e-6), mismatch=(55e-6 - 54e-6) / (0.5 * (55e-6 + 54e-6)),
                       kvco=target * 0.27, c2=drift.filter[2], r=drift.filter[0], c1=drift.filter[1])
    assert kept.crossover == pytest.approx(hm.crossover_hz(expected), rel=1e-3)


def drift_fit(ratio, pumps, moves=(COLD_TO_HOT, HOT_TO_COLD)):
    volts = [0.75, 0.80, 0.85, 0.90, 0.95]
    target = ratio * hm.F_REF
    curve = hm.TuningCurve(volts, [target * (1 + 0.27 * (v - 0.85)) for v in volts], points=5)

    class Begin:
        code = 13

    drifts = {move: bench.Drift(move, Begin, (0.7 * target, 1.1 * target), 0.85, 128, curve,
                                {offset: (icp, icp) for offset in (-0.05, 0.0, 0.05)}, (12e3, 20e-12, 0.93e-12))
              for move, icp in zip(moves, pumps)}
    params = hm.LoopParams(ratio=ratio, icp=60e-6, r=12e3, c1=20e-12, c2=0.93e-12, kvco=0.27 * target)
    return bench.Fit(start=None, params=params, oscillator=None, pump={}, drifts=drifts)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_figures_worst_move_and_ratio(order):
    print("a move that halves the pump current gives the crossover farthest from the centre, in either order")
    fits = {8: drift_fit(8, (60e-6, 30e-6)), 6: drift_fit(6, (60e-6, 60e-6))}
    fits = dict(list(fits.items())[::order])
    for fit in fits.values():
        fit.drifts = dict(list(fit.drifts.items())[::order])
    rows = bench.drift_figures(fits)
    assert len(rows) == 12
    bandwidth, margin = bench.worst_cases(rows)
    assert (bandwidth.ratio, bandwidth.move) == (8, HOT_TO_COLD)
    assert bandwidth.crossover == min(row.crossover for row in rows)
    assert margin.margin == min(row.margin for row in rows)
    by_move = {(row.ratio, row.move, row.offset): row.crossover for row in rows}
    assert by_move[8, HOT_TO_COLD, 0.0] < by_move[8, COLD_TO_HOT, 0.0]
    assert by_move[8, COLD_TO_HOT, 0.0] == pytest.approx(by_move[6, COLD_TO_HOT, 0.0], rel=1e-9)


def test_drift_figures_garbled():
    fit = drift_fit(8, (60e-6, 0.0))
    with pytest.raises(ValueError):
        bench.drift_figures({8: fit})
    fit = drift_fit(8, (60e-6, 60e-6))
    del fit.drifts[COLD_TO_HOT].pump[0.05]
    with pytest.raises(ValueError):
        bench.drift_figures({8: fit})


@pytest.mark.parametrize("temp, searched", [(27.0, [-40.0, 125.0]), (125.0, [-40.0]), (-40.0, [125.0])])
def test_temperature_moves_take_each_end_from_its_own_search(monkeypatch, tmp_path, temp, searched):
    print("the corner's own temperature reuses the corner's start; each move gets the start at its search end")
    header = tmp_path / "header.spice"
    header.write_text(f".temp {temp:g}\n.param vdd=1.8\n")
    runs = []

    def searches(folder, at, netlist, vdd, ratios):
        runs.append(("searches", at.read_text().split()[1]))
        return {ratio: f"searches at {at.read_text().split()[1]}" for ratio in ratios}

    def curves(folder, at, netlist, vdd, found):
        runs.append(("curves", at.read_text().split()[1]))
        return {ratio: f"start at {at.read_text().split()[1]}" for ratio in found}

    def moved(workdir, cells, at, netlist, vdd, move, before, after):
        return {ratio: (move, at.read_text().split()[1], before[ratio], after[ratio]) for ratio in before}

    monkeypatch.setattr(start, "product_searches", searches)
    monkeypatch.setattr(start, "curve_starts", curves)
    monkeypatch.setattr(bench, "move_runs", moved)
    moves = bench.TemperatureMoves(tmp_path / "temperature", None, header, "cells", 1.8, temp, (6, 8))
    own = f"{temp:g}"
    moves.follow_searches({6: f"searches at {own}", 8: f"searches at {own}"})
    moves.follow_starts({6: f"start at {own}", 8: f"start at {own}"})
    found = moves.result()
    assert sorted(runs) == sorted([(kind, f"{end:g}") for end in searched for kind in ("searches", "curves")])
    for (first, second) in (COLD_TO_HOT, HOT_TO_COLD):
        assert found[8][first, second] == ((first, second), f"{second:g}", f"start at {first:g}",
                                           f"searches at {second:g}")
    assert sorted(found) == [6, 8]


# Runs at the corner's own point

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
"""


def test_hold_figures_only_at_the_corners_own_point(tmp_path):
    print("the hold figures run at the corner's own supply and temperature, and not in a run moved off it")
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS)
    assert bench.at_corner_point("tt", 1.8, 27, path)
    assert not bench.at_corner_point("tt", 1.8, 125, path)
    assert bench.at_corner_point("ss_hot", 1.71, 125, path)
    assert not bench.at_corner_point("ss_hot", 1.71, -40, path)
    assert not bench.at_corner_point("ss_hot", 1.8, 125, path)


def test_unknown_corner_or_garbled_corners_fail(tmp_path):
    print("an unknown corner, a missing file or a garbled file raise")
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS)
    with pytest.raises(ValueError, match="nokit"):
        bench.at_corner_point("nokit", 1.8, 27, path)
    with pytest.raises(ValueError, match="cannot read"):
        bench.at_corner_point("tt", 1.8, 27, tmp_path / "absent.toml")
    path.write_text("[[corner]\nname = ")
    with pytest.raises(ValueError, match="cannot read"):
        bench.at_corner_point("tt", 1.8, 27, path)


def test_project_corners_are_read():
    print("the project's own corners file names tt, ss_hot and ff_cold at their own points")
    assert bench.at_corner_point("tt", 1.8, 27)
    assert bench.at_corner_point("ss_hot", 1.71, 125)
    assert bench.at_corner_point("ff_cold", 1.89, -40)
