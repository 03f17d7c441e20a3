"""Tests of the fine trim in the loop model"""

import numpy as np
import pytest

from model import holdpll_model as hm


def linear(offset, slope):
    return lambda code: offset + slope * code


# Fine search, known answers

def test_fine_search_keeps_the_code_above_when_nearer():
    # 5c + 2: code 50 counts 252, code 51 counts 257, so 51 is 1 off against 4
    result = hm.fine_search(linear(2, 5))
    assert [code for code, _ in result.visited] == [128, 64, 32, 48, 56, 52, 50, 51, 50, 51]
    assert (result.code, result.count, result.trim_limit) == (51, 257, False)


def test_fine_search_keeps_its_own_code_when_nearer():
    # 5c + 4: code 50 counts 254, code 51 counts 259, so 50 is 2 off against 3, and 2 is inside
    result = hm.fine_search(linear(4, 5))
    assert (result.code, result.count, result.trim_limit) == (50, 254, False)


def test_fine_search_tie_keeps_the_lower_code():
    # 4c + 54: code 50 counts 254 and code 51 counts 258
    result = hm.fine_search(linear(54, 4))
    assert (result.code, result.count) == (50, 254)


def test_fine_search_keeps_a_bit_at_exactly_the_target():
    result = hm.fine_search(linear(128, 1))
    assert result.visited[0] == (128, 256)
    assert (result.code, result.count, result.trim_limit) == (128, 256, False)


def test_fine_search_counts_the_kept_code_again():
    # A count that falls by 6 once the code has been visited: the recount is what is kept
    seen = set()

    def drifting(code):
        value = 200 + code - (6 if code in seen else 0)
        seen.add(code)
        return value

    result = hm.fine_search(drifting)
    assert result.visited[-2:] == [(56, 250), (57, 251)]
    assert (result.code, result.count, result.trim_limit) == (57, 251, True)


@pytest.mark.parametrize("near_count, far_count, limit", [(253, 260, True), (254, 260, False), (250, 262, True)])
def test_fine_search_flags_a_residual_over_the_tolerance(near_count, far_count, limit):
    result = hm.fine_search(lambda code: near_count if code <= 99 else far_count)
    assert result.code == 99
    assert result.count == near_count
    assert result.trim_limit is limit


def test_fine_search_too_fast_at_every_code():
    result = hm.fine_search(lambda code: 300 + code // 4)
    assert [code for code, _ in result.visited] == [128, 64, 32, 16, 8, 4, 2, 1, 0, 1]
    assert (result.code, result.count, result.trim_limit) == (0, 300, True)


def test_fine_search_too_slow_at_every_code():
    result = hm.fine_search(lambda code: 100 + code // 8)
    assert [code for code, _ in result.visited] == [128, 192, 224, 240, 248, 252, 254, 255, 255]
    assert (result.code, result.count, result.trim_limit) == (255, 131, True)


def test_fine_search_dead_oscillator_is_flagged():
    result = hm.fine_search(lambda code: 0)
    assert (result.code, result.count, result.trim_limit) == (255, 0, True)


def test_fine_search_on_a_trimmed_oscillator():
    # A band 6% slow at the search code needs about 21 codes of 0.3% more
    oscillator = hm.banded_oscillator()
    vmid = hm.tap_voltage("mid", 1.8)
    f_band = oscillator.frequency(9, vmid)

    def count(code):
        return hm.count_cycles(oscillator.frequency(9, vmid, code) * 0.8e9 * 0.94 / f_band, 8, hm.SEARCH_CYCLES)

    result = hm.fine_search(count)
    expected = min(range(256), key=lambda code: (abs(count(code) - 256), code))
    assert abs(result.code - 128 - 21) <= 1
    assert abs(result.count - 256) <= 1
    assert abs(result.count - 256) == abs(count(expected) - 256)


def test_fine_search_edges():
    assert hm.FINE_TOLERANCE_COUNTS == 2
    assert hm.fine_search_edges() == (2.0, 2.0)


@pytest.mark.parametrize("bad", [lambda code: -1, lambda code: 255.5, lambda code: None, lambda code: "256",
                                 lambda code: True])
def test_fine_search_garbled_count(bad):
    with pytest.raises(ValueError):
        hm.fine_search(bad)


def test_fine_search_missing_input():
    with pytest.raises(TypeError):
        hm.fine_search()
    with pytest.raises(ValueError):
        hm.fine_search(256)


# Oscillator scaled by the trim

def test_oscillator_scales_with_the_trim():
    oscillator = hm.Oscillator([0.5, 1.2], [[0.7e9, 0.9e9]] * 16, trim_step=0.004)
    assert oscillator.frequency(3, 0.85) == pytest.approx(0.8e9, rel=1e-12)
    assert oscillator.frequency(3, 0.85, 128) == pytest.approx(0.8e9, rel=1e-12)
    assert oscillator.frequency(3, 0.85, 138) == pytest.approx(0.8e9 * 1.04, rel=1e-12)
    assert oscillator.frequency(3, 0.85, 103) == pytest.approx(0.8e9 * 0.9, rel=1e-12)
    assert oscillator.kvco(3, 0.85, 255) == pytest.approx(0.2e9 / 0.7 * (1 + 0.004 * 127), rel=1e-12)
    assert oscillator.lock_vctrl(3, 0.8e9 * 1.04, 138) == pytest.approx(0.85, abs=1e-9)
    assert oscillator.lock_vctrl(3, 0.8e9, 138) < 0.85


def test_default_trim_step():
    oscillator = hm.banded_oscillator()
    vmid = hm.tap_voltage("mid", 1.8)
    assert oscillator.trim_step == 0.003
    ratio = oscillator.frequency(5, vmid, 129) / oscillator.frequency(5, vmid, 128)
    assert ratio == pytest.approx(1.003, rel=1e-12)


def test_cycle_loop_runs_at_the_trimmed_frequency():
    oscillator = hm.ideal_oscillator(0.8e9, 0.2e9, hm.tap_voltage("mid", 1.8), trim_step=0.003)
    params = hm.LoopParams()
    edges = {}
    for trim in (128, 228):
        loop = hm.CycleLoop(params, oscillator)
        controls = hm.Controls(pre=True, pre_sel=hm.PRE_SEL["mid"], vco_en=True, div_rst=False, trim=trim)
        times = []
        for step in range(40):
            times += [step / hm.F_REF + edge for edge in loop.step(controls).fb_edges]
        edges[trim] = np.diff(times[5:])
    assert np.mean(edges[128]) == pytest.approx(8 / 0.8e9, rel=1e-6)
    assert np.mean(edges[228]) == pytest.approx(8 / (0.8e9 * 1.3), rel=1e-6)


@pytest.mark.parametrize("trim", [-1, 256, 12.0, None])
def test_garbled_trim_fails(trim):
    oscillator = hm.banded_oscillator()
    with pytest.raises(ValueError):
        oscillator.frequency(3, 0.85, trim)
    loop = hm.CycleLoop(hm.LoopParams(), oscillator)
    with pytest.raises(ValueError):
        loop.step(hm.Controls(trim=trim))


@pytest.mark.parametrize("step", [-0.001, 1 / 128, float("nan"), None])
def test_garbled_trim_step_fails(step):
    with pytest.raises(ValueError):
        hm.Oscillator([0.5, 1.2], [[0.7e9, 0.9e9]] * 16, trim_step=step)
