"""Tests of the fast-path bench on made-up waves"""

import numpy as np
import pytest

from benches import fastpath as bench

NS = 1e-9
VDD = 1.8


def time_axis(stop):
    return np.linspace(0, stop, int(round(stop / 5e-12)) + 1)


def pulses(t, spans):
    """Logic wave high over each (start, stop) in ns, with 20 ps edges."""
    v = np.zeros_like(t)
    for start, stop in spans:
        v += np.clip((t - start * NS) / 20e-12, 0, 1) - np.clip((t - stop * NS) / 20e-12, 0, 1)
    return VDD * v


def stop_wave(hold_spans=((42.4, 85.5),), dn_extra=((40.2, 42.7),), late_pulse=None):
    """Three aligned cycles, then a DN pulse that the switch ends 2.55 ns after it starts, and vctrl down 8 mV."""
    t = time_axis(bench.STOP_END)
    references = [10.1, 20.1, 30.1]
    aligned = [(ref + 0.05, ref + 0.45) for ref in references]
    dn_spans = aligned + list(dn_extra) + ([late_pulse] if late_pulse else [])
    switch = [(start + 0.05, stop + 0.05) for start, stop in dn_spans]
    vctrl = np.where(t < 40.2 * NS, 0.85, 0.85 - 0.008 * np.clip((t - 40.2 * NS) / (2.55 * NS), 0, 1))
    return {
        "time": t,
        "v(ref)": pulses(t, [(ref, ref + 5) for ref in references]),
        "v(lock)": pulses(t, [(5.1, 85.1)]),
        "v(up)": pulses(t, aligned),
        "v(dn)": pulses(t, dn_spans),
        "v(xpfd.reset)": pulses(t, [(start + 0.26, start + 0.41) for start, _ in aligned]),
        "v(xcp.dnon)": pulses(t, switch),
        "v(xcp.uponb)": VDD - pulses(t, [(start + 0.05, stop + 0.05) for start, stop in aligned]),
        "v(hold)": pulses(t, hold_spans),
        "v(vctrl)": vctrl,
    }


def locked_wave(hold_spans=()):
    """Feedback 1 ns late three times, then 1 ns early three times, pulses of 1.35 and 1.45 ns."""
    t = time_axis(bench.LOCKED_END)
    references = [10.1 + 10 * k for k in range(6)]
    up = [(ref + 0.05, ref + 1.4) for ref in references[:3]] + [(ref + 0.05, ref + 0.5) for ref in references[3:]]
    dn = [(ref + 1.05, ref + 1.4) for ref in references[:3]] + [(ref - 0.95, ref + 0.5) for ref in references[3:]]
    return {"time": t, "v(ref)": pulses(t, [(ref, ref + 5) for ref in references]),
            "v(lock)": pulses(t, [(5.1, 70)]), "v(up)": pulses(t, up), "v(dn)": pulses(t, dn),
            "v(hold)": pulses(t, hold_spans), "v(xpfd.ramp)": 0.5 * pulses(t, up)}


def test_stop_figures():
    print("a 2.55 ns trip, an 8 mV fall, a 260 ps reset delay, and a clean release")
    figures = bench.measure_stop(stop_wave(), VDD)
    assert figures["trip_ns"] == pytest.approx(2.55, abs=0.005)
    assert figures["move_signed_mv"] == pytest.approx(-8.0, abs=0.05)
    assert figures["move_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["reset_delay_ps"] == pytest.approx(260, abs=1)
    assert figures["held_pulses"] == 0
    assert figures["stuck_holds"] == 0


def test_stop_hold_stuck():
    print("hold still high after lock falls counts once")
    figures = bench.measure_stop(stop_wave(hold_spans=((42.4, 95),)), VDD)
    assert figures["stuck_holds"] == 1


def test_stop_pulse_while_held():
    print("a DN pulse between the trip and the lock fall counts")
    figures = bench.measure_stop(stop_wave(late_pulse=(60.1, 60.5)), VDD)
    assert figures["held_pulses"] == 1


def test_stop_never_tripped():
    print("DN on until lock falls reads as a trip at the lock fall, 44.9 ns after its start")
    figures = bench.measure_stop(stop_wave(hold_spans=(), dn_extra=((40.2, 91),)), VDD)
    assert figures["trip_ns"] == pytest.approx(85.1 - 40.2, abs=0.05)
    assert figures["held_pulses"] == 1


def test_stop_missing_reference_edge():
    wave = stop_wave()
    wave["v(ref)"] = pulses(wave["time"], [(10.1, 15.1), (20.1, 25.1)])
    with pytest.raises(ValueError):
        bench.measure_stop(wave, VDD)


def test_locked_figures():
    print("no trip, and the longest pulse is the 1.45 ns DN")
    figures = bench.measure_locked(locked_wave(), VDD)
    assert figures["false_trips"] == 0
    assert figures["lock_pulse_max_ns"] == pytest.approx(1.45, abs=0.005)
    assert figures["lock_ramp_peak_v"] == pytest.approx(0.9)


def test_locked_false_trip():
    print("a hold rise during the locked run counts as a false trip")
    figures = bench.measure_locked(locked_wave(hold_spans=((31.5, 70),)), VDD)
    assert figures["false_trips"] == 1


def test_locked_trip_cuts_pulses():
    print("a trip in the first cycle holds the PFD, so only its pulse is seen, and the trip is still counted")
    wave = locked_wave(hold_spans=((11.5, 70),))
    wave["v(up)"] = pulses(wave["time"], [(10.15, 11.6)])
    wave["v(dn)"] = np.zeros_like(wave["time"])
    figures = bench.measure_locked(wave, VDD)
    assert figures["false_trips"] == 1
    assert figures["lock_pulse_max_ns"] == pytest.approx(1.45, abs=0.005)


def test_locked_missing_pulses():
    wave = locked_wave()
    wave["v(dn)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        bench.measure_locked(wave, VDD)


def test_source_edges():
    print("late feedback follows its reference edge, early feedback leads it, and the feedback runs on alone")
    references, feedbacks = bench.locked_edges()
    assert feedbacks[0] - references[0] == pytest.approx(1e-9)
    assert feedbacks[-1] - references[-1] == pytest.approx(-1e-9)
    references, feedbacks = bench.stop_edges()
    assert len(references) == bench.ALIGNED_CYCLES
    assert len(feedbacks) == bench.ALIGNED_CYCLES + bench.FEEDBACK_AFTER_STOP
    assert feedbacks[bench.ALIGNED_CYCLES] - references[-1] == pytest.approx(bench.PERIOD)
