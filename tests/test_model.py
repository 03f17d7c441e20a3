"""Tests of the loop model"""

import math
from dataclasses import replace

import numpy as np
import pytest

from model import holdpll_model as hm
from model.holdpll_model import (Controls, CycleLoop, LoopParams, NoiseSource, Oscillator, band_search,
                                 count_cycles, gain_code)

PERIOD = 1 / hm.F_REF


def near(expected, rel=1e-6):
    """pytest.approx without its absolute floor, which would swallow picoseconds and 1/Hz levels."""
    return pytest.approx(expected, rel=rel, abs=0)


def second_order(params):
    """Natural frequency (rad/s) and damping of the loop without C2 and delay."""
    a = params.icp * params.kvco / (params.ratio * params.c1)
    omega = math.sqrt(a)
    return omega, omega * params.r * params.c1 / 2


def nominal():
    """The plan's loop at tt: the filter of the loop filter's netlist on the measured vctrl load, Icp from GAIN."""
    return LoopParams(icp=hm.target_icp(hm.gain_count_difference(0.26, 1.8)), r=12e3, c1=20.4e-12, c2=0.93e-12)


# Frequency domain against the closed-form loop

def test_crossover_and_margin_closed_form():
    params = LoopParams(c2=0.0, f_ref=1e15, reset_delay=0.0)
    a = params.icp * params.kvco / (params.ratio * params.c1)
    tau = params.r * params.c1
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    print(f"analytic crossover {omega / 2 / math.pi / 1e6:.4f} MHz")
    assert hm.crossover_hz(params) == near(omega / (2 * math.pi), rel=1e-6)
    assert hm.phase_margin_deg(params) == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)


def test_closed_loop_3db_closed_form():
    params = LoopParams(c2=0.0, f_ref=1e15, reset_delay=0.0)
    omega, zeta = second_order(params)
    term = 1 + 2 * zeta ** 2
    expected = omega * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    assert hm.closed_loop_3db_hz(params) == near(expected, rel=1e-6)


def test_margin_counts_ripple_pole_and_half_cycle_delay():
    params = nominal()
    crossover = hm.crossover_hz(params)
    loop = hm.open_loop(params, crossover)
    assert abs(loop) == near(1, rel=1e-9)
    assert np.angle(loop, deg=True) == pytest.approx(hm.phase_margin_deg(params) - 180, abs=1e-6)
    delay = math.degrees(2 * math.pi * crossover / (2 * params.f_ref))
    undelayed = hm.phase_margin_deg(replace(params, f_ref=1e15, reset_delay=0.0))
    assert undelayed - hm.phase_margin_deg(params) == near(delay, rel=0.05)


def test_nominal_loop_near_the_plan():
    for ratio in (6, 8):
        params = replace(nominal(), ratio=ratio, kvco=0.26 * ratio * hm.F_REF)
        figures = hm.loop_figures(params)
        print(f"N = {ratio}: {figures}")
        assert 3.25e6 < figures["crossover_hz"] < 3.45e6
        assert 59 < figures["phase_margin_deg"] < 64
        assert 5.4e6 < figures["closed_loop_3db_hz"] < 5.9e6


def test_gain_error_extremes_bracket_nominal():
    params = nominal()
    low, high = hm.gain_error_extremes(params, 35)
    assert low.icp / params.icp == near(35 / 37 / (1 + hm.PUMP_HALF_STEP) / 1.05)
    assert high.icp / params.icp == near(35 / 33 * (1 + hm.PUMP_HALF_STEP) / 0.95)
    assert hm.crossover_hz(low) < hm.crossover_hz(params) < hm.crossover_hz(high)
    assert hm.phase_margin_deg(high) < hm.phase_margin_deg(params)
    with pytest.raises(ValueError):
        hm.gain_error_extremes(params, 1.5)


# Time domain against the closed-form loop

def test_step_response_closed_form():
    params = LoopParams(icp=8e-6, c2=11e-15)
    omega, zeta = second_order(params)
    step = 0.5e-9
    errors = hm.phase_step_response(params, step, 300)

    # Compare at the reference edges, the step falling half a period before the first
    time = (np.arange(errors.size) + 0.5) * PERIOD
    damped = omega * math.sqrt(1 - zeta ** 2)
    expected = step * np.exp(-zeta * omega * time) * (
        np.cos(damped * time) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * time))
    deviation = np.max(np.abs(errors - expected)) / step
    print(f"step response against the closed form: {deviation:.2%} of the step at most")
    assert deviation < 0.015


def test_step_response_sign_and_lock():
    params = nominal()
    for step in (2e-9, -2e-9):
        errors = hm.phase_step_response(params, step, 200)
        print(f"step {step * 1e9:+.0f} ns: first errors {np.round(errors[:4] * 1e9, 3)} ns")
        assert errors[0] == pytest.approx(step, abs=0.1e-9)
        assert abs(errors[3]) < 0.7 * abs(errors[0])
        assert np.all(np.abs(errors[-32:]) < 20e-12)


def test_settle_time_tracks_bandwidth():
    params = nominal()
    settle = hm.settle_time(params)
    slow = hm.settle_time(replace(params, icp=params.icp / 4))
    tight = hm.settle_time(params, tolerance=5e-12)
    print(f"settling {settle * 1e6:.2f} us, to 5 ps {tight * 1e6:.2f} us, at a quarter of the current "
          f"{slow * 1e6:.2f} us")
    assert 0.4e-6 < settle < 1.2e-6
    assert tight > settle and slow > 1.5 * settle
    errors = hm.phase_step_response(params, 2e-9, 200)
    edge = round(settle * hm.F_REF)
    assert abs(errors[edge - 1] - errors[-1]) >= 20e-12 > np.max(np.abs(errors[edge:] - errors[-1]))


def test_mismatch_gives_static_error_of_the_right_sign():
    params = replace(nominal(), mismatch=0.05)
    errors = hm.phase_step_response(params, 0.1e-9, 300)
    static = errors[-32:].mean()
    expected = -0.05 * params.reset_delay / (1 - 0.05 / 2)
    print(f"static error with UP 5% strong: {static * 1e12:.2f} ps")
    assert static == near(expected, rel=0.05)


# Logic computations

@pytest.mark.parametrize("offset, path, count", [
    (+0.005, [8, 12, 10, 9, 8, 9], 257),
    (-0.005, [8, 12, 10, 9, 9, 10], 254),
])
def test_band_search_either_side_of_a_band(offset, path, count):
    # Band 9 runs just above or just below N * F_REF, bands 6% apart
    def counts(band):
        return count_cycles(0.8e9 * (1 + offset) * 1.06 ** (band - 9), 8, hm.SEARCH_CYCLES)

    result = band_search(counts)
    print(f"band 9 at {offset:+.1%}: visited {result.visited}")
    assert [band for band, _ in result.visited] == path
    assert (result.band, result.count, result.cal_fail) == (9, count, False)


def test_band_search_keeps_the_neighbour_when_nearer():
    # Band 6 counts 250, band 7 counts 258: the search stops at 6 and the recount keeps 7
    counts = {band: 200 + 8 * band if band <= 6 else 258 + 8 * (band - 7) for band in range(16)}
    counts[6] = 250
    result = band_search(lambda band: counts[band])
    assert result.visited[-2:] == [(6, 250), (7, 258)]
    assert (result.band, result.count) == (7, 258)


def test_band_search_keeps_a_bit_at_exactly_the_target():
    result = band_search(lambda band: 200 + 8 * band)
    assert result.visited == [(8, 264), (4, 232), (6, 248), (7, 256), (7, 256), (8, 264)]
    assert (result.band, result.count) == (7, 256)


def test_band_search_keeps_its_own_band_when_nearer():
    counts = {band: 200 + 8 * band if band <= 6 else 262 + 8 * (band - 7) for band in range(16)}
    counts[6] = 255
    result = band_search(lambda band: counts[band])
    assert (result.band, result.count) == (6, 255)


def test_band_search_tie_keeps_lower_band():
    result = band_search(lambda band: 214 + 4 * band)
    assert result.visited[-2:] == [(10, 254), (11, 258)]
    assert (result.band, result.count) == (10, 254)


def test_band_search_top_band_compares_downwards():
    result = band_search(lambda band: 190 + 4 * band)
    assert result.visited[-2:] == [(15, 250), (14, 246)]
    assert (result.band, result.cal_fail) == (15, False)


def pair_search(slower, faster, order):
    """Search that ends comparing a band `slower` counts off 256 with one `faster` counts off."""
    if order == "upward":
        # Bands 6 and 7, the neighbour above is the faster
        counts = {band: 150 + 10 * band for band in range(6)}
        counts.update({band: 256 + faster + 20 * (band - 7) for band in range(7, 16)})
        counts[6] = 256 + slower
        return band_search(lambda band: counts[band]), {"slower": 6, "faster": 7}

    # Every trial slow enough, then band 15 recounts faster than band 14 below it
    script = iter([220, 236, 246, 250, 256 + faster, 256 + slower])
    result = band_search(lambda band: next(script))
    assert [band for band, _ in result.visited] == [8, 12, 14, 15, 15, 14]
    return result, {"slower": 14, "faster": 15}


@pytest.mark.parametrize("order", ["upward", "downward"])
@pytest.mark.parametrize("slower, faster, kept", [
    (-15, +13, "slower"),
    (-20, +13, "slower"),
    (-15, +19, "slower"),
    (-15, +12, "faster"),
    (-21, +13, "faster"),
    (-14, +14, "slower"),
    (-10, +10, "slower"),
    (-1, +13, "slower"),
])
def test_band_search_keeps_the_slower_band_the_window_can_reach(slower, faster, kept, order):
    result, bands = pair_search(slower, faster, order)
    expected = 256 + (slower if kept == "slower" else faster)
    print(f"{order}: slower {slower:+d}, faster {faster:+d}, visited {result.visited}, kept {result.band}")
    assert (result.band, result.count, result.cal_fail) == (bands[kept], expected, False)


def test_band_search_equal_counts_keep_lower_band():
    result, bands = pair_search(+14, +14, "downward")
    assert (result.band, result.count, result.cal_fail) == (14, 270, False)


def test_band_search_cal_fail():
    dead = band_search(lambda band: 0)
    assert dead.cal_fail and dead.count == 0
    slow = band_search(lambda band: 200 + band)
    assert slow.cal_fail and slow.band == 15
    inside = band_search(lambda band: 236)
    assert (inside.band, inside.count, inside.cal_fail) == (14, 236, False)
    assert band_search(lambda band: 235).cal_fail
    fast = band_search(lambda band: 276)
    assert (fast.band, fast.count, fast.cal_fail) == (0, 276, False)
    assert band_search(lambda band: 277).cal_fail


def test_cal_fail_judges_the_kept_band():
    counts = {band: 200 + 8 * band for band in range(16)}
    counts.update({6: 234, 7: 257})
    result = band_search(lambda band: counts[band])
    assert (result.band, result.count, result.cal_fail) == (7, 257, False)


def test_band_search_garbled_count():
    with pytest.raises(ValueError):
        band_search(lambda band: -1)
    with pytest.raises(ValueError):
        band_search(lambda band: 255.5)


def test_threshold_table_from_gain_target():
    currents = [ratio * 8 for ratio in hm.PUMP_RATIO]
    assert currents[0] == near(28) and currents[4] == near(39.2)
    assert currents[15] == near(99.8816)
    assert len(hm.GAIN_THRESHOLDS) == 15
    assert all(isinstance(value, int) for value in hm.GAIN_THRESHOLDS)
    assert list(hm.GAIN_THRESHOLDS) == sorted(hm.GAIN_THRESHOLDS, reverse=True)
    for k, threshold in enumerate(hm.GAIN_THRESHOLDS):
        boundary = hm.GAIN_TARGET / math.sqrt(currents[k] * currents[k + 1])
        assert threshold - 1 < boundary <= threshold
        assert gain_code(1000, 1000 + threshold - 1) >= k + 1
        assert gain_code(1000, 1000 + threshold) <= k


def test_gain_code_picks_nearest_current_in_log():
    codes = [gain_code(900, 900 + difference) for difference in range(1, 200)]
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))
    assert gain_code(1000, 1000) == 15 and gain_code(1000, 990) == 15
    assert gain_code(0, 1000) == 0
    # Every difference whose current lies on the ladder (28 to 99.9 uA), 39 to 135 counts at the target
    low, high = math.ceil(hm.GAIN_TARGET / 99.8816), math.floor(hm.GAIN_TARGET / 28.0)
    assert (low, high) == (39, 135)
    assert gain_code(1000, 1000 + low - 1) == 15 and gain_code(1000, 1000 + high + 1) == 0
    for difference in range(low, high + 1):
        ideal = hm.GAIN_TARGET / difference
        chosen = hm.PUMP_RATIO[gain_code(1000, 1000 + difference)] * 8
        assert abs(math.log(chosen / ideal)) <= math.log(1 + hm.PUMP_HALF_STEP) + 1e-9


def test_gain_code_same_at_both_ratios():
    vdd = 1.8
    low, high = hm.tap_voltage("low", vdd), hm.tap_voltage("high", vdd)
    vmid = hm.tap_voltage("mid", vdd)
    picked = []
    for gain in (0.18, 0.26, 0.36):
        codes = []
        for ratio in (6, 8):
            centre = ratio * hm.F_REF
            counts = [count_cycles(centre * (1 + gain * (v - vmid)), ratio, hm.GAIN_CYCLES) for v in (low, high)]
            codes.append(gain_code(*counts))
        print(f"Kvco/f {gain:.2f}/V: codes {codes}")
        assert codes[0] == codes[1]
        picked.append(codes[0])
    assert picked[0] > picked[1] > picked[2]


def test_pump_ladder():
    ladder = hm.pump_ladder()
    assert ladder(0) == near(28e-6) and ladder(4) == near(39.2e-6) and ladder(15) == near(99.8816e-6)
    assert hm.pump_ladder(10e-6)(4) == near(49e-6)
    assert hm.target_icp(53.248) == near(3800e-6 / 53.248)
    assert hm.gain_count_difference(0.26, 1.8) == near(1024 * 0.26 * 0.2)
    with pytest.raises(ValueError):
        ladder(16)


def test_count_and_taps():
    assert count_cycles(800e6, 8, 256) == 256
    assert count_cycles(799.9e6, 8, 256) == 255
    assert count_cycles(600e6, 6, 1024) == 1024
    assert hm.tap_voltage("mid", 1.8) == near(0.85)
    assert hm.tap_voltage("low", 1.71) == near(0.7125)
    assert hm.tap_name(0b01) == "low" and hm.tap_name(0b10) == "high"
    assert hm.tap_name(0b011) == "bottom" and hm.tap_name(0b100) == "top"
    assert hm.tap_voltage("bottom", 1.8) == near(0.65) and hm.tap_voltage("top", 1.8) == near(1.05)
    with pytest.raises(ValueError):
        count_cycles(-1.0, 8, 256)
    with pytest.raises(ValueError):
        hm.tap_name(0b101)
    with pytest.raises(ValueError):
        gain_code(-1, 10)


def test_gain_taps_follow_the_kept_count():
    assert hm.gain_taps(256) == ("low", "high")
    assert hm.gain_taps(260) == ("low", "high") and hm.gain_taps(252) == ("low", "high")
    assert hm.gain_taps(261) == ("bottom", "mid") and hm.gain_taps(276) == ("bottom", "mid")
    assert hm.gain_taps(251) == ("mid", "top") and hm.gain_taps(236) == ("mid", "top")
    for count in (236, 256, 276):
        lower, upper = hm.gain_taps(count)
        assert hm.TAP_FRACTIONS[upper] - hm.TAP_FRACTIONS[lower] == near(4 / 36)
    with pytest.raises(ValueError):
        hm.gain_taps(-1)
    with pytest.raises(ValueError):
        hm.gain_taps(256.0)


# Cycle loop

def test_cycle_loop_locks_from_a_product_start():
    params = replace(nominal(), restart_offset=2e-9)
    oscillator = hm.banded_oscillator()
    vmid = hm.tap_voltage("mid", params.vdd)
    search = band_search(lambda band: count_cycles(oscillator.frequency(band, vmid), 8, hm.SEARCH_CYCLES))
    assert not search.cal_fail
    loop = CycleLoop(params, oscillator, vctrl=vmid, pump_current=hm.pump_ladder())
    controls = hm.running_controls(band=search.band, icp_code=8, ratio=8)

    # Release the divider, then start oscillator, pump and PFD on the next edge
    loop.step(replace(hm.standby_controls(search.band, 8), div_rst=False))
    counter = hm.LockCounter()
    errors = []
    for cycle in range(150):
        result = loop.step(controls)
        assert all(0 <= edge < PERIOD for edge in result.fb_edges)
        errors.append(result.phase_error)
        if counter.update(result.lock_window):
            break
    print(f"band {search.band}, lock flag after {cycle + 1} cycles, first errors {errors[1:4]}")
    assert counter.locked
    assert errors[0] is None
    assert errors[1] == pytest.approx(2e-9 + 8 / oscillator.frequency(search.band, vmid) - PERIOD, abs=0.1e-9)
    target = oscillator.lock_vctrl(search.band, 8e8)
    for _ in range(150):
        result = loop.step(controls)
    assert result.vctrl == pytest.approx(target, abs=2e-3)


def test_divider_edges_at_both_ratios():
    for ratio in (6, 8):
        oscillator = hm.ideal_oscillator(0.99 * ratio * hm.F_REF, 1e8, 0.85)
        loop = CycleLoop(LoopParams(), oscillator, vctrl=0.85)
        controls = replace(hm.running_controls(ratio=ratio), cp_en=False, pfd_rst=True)
        edges = []
        for cycle in range(30):
            edges += [cycle * PERIOD + edge for edge in loop.step(controls).fb_edges]
        spacing = np.diff(edges)
        assert spacing == near(ratio / (0.99 * ratio * hm.F_REF), rel=1e-9)


def test_divider_release_with_the_oscillator_running():
    for ratio in (6, 8):
        frequency = 1.01 * ratio * hm.F_REF
        loop = CycleLoop(LoopParams(), hm.ideal_oscillator(frequency, 1e8, 0.85), vctrl=0.85)
        running = replace(hm.running_controls(ratio=ratio), cp_en=False, pfd_rst=True)
        for _ in range(3):
            assert loop.step(replace(running, div_rst=True)).fb_edges == []
        first = loop.step(running).fb_edges
        assert len(first) == 1
        assert (ratio - 1) / frequency < first[0] <= ratio / frequency


def test_dead_oscillator_gives_no_edges():
    loop = CycleLoop(nominal(), Oscillator([0.5, 1.2], np.zeros((16, 2))))
    loop.step(replace(hm.standby_controls(), div_rst=False))
    results = [loop.step(hm.running_controls()) for _ in range(20)]
    assert all(result.fb_edges == [] and result.phase_error is None for result in results)
    assert all(result.slip for result in results[1:])
    assert results[-1].vctrl == nominal().vdd


def locked_loop():
    loop = CycleLoop(LoopParams(icp=40e-6), hm.ideal_oscillator(8 * hm.F_REF, 2e8, 0.85), vctrl=0.85)
    controls = replace(hm.running_controls(), lock=True)
    loop.start_in_lock(controls)
    for _ in range(5):
        last = loop.step(controls)
    return loop, controls, last


def pulse_start(previous, result, until):
    """Latest feedback edge up to `until`, in the time of the second result's period."""
    edges = [edge - PERIOD for edge in previous.fb_edges] + list(result.fb_edges)
    return max(edge for edge in edges if edge <= until)


def test_fast_path_holds_when_the_reference_stops():
    loop, controls, previous = locked_loop()
    total = loop.params.c1 + loop.params.c2
    before = loop.settled_vctrl
    result = loop.step(controls, reference=False)
    assert result.hold and result.phase_error is None and not result.slip
    start = pulse_start(previous, result, result.hold_at)
    assert result.hold_at == pytest.approx(start + hm.HOLD_TRIP_TIME, abs=1e-15)
    moved = loop.settled_vctrl - before
    print(f"fast path: DN for {hm.HOLD_TRIP_TIME * 1e9:.1f} ns moves vctrl {moved * 1e3:+.2f} mV")
    assert moved == pytest.approx(-40e-6 * hm.HOLD_TRIP_TIME / total, rel=1e-3)

    # Held with lock high, released when lock falls
    held = loop.settled_vctrl
    edges = 0
    for _ in range(20):
        result = loop.step(controls, reference=False)
        assert result.hold and result.hold_at is None
        edges += len(result.fb_edges)
    assert 19 <= edges <= 21
    assert loop.settled_vctrl == pytest.approx(held, abs=1e-9)
    result = loop.step(replace(controls, lock=False, cp_en=False, pfd_rst=True), reference=False)
    assert not result.hold


def test_no_fast_path_without_lock():
    loop, controls, previous = locked_loop()
    total = loop.params.c1 + loop.params.c2
    before = loop.settled_vctrl
    result = loop.step(replace(controls, lock=False), reference=False)
    assert not result.hold and result.hold_at is None
    moved = loop.settled_vctrl - before
    start = pulse_start(previous, result, PERIOD)
    assert moved == pytest.approx(-40e-6 * (PERIOD - start) / total, rel=0.02)


@pytest.mark.parametrize("delay, trips", [(2e-9, False), (4e-9, True)])
def test_fast_path_trips_on_a_long_pulse_only(delay, trips):
    loop, controls, _ = locked_loop()
    loop.delay_feedback(delay)
    results = [loop.step(controls) for _ in range(3)]
    assert any(result.hold for result in results) == trips
    if trips:
        trip = next(result for result in results if result.hold_at is not None)
        assert trip.hold_at == pytest.approx(hm.HOLD_TRIP_TIME, abs=1e-12)
    unlocked, controls, _ = locked_loop()
    unlocked.delay_feedback(delay)
    assert not any(unlocked.step(replace(controls, lock=False)).hold for _ in range(3))


def test_standby_droop_sign_and_size():
    for leakage in (2e-9, -2e-9):
        params = replace(nominal(), leakage=leakage)
        loop = CycleLoop(params, hm.banded_oscillator(), vctrl=0.85)
        for _ in range(1000):
            result = loop.step(hm.standby_controls())
        total = params.c1 + params.c2
        expected = leakage * 1000 * PERIOD / total + leakage * params.r * (params.c1 / total) ** 2
        print(f"leakage {leakage * 1e9:+.0f} nA: vctrl moves {(result.vctrl - 0.85) * 1e3:+.3f} mV")
        assert result.vctrl - 0.85 == near(expected, rel=1e-3)
        assert result.fb_edges == [] and not result.slip and not result.lock_window


def test_preset_time_constant():
    params = nominal()
    loop = CycleLoop(params, hm.banded_oscillator(), vctrl=0.85)
    controls = Controls(pre=True, pre_sel=hm.PRE_SEL["low"])
    target = hm.tap_voltage("low", params.vdd)
    remaining = []
    for cycle in range(200):
        result = loop.step(controls)
        if cycle in (99, 199):
            remaining.append(result.vctrl - target)
    tau = 1e-6 / math.log(remaining[0] / remaining[1])
    print(f"preset time constant {tau * 1e6:.3f} us")
    assert remaining[1] > 0
    assert 0.43e-6 < tau < 0.47e-6


def test_phase_across_a_kink_in_the_band_table():
    # Pull vctrl across a breakpoint where the slope doubles, compare with a dense integral
    freqs = np.array([[7.0e8, 8.0e8, 10.0e8]] * 16)
    oscillator = Oscillator([0.75, 0.85, 0.95], freqs)
    params = nominal()
    modes = hm._FilterModes(params, True)
    segment = hm._Segment(modes, np.array([0.86, 0.84]), 0.0, 0.70, oscillator, 3, True)
    times = np.linspace(0, 8e-9, 20001)
    dense = np.array([oscillator.frequency(3, segment.vctrl(t)) for t in times])
    expected = float(np.sum((dense[1:] + dense[:-1]) / 2 * np.diff(times)))
    assert segment.vctrl(8e-9) < 0.85 < segment.vctrl(0.0)
    assert segment.phase(8e-9) == near(expected, rel=1e-7)


def test_restart_offset_sets_the_first_error():
    oscillator = hm.ideal_oscillator(8e8, 2e8, 0.85)
    for offset in (2.5e-9, -2.5e-9):
        params = replace(nominal(), restart_offset=offset)
        loop = CycleLoop(params, oscillator, vctrl=0.85)
        loop.step(replace(hm.standby_controls(), div_rst=False))
        first = loop.step(hm.running_controls())
        second = loop.step(hm.running_controls())
        assert first.phase_error is None and not first.slip
        assert second.phase_error == pytest.approx(offset, abs=0.1e-9)
        assert second.slip and not second.lock_window


def test_relock_time():
    oscillator = hm.ideal_oscillator(8e8, 2.08e8, 0.85)
    params = nominal()
    quick = hm.relock_time(params, oscillator, 0, 0.85, standby_s=1e-6)
    print(f"relock with no offset or droop: {quick * 1e9:.0f} ns")
    assert quick == near(19 * PERIOD)
    slow = hm.relock_time(replace(params, restart_offset=2.5e-9, leakage=2e-9), oscillator, 0, 0.85,
                          standby_s=20e-6)
    print(f"relock with 2.5 ns offset and 2 nA: {slow * 1e9:.0f} ns")
    assert 21 * PERIOD < slow < 40 * PERIOD


# Noise budget

def test_white_reference_through_closed_form_loop():
    params = LoopParams(icp=8e-6, c2=0.0, f_ref=1e15, reset_delay=0.0)
    omega, zeta = second_order(params)
    floor = 1e-15
    budget = hm.noise_budget(params, {"reference": NoiseSource("input", floor=floor)}, f_lo=1.0, f_hi=1e10,
                             points=20000)
    bandwidth = omega / 2 * (zeta + 1 / (4 * zeta))
    expected = math.sqrt(2 * floor * params.ratio ** 2 * bandwidth) / (2 * math.pi * params.ratio * params.f_ref)
    assert budget["reference"] == near(expected, rel=5e-3)
    assert budget["total"] ** 2 == near(budget["reference"] ** 2 + budget["resistor"] ** 2)


def test_resistor_noise_closed_form():
    # Integral of w^2 / ((a - w^2)^2 + (a tau w)^2) over w is pi / (2 a tau)
    params = LoopParams(c2=0.0, f_ref=1e15, reset_delay=0.0)
    a = params.icp * params.kvco / (params.ratio * params.c1)
    tau = params.r * params.c1
    phase_variance = 4 * hm.BOLTZMANN * params.temperature * params.r * (2 * math.pi * params.kvco) ** 2 / (4 * a * tau)
    budget = hm.noise_budget(params, {"reference": None}, f_lo=1.0, f_hi=1e11, points=20000)
    expected = math.sqrt(phase_variance) / (2 * math.pi * params.ratio * params.f_ref)
    assert budget["resistor"] == near(expected, rel=5e-3)


def test_oscillator_noise_is_high_passed():
    params = nominal()
    flat = NoiseSource("vco", floor=1e-14)
    budget = hm.noise_budget(params, {"vco": flat, "reference": None}, f_lo=1e3, f_hi=50e6)
    spectrum = budget.spectra["vco"]
    assert spectrum[0] < 1e-14 / 1e4
    assert spectrum[-1] == near(1e-14, rel=0.05)


def test_reference_source_levels():
    reference = hm.reference_source()
    assert 10 * math.log10(reference.level(1e4)) == pytest.approx(-130, abs=1e-9)
    assert 10 * math.log10(reference.level(1e9)) == pytest.approx(-150, abs=1e-3)
    with pytest.raises(ValueError):
        hm.reference_source(-160, -150)


def test_oscillator_form_and_fit():
    f = np.geomspace(1e4, 1e10, 40)
    level = hm.oscillator_phase_noise(f, 100.0, 1e6, 1e-16)
    assert hm.oscillator_phase_noise(1e6, 100.0, 1e6, 1e-16) == near(10 * math.log10(2e-10 + 1e-16))
    fitted = hm.fit_oscillator(f, level + 0.01 * np.sin(np.arange(f.size)))
    print(f"fit {fitted}")
    assert fitted["n0"] == near(100.0, rel=0.02)
    assert fitted["corner_hz"] == near(1e6, rel=0.05)
    assert fitted["floor"] == near(1e-16, rel=0.05)
    divider = hm.fit_divider(f, hm.divider_phase_noise(f, 3e-16, 2e5))
    assert divider["level"] == near(3e-16, rel=1e-3)
    assert divider["corner_hz"] == near(2e5, rel=1e-3)


def test_ring_from_isf():
    q_max, white = 20e-15, 1e-23
    single = hm.ring_phase_noise_from_isf(0.4, 0.1, q_max, white, 1e6)
    assert single["n0"] == near(0.4 ** 2 * white / (8 * math.pi ** 2 * q_max ** 2))
    assert single["corner_hz"] == near(1e6 * (0.1 / 0.4) ** 2)
    ring = hm.ring_phase_noise_from_isf([0.4] * 6, [0.1] * 6, q_max, white, 1e6)
    assert ring["n0"] == near(6 * single["n0"])


def test_plot_phase_noise(tmp_path):
    budget = hm.noise_budget(nominal(), {"vco": hm.oscillator_source(99.8, 1e6, 1e-16)})
    path = tmp_path / "phase_noise.png"
    hm.plot_phase_noise(budget, path)
    assert path.stat().st_size > 5000


# Garbled inputs

def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        hm.open_loop(LoopParams(icp=-40e-6), 1e6)
    with pytest.raises(ValueError):
        hm.crossover_hz(LoopParams(kvco=float("nan")))
    with pytest.raises(ValueError):
        Oscillator([], [])
    with pytest.raises(ValueError):
        Oscillator([0.5, 1.2], [[1e9, 1.1e9]] * 15)
    with pytest.raises(ValueError):
        Oscillator([0.5, 0.5], [[1e9, 1.1e9]] * 16)
    with pytest.raises(ValueError):
        Oscillator([0.5, 1.2], [[-1e9, 1.1e9]] * 16)
    with pytest.raises(ValueError):
        CycleLoop(LoopParams(c2=0.0), hm.banded_oscillator())
    loop = CycleLoop(nominal(), hm.banded_oscillator(), pump_current=lambda code: -20e-6)
    loop.start_in_lock(hm.running_controls(band=12))
    with pytest.raises(ValueError):
        loop.step(hm.running_controls(band=12))
    with pytest.raises(ValueError):
        loop.step(hm.running_controls(band=12, ratio=7))
    with pytest.raises(ValueError):
        loop.step(Controls(pre=True, pre_sel=0b101))
    with pytest.raises(ValueError):
        hm.noise_budget(nominal(), {"vco": NoiseSource("nowhere", floor=1e-15)})
    with pytest.raises(ValueError):
        hm.fit_oscillator([1e5, 1e6], [-100, -120])
    with pytest.raises(ValueError):
        hm.phase_step_response(nominal(), 6e-9, 10)


# Tuning curve and the search's edges

CURVE_VOLTS = [0.50, 0.65, 0.75, 0.85, 0.95, 1.05, 1.20]


def test_tuning_curve_returns_a_quadratic():
    print("monotone cubic through seven points of a quadratic: values and slopes exact")
    line = lambda v: 0.70e9 + 125e6 * (v - 0.5) + 190e6 * (v - 0.5) ** 2   # noqa: E731
    curve = hm.TuningCurve(CURVE_VOLTS, [line(v) for v in CURVE_VOLTS])
    for v in (0.5, 0.58, 0.69, 0.85, 1.0, 1.2):
        assert curve.frequency(v) == near(line(v), rel=1e-12)
        assert curve.slope(v) == near(125e6 + 380e6 * (v - 0.5), rel=1e-9)
    assert curve.lock_vctrl(line(0.69)) == pytest.approx(0.69, abs=1e-9)


def test_tuning_curve_stays_monotone_across_a_kink():
    print("a flat then steep curve: the cubic rises everywhere and keeps the segment slopes apart")
    freqs = [0.700e9, 0.701e9, 0.702e9, 0.703e9, 0.800e9, 0.900e9, 1.050e9]
    curve = hm.TuningCurve(CURVE_VOLTS, freqs)
    grid = np.linspace(0.5, 1.2, 701)
    values = np.array([curve.frequency(v) for v in grid])
    slopes = np.array([curve.slope(v) for v in grid])
    assert np.all(np.diff(values) > 0) and np.all(slopes >= 0)
    assert curve.slope(0.6) < 0.1 * curve.slope(1.0)


@pytest.mark.parametrize("volts, freqs", [
    (CURVE_VOLTS[:6], [0.70e9, 0.72e9, 0.74e9, 0.76e9, 0.78e9, 0.80e9]),
    (CURVE_VOLTS, [0.70e9, 0.72e9, 0.74e9, 0.73e9, 0.78e9, 0.80e9, 0.82e9]),
    (CURVE_VOLTS, [0.70e9, 0.72e9, 0.74e9, float("nan"), 0.78e9, 0.80e9, 0.82e9]),
    ([0.50, 0.65, 0.75, 0.75, 0.95, 1.05, 1.20], [0.70e9, 0.72e9, 0.74e9, 0.76e9, 0.78e9, 0.80e9, 0.82e9]),
    (CURVE_VOLTS, [0.70e9, 0.72e9]),
])
def test_tuning_curve_garbled_or_short(volts, freqs):
    with pytest.raises(ValueError):
        hm.TuningCurve(volts, freqs)


def test_tuning_curve_keeps_to_its_window():
    curve = hm.TuningCurve(CURVE_VOLTS, [0.70e9, 0.72e9, 0.74e9, 0.76e9, 0.78e9, 0.80e9, 0.82e9])
    with pytest.raises(ValueError, match="outside"):
        curve.frequency(1.3)
    with pytest.raises(ValueError, match="never"):
        curve.lock_vctrl(0.9e9)


@pytest.mark.parametrize("step, slow, fast", [(28.4, 16.4, 12.0), (16.0, 8.0, 8.0), (36.0, 20.0, 16.0),
                                              (50.0, 20.0, 20.0)])
def test_search_edges(step, slow, fast):
    print(f"band step {step} counts: slow edge {slow}, fast edge {fast}")
    assert hm.search_edges(step) == (pytest.approx(slow), pytest.approx(fast))


@pytest.mark.parametrize("order", ["upward", "downward"])
def test_search_edges_follow_the_search(order):
    print(f"{order}: a pair 28 counts apart keeps its slower band up to 16 slow, its faster up to 12 fast")
    slow, fast = hm.search_edges(28)
    assert (slow, fast) == (16, 12)
    for slower, kept in ((-15, "slower"), (-17, "faster")):
        result, bands = pair_search(slower, slower + 28, order)
        assert result.band == bands[kept] and not result.cal_fail
    for faster, kept in ((12, "faster"), (13, "slower")):
        result, bands = pair_search(faster - 28, faster, order)
        assert result.band == bands[kept] and not result.cal_fail
    with pytest.raises(ValueError):
        hm.search_edges(0.0)


def test_relock_floor():
    print("a restart with no offset, droop or mismatch locks at the floor")
    params = replace(nominal(), leakage=0.0, restart_offset=0.0)
    oscillator = hm.ideal_oscillator(8e8, 2e8, 0.85)
    relock = hm.relock_time(params, oscillator, 0, 0.85, standby_s=0.0)
    assert round(relock * hm.F_REF) == hm.relock_floor_cycles() == 2 + 1 + hm.LOCK_CYCLES
    late = hm.relock_time(replace(params, restart_offset=2.6e-9), oscillator, 0, 0.85, standby_s=0.0)
    assert round(late * hm.F_REF) > hm.relock_floor_cycles()


# Rail reference low-pass, die temperature and the window comparator

def held_at_vmid(trim, trim_fast=False):
    """Controls that run the oscillator with vctrl held at the vmid tap and the pump off."""
    return Controls(pre=True, pre_sel=hm.PRE_SEL["mid"], vco_en=True, div_rst=False, trim=trim, trim_fast=trim_fast)


def feedback_period(loop, controls, steps):
    """Mean feedback period over `steps` reference periods."""
    times = []
    for step in range(steps):
        times += [loop.time + edge for edge in loop.step(controls).fb_edges]
    return float(np.mean(np.diff(times)))


@pytest.mark.parametrize("trim_fast, tau", [(False, 1e-6), (True, 0.25e-6)])
def test_trim_low_pass_step_known_answer(trim_fast, tau):
    print(f"trim 128 to 228 through a first-order low-pass of {tau * 1e6:.2f} us")
    params = LoopParams(reference_time_constant=1e-6, bypass_time_constant=0.25e-6)
    vmid = hm.tap_voltage("mid", params.vdd)
    loop = CycleLoop(params, hm.ideal_oscillator(0.8e9, 0.2e9, vmid), vctrl=vmid)
    loop.step(held_at_vmid(128))
    assert loop.rail == 128
    levels = []
    for step in range(100):
        loop.step(held_at_vmid(228, trim_fast))
        levels.append(loop.rail)
    expected = 228 - 100 * np.exp(-np.arange(1, 101) * PERIOD / tau)
    assert np.array(levels) == near(expected, rel=1e-9)
    assert loop.rail == near(228 - 100 * math.exp(-1e-6 / tau), rel=1e-9)

    # The step's frequency follows the rail's mean over the step
    start = loop.rail
    loop.step(held_at_vmid(228, trim_fast))
    mean = 228 + (start - 228) * tau / PERIOD * -math.expm1(-PERIOD / tau)
    assert loop.scale == near(1 + 0.003 * (mean - 128), rel=1e-12)


def test_trim_low_pass_sets_the_frequency():
    print("feedback period a time constant after a code step, against the rail at the step and at none")
    params = LoopParams(reference_time_constant=2e-6)
    vmid = hm.tap_voltage("mid", params.vdd)
    loop = CycleLoop(params, hm.ideal_oscillator(0.8e9, 0.2e9, vmid), vctrl=vmid)
    loop.step(held_at_vmid(128))
    for _ in range(195):
        loop.step(held_at_vmid(228))
    period = feedback_period(loop, held_at_vmid(228), 10)
    rail = 228 - 100 * math.exp(-1)
    assert period == near(8 / (0.8e9 * (1 + 0.003 * (rail - 128))), rel=2e-3)
    assert abs(period - 8 / (0.8e9 * 1.3)) > 5e-12 and abs(period - 8 / 0.8e9) > 5e-12


def test_rail_starts_settled_at_the_first_code():
    params = LoopParams()
    vmid = hm.tap_voltage("mid", params.vdd)
    loop = CycleLoop(params, hm.ideal_oscillator(0.8e9, 0.2e9, vmid), vctrl=vmid)
    for _ in range(10):
        loop.step(held_at_vmid(93))
    assert loop.rail == 93
    assert feedback_period(loop, held_at_vmid(93), 20) == near(8 / (0.8e9 * (1 + 0.003 * (93 - 128))), rel=1e-6)


def test_temperature_scale_known_answer():
    drift = hm.DRIFT_PER_C["ss"]
    assert drift * 165 == near(0.218, rel=1e-12) and hm.DRIFT_PER_C["ff"] * 165 == near(0.036, rel=1e-12)
    oscillator = hm.banded_oscillator(drift_per_c=drift, table_celsius=-40.0)
    vmid = hm.tap_voltage("mid", 1.8)
    cold = oscillator.frequency(7, vmid)
    assert oscillator.frequency(7, vmid, celsius=-40.0) == near(cold, rel=1e-12)
    assert oscillator.frequency(7, vmid, celsius=125.0) == near(1.218 * cold, rel=1e-12)
    assert oscillator.frequency(7, vmid, 138, celsius=27.0) == near(cold * 1.03 * (1 + drift * 67), rel=1e-12)
    assert oscillator.kvco(7, vmid, celsius=125.0) == near(1.218 * oscillator.kvco(7, vmid), rel=1e-12)
    assert hm.banded_oscillator().frequency(7, vmid, celsius=125.0) == near(hm.banded_oscillator().frequency(7, vmid))


def test_temperature_ramp_runs_the_ring_faster():
    print("ring at a fixed vctrl and rail, ramped from -40 to 125 C with the ss drift")
    params = LoopParams()
    vmid = hm.tap_voltage("mid", params.vdd)
    oscillator = hm.ideal_oscillator(0.8e9, 0.2e9, vmid, drift_per_c=hm.DRIFT_PER_C["ss"], table_celsius=-40.0)
    loop = CycleLoop(params, oscillator, vctrl=vmid)
    assert loop.celsius == -40.0
    cold = feedback_period(loop, held_at_vmid(128), 20)
    loop.ramp_temperature(125.0, 400 * PERIOD)
    temperatures = []
    for _ in range(400):
        loop.step(held_at_vmid(128))
        temperatures.append(loop.celsius)
    assert temperatures[199] == near(-40 + 165 / 2, rel=1e-12) and temperatures[-1] == 125.0
    hot = feedback_period(loop, held_at_vmid(128), 20)
    assert cold / hot == near(1.218, rel=1e-6)
    loop.set_temperature(27.0)
    assert feedback_period(loop, held_at_vmid(128), 20) == near(cold / (1 + hm.DRIFT_PER_C["ss"] * 67), rel=1e-6)


def test_window_polarity():
    vdd = 1.8
    low, high = 16 / 36 * vdd, 18 / 36 * vdd
    assert hm.window_compare(high + 0.001, vdd) == (True, False)
    assert hm.window_compare(low - 0.001, vdd) == (False, True)
    assert hm.window_compare(hm.tap_voltage("mid", vdd), vdd) == (False, False)
    assert hm.window_compare(high + 0.010, vdd, offset=0.020) == (False, False)
    assert hm.window_compare(low + 0.010, vdd, offset=0.020) == (False, True)
    assert hm.window_compare(high - 0.010, vdd, offset=-0.020) == (True, False)


@pytest.mark.parametrize("tap, flags", [("high", (True, False)), ("low", (False, True)), ("mid", (False, False))])
def test_window_in_the_loop(tap, flags):
    params = LoopParams()
    vctrl = hm.tap_voltage(tap, params.vdd)
    loop = CycleLoop(params, hm.banded_oscillator(), vctrl=vctrl)
    result = loop.step(Controls(pre=True, pre_sel=hm.PRE_SEL[tap]))
    assert (result.above, result.below) == flags


@pytest.mark.parametrize("before, above", [(0.011, False), (0.006, True)])
def test_window_samples_on_the_falling_edge(before, above):
    print("a constant current moves vctrl across 18/36 of vdd after or before the falling edge")
    params = LoopParams(leakage=1e-6)
    threshold = 18 / 36 * params.vdd
    loop = CycleLoop(params, hm.banded_oscillator(), vctrl=threshold - before)

    # Current into C2 beside R in series with C1, both from the same voltage
    total = params.c1 + params.c2
    tau = params.r * params.series_capacitance

    def moved(t):
        return params.leakage * (t / total + params.r * (params.c1 / total) ** 2 * -math.expm1(-t / tau))

    assert (moved(PERIOD / 2) > before) == above and moved(PERIOD) > before
    result = loop.step(Controls())
    assert result.vctrl - (threshold - before) == near(moved(PERIOD), rel=1e-6)
    assert (result.above, result.below) == (above, False)


def test_tracking_wait_known_answer():
    on, above, below, inside, both = True, (True, False), (False, True), (False, False), (True, True)
    wait = hm.TrackingWait(3)
    assert [wait.sample(on, *levels) for levels in [above] * 7] == [0, 0, 1, 0, 0, 1, 0]
    wait = hm.TrackingWait(3)
    pattern = [above, above, inside, above, above, below, below, both, below, below, below, above, above, above]
    assert [wait.sample(on, *levels) for levels in pattern] == [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, -1, 0, 0, 1]
    wait = hm.TrackingWait(3)
    assert [wait.sample(locked, *above) for locked in (True, True, False, True, True, True)] == [0, 0, 0, 0, 0, 1]
    assert hm.TrackingWait().wait == hm.TRACK_WAIT_CYCLES == round(3 * hm.REFERENCE_TIME_CONSTANT * hm.F_REF)


def test_garbled_tracking_inputs_raise():
    vmid = hm.tap_voltage("mid", 1.8)
    for bad in (float("nan"), "high", None):
        with pytest.raises(ValueError):
            hm.window_compare(bad, 1.8)
        with pytest.raises(ValueError):
            hm.window_compare(vmid, 1.8, offset=bad)
        with pytest.raises(ValueError):
            hm.banded_oscillator().temperature_scale(bad)
        with pytest.raises(ValueError):
            hm.banded_oscillator(drift_per_c=bad)
    with pytest.raises(ValueError):
        hm.window_compare(vmid, 0.0)
    for name, value in (("reference_time_constant", 0.0), ("bypass_time_constant", -1e-9),
                        ("reference_time_constant", float("inf")), ("window_offset", float("nan")),
                        ("bypass_time_constant", 200e-6)):
        with pytest.raises(ValueError):
            replace(LoopParams(), **{name: value}).check()
    loop = CycleLoop(LoopParams(), hm.banded_oscillator())
    with pytest.raises(ValueError):
        loop.step(Controls(trim_fast="yes"))
    with pytest.raises(ValueError):
        loop.ramp_temperature(125.0, 0.0)
    with pytest.raises(ValueError):
        loop.set_temperature(None)
    with pytest.raises(ValueError):
        hm.banded_oscillator().rail_scale(256.5)
    with pytest.raises(ValueError):
        hm.TrackingWait(1)
    with pytest.raises(ValueError):
        hm.TrackingWait(3).sample(True, "above", False)
