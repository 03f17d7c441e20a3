"""Ring gain from its rail, and the regulator's noise in the loop model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import rail  # noqa: E402
from model import holdpll_model as hm  # noqa: E402

VDD = 1.8


def write_point(path, frequency, current, stop=48e-9, step=10e-12):
    """Driver output as a square wave with 20 ps edges, and a steady rail current."""
    t = np.arange(0, stop, step)
    phase = np.mod(t * frequency, 1.0)
    level = np.clip((np.minimum(phase, 1 - phase) - 0.25) * 2 / (20e-12 * frequency), -0.5, 0.5) + 0.5
    rows = ["time clkout i(vring)"] + [f"{a:.12e} {VDD * b:.9e} {-current:.9e}" for a, b in zip(t, level)]
    Path(path).write_text("\n".join(rows) + "\n")


def test_deck_runs_each_rail_on_an_ideal_source(tmp_path):
    print("rail deck")
    text, files = rail.deck(tmp_path / "h.spice", tmp_path / "n.spice", VDD, band=11, vctrl=0.98)
    assert files == ["rail_0.txt", "rail_1.txt", "rail_2.txt"]
    for value in rail.rails_of(VDD):
        assert f"alter vring dc = {value:.5f}" in text
    assert rail.rails_of(VDD)[1] == pytest.approx(1.485, abs=1e-6)
    assert "Vring vring 0" in text and "Xvreg" not in text
    assert "Vband3 band3_in 0 1.8" in text and "Vband2 band2_in 0 0" in text and "Vband0 band0_in 0 1.8" in text
    assert "set num_threads=1" in text
    with pytest.raises(ValueError):
        rail.deck(tmp_path / "h.spice", tmp_path / "n.spice", VDD, band=16, vctrl=0.98)


def test_measure_files_gives_the_gain_and_current(tmp_path):
    print("gain from three synthetic rail points")
    gain, centre = 0.75e9, 0.8e9
    for index, value in enumerate(rail.rails_of(VDD)):
        write_point(tmp_path / f"rail_{index}.txt", centre + gain * (value - rail.nominal_rail(VDD)), 0.8e-3)
    found = rail.measure_files(tmp_path, ["rail_0.txt", "rail_1.txt", "rail_2.txt"], VDD)
    print(rail.describe(found))
    assert found.gain == pytest.approx(gain, rel=0.01)
    assert found.frequency == pytest.approx(centre, rel=1e-4)
    assert found.current == pytest.approx(0.8e-3, rel=1e-6)

    # Files in the wrong order give the gain's sign away
    swapped = rail.measure_files(tmp_path, ["rail_2.txt", "rail_1.txt", "rail_0.txt"], VDD)
    assert swapped.gain == pytest.approx(-gain, rel=0.01)

    # A missing or garbled point fails
    with pytest.raises(FileNotFoundError):
        rail.measure_files(tmp_path, ["rail_0.txt", "rail_1.txt", "none.txt"], VDD)
    (tmp_path / "rail_2.txt").write_text("time clkout i(vring)\n0 0\n")
    with pytest.raises(ValueError):
        rail.measure_files(tmp_path, ["rail_0.txt", "rail_1.txt", "rail_2.txt"], VDD)


def test_rail_source_known_level():
    print("rail noise through the ring's gain")
    freq = np.geomspace(1e3, 1e9, 31)
    source = hm.RailSource(freq, np.full(freq.size, 10e-9), 0.75e9)
    expected = (0.75e9 * 10e-9) ** 2 / (2 * 1e6 ** 2)
    assert source.level(1e6) == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(source.level(1e6)) == pytest.approx(-105.51, abs=0.01)

    # Interpolation in log-log between points of a falling density
    falling = hm.RailSource([1e3, 1e5], [100e-9, 10e-9], 1e9)
    assert falling.rail_psd(1e4) == pytest.approx((100e-9 * 10e-9), rel=1e-9)


def test_rail_source_is_high_passed_by_the_loop():
    print("rail noise in the budget")
    freq = np.geomspace(1e3, 1e9, 31)
    params = hm.LoopParams()
    budget = hm.noise_budget(params, {"vreg": hm.RailSource(freq, np.full(freq.size, 10e-9), 0.75e9),
                                      "reference": None})
    plain = (0.75e9 * 10e-9) ** 2 / (2 * budget.frequency ** 2)
    ratio = budget.spectra["vreg"] / plain
    assert ratio[0] < 1e-3
    assert ratio[-1] == pytest.approx(1.0, rel=0.05)
    assert budget["total"] > budget["vreg"] > 0

    # Twice the density is four times the power, twice the jitter
    louder = hm.noise_budget(params, {"vreg": hm.RailSource(freq, np.full(freq.size, 20e-9), 0.75e9),
                                      "reference": None})
    assert louder["vreg"] == pytest.approx(2 * budget["vreg"], rel=1e-9)


def test_rail_source_rejects_garbled_runs():
    print("garbled rail noise")
    freq = np.geomspace(1e3, 1e9, 31)
    with pytest.raises(ValueError):
        hm.RailSource(freq, np.full(freq.size - 1, 10e-9), 0.75e9)
    with pytest.raises(ValueError):
        hm.RailSource(freq[::-1], np.full(freq.size, 10e-9), 0.75e9)
    with pytest.raises(ValueError):
        hm.RailSource(freq, np.zeros(freq.size), 0.75e9)
    with pytest.raises(ValueError):
        hm.RailSource(freq, np.full(freq.size, 10e-9), float("nan"))
    narrow = hm.RailSource(np.geomspace(1e5, 1e7, 11), np.full(11, 10e-9), 0.75e9)
    with pytest.raises(ValueError):
        hm.noise_budget(hm.LoopParams(), {"vreg": narrow})


def fake_cells(tmp_path):
    from benches import model as bench
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt bias en ibp ibn ibv vdd vss", ".ends",
        ".subckt vreg en ibp vdd vss vring", ".ends",
        ".subckt railkeep en vctrl vring vss", ".ends",
        ".subckt cpump up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vdd vss",
        ".ends", ".subckt lpf vctrl vss", ".ends",
        ".subckt vco vctrl band3 band2 band1 band0 en ibv outp outn vring vss", ".ends",
        ".subckt dcbuf inp inn out vdd vss", ".ends", ".subckt div2 clk rst q qb vdd vss", ".ends",
        ".subckt div34 clk rst sel out vdd vss", ".ends"]) + "\n")
    return bench, bench.Cells(netlist), netlist


def test_model_decks_count_the_regulator_once(tmp_path):
    print("regulator noise deck and ring noise deck")
    bench, cells, netlist = fake_cells(tmp_path)
    begin = type("Start", (), {"band": 11, "vlock": 0.98})()
    ring = bench.ring_noise_deck(cells, tmp_path / "h", netlist, 1.8, begin, [[0.5] * 6, [1.0] * 6], 1.5431)
    assert "Vring vring 0 1.54310" in ring and "Xvreg" not in ring
    assert "Xvco vctrl band3 band2 band1 band0 vco_en ibv outp outn vring 0 vco" in ring
    regulator = bench.vreg_noise_deck(cells, tmp_path / "h", netlist, 1.8, 0.7e-3)
    assert "Xvreg bias_en ibp vdd 0 vring vreg" in regulator
    assert "Iring vring 0 dc 7.000000e-04 ac 1" in regulator and "noise v(vring) iring" in regulator
    assert "klu" not in regulator.lower()


def test_model_budget_carries_the_regulator():
    print("vreg source in the model bench's budget")
    from benches import model as bench
    freq = np.geomspace(1e3, 1e9, 31)
    noise = {"vco_n0": 100.0, "vco_corner_hz": 1e5, "pump_white": 1e-24, "pump_corner_hz": 1e5,
             "divider_level": 1e-16, "rail_freq": freq, "rail_density": np.full(freq.size, 10e-9), "kring": 0.75e9}
    params = hm.LoopParams()
    sources = bench.noise_sources(params, noise)
    assert isinstance(sources["vreg"], hm.RailSource) and sources["vreg"].kring == 0.75e9
    budget = hm.noise_budget(params, sources)
    alone = hm.noise_budget(params, {"vreg": sources["vreg"], "reference": None})
    assert budget["vreg"] == pytest.approx(alone["vreg"], rel=1e-12)
    assert budget["total"] > budget["vreg"] > 0
