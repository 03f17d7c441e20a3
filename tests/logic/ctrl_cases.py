"""holdpll_ctrl cases around the loop model"""

import re
import sys
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import holdpll_model as model  # noqa: E402

PERIOD_PS = 10_000
SLIP_DELAY_PS = 700

OFF, BIAS, SEARCH, GAIN, ACQUIRE, LOCKED, STANDBY, FAULT = range(8)
STATE_NAMES = ["OFF", "BIAS", "SEARCH", "GAIN", "ACQUIRE", "LOCKED", "STANDBY", "FAULT"]

CONTROL, STATUS, BAND, ICP = 0x0, 0x1, 0x2, 0x3
SEARCH_COUNT, GAIN_LOW, GAIN_HIGH = 0x4, 0x6, 0x8
TRIM, FINE_COUNT = 0xA, 0xB
ENABLE, STANDBY_BIT, RATIO_EIGHT, AUTO_SEARCH, MANUAL = 0x01, 0x02, 0x04, 0x08, 0x10
LOCK_BIT, REF_LOST, TRIM_LIMIT, TRACK_LIMIT = 0x08, 0x20, 0x40, 0x80
STEP_SETTLE, STEP_TRIAL, STEP_COUNT, STEP_TRIM_SETTLE, STEP_TRIM_COUNT = 0, 1, 4, 8, 9

# Cold start from enable to the lock flag, with a generous margin
COLD_START_CYCLES = 12_000
RELOCK_CYCLES = 100

# Reference loss: the lock flag falls within 20 feedback edges of the last reference edge, and vctrl moves at
# most 20 mV from there to the tristate
LOSS_EDGES = 20
HOLDOVER_LIMIT = 0.020

# Corner band tables fitted by the product start of the loop bench (schematic, loop bench at each corner,
# runs made with the oscillator and pump of this tree): slowest and fastest band at the vmid tap, and Kvco/f at
# 0.8 GHz on the kept band.
CORNERS = {
    "tt": dict(vdd=1.8, f_slowest=0.4010e9, f_fastest=1.0065e9, gain=0.2995),
    "ss_hot": dict(vdd=1.71, f_slowest=0.2806e9, f_fastest=0.8054e9, gain=0.3160),
    "ff_cold": dict(vdd=1.89, f_slowest=0.5883e9, f_fastest=1.2902e9, gain=0.3223),
}

# Tracking wait and rail reference of the logic bench's main build, 1/100 of the product's, so that a ramp of the
# temperature across its range runs in 1 ms rather than 100 ms
TRACK_SCALE = 100
RAMP_SECONDS = 1e-3

# Pump leakage budget at 125 C, drooping vctrl during standby
STANDBY_LEAKAGE = -2e-9

# Preset taps: pump select code and position on the ladder in 36ths of vdd
TAP_CODES = {"mid": 0, "low": 1, "high": 2, "bottom": 3, "top": 4}
TAP_NINTHS = {"mid": 17, "low": 15, "high": 19, "bottom": 13, "top": 21}

# GAIN tap pair as ICP bits 5:4 read it
PAIR_CODES = {("low", "high"): 0, ("bottom", "mid"): 1, ("mid", "top"): 2}


def corner_oscillator(corner, **options):
    figures = CORNERS[corner]
    return model.banded_oscillator(figures["f_slowest"], figures["f_fastest"], figures["gain"], figures["vdd"],
                                   **options)


def built_wait(dut):
    """The tracking wait that this build of the logic runs with."""
    return int(dut.ctrl.TRACK_WAIT_CYCLES.value)


def product_wait():
    """TRACK_WAIT_CYCLES as the logic gives it by default."""
    found = re.search(r"parameter int TRACK_WAIT_CYCLES = (\d+)\b", (ROOT / "rtl" / "holdpll_ctrl.sv").read_text())
    check(found is not None, "TRACK_WAIT_CYCLES has no default in the logic")
    return int(found.group(1))


def vmid(vdd):
    return model.tap_voltage("mid", vdd)


def expected_search(oscillator, ratio, vdd):
    return model.band_search(
        lambda band: model.count_cycles(oscillator.frequency(band, vmid(vdd)), ratio, model.SEARCH_CYCLES))


def expected_fine(oscillator, band, ratio, vdd):
    return model.fine_search(
        lambda code: model.count_cycles(oscillator.frequency(band, vmid(vdd), code), ratio, model.SEARCH_CYCLES))


class Rig:
    """Closes the logic's loop around CycleLoop, one reference cycle a step."""

    def __init__(self, dut, oscillator, vdd=1.8, leakage=0.0, vctrl=0.0):
        self.dut = dut
        self.oscillator = oscillator
        self.vdd = vdd

        # The rail reference's time constant scaled with the build's tracking wait
        self.wait = built_wait(dut)
        reference = model.REFERENCE_TIME_CONSTANT * self.wait / model.TRACK_WAIT_CYCLES
        params = model.LoopParams(vdd=vdd, leakage=leakage, reference_time_constant=reference)
        self.loop = model.CycleLoop(params, oscillator, vctrl=vctrl, pump_current=model.pump_ladder())
        self.cycle = 0
        self.dead = False
        self.slip_force = None
        self.window_force = None
        self.slip_delay_ps = SLIP_DELAY_PS
        self.trace = []
        self.last = None
        self.controls = None
        self.running = True
        self.watch = None
        self.model_seconds = 0.0
        self.strobe = 0
        self.slip_level = 0
        self.hold_level = 0
        self.window_level = (0, 0)
        self.settled = []
        self.steps = []
        self.counts = []
        self.window_seen = []
        self.window_driven = []
        self.present = []

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.ref_present.value = 1
        self.observed = dut.observed
        self.events = dut.cycle_events
        self.clock_origin = get_sim_time(unit="ps")
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start())
        await Timer(3 * PERIOD_PS, unit="ps")
        dut.rst_n.value = 1
        cocotb.start_soon(self._run())
        for _ in range(4):
            await RisingEdge(dut.ref_clk)

    def read_observed(self):
        word = int(self.observed.value)
        lock = word >> 17 & 1
        controls = model.Controls(band=word & 0xF, icp_code=word >> 4 & 0xF, pre=bool(word >> 8 & 1),
                                  pre_sel=word >> 9 & 7, vco_en=bool(word >> 12 & 1), cp_en=bool(word >> 13 & 1),
                                  div_rst=bool(word >> 14 & 1), pfd_rst=bool(word >> 15 & 1),
                                  ratio=8 if word >> 16 & 1 else 6, lock=bool(lock), trim=word >> 22 & 0xFF,
                                  trim_fast=bool(word >> 30 & 1))
        step, count = word >> 31 & 0xF, word >> 35 & 0xFFF if word >> 47 & 1 else None
        window = (word >> 48 & 1, word >> 49 & 1)
        return controls, word >> 18 & 7, lock, bool(word >> 21 & 1), step, count, window

    async def _run(self):
        dut = self.dut
        while self.running:
            await ValueChange(dut.sample)
            controls, state, lock, present, step, count, window = self.read_observed()
            began = time.process_time()
            result = self.loop.step(controls, reference=present)
            self.model_seconds += time.process_time() - began
            self.controls = controls
            self.last = result
            self.trace.append((state, lock, controls, result))
            self.steps.append((step, controls.trim_fast))
            self.window_seen.append(window)
            self.present.append(present)
            if count is not None:
                self.counts.append((self.cycle, state, step, controls.trim, count))
            self.settled.append(self.loop.settled_vctrl)
            self.cycle += 1
            if self.watch is not None and self.watch[0](state, step):
                self.watch[1].set()

            # Hand this cycle's window, hold and slip levels and feedback pulses to the harness
            slip = int(result.slip if self.slip_force is None else self.slip_force(self))
            hold = int(result.hold)
            hold_delay = 0 if result.hold_at is None else max(int(round(result.hold_at * 1e12)) - 1, 0)
            above, below = (result.above, result.below) if self.window_force is None else self.window_force(self)
            window = (int(above), int(below))
            self.window_driven.append(window)
            edges = [] if self.dead else [max(0, int(round(edge * 1e12)) - 1) for edge in result.fb_edges]
            if not edges and slip == self.slip_level and hold == self.hold_level and window == self.window_level:
                continue
            if len(edges) > 3:
                raise RuntimeError(f"{len(edges)} feedback edges in one cycle")
            edges += [0xFFFF] * (3 - len(edges))
            self.strobe ^= 1
            word = window[1] << 80 | window[0] << 79 | self.strobe << 78 | hold << 77 | hold_delay << 63
            word |= slip << 62 | max(self.slip_delay_ps - 1, 0) << 48
            word |= edges[0] << 32 | edges[1] << 16 | edges[2]
            self.events.value = word
            self.slip_level = slip
            self.hold_level = hold
            self.window_level = window

    def state(self):
        return int(self.dut.ctrl.state.value)

    async def stop_reference(self):
        """Gate the reference off from the next rising edge; returns the time of the last edge in ps."""
        await FallingEdge(self.dut.ref_clk)
        self.dut.ref_present.value = 0
        return get_sim_time(unit="ps") - PERIOD_PS // 2

    async def restart_reference(self):
        await FallingEdge(self.dut.ref_clk)
        self.dut.ref_present.value = 1

    async def cycles(self, count):
        await Timer(count * PERIOD_PS, unit="ps")

    async def wait_state(self, states, limit):
        """Cycles until the state is one of `states`, or None past `limit`; returns at a falling edge."""
        states = {states} if isinstance(states, int) else set(states)
        start = self.cycle
        if self.state() not in states:
            event = Event()
            self.watch = (lambda state, step: state in states, event)
            await First(event.wait(), Timer(limit * PERIOD_PS, unit="ps"))
            self.watch = None
        await FallingEdge(self.dut.ref_clk)
        if self.state() not in states:
            return None
        return max(self.cycle - start, 1)

    async def wait_band_kept(self, limit):
        """Cycles until the band search has kept a band and the fine search runs, or None past `limit`."""
        def fine(state, step):
            return state == SEARCH and step in (STEP_TRIM_SETTLE, STEP_TRIM_COUNT)

        start = self.cycle
        event = Event()
        self.watch = (fine, event)
        await First(event.wait(), Timer(limit * PERIOD_PS, unit="ps"))
        self.watch = None
        await FallingEdge(self.dut.ref_clk)
        if not fine(self.state(), int(self.dut.ctrl.step.value)):
            return None
        return max(self.cycle - start, 1)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        assert int(dut.pready.value) == 1, "pready low in the access phase"
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await Timer(1, unit="ps")
        value = int(dut.prdata.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def read_count(self, address):
        return await self.read(address) | (await self.read(address + 1)) << 8

    async def enable(self, ratio=8, extra=0):
        await self.write(CONTROL, ENABLE | (RATIO_EIGHT if ratio == 8 else 0) | extra)

    async def cold_start(self, ratio=8, extra=0):
        await self.enable(ratio, extra)
        return await self.wait_state(LOCKED, COLD_START_CYCLES)


async def make_rig(dut, corner="tt", oscillator=None, leakage=0.0):
    figures = CORNERS[corner]
    rig = Rig(dut, oscillator or corner_oscillator(corner), vdd=figures["vdd"], leakage=leakage)
    await rig.start()
    return rig


def check(condition, message):
    assert condition, message


async def use_oscillator(rig, oscillator):
    """Turn the logic off and run the model on another oscillator from the next enable."""
    await rig.write(CONTROL, 0)
    await rig.cycles(4)
    rig.oscillator = oscillator
    rig.loop.oscillator = oscillator


async def record_edges(signal, times):
    while True:
        await RisingEdge(signal)
        times.append(get_sim_time(unit="ps"))


async def wait_level(signal, level, limit_ps):
    """Time in ps at which the signal reaches the level, or None past the limit."""
    if int(signal.value) != level:
        await First(FallingEdge(signal) if level == 0 else RisingEdge(signal), Timer(limit_ps, unit="ps"))
        if int(signal.value) != level:
            return None
    return get_sim_time(unit="ps")


def state_path(trace):
    states = []
    for state, _, _, _ in trace:
        if not states or states[-1] != state:
            states.append(state)
    return [STATE_NAMES[state] for state in states]


def forced_outputs(dut):
    return int(dut.lock.value), int(dut.cp_en.value), int(dut.pfd_rst.value)


async def check_search_result(rig, ratio, expected=None):
    """Compare the logic's band and its kept count with the model's search."""
    expected = expected or expected_search(rig.oscillator, ratio, rig.vdd)
    band = int(rig.dut.band.value)
    count = await rig.read_count(SEARCH_COUNT)
    rig.dut._log.info("search: logic band %d count %d, model band %d count %d", band, count, expected.band,
                      expected.count)
    check(band == expected.band, f"band {band}, model {expected.band}")
    check(abs(count - expected.count) <= 1, f"kept count {count}, model {expected.count}")
    return expected


def search_begins(rig):
    """Trace indices at which a band search starts, from its settle."""
    begins = []
    for index, ((state, _, _, _), (step, _)) in enumerate(zip(rig.trace, rig.steps)):
        previous = (rig.trace[index - 1][0], rig.steps[index - 1][0]) if index else None
        if state == SEARCH and step == STEP_SETTLE and previous != (SEARCH, STEP_SETTLE):
            begins.append(index)
    return begins


def fine_rounds(rig):
    """(code, count) of each count of the last fine search, in order."""
    begins = search_begins(rig)
    check(begins, "no band search in the trace")
    return [(code, count) for cycle, state, step, code, count in rig.counts
            if cycle > begins[-1] and state == SEARCH and step == STEP_TRIM_COUNT]


def replay_fine(rounds):
    """The model's fine search on the logic's own counts, which must ask for the same codes in the same order."""
    script = iter(rounds)

    def count(code):
        logged = next(script, None)
        check(logged is not None, f"the model asks for code {code} after the logic's last count")
        check(logged[0] == code, f"the logic counted code {logged[0]} where the model counts {code}")
        return logged[1]

    result = model.fine_search(count)
    left = list(script)
    check(not left, f"the logic counted {left} after the model's last count")
    return result


async def check_fine_result(rig, ratio, codes=3):
    """Compare the logic's trim code and kept count with the model's fine search, on its counts and on the part."""
    dut = rig.dut
    band = int(dut.band.value)
    replayed = replay_fine(fine_rounds(rig))
    expected = expected_fine(rig.oscillator, band, ratio, rig.vdd)
    code = int(dut.trim.value)
    count = await rig.read_count(FINE_COUNT)
    begin = search_begins(rig)[-1]
    phases = [(state, step) for (state, _, _, _), (step, _) in zip(rig.trace[begin:], rig.steps[begin:])]
    first = next(index for index, (state, step) in enumerate(phases) if step == STEP_TRIM_SETTLE)
    last = next(index for index, (state, step) in enumerate(phases) if state == GAIN)
    dut._log.info("fine search: logic code %d count %d, model code %d count %d, %d counts in %d cycles", code,
                  count, expected.code, expected.count, len(replayed.visited), last - first)
    check(code == replayed.code and await rig.read(TRIM) == code, f"trim {code}, model on its counts {replayed.code}")
    check(count == replayed.count, f"fine count {count}, model on its counts {replayed.count}")
    check(abs(code - expected.code) <= codes, f"trim {code}, model {expected.code}")
    part = model.count_cycles(rig.oscillator.frequency(band, vmid(rig.vdd), code), ratio, model.SEARCH_CYCLES)
    check(abs(count - part) <= 1, f"fine count {count}, model {part} at code {code}")
    return replayed, expected


def tracking_steps(rig):
    """Trace index at which each tracking step of the trim is due, with its direction, from the model's wait, and
    the wait as the trace leaves it.

    The logic samples the window on each rising edge, counts a sample on the next edge while its state is LOCKED,
    and steps the trim on the edge after that, when it stays in LOCKED.
    """
    wait = model.TrackingWait(rig.wait)
    due = {}
    for index, ((state, _, _, _), (above, below)) in enumerate(zip(rig.trace, rig.window_seen)):
        side = wait.sample(state == LOCKED, bool(above), bool(below))
        if side:
            due[index + 2] = side
    return due, wait


def check_trim_trace(rig, start=0):
    """trim_fast, the trim, the band and the window's samples, over the trace from `start`.

    trim_fast is high in the band search's settle, the fine search and the settle before GAIN's first count only. The band search counts at the search
    code. The band stays put in LOCKED, and from the end of the fine search on the trim moves only by the tracking
    steps that the model's wait gives on the logic's samples, one code each and never past either end.
    """
    due, _ = tracking_steps(rig)
    gain_counted = False
    for index in range(max(start, 1), len(rig.trace)):
        state, _, controls, _ = rig.trace[index]
        step, trim_fast = rig.steps[index]
        before_state, _, before, _ = rig.trace[index - 1]
        gain_counted = state == GAIN and (gain_counted or step == STEP_COUNT)
        fast = (state == SEARCH and step in (STEP_SETTLE, STEP_TRIM_SETTLE, STEP_TRIM_COUNT)) \
            or (state == GAIN and step == STEP_SETTLE and not gain_counted)
        where = f"cycle {index} in {STATE_NAMES[state]} step {step}"
        check(trim_fast == fast, f"trim_fast {int(trim_fast)} at {where}")
        if state == LOCKED and rig.present[index]:
            seen, driven = rig.window_seen[index], rig.window_driven[index - 1]
            check(seen == driven, f"window sampled as {seen} at {where}, driven {driven}")
        if state == SEARCH and step < STEP_TRIM_SETTLE:
            check(controls.trim == model.TRIM_SEARCH_CODE, f"trim {controls.trim} in the band search at {where}")
        if state in (GAIN, ACQUIRE, LOCKED, STANDBY) and before_state != SEARCH:
            expected = before.trim
            if state == LOCKED and before_state == LOCKED and index in due:
                expected = min(max(before.trim + due[index], 0), model.TRIM_TOP_CODE)
            check(controls.trim == expected, f"trim moved from {before.trim} to {controls.trim} at {where}, "
                  f"tracking gives {expected}")
        if state == LOCKED and before_state == LOCKED:
            check(controls.band == before.band, f"band moved in LOCKED at {where}")


async def check_gain_code(rig):
    low = await rig.read_count(GAIN_LOW)
    high = await rig.read_count(GAIN_HIGH)
    icp = int(rig.dut.icp.value)
    check(icp == model.gain_code(low, high), f"icp {icp} from counts {low}, {high}; model {model.gain_code(low, high)}")
    return low, high, icp


async def cold_start_case(dut, corner, ratio):
    rig = await make_rig(dut, corner)
    waited = await rig.cold_start(ratio)
    check(waited is not None, f"no lock within {COLD_START_CYCLES} cycles, state {STATE_NAMES[rig.state()]}")
    dut._log.info("%s N = %d: lock after %d cycles, vctrl %.3f V, model %.1f s", corner, ratio, waited,
                  rig.last.vctrl, rig.model_seconds)
    check(int(dut.lock.value) == 1 and int(dut.cal_fail.value) == 0, "lock low or cal_fail high in LOCKED")
    await check_search_result(rig, ratio)
    replayed, _ = await check_fine_result(rig, ratio)
    check(not replayed.trim_limit and await rig.read(STATUS) & TRIM_LIMIT == 0, "trim_limit at a corner's part")
    low, high, icp = await check_gain_code(rig)

    # Compare the code with the counts the model expects at the taps
    band, trim = int(dut.band.value), int(dut.trim.value)
    lower, upper = model.gain_taps(await rig.read_count(FINE_COUNT))
    model_low = model.count_cycles(rig.oscillator.frequency(band, model.tap_voltage(lower, rig.vdd), trim), ratio,
                                   model.GAIN_CYCLES)
    model_high = model.count_cycles(rig.oscillator.frequency(band, model.tap_voltage(upper, rig.vdd), trim), ratio,
                                    model.GAIN_CYCLES)
    check(abs(low - model_low) <= 1 and abs(high - model_high) <= 1,
          f"gain counts {low}, {high}; model {model_low}, {model_high}")
    dut._log.info("gain counts %d, %d at the %s and %s taps, code %d", low, high, lower, upper, icp)

    # Hold lock
    await rig.cycles(300)
    check(rig.state() == LOCKED, f"lock lost, state {STATE_NAMES[rig.state()]}")
    errors = [abs(result.phase_error) for _, _, _, result in rig.trace[-100:] if result.phase_error is not None]
    check(len(errors) > 90 and max(errors) < model.LOCK_WINDOW, "phase error outside the lock window in lock")
    check_trim_trace(rig)


# Constants

@cocotb.test()
async def constants_match_model(dut):
    text = (ROOT / "rtl" / "holdpll_ctrl.sv").read_text()

    def parameter(name):
        found = re.search(rf"localparam int {name} = (\d+);", text)
        check(found is not None, f"{name} missing from the logic")
        return int(found.group(1))

    check(parameter("SEARCH_CYCLES") == model.SEARCH_CYCLES, "SEARCH_CYCLES differs")
    check(parameter("GAIN_CYCLES") == model.GAIN_CYCLES, "GAIN_CYCLES differs")
    check(parameter("GAIN_SHIFT_COUNTS") == model.GAIN_SHIFT_COUNTS, "GAIN_SHIFT_COUNTS differs")
    check(parameter("GAIN_SETTLE_CYCLES") == model.GAIN_SETTLE_CYCLES, "GAIN_SETTLE_CYCLES differs")
    check(parameter("LOCK_CYCLES") == model.LOCK_CYCLES, "LOCK_CYCLES differs")
    tolerance = parameter("CAL_TOLERANCE_COUNTS")
    check(tolerance <= model.CAL_TOLERANCE * model.SEARCH_CYCLES < tolerance + 1, "CAL_TOLERANCE differs")
    check(parameter("FAST_PULL_COUNTS") == model.FAST_PULL_COUNTS, "FAST_PULL_COUNTS differs")
    check(parameter("TRIM_BITS") == model.TRIM_BITS, "TRIM_BITS differs")
    check(parameter("TRIM_SEARCH_CODE") == model.TRIM_SEARCH_CODE, "TRIM_SEARCH_CODE differs")
    check(parameter("TRIM_SETTLE_CYCLES") == model.TRIM_SETTLE_CYCLES, "TRIM_SETTLE_CYCLES differs")
    check(parameter("FINE_TOLERANCE_COUNTS") == model.FINE_TOLERANCE_COUNTS, "FINE_TOLERANCE_COUNTS differs")
    block = re.search(r"GAIN_THRESHOLDS = \{([^}]*)\}", text)
    thresholds = tuple(int(value) for value in re.findall(r"12'd(\d+)", block.group(1)))
    check(thresholds == tuple(model.GAIN_THRESHOLDS), f"thresholds {thresholds}, model {model.GAIN_THRESHOLDS}")
    check(sorted(model.PRE_SEL) == sorted(TAP_CODES), f"model taps {sorted(model.PRE_SEL)}")
    for tap, code in TAP_CODES.items():
        found = re.search(rf"PRE_SEL_{tap.upper()} = 3'b([01]{{3}});", text)
        check(found is not None, f"PRE_SEL_{tap.upper()} missing from the logic")
        check(int(found.group(1), 2) == model.PRE_SEL[tap] == code, f"pre_sel of the {tap} tap differs")
        check(model.TAP_FRACTIONS[tap] == TAP_NINTHS[tap] / 36, f"{tap} tap fraction differs")


# Registers

@cocotb.test()
async def registers_written_and_read(dut):
    rig = await make_rig(dut)
    check(await rig.read(CONTROL) == RATIO_EIGHT, "CONTROL reset value")
    check(await rig.read(STATUS) == OFF, "STATUS reset value")
    for address in (ICP, SEARCH_COUNT, SEARCH_COUNT + 1, GAIN_LOW, GAIN_LOW + 1, GAIN_HIGH, GAIN_HIGH + 1,
                    FINE_COUNT, FINE_COUNT + 1):
        check(await rig.read(address) == 0, f"register {address} not zero after reset")
    check(await rig.read(TRIM) == model.TRIM_SEARCH_CODE, "TRIM not at the search code after reset")

    # Read back what was written
    for value in (0x00, 0x02, 0x04, 0x08, 0x10, 0x1E):
        await rig.write(CONTROL, value)
        check(await rig.read(CONTROL) == value, f"CONTROL wrote {value:#x}")
    for value in (0x0, 0x5, 0xA, 0xF):
        await rig.write(BAND, value)
        check(await rig.read(BAND) >> 4 == value, f"BAND wrote {value:#x}")

    # Read-only registers ignore writes
    for address in (STATUS, ICP, SEARCH_COUNT, SEARCH_COUNT + 1, GAIN_LOW, GAIN_LOW + 1, GAIN_HIGH,
                    GAIN_HIGH + 1, TRIM, FINE_COUNT, FINE_COUNT + 1, 0xD, 0xF):
        before = await rig.read(address)
        await rig.write(address, 0xFF)
        check(await rig.read(address) == before, f"read-only register {address} changed")

    # Status, band, code and counts after a lock
    await rig.write(BAND, 0)
    waited = await rig.cold_start(8)
    check(waited is not None, "no lock")
    status = await rig.read(STATUS)
    check(status == (LOCKED | 0x08), f"STATUS {status:#x} in lock")
    check(await rig.read(BAND) & 0xF == int(dut.band.value), "BAND reads the band in use")
    expected = expected_search(rig.oscillator, 8, rig.vdd)
    count = await rig.read_count(SEARCH_COUNT)
    check(abs(count - expected.count) <= 1, f"search count {count}, model {expected.count}")
    icp_register = await rig.read(ICP)
    check(icp_register & 0xF == int(dut.icp.value), "ICP reads the code in use")
    fine = await rig.read_count(FINE_COUNT)
    check(icp_register >> 4 == PAIR_CODES[model.gain_taps(fine)], f"ICP {icp_register:#x} with fine count {fine}")
    check(await rig.read(TRIM) == int(dut.trim.value), "TRIM reads the code in use")
    low, high = await rig.read_count(GAIN_LOW), await rig.read_count(GAIN_HIGH)
    check(0 < low < high, f"gain counts {low}, {high}")
    await Timer(1, unit="ps")
    check(int(dut.prdata.value) == 0, "prdata not zero with psel low")


# Cold start

@cocotb.test()
async def cold_start_tt_ratio8(dut):
    await cold_start_case(dut, "tt", 8)


@cocotb.test()
async def cold_start_tt_ratio6(dut):
    await cold_start_case(dut, "tt", 6)


@cocotb.test()
async def cold_start_ss_hot_ratio8(dut):
    await cold_start_case(dut, "ss_hot", 8)


@cocotb.test()
async def cold_start_ss_hot_ratio6(dut):
    await cold_start_case(dut, "ss_hot", 6)


@cocotb.test()
async def cold_start_ff_cold_ratio8(dut):
    await cold_start_case(dut, "ff_cold", 8)


@cocotb.test()
async def cold_start_ff_cold_ratio6(dut):
    await cold_start_case(dut, "ff_cold", 6)


# Pump code at both ratios

@cocotb.test()
async def same_code_both_ratios(dut):
    # Bands 7.5% apart put 0.6 GHz on band 5 and 0.8 GHz on band 9 exactly, and the gain sits between two
    # thresholds, so a one-count error cannot move the code.
    step = (4 / 3) ** 0.25
    difference = (model.GAIN_THRESHOLDS[7] * model.GAIN_THRESHOLDS[8]) ** 0.5
    gain = difference / model.gain_count_difference(1.0, 1.8)
    oscillator = model.banded_oscillator(0.6e9 / step ** 5, 0.6e9 * step ** 10, gain, 1.8)
    expected = 8
    codes = {}
    rig = await make_rig(dut, "tt", oscillator)
    for ratio in (8, 6):
        await rig.write(CONTROL, 0)
        await rig.cycles(4)
        await rig.enable(ratio)
        waited = await rig.wait_state(ACQUIRE, COLD_START_CYCLES)
        check(waited is not None, f"no ACQUIRE at N = {ratio}")
        check(int(dut.band.value) == {6: 5, 8: 9}[ratio], f"band {int(dut.band.value)} at N = {ratio}")
        low, high, codes[ratio] = await check_gain_code(rig)
        dut._log.info("N = %d: counts %d, %d, code %d", ratio, low, high, codes[ratio])
    check(codes[6] == codes[8] == expected, f"codes {codes}, expected {expected} at both")


# Band edges

async def band_edge_case(dut, own_offset, neighbour_offset, expected_band):
    # Band 6 runs at 0.8 GHz * own_offset and band 7 at 0.8 GHz * neighbour_offset at vmid
    step = neighbour_offset / own_offset
    slowest = 0.8e9 * own_offset / step ** 6
    oscillator = model.banded_oscillator(slowest, slowest * step ** 15, 0.26, 1.8)
    rig = await make_rig(dut, "tt", oscillator)
    expected = expected_search(oscillator, 8, 1.8)
    check(expected.band == expected_band and not expected.cal_fail, f"model picks {expected.band}")
    await rig.enable(8)
    waited = await rig.wait_band_kept(4000)
    check(waited is not None, f"search did not finish, state {STATE_NAMES[rig.state()]}")
    await check_search_result(rig, 8, expected)
    check(int(dut.cal_fail.value) == 0, "cal_fail high")


@cocotb.test()
async def band_edge_target_just_above_keeps_own(dut):
    # Target 1.2% above band 6, band 7 9% above it and past the tolerance
    await band_edge_case(dut, 0.988, 1.09, 6)


@cocotb.test()
async def band_edge_target_just_below_takes_neighbour(dut):
    # Target 1.2% below band 7, band 6 9% below it and past the tolerance
    await band_edge_case(dut, 0.91, 1.012, 7)


@cocotb.test()
async def band_edge_fastest_band_against_lower_neighbour(dut):
    # Every band is slow enough, so the search keeps band 15 and compares band 14
    oscillator = model.banded_oscillator(0.42e9, 0.80e9 * 1.003, 0.26, 1.8)
    rig = await make_rig(dut, "tt", oscillator)
    expected = expected_search(oscillator, 8, 1.8)
    check(expected.band == 15 and [band for band, _ in expected.visited][-1] == 14, "model path")
    await rig.enable(8)
    check(await rig.wait_band_kept(4000) is not None, "search did not finish")
    await check_search_result(rig, 8, expected)


@cocotb.test()
async def band_edge_faster_too_far_keeps_slower(dut):
    # Band 6 counts 240.5 and band 7 270.5 at vmid, so band 7 is nearer but more than 12 counts fast
    step = 1.0566 / 0.9395
    slowest = 0.8e9 * 0.9395 / step ** 6
    oscillator = model.banded_oscillator(slowest, slowest * step ** 15, 0.26, 1.8)
    expected = expected_search(oscillator, 8, 1.8)
    own, other = expected.visited[-2:]
    dut._log.info("model recount: band %d at %d, band %d at %d", *own, *other)
    check((own[0], other[0]) == (6, 7), f"model compares bands {own[0]} and {other[0]}")
    check(13 <= other[1] - model.SEARCH_CYCLES <= 19 and 14 <= model.SEARCH_CYCLES - own[1] <= 20,
          f"counts {own[1]}, {other[1]} outside the case")
    check(expected.band == 6 and not expected.cal_fail, f"model keeps band {expected.band}")

    # Search, then lock on the slower band
    rig = await make_rig(dut, "tt", oscillator)
    waited = await rig.cold_start(8)
    check(waited is not None, f"no lock within {COLD_START_CYCLES} cycles, state {STATE_NAMES[rig.state()]}")
    await check_search_result(rig, 8, expected)
    check(int(dut.lock.value) == 1 and int(dut.cal_fail.value) == 0, "lock low or cal_fail high in LOCKED")
    dut._log.info("band 6 locked after %d cycles, vctrl %.3f V", waited, rig.last.vctrl)
    await rig.cycles(200)
    check(rig.state() == LOCKED and int(dut.band.value) == 6, "lock lost or band changed")


# Fine search of the trim

def edge_band_oscillator(ratio, own_offset, trim_step=0.003, **options):
    """Band 6 at own_offset of N f_ref at vmid, its neighbours 20% away and outside the search's tolerance."""
    step = 1.2
    slowest = ratio * model.F_REF * own_offset / step ** 6
    return model.banded_oscillator(slowest, slowest * step ** 15, 0.26, 1.8, trim_step=trim_step, **options)


async def fine_landing_case(rig, ratio, offset_counts):
    expected = expected_search(rig.oscillator, ratio, 1.8)
    check(expected.band == 6 and expected.count - model.SEARCH_CYCLES == offset_counts and not expected.cal_fail,
          f"model keeps band {expected.band} at {expected.count}")
    waited = await rig.cold_start(ratio)
    check(waited is not None, f"no lock within {COLD_START_CYCLES} cycles, state {STATE_NAMES[rig.state()]}")
    await check_search_result(rig, ratio, expected)
    replayed, fine = await check_fine_result(rig, ratio)
    check(not fine.trim_limit and abs(replayed.count - model.SEARCH_CYCLES) <= model.FINE_TOLERANCE_COUNTS,
          f"fine search kept {replayed.count}")
    status = await rig.read(STATUS)
    check(status == LOCKED | LOCK_BIT, f"STATUS {status:#x} after a fine search within its tolerance")

    # Lock near vmid, where the band alone would lock near the window's edge
    trim = int(rig.dut.trim.value)
    target = ratio * model.F_REF
    untrimmed = rig.oscillator.lock_vctrl(6, target) - vmid(1.8)
    trimmed = rig.oscillator.lock_vctrl(6, target, trim) - vmid(1.8)
    await rig.cycles(300)
    check(rig.state() == LOCKED, "lock lost")
    rig.dut._log.info("N = %d, band 6 %+d counts at the search code: trim %d, lock %+.0f mV from vmid (%+.0f mV "
                      "untrimmed), model vctrl %+.0f mV", ratio, offset_counts, trim, trimmed * 1e3, untrimmed * 1e3,
                      (rig.settled[-1] - vmid(1.8)) * 1e3)
    check(abs(trimmed) < 0.035 and abs(rig.settled[-1] - vmid(1.8) - trimmed) < 0.005,
          f"lock {trimmed * 1e3:.0f} mV from vmid, model vctrl {(rig.settled[-1] - vmid(1.8)) * 1e3:.0f} mV")
    check(abs(untrimmed) > 0.2, f"the band alone locks {untrimmed * 1e3:.0f} mV from vmid, so nothing is shown")
    check_trim_trace(rig)


@cocotb.test()
async def fine_search_lands_from_a_fast_band_ratio8(dut):
    # Band 6 counts 275 at the search code, 19 over the target, and needs about 23 codes down
    rig = await make_rig(dut, "tt", edge_band_oscillator(8, 275.5 / 256))
    await fine_landing_case(rig, 8, 19)


@cocotb.test()
async def fine_search_lands_from_a_slow_band_ratio6(dut):
    # Band 6 counts 236 at the search code, 20 under the target, and needs about 27 codes up
    rig = await make_rig(dut, "tt", edge_band_oscillator(6, 236.5 / 256))
    await fine_landing_case(rig, 6, -20)


@cocotb.test()
async def trim_limit_set_and_lock_kept(dut):
    # The same fast band with a trim of 0.02% a code, which takes it down by only 2.6%
    rig = await make_rig(dut, "tt", edge_band_oscillator(8, 275.5 / 256, trim_step=0.0002))
    waited = await rig.cold_start(8)
    check(waited is not None, f"no lock within {COLD_START_CYCLES} cycles, state {STATE_NAMES[rig.state()]}")
    replayed, fine = await check_fine_result(rig, 8)

    # Every trial is too fast, so the search clears every bit. Codes 0 and 1 lie only 0.05 counts apart, so the
    # handshake's count of each decides which of them the recount keeps.
    trials = [count for _, count in replayed.visited[:model.TRIM_BITS]]
    check(all(count > model.SEARCH_CYCLES for count in trials), f"trial counts {trials}")
    check(fine.trim_limit and replayed.trim_limit and fine.code == 0 and replayed.code in (0, 1),
          f"model keeps code {replayed.code} on the logic's counts and {fine.code} on the part")
    count = await rig.read_count(FINE_COUNT)
    check(count - model.SEARCH_CYCLES > 10, f"fine count {count}")
    check(await rig.read(ICP) >> 4 == PAIR_CODES[("bottom", "mid")], "GAIN tap pair not from the fine count")
    dut._log.info("trim %d keeps %d counts, lock after %d cycles, vctrl %.3f V", int(dut.trim.value), count, waited,
                  rig.settled[-1])

    # Sticky until read, and the loop holds lock on vctrl alone
    await rig.cycles(300)
    status = await rig.read(STATUS)
    check(status == LOCKED | LOCK_BIT | TRIM_LIMIT, f"STATUS {status:#x} after the fine search")
    status = await rig.read(STATUS)
    check(status == LOCKED | LOCK_BIT, f"STATUS {status:#x} after the read")
    check(int(dut.lock.value) == 1 and int(dut.cal_fail.value) == 0, "lock low or cal_fail high")

    # vctrl sits under the window, so the tracking takes the trim to code 0 and presses there
    check(rig.window_seen[-1] == (0, 1), f"window {rig.window_seen[-1]} with the part fast at the bottom code")
    await after_press(rig)
    status = await rig.read(STATUS)
    check(status == LOCKED | LOCK_BIT | TRACK_LIMIT and int(dut.trim.value) == 0,
          f"STATUS {status:#x}, trim {int(dut.trim.value)} once the tracking presses at code 0")
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "track_limit not cleared by the read")
    await after_press(rig)
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT | TRACK_LIMIT, "track_limit not set again while pressing")
    check_trim_trace(rig)


# Tracking in lock

def trim_changes(rig, start=0):
    """(trace index, step) of each change of the trim from `start`."""
    changes = []
    for index in range(max(start, 1), len(rig.trace)):
        step = rig.trace[index][2].trim - rig.trace[index - 1][2].trim
        if step:
            changes.append((index, step))
    return changes


def tracked_code(oscillator, band, ratio, vdd, celsius, falling):
    """Code at which the tracking stops at a temperature, the first code from the top whose lock point is not under
    the window when the code falls, or the first from the bottom whose lock point is not over it when it rises."""
    low, high = (fraction * vdd for fraction in model.WINDOW_FRACTIONS)
    codes = range(model.TRIM_TOP_CODE, -1, -1) if falling else range(model.TRIM_TOP_CODE + 1)
    for code in codes:
        try:
            vctrl = oscillator.lock_vctrl(band, ratio * model.F_REF, code, celsius)
        except ValueError:
            continue
        if (vctrl >= low) if falling else (vctrl <= high):
            return code
    return None


def check_locked_through(rig, start, what):
    """LOCKED with lock high, no slip, no hold and the phase error in the lock window over the trace from `start`."""
    for index in range(start, len(rig.trace)):
        state, lock, _, result = rig.trace[index]
        where = f"cycle {index} {what}"
        check(state == LOCKED and lock, f"{STATE_NAMES[state]}, lock {lock} at {where}")
        check(not result.slip and not result.hold, f"slip or hold at {where}")
        check(result.phase_error is not None and abs(result.phase_error) < model.LOCK_WINDOW,
              f"phase error {result.phase_error} at {where}")


def window_pattern(*runs):
    """Window flags a cycle for the harness to force, from (above, below, cycles) runs, then inside."""
    levels = iter([(above, below) for above, below, cycles in runs for _ in range(cycles)])
    return lambda rig: next(levels, (False, False))


@cocotb.test()
async def temperature_ramp_tracked_in_lock(dut):
    # The tt band table with the ss corner's drift, 21.8% from -40 to 125 C, searched at -40 C, then ramped to
    # 125 C and back in lock. The ramps, the tracking wait and the rail reference's low-pass all run 100 times
    # faster than the product's, and the unscaled case below checks the product's own constants.
    wait = built_wait(dut)
    check(wait * TRACK_SCALE == product_wait(), f"this build waits {wait} cycles, not 1/{TRACK_SCALE} of the logic's")
    oscillator = corner_oscillator("tt", drift_per_c=model.DRIFT_PER_C["ss"], table_celsius=-40.0)
    rig = await make_rig(dut, "tt", oscillator)
    reference = rig.loop.params.reference_time_constant
    check(abs(reference * TRACK_SCALE / model.REFERENCE_TIME_CONSTANT - 1) < 1e-9,
          f"model reference time constant {reference * 1e6:.3f} us")
    check(await rig.cold_start(8) is not None, f"no lock at -40 C, state {STATE_NAMES[rig.state()]}")
    await rig.cycles(2 * wait)
    band, first = int(dut.band.value), int(dut.trim.value)
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "STATUS before the ramp")

    # Up to 125 C and back to -40 C, 1 ms each way, then two waits at -40 C
    ramp_cycles = round(RAMP_SECONDS * model.F_REF)
    start = len(rig.trace)
    rig.loop.ramp_temperature(125.0, RAMP_SECONDS)
    await rig.cycles(ramp_cycles)
    check(rig.loop.celsius == 125.0, f"die at {rig.loop.celsius} C after the ramp up")
    rig.loop.ramp_temperature(-40.0, RAMP_SECONDS)
    await rig.cycles(ramp_cycles + 2 * wait)
    check(rig.loop.celsius == -40.0, f"die at {rig.loop.celsius} C after the ramp down")
    check_locked_through(rig, start, "of the ramp")

    # The trim falls while the die heats and rises while it cools, to the codes where the window stops it
    changes = trim_changes(rig, start)
    steps = [step for _, step in changes]
    turned = steps.index(1) if 1 in steps else len(steps)
    check(steps and set(steps[:turned]) == {-1} and set(steps[turned:]) <= {1},
          f"trim steps {steps} are not one code down at a time, then one code up")
    codes = [controls.trim for _, _, controls, _ in rig.trace[start:]]
    lowest, last = min(codes), codes[-1]
    hot = tracked_code(oscillator, band, 8, rig.vdd, 125.0, falling=True)
    cold = tracked_code(oscillator, band, 8, rig.vdd, -40.0, falling=False)
    offsets = [settled - vmid(rig.vdd) for settled in rig.settled[start:]]
    dut._log.info("band %d: trim %d at -40 C, %d at 125 C (model %d), %d back at -40 C (model %d), %d codes down "
                  "and %d up, vctrl %+.1f to %+.1f mV from vmid", band, first, lowest, hot, last, cold, first - lowest,
                  last - lowest, min(offsets) * 1e3, max(offsets) * 1e3)
    check(abs(lowest - hot) <= 1 and abs(last - cold) <= 1,
          f"trim {lowest} at 125 C and {last} back at -40 C, model {hot} and {cold}")
    check(first - lowest >= 50 and last - lowest >= 50, "the drift moved the trim by fewer than 50 codes")
    check(max(abs(offset) for offset in offsets) < 0.065, "vctrl left the window by more than a step and a half")
    check(int(dut.band.value) == band, "band changed")
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "STATUS after the ramp")
    check_trim_trace(rig)


@cocotb.test()
async def unscaled_tracking_wait(dut):
    # The product's wait against three of the model's rail reference time constants, and a build with the logic's
    # own default stepping on exactly that many samples outside the window, forced by the harness
    wait = product_wait()
    reference = model.LoopParams().reference_time_constant
    dut._log.info("TRACK_WAIT_CYCLES %d, three reference time constants of %.1f us: %.0f cycles", wait,
                  reference * 1e6, 3 * reference * model.F_REF)
    check(reference == model.REFERENCE_TIME_CONSTANT == 120e-6, f"model reference time constant {reference}")
    check(wait == model.TRACK_WAIT_CYCLES and wait >= round(3 * reference * model.F_REF),
          f"TRACK_WAIT_CYCLES {wait}, model {model.TRACK_WAIT_CYCLES}, three time constants "
          f"{3 * reference * model.F_REF:.0f} cycles")
    check(built_wait(dut) == wait, f"this build waits {built_wait(dut)} cycles, not the logic's default {wait}")

    rig = await make_rig(dut, "tt")
    check(rig.loop.params.reference_time_constant == reference, "model not at its own reference time constant")
    check(await rig.cold_start(8) is not None, "no lock")
    await rig.cycles(20)
    code = int(dut.trim.value)
    start = len(rig.trace)
    rig.window_force = window_pattern((True, False, wait + 20))
    await rig.cycles(wait + 40)
    rig.window_force = None

    # The first sample above is taken at index `seen`, and the wait-th a wait later
    seen = next(index for index in range(start, len(rig.trace)) if rig.window_seen[index] == (1, 0))
    check(all(rig.window_seen[index] == (1, 0) for index in range(seen, seen + wait)), "samples above broken")
    codes = [rig.trace[index][2].trim for index in (seen + wait, seen + wait + 1)]
    changes = trim_changes(rig, start)
    dut._log.info("first sample above at cycle %d, trim %d and %d after %d and %d cycles, changes %s", seen - start,
                  codes[0], codes[1], wait, wait + 1, [(index - seen, step) for index, step in changes])
    check(codes == [code, code + 1], f"trim {codes} one and two cycles after the {wait}th sample, from {code}")
    check(changes == [(seen + wait + 1, 1)], f"trim changes {changes}")
    check_locked_through(rig, start, "with the window forced")
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "STATUS after one step inside the range")
    check_trim_trace(rig)


@cocotb.test()
async def tracking_wait_starts_again(dut):
    # A sample inside the window, on the other side, or with both flags starts the wait again, and so does each step
    rig = await make_rig(dut, "tt")
    wait = rig.wait
    check(await rig.cold_start(8) is not None, "no lock")
    await rig.cycles(20)
    code = int(dut.trim.value)
    above, below, inside, both = (True, False), (False, True), (False, False), (True, True)
    runs = [(above, wait - 1), (inside, 1), (above, wait - 1), (below, 1), (below, wait - 2), (both, 1),
            (below, wait - 1), (above, 1), (above, wait - 1), (inside, 5), (above, 2 * wait), (below, wait)]
    pattern = [levels for levels, cycles in runs for _ in range(cycles)]
    model_wait = model.TrackingWait(wait)
    expected = [(index + 2, side) for index, levels in enumerate(pattern) if (side := model_wait.sample(True, *levels))]
    check([side for _, side in expected] == [1, 1, 1, -1], f"the model steps {expected} on the pattern")

    start = len(rig.trace)
    forced = iter(pattern)
    rig.window_force = lambda rig: next(forced, inside)
    await rig.cycles(len(pattern) + 20)
    rig.window_force = None
    seen = next(index for index in range(start, len(rig.trace)) if rig.window_seen[index] != (0, 0))
    found = [(index - seen, step) for index, step in trim_changes(rig, start)]
    dut._log.info("trim changes %s cycles after the first forced sample, model %s", found, expected)
    check(found == expected, f"trim changes {found}, model {expected}")
    check(int(dut.trim.value) == code + 2, f"trim {int(dut.trim.value)} from {code}")
    check_locked_through(rig, start, "with the window forced")
    check_trim_trace(rig)


async def wait_code(rig, code, limit):
    for _ in range(limit):
        if int(rig.dut.trim.value) == code:
            return True
        await RisingEdge(rig.dut.ref_clk)
    return False


async def after_press(rig):
    """Wait until a few cycles after the tracking's next step or press, so that no other comes for a wait."""
    _, wait = tracking_steps(rig)
    check(wait.count > 0, "the window is not outside, so no step or press is coming")
    await rig.cycles(rig.wait - wait.count + 6)


async def trim_end_case(rig, cooler):
    """A part whose fine search keeps a code near one end, then a drift that the tracking takes to that end."""
    dut = rig.dut
    wait = rig.wait
    end = model.TRIM_TOP_CODE if cooler else 0
    check(await rig.cold_start(8) is not None, f"no lock, state {STATE_NAMES[rig.state()]}")
    await rig.cycles(2 * wait)
    band, first = int(dut.band.value), int(dut.trim.value)
    check(0 < abs(first - end) <= 20, f"fine search kept code {first}, not near {end}")
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "STATUS before the drift")

    # Drift 40 C in 0.1 ms, to where the window needs codes past the end
    start = len(rig.trace)
    table = rig.oscillator.table_celsius
    rig.loop.ramp_temperature(table + (-40.0 if cooler else 40.0), 1e-4)
    check(await wait_code(rig, end, 40 * wait), f"trim {int(dut.trim.value)} never reached {end}")
    reached = len(rig.trace) - start
    await rig.cycles(round(1e-4 * model.F_REF) + 2 * wait)
    settled = rig.settled[-1]
    await after_press(rig)
    status = await rig.read(STATUS)
    dut._log.info("band %d, code %d to %d in %d cycles, STATUS %#x, vctrl %.3f V with the die at %.0f C", band, first,
                  end, reached, status, settled, rig.loop.celsius)
    check(status == LOCKED | LOCK_BIT | TRACK_LIMIT, f"STATUS {status:#x} at code {end}")
    past = settled > vmid(rig.vdd) + 0.05 if cooler else settled < vmid(rig.vdd) - 0.05
    check(past and 0.50 < settled < 1.20, f"vctrl {settled:.3f} V not past the window or not inside its range")
    check(rig.window_seen[-1] == ((1, 0) if cooler else (0, 1)), f"window {rig.window_seen[-1]} at the end")

    # Cleared by the read and set again while the tracking presses on, then clear once the window is met
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "track_limit not cleared by the read")
    await after_press(rig)
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT | TRACK_LIMIT, "track_limit not set again while pressing")
    rig.loop.ramp_temperature(table, 1e-4)
    await rig.cycles(round(1e-4 * model.F_REF) + 2 * wait)
    await rig.read(STATUS)
    await rig.cycles(2 * wait)
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "track_limit set again inside the window")
    check(int(dut.band.value) == band and int(dut.trim.value) == end, "band or trim moved inside the window")
    check_locked_through(rig, start, "at the end of the trim")
    check_trim_trace(rig)


@cocotb.test()
async def trim_reaches_either_end_in_lock(dut):
    # Band 6 counts 20 under or over the target at the search code, and the trim moves 0.07 or 0.06% a code, so that
    # the fine search keeps a code near the top or the bottom. A 40 C drift of the ss corner then asks for codes
    # past the end, and vctrl takes the rest inside its range.
    rig = None
    for own_offset, trim_step, cooler in ((236.5 / 256, 0.0007, True), (275.5 / 256, 0.0006, False)):
        oscillator = edge_band_oscillator(8, own_offset, trim_step, drift_per_c=model.DRIFT_PER_C["ss"])
        if rig is None:
            rig = await make_rig(dut, "tt", oscillator)
        else:
            await use_oscillator(rig, oscillator)
        await trim_end_case(rig, cooler)


@cocotb.test()
async def tracked_code_kept_through_standby(dut):
    # Two steps up, then a wait cut short by standby, with the window forced above throughout. Standby and its
    # exit keep the code, and the wait starts again in LOCKED.
    rig = await make_rig(dut, "tt")
    wait = rig.wait
    check(await rig.cold_start(8) is not None, "no lock")
    await rig.cycles(20)
    code = int(dut.trim.value)
    start = len(rig.trace)
    rig.window_force = lambda rig: (True, False)
    await rig.cycles(3 * wait - 10)
    check(int(dut.trim.value) == code + 2, f"trim {int(dut.trim.value)} after two waits from {code}")
    await rig.write(CONTROL, ENABLE | RATIO_EIGHT | STANDBY_BIT)
    check(await rig.wait_state(STANDBY, 4) is not None, "no STANDBY")
    entered = len(rig.trace)
    await rig.cycles(2 * wait)
    check(int(dut.trim.value) == code + 2, "trim moved in STANDBY")
    await rig.write(CONTROL, ENABLE | RATIO_EIGHT)
    check(await rig.wait_state(LOCKED, RELOCK_CYCLES) is not None, "no relock after standby")
    relocked = next(index for index in range(entered, len(rig.trace)) if rig.trace[index][0] == LOCKED)
    check(int(dut.trim.value) == code + 2, "trim moved across the standby exit")
    await rig.cycles(wait + 10)
    rig.window_force = None
    changes = trim_changes(rig, start)
    found = [(index - relocked, step) for index, step in changes if index >= relocked]
    dut._log.info("trim %d, %d and %d, steps after the relock %s", code, code + 2, int(dut.trim.value), found)
    check(found == [(wait + 1, 1)], f"trim steps {found} after the relock, expected one at {wait + 1}")
    check(not any(fast for _, fast in rig.steps[start:]), "trim_fast rose")
    check_trim_trace(rig)


# GAIN tap pair

@cocotb.test()
async def gain_pair_follows_the_kept_count(dut):
    # Band 6 counts 263 or 248 at vmid and its neighbours 12% away, so the search keeps it. The trim does not
    # act on this part, so the fine search keeps the residual and GAIN moves a tap.
    rig = None
    for own_offset, pair in ((1.03, ("bottom", "mid")), (0.97, ("mid", "top"))):
        step = 1.12
        slowest = 0.8e9 * own_offset / step ** 6
        oscillator = model.banded_oscillator(slowest, slowest * step ** 15, 0.26, 1.8, trim_step=0.0)
        expected = expected_search(oscillator, 8, 1.8)
        check(expected.band == 6 and not expected.cal_fail, f"model keeps band {expected.band}")
        check(model.gain_taps(expected.count) == pair, f"model count {expected.count} takes {model.gain_taps(expected.count)}")
        if rig is None:
            rig = await make_rig(dut, "tt", oscillator)
        else:
            await use_oscillator(rig, oscillator)
        start = len(rig.trace)
        await rig.enable(8)
        check(await rig.wait_state(ACQUIRE, COLD_START_CYCLES) is not None, f"no ACQUIRE with {pair}")
        await check_search_result(rig, 8, expected)
        replayed, _ = await check_fine_result(rig, 8, codes=255)
        check(replayed.trim_limit and model.gain_taps(replayed.count) == pair, f"fine search kept {replayed.count}")
        check(await rig.read(STATUS) & TRIM_LIMIT, "trim_limit clear with a residual the trim cannot take")

        # Taps in GAIN, then vmid
        selects = []
        for state, _, controls, _ in rig.trace[start:]:
            if state == GAIN and controls.pre and (not selects or selects[-1] != controls.pre_sel):
                selects.append(controls.pre_sel)
        wanted = [TAP_CODES[pair[0]], TAP_CODES[pair[1]]]
        if pair[1] != "mid":
            wanted.append(TAP_CODES["mid"])
        check(selects == wanted, f"pre_sel in GAIN {selects}, expected {wanted} for {pair}")

        # Counts at the pair and the code from them
        low, high, icp = await check_gain_code(rig)
        model_counts = [model.count_cycles(oscillator.frequency(6, model.tap_voltage(tap, 1.8)), 8, model.GAIN_CYCLES)
                        for tap in pair]
        check(abs(low - model_counts[0]) <= 1 and abs(high - model_counts[1]) <= 1,
              f"gain counts {low}, {high}; model {model_counts} at {pair}")
        icp_register = await rig.read(ICP)
        check(icp_register == PAIR_CODES[pair] << 4 | icp, f"ICP {icp_register:#x} with {pair}")
        dut._log.info("kept count %d: GAIN at %s, counts %d, %d, code %d", expected.count, pair, low, high, icp)


# Calibration that cannot succeed

@cocotb.test()
async def range_too_low_ends_in_fault(dut):
    oscillator = model.banded_oscillator(0.30e9, 0.70e9, 0.26, 1.8)
    rig = await make_rig(dut, "tt", oscillator)
    check(expected_search(oscillator, 8, 1.8).cal_fail, "model passes the calibration")
    await rig.enable(8)
    waited = await rig.wait_state(FAULT, 4000)
    check(waited is not None, f"no FAULT, state {STATE_NAMES[rig.state()]}")
    check(int(dut.cal_fail.value) == 1, "cal_fail low in FAULT")
    await rig.cycles(1000)
    check(rig.state() == FAULT and int(dut.cp_en.value) == 0 and int(dut.lock.value) == 0, "FAULT not held")
    check(await rig.read(STATUS) == (FAULT | 0x10), "STATUS in FAULT")

    # Leave FAULT on the next enable rising edge only
    await rig.write(CONTROL, 0)
    check(await rig.wait_state(OFF, 4) is not None, "FAULT kept with enable low")
    await rig.enable(8)
    await rig.cycles(3)
    check(rig.state() == BIAS and int(dut.cal_fail.value) == 0, "enable did not restart from BIAS")


@cocotb.test()
async def dead_oscillator_ends_in_cal_fail(dut):
    rig = await make_rig(dut, "tt")
    rig.dead = True
    await rig.enable(8)
    waited = await rig.wait_state(FAULT, 4000)
    check(waited is not None, f"hung in {STATE_NAMES[rig.state()]}")
    check(int(dut.cal_fail.value) == 1, "cal_fail low")
    check(await rig.read_count(SEARCH_COUNT) == 0, "kept count not zero")
    dut._log.info("dead oscillator: FAULT after %d cycles", waited)


# Standby

async def standby_case(dut, corner, ratio, cycles):
    rig = await make_rig(dut, corner, leakage=STANDBY_LEAKAGE)
    check(await rig.cold_start(ratio) is not None, "no lock before standby")
    await rig.cycles(200)
    band, icp, trim = int(dut.band.value), int(dut.icp.value), int(dut.trim.value)
    check(trim != model.TRIM_SEARCH_CODE, "the fine search left the trim at the search code, so nothing is shown")

    await rig.write(CONTROL, ENABLE | STANDBY_BIT | (RATIO_EIGHT if ratio == 8 else 0))
    check(await rig.wait_state(STANDBY, 4) is not None, "STANDBY not taken from LOCKED")
    await rig.cycles(2)
    outputs = (int(dut.vco_en.value), int(dut.cp_en.value), int(dut.div_rst.value), int(dut.pfd_rst.value))
    check(outputs == (0, 0, 1, 1), f"standby outputs vco_en, cp_en, div_rst, pfd_rst = {outputs}")
    vctrl_before = rig.last.vctrl
    await rig.cycles(cycles)
    check((int(dut.band.value), int(dut.icp.value), int(dut.trim.value)) == (band, icp, trim),
          "band, pump code or trim not held")
    droop = vctrl_before - rig.last.vctrl
    dut._log.info("%s N = %d: droop %.1f mV over %d cycles", corner, ratio, droop * 1e3, cycles)

    # Exit order: div_rst on a falling edge, then vco_en, cp_en and the PFD on the next rising edge
    times = {}

    async def watch(name, level):
        signal = getattr(dut, name)
        while int(signal.value) != level:
            await (RisingEdge(signal) if level else FallingEdge(signal))
        times[name] = get_sim_time(unit="ps")

    watchers = [cocotb.start_soon(watch(name, level))
                for name, level in (("div_rst", 0), ("vco_en", 1), ("cp_en", 1), ("pfd_rst", 0))]
    exit_start = rig.cycle
    await rig.write(CONTROL, ENABLE | (RATIO_EIGHT if ratio == 8 else 0))
    waited = await rig.wait_state(LOCKED, 400)
    for watcher in watchers:
        watcher.cancel()
    relock = rig.cycle - exit_start
    dut._log.info("exit to lock flag: %d cycles", relock)
    check(len(times) == 4, f"exit edges seen: {sorted(times)}")
    check(times["vco_en"] - times["div_rst"] == PERIOD_PS // 2, f"div_rst falls {times['vco_en'] - times['div_rst']} ps "
          "before vco_en")
    check((times["vco_en"] - rig.clock_origin) % PERIOD_PS == 0, "vco_en off the rising edge")
    check(times["cp_en"] == times["vco_en"] == times["pfd_rst"], "cp_en or pfd_rst apart from vco_en")
    exit_trace = rig.trace[exit_start:]
    check(not any(controls.div_rst for state, _, controls, _ in exit_trace if state == ACQUIRE),
          "divider reset again in ACQUIRE after standby")
    check(waited is not None and relock <= RELOCK_CYCLES, f"lock flag {relock} cycles after the exit request")
    check(state_path(exit_trace)[-2:] == ["ACQUIRE", "LOCKED"] and "SEARCH" not in state_path(exit_trace),
          f"states after the exit {state_path(exit_trace)}")
    check(int(dut.trim.value) == trim and not any(fast for _, fast in rig.steps[exit_start:]),
          "trim moved or trim_fast rose after the exit")
    check_trim_trace(rig)


@cocotb.test()
async def standby_100us_ss_hot_ratio8(dut):
    await standby_case(dut, "ss_hot", 8, 10_000)


@cocotb.test()
async def standby_100us_ss_hot_ratio6(dut):
    await standby_case(dut, "ss_hot", 6, 10_000)


@cocotb.test()
async def standby_request_outside_locked_waits(dut):
    rig = await make_rig(dut, "tt")
    start = len(rig.trace)
    await rig.enable(8, STANDBY_BIT)
    await rig.wait_state(STANDBY, COLD_START_CYCLES)
    states = []
    for state, _, _, _ in rig.trace[start:]:
        if not states or states[-1] != state:
            states.append(state)
    check(states == [OFF, BIAS, SEARCH, GAIN, ACQUIRE, LOCKED, STANDBY],
          f"states {[STATE_NAMES[state] for state in states]}")

    # Leave standby and lock again
    await rig.enable(8)
    check(await rig.wait_state(LOCKED, RELOCK_CYCLES) is not None, "no relock after standby")


# Re-search

@cocotb.test()
async def ratio_change_searches_again(dut):
    rig = await make_rig(dut, "tt")
    check(await rig.cold_start(8) is not None, "no lock at N = 8")
    check(int(dut.trim.value) != model.TRIM_SEARCH_CODE, "trim at the search code before the change")
    await rig.enable(6)
    check(await rig.wait_state(SEARCH, 3) is not None, "ratio change left the loop in lock")
    check(int(dut.trim.value) == model.TRIM_SEARCH_CODE, "trim not back at the search code in the new search")
    check(await rig.wait_state(LOCKED, COLD_START_CYCLES) is not None, "no lock at N = 6")
    check(int(dut.ratio.value) == 0, "ratio output not 6")
    await check_search_result(rig, 6)
    await check_fine_result(rig, 6)
    check(len(search_begins(rig)) == 2, f"{len(search_begins(rig))} band searches")
    check_trim_trace(rig)

    # Rewriting the same ratio is no change
    await rig.enable(6)
    await rig.cycles(20)
    check(rig.state() == LOCKED, "same ratio restarted the search")


@cocotb.test()
async def band_write_searches_again(dut):
    rig = await make_rig(dut, "tt")
    check(await rig.cold_start(8) is not None, "no lock")
    searched = int(dut.band.value)

    # Automatic search again on a band write, from the search code
    trim = int(dut.trim.value)
    await rig.write(BAND, 3)
    check(await rig.wait_state(SEARCH, 3) is not None, "band write left the loop in lock")
    check(int(dut.trim.value) == model.TRIM_SEARCH_CODE, "trim not back at the search code in the new search")
    check(await rig.wait_state(GAIN, COLD_START_CYCLES) is not None, "no search after the band write")
    check(int(dut.band.value) == searched, "search result changed")
    check(abs(int(dut.trim.value) - trim) <= 3, f"trim {int(dut.trim.value)} after the new search, {trim} before")
    check_trim_trace(rig)

    # Manual band, its own count judged
    # Use the band two below, because the band one below counts exactly 20 off at tt, where the handshake's
    # one count would decide.
    manual = searched - 2
    await rig.write(CONTROL, ENABLE | RATIO_EIGHT | MANUAL)
    await rig.write(BAND, manual)
    check(await rig.wait_state(SEARCH, 3) is not None, "manual band write left GAIN")
    check(await rig.wait_state((GAIN, FAULT), COLD_START_CYCLES) is not None, "manual band not counted")
    count = model.count_cycles(rig.oscillator.frequency(manual, vmid(1.8)), 8, model.SEARCH_CYCLES)
    expected_fail = abs(count - model.SEARCH_CYCLES) > model.CAL_TOLERANCE * model.SEARCH_CYCLES
    check(expected_fail, f"manual band {manual} counts {count}, inside the tolerance")
    check(int(dut.band.value) == manual, "manual band not used")
    check(int(dut.cal_fail.value) == int(expected_fail), f"cal_fail {int(dut.cal_fail.value)}, count {count}")


# Loss of lock

@cocotb.test()
async def loss_of_lock_and_recovery(dut):
    rig = await make_rig(dut, "tt")
    check(await rig.cold_start(8) is not None, "no lock")

    # Three slips in a row keep lock, alternate slips too
    for pattern in ([1, 1, 1, 0], [1, 0] * 6):
        sequence = iter(pattern)
        rig.slip_force = lambda rig, sequence=sequence: next(sequence, 0)
        await rig.cycles(len(pattern) + 6)
        check(rig.state() == LOCKED, f"lock lost on {pattern}")
    rig.slip_force = None

    # Four slips in a row go back to ACQUIRE, which realigns the divider and locks
    rig.loop.delay_feedback(3e-9)
    sequence = iter([1, 1, 1, 1])
    rig.slip_force = lambda rig: next(sequence, rig.last.slip)
    check(await rig.wait_state(ACQUIRE, 10) is not None, "four slips kept lock")
    await rig.cycles(3)
    check(any(controls.div_rst for state, _, controls, _ in rig.trace[-4:]), "divider not realigned")
    rig.slip_force = None
    check(await rig.wait_state(LOCKED, 512) is not None, "no recovery")

    # With auto_search the loss goes to SEARCH
    await rig.write(CONTROL, ENABLE | RATIO_EIGHT | AUTO_SEARCH)
    rig.slip_force = lambda rig: 1
    check(await rig.wait_state(SEARCH, 10) is not None, "auto_search did not search")
    rig.slip_force = None
    check(await rig.wait_state(GAIN, COLD_START_CYCLES) is not None, "search after the loss did not finish")


@cocotb.test()
async def slip_near_the_reference_edge(dut):
    rig = await make_rig(dut, "tt")
    check(await rig.cold_start(8) is not None, "no lock")
    for delay_ps in (1, 1400):
        rig.slip_delay_ps = delay_ps
        pattern = iter([1, 1, 1, 0, 1, 1, 1, 0, 1, 0])
        rig.slip_force = lambda rig, pattern=pattern: next(pattern, 0)
        await rig.cycles(16)
        check(rig.state() == LOCKED, f"slips 3 at a time lost lock (slip {delay_ps} ps after the edge)")
        pattern = iter([1, 1, 1, 1])
        rig.slip_force = lambda rig, pattern=pattern: next(pattern, 0)
        check(await rig.wait_state(ACQUIRE, 8) is not None, f"four slips missed (slip {delay_ps} ps after the edge)")
        rig.slip_force = None
        rig.slip_delay_ps = SLIP_DELAY_PS
        check(await rig.wait_state(LOCKED, RELOCK_CYCLES) is not None, "no relock after the slips")


@cocotb.test()
async def acquire_timeout_searches_once_then_faults(dut):
    rig = await make_rig(dut, "tt")
    rig.slip_force = lambda rig: 1
    await rig.enable(8)
    check(await rig.wait_state(ACQUIRE, COLD_START_CYCLES) is not None, "no ACQUIRE")
    start = rig.cycle
    check(await rig.wait_state(SEARCH, 520) is not None, "ACQUIRE did not give up")
    check(510 <= rig.cycle - start <= 516, f"ACQUIRE gave up after {rig.cycle - start} cycles")
    check(await rig.wait_state(ACQUIRE, COLD_START_CYCLES) is not None, "second search did not finish")
    check(await rig.wait_state(FAULT, 520) is not None, "second ACQUIRE did not fault")
    check(int(dut.cp_en.value) == 0, "pump enabled in FAULT")
    begins = search_begins(rig)
    check(len(begins) == 2, f"{len(begins)} band searches")
    check(rig.trace[begins[1] - 1][2].trim != model.TRIM_SEARCH_CODE, "trim at the search code before the second")
    check_trim_trace(rig)


# Reference loss

async def reference_stop_case(dut, corner, ratio):
    rig = await make_rig(dut, corner)
    check(await rig.cold_start(ratio) is not None, "no lock")
    await rig.cycles(200)
    band, icp, trim = int(dut.band.value), int(dut.icp.value), int(dut.trim.value)
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "STATUS in lock")

    # Stop the reference and count feedback edges until the lock flag falls
    edges = []
    recorder = cocotb.start_soon(record_edges(dut.fb, edges))
    start = len(rig.trace)
    last_edge = await rig.stop_reference()
    before = rig.settled[-2]
    fell = await wait_level(dut.lock, 0, 40 * PERIOD_PS)
    recorder.cancel()
    check(fell is not None, "lock still high 40 cycles after the last reference edge")
    count = sum(1 for edge in edges if last_edge < edge <= fell)
    dut._log.info("%s N = %d: lock fell %d feedback edges (%.1f ns) after the last reference edge", corner, ratio,
                  count, (fell - last_edge) / 1e3)
    check(count <= LOSS_EDGES, f"lock fell {count} feedback edges after the last reference edge")
    check(forced_outputs(dut) == (0, 0, 1), f"lock, cp_en, pfd_rst = {forced_outputs(dut)} after the trip")
    check(rig.state() == LOCKED, "state moved without the reference")

    # Holdover from the model's fast path
    await rig.cycles(2)
    trips = [result.hold_at for _, _, _, result in rig.trace[start:] if result.hold_at is not None]
    check(len(trips) == 1, f"model fast path tripped {len(trips)} times")
    held = rig.settled[-1]
    dut._log.info("vctrl moved %.1f mV from the last reference edge to the tristate with pump code %d",
                  (held - before) * 1e3, int(dut.icp.value))
    check(abs(held - before) <= HOLDOVER_LIMIT, f"vctrl moved {(held - before) * 1e3:.1f} mV")
    await rig.cycles(200)
    check(forced_outputs(dut) == (0, 0, 1) and rig.state() == LOCKED, "holdover not kept")
    check(abs(rig.settled[-1] - held) < 1e-4, "vctrl moved in holdover")

    # Realign through the standby exit and lock without a search
    start = len(rig.trace)
    await rig.restart_reference()
    returned = rig.cycle
    check(await rig.wait_state(STANDBY, 8) is not None, "no realignment after the reference returned")
    waited = await rig.wait_state(LOCKED, RELOCK_CYCLES)
    check(waited is not None, f"no lock within {RELOCK_CYCLES} cycles of the return")
    path = state_path(rig.trace[start:])
    check(path == ["LOCKED", "STANDBY", "ACQUIRE", "LOCKED"], f"states {path}")
    check((int(dut.band.value), int(dut.icp.value), int(dut.trim.value)) == (band, icp, trim),
          "band, pump code or trim changed")
    check(int(dut.lock.value) == 1 and int(dut.cp_en.value) == 1, "outputs still forced in lock")
    dut._log.info("lock %d cycles after the reference returned", rig.cycle - returned)

    # Sticky loss flag, cleared by the read
    status = await rig.read(STATUS)
    check(status == LOCKED | LOCK_BIT | REF_LOST, f"STATUS {status:#x} after the loss")
    status = await rig.read(STATUS)
    check(status == LOCKED | LOCK_BIT, f"STATUS {status:#x} after the read")
    await rig.cycles(100)
    check(rig.state() == LOCKED, "lock lost after the return")


@cocotb.test()
async def reference_stops_in_lock_tt_ratio8(dut):
    await reference_stop_case(dut, "tt", 8)


@cocotb.test()
async def reference_stops_in_lock_ss_hot_ratio6(dut):
    await reference_stop_case(dut, "ss_hot", 6)


@cocotb.test()
async def reference_misses_one_edge_in_lock(dut):
    rig = await make_rig(dut, "tt")
    check(await rig.cold_start(8) is not None, "no lock")
    await rig.cycles(200)
    band = int(dut.band.value)
    start = len(rig.trace)
    await rig.stop_reference()
    before = rig.settled[-2]
    await rig.restart_reference()

    # The fast path holds the loop and the logic realigns, with no loss
    check(await rig.wait_state(ACQUIRE, 6) is not None, "hold from the missing edge kept LOCKED")
    held = rig.settled[-1]
    check(abs(held - before) <= HOLDOVER_LIMIT, f"vctrl moved {(held - before) * 1e3:.1f} mV")
    check(await rig.wait_state(LOCKED, RELOCK_CYCLES) is not None, "no relock after the missing edge")
    path = state_path(rig.trace[start:])
    check(path == ["LOCKED", "ACQUIRE", "LOCKED"], f"states {path}")
    check(int(dut.band.value) == band, "band changed")
    check(int(dut.ctrl.ref_gone.value) == 0, "watchdog tripped on one missing edge")
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "ref_lost set by one missing edge")


@cocotb.test()
async def watchdog_margin_off_frequency(dut):
    # Hold the feedback 10% off the reference in ACQUIRE, where the short threshold is armed
    rig = await make_rig(dut, "tt")
    rig.slip_force = lambda rig: 1
    await rig.enable(8)
    check(await rig.wait_state(ACQUIRE, COLD_START_CYCLES) is not None, "no ACQUIRE")
    await rig.cycles(20)
    band = int(dut.band.value)
    rig.loop.pump_current = lambda code: 1e-12
    for offset in (1.1, 0.9):
        vctrl = rig.oscillator.lock_vctrl(band, offset * 8 * model.F_REF)
        rig.loop.state[:] = vctrl
        await rig.cycles(20)
        await rig.stop_reference()
        await rig.restart_reference()
        await rig.cycles(20)
        check(rig.state() == ACQUIRE and int(dut.ctrl.ref_gone.value) == 0,
              f"watchdog tripped on one missing edge with the feedback at {offset} of the reference")

    # A stop trips it
    edges = []
    recorder = cocotb.start_soon(record_edges(dut.fb, edges))
    last_edge = await rig.stop_reference()
    fell = await wait_level(dut.cp_en, 0, 40 * PERIOD_PS)
    recorder.cancel()
    check(fell is not None, "pump still on 40 cycles after the last reference edge")
    count = sum(1 for edge in edges if last_edge < edge <= fell)
    dut._log.info("feedback at 0.9 of the reference: pump stopped %d feedback edges after the last reference edge",
                  count)
    check(count <= LOSS_EDGES, f"pump stopped {count} feedback edges after the last reference edge")
    await rig.restart_reference()
    check(await rig.wait_state(STANDBY, 8) is not None, "no realignment after the return")


async def half_reference_case(dut, ratio):
    # Band 8, the first count, runs at 0.49 or 0.51 of N f_ref, band 14 at N f_ref
    rig = None
    for factor in (0.49, 0.51):
        step = (1 / factor) ** (1 / 6)
        slowest = factor * ratio * model.F_REF / step ** 8
        oscillator = model.banded_oscillator(slowest, slowest * step ** 15, 0.26, 1.8)
        expected = expected_search(oscillator, ratio, 1.8)
        first = expected.visited[0]
        check(first[0] == 8 and abs(first[1] - factor * model.SEARCH_CYCLES) <= 1, f"model first count {first}")
        if rig is None:
            rig = await make_rig(dut, "tt", oscillator)
        else:
            await use_oscillator(rig, oscillator)
        await rig.enable(ratio)
        waited = await rig.wait_band_kept(4000)
        check(waited is not None, f"search at {factor} did not finish, state {STATE_NAMES[rig.state()]}")
        await check_search_result(rig, ratio, expected)
        check(int(dut.ctrl.ref_gone.value) == 0, f"watchdog tripped with band 8 at {factor} of N f_ref")
        check(await rig.read(STATUS) & REF_LOST == 0, f"ref_lost set with band 8 at {factor} of N f_ref")


@cocotb.test()
async def search_near_half_reference_ratio8(dut):
    await half_reference_case(dut, 8)


@cocotb.test()
async def search_near_half_reference_ratio6(dut):
    await half_reference_case(dut, 6)


async def stop_outside_lock_case(dut, state, into):
    rig = await make_rig(dut, "tt")
    await rig.enable(8)
    check(await rig.wait_state(state, COLD_START_CYCLES) is not None, f"no {STATE_NAMES[state]}")
    await rig.cycles(into)
    check(rig.state() == state, f"left {STATE_NAMES[state]} before the stop")

    # The long threshold marks the loss and forces nothing
    await rig.stop_reference()
    await rig.cycles(100)
    check(int(dut.ctrl.ref_gone.value) == 1, "loss not marked")
    check(int(dut.ctrl.ref_gone_fast.value) == 0, "outputs forced outside ACQUIRE and LOCKED")
    await rig.restart_reference()
    await rig.cycles(6)
    check(rig.state() == SEARCH and int(dut.ctrl.step.value) == STEP_SETTLE and int(dut.band.value) == 8
          and int(dut.trim.value) == model.TRIM_SEARCH_CODE, f"search not restarted, state {STATE_NAMES[rig.state()]}")
    status = await rig.read(STATUS)
    check(status & REF_LOST, f"STATUS {status:#x} after the loss")
    check(not await rig.read(STATUS) & REF_LOST, "ref_lost not cleared by the read")
    check(await rig.wait_state(LOCKED, COLD_START_CYCLES) is not None, "no lock after the new search")
    await check_search_result(rig, 8)


@cocotb.test()
async def reference_stops_in_search(dut):
    await stop_outside_lock_case(dut, SEARCH, 400)


@cocotb.test()
async def reference_stops_in_gain(dut):
    await stop_outside_lock_case(dut, GAIN, 500)


@cocotb.test()
async def hold_from_the_pfd_in_lock(dut):
    rig = await make_rig(dut, "tt")
    check(await rig.cold_start(8) is not None, "no lock")
    await rig.cycles(100)

    # A 4 ns phase hit makes an UP pulse past the trip time
    start = len(rig.trace)
    rig.loop.delay_feedback(4e-9)
    check(await rig.wait_state(ACQUIRE, 6) is not None, "hold kept LOCKED")
    trace = rig.trace[start:]
    check(any(result.hold for _, _, _, result in trace), "model fast path did not trip")
    slips = sum(1 for _, _, _, result in trace if result.slip)
    check(slips < 4, f"{slips} slips, so the exit may not come from hold")
    check(await rig.wait_state(LOCKED, RELOCK_CYCLES) is not None, "no relock after the hold")
    check(state_path(rig.trace[start:]) == ["LOCKED", "ACQUIRE", "LOCKED"], "states after the hold")
    check(await rig.read(STATUS) == LOCKED | LOCK_BIT, "ref_lost set by a hold")


# Reset in the middle of each state

RESET_VALUES = dict(bias_en=0, vco_en=0, cp_en=0, pfd_rst=1, div_rst=1, pre=0, pre_sel=0, band=0, icp=0, ratio=1,
                    lock=0, cal_fail=0, trim=model.TRIM_SEARCH_CODE, trim_fast=0)


async def reset_case(dut, target, **options):
    rig = await make_rig(dut, "tt")
    rig.dead = options.get("dead", False)
    await rig.enable(8)
    if target == STANDBY:
        check(await rig.wait_state(LOCKED, COLD_START_CYCLES) is not None, "no lock")
        await rig.write(CONTROL, ENABLE | RATIO_EIGHT | STANDBY_BIT)
    check(await rig.wait_state(target, COLD_START_CYCLES) is not None, f"{STATE_NAMES[target]} not reached")
    await rig.cycles(options.get("into", 5))
    if options.get("fine"):
        check(int(dut.ctrl.step.value) in (STEP_TRIM_SETTLE, STEP_TRIM_COUNT) and int(dut.trim_fast.value) == 1,
              f"not in the fine search, step {int(dut.ctrl.step.value)}")

    # Assert reset between edges and check the outputs at once
    await Timer(2_300, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    values = {name: int(getattr(dut, name).value) for name in RESET_VALUES}
    check(values == RESET_VALUES, f"outputs in reset {values}")
    await rig.cycles(3)
    dut.rst_n.value = 1
    await rig.cycles(4)
    check(rig.state() == OFF and await rig.read(CONTROL) == RATIO_EIGHT, "not OFF with enable clear after reset")

    # Start again from the reset
    rig.dead = False
    await rig.enable(8)
    check(await rig.wait_state(SEARCH, 300) is not None, "no restart after reset")


@cocotb.test()
async def reset_in_bias(dut):
    await reset_case(dut, BIAS, into=100)


@cocotb.test()
async def reset_in_search(dut):
    await reset_case(dut, SEARCH, into=700)


@cocotb.test()
async def reset_in_fine_search(dut):
    await reset_case(dut, SEARCH, into=2500, fine=True)


@cocotb.test()
async def reset_in_gain(dut):
    await reset_case(dut, GAIN, into=800)


@cocotb.test()
async def reset_in_acquire(dut):
    await reset_case(dut, ACQUIRE, into=3)


@cocotb.test()
async def reset_in_locked(dut):
    await reset_case(dut, LOCKED, into=50)


@cocotb.test()
async def reset_in_standby(dut):
    await reset_case(dut, STANDBY, into=50)


@cocotb.test()
async def reset_in_fault(dut):
    await reset_case(dut, FAULT, into=50, dead=True)
