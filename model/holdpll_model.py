"""holdpll loop model"""

import bisect
import math
from dataclasses import dataclass, replace

import numpy as np

# Constants shared with the logic
F_REF = 100e6
TAP_FRACTIONS = {"low": 15 / 36, "mid": 17 / 36, "high": 19 / 36, "bottom": 13 / 36, "top": 21 / 36}
PRE_SEL = {"mid": 0b000, "low": 0b001, "high": 0b010, "bottom": 0b011, "top": 0b100}
SEARCH_CYCLES = 256
GAIN_CYCLES = 1024
GAIN_SHIFT_COUNTS = 4
GAIN_SETTLE_CYCLES = 300
CAL_TOLERANCE = 20 / 256
FAST_PULL_COUNTS = 12  # slow and cold the window lowers a band by only 12.6 counts
BIAS_UNIT_NOMINAL = 8e-6

# Fine trim of the ring rail's reference: the band search runs at the middle code, a higher code a higher rail
TRIM_BITS = 8
TRIM_SEARCH_CODE = 1 << (TRIM_BITS - 1)
TRIM_TOP_CODE = (1 << TRIM_BITS) - 1
TRIM_SETTLE_CYCLES = 64
FINE_TOLERANCE_COUNTS = 2

# Rail reference: XRflt's 6 MOhm into 20 pF, and with trim_fast high XRbypass's 11 kOhm and its switch
REFERENCE_TIME_CONSTANT = 120e-6
BYPASS_TIME_CONSTANT = 0.25e-6

# Window comparator on vctrl: the pump ladder's 16/36 and 18/36 taps, 50 mV either side of vmid at 1.8 V
WINDOW_FRACTIONS = (16 / 36, 18 / 36)

# Tracking in LOCKED: one trim code after this many samples outside the window on one side, three of the rail
# reference's time constants
TRACK_WAIT_CYCLES = 36_000

# Ring drift from -40 to 125 C at a fixed band, vctrl and rail (vco bench), per degree
DRIFT_PER_C = {"ss": 0.218 / 165, "ff": 0.036 / 165}

# Pump ladder: segment k >> 2 steps by 1.4, fine code k & 3 by a tenth of the segment
PUMP_RATIO = tuple(3.5 * 1.4 ** (k >> 2) * (1 + 0.1 * (k & 3)) for k in range(16))

# The GAIN count difference between the high and low taps is
#     diff = GAIN_CYCLES * (Kvco / N) * (V_high - V_low) / F_REF,
# so Icp * diff = Icp * Kvco / N * GAIN_CYCLES * dV / F_REF. Holding Icp * diff holds Icp * Kvco / N,
# which sets the crossover, so both ratios get the same bandwidth. At tt (Kvco/f 26 %/V at 0.8 GHz,
# 1.8 V) diff is 53.2 and 3800 uA*count asks for 71.4 uA, a crossover of about 3.4 MHz with R = 12 kOhm.
# The code does not follow Icp * R, which is PTAT: at one code it runs from 0.71 of its tt value slow and
# cold to 1.32 at ss_hot, so the target sits near the window's geometric centre of 3.46 MHz.
GAIN_TARGET = 3800

# Change code where both neighbouring currents are equally far in log from GAIN_TARGET / diff
PUMP_NOMINAL_UA = tuple(ratio * BIAS_UNIT_NOMINAL * 1e6 for ratio in PUMP_RATIO)
GAIN_THRESHOLDS = tuple(math.ceil(GAIN_TARGET / math.sqrt(PUMP_NOMINAL_UA[k] * PUMP_NOMINAL_UA[k + 1]))
                        for k in range(15))

# Largest rounding of the code choice, half the widest ladder step in log
PUMP_HALF_STEP = max(math.sqrt(PUMP_RATIO[k + 1] / PUMP_RATIO[k]) for k in range(15)) - 1

LOCK_WINDOW = 0.5e-9
LOCK_CYCLES = 16

# PFD fast path: with lock high, an UP or DN pulse this long holds the PFD in reset and tristates the pump.
# The PFD trips at about 2 ns, 1.5 to 3 ns over corners, and the slowest trip moves vctrl the most.
HOLD_TRIP_TIME = 3e-9
BOLTZMANN = 1.380649e-23


def _require(condition, message):
    if not condition:
        raise ValueError(message)


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    _require(math.isfinite(value), f"{name} must be finite, got {value}")
    return value


def _whole(value, name, low=None, high=None):
    _require(isinstance(value, (int, np.integer)) and not isinstance(value, bool),
             f"{name} must be an integer, got {value!r}")
    value = int(value)
    _require(low is None or value >= low, f"{name} must be at least {low}, got {value}")
    _require(high is None or value <= high, f"{name} must be at most {high}, got {value}")
    return value


# Logic computations

def tap_voltage(name, vdd):
    _require(name in TAP_FRACTIONS, f"unknown tap {name!r}")
    vdd = _finite(vdd, "vdd")
    _require(vdd > 0, f"vdd must be positive, got {vdd}")
    return TAP_FRACTIONS[name] * vdd


def tap_name(pre_sel):
    for name, code in PRE_SEL.items():
        if code == pre_sel:
            return name
    raise ValueError(f"pre_sel {pre_sel!r} selects no tap")


def count_cycles(f_vco, ratio, cycles):
    f_vco = _finite(f_vco, "oscillator frequency")
    _require(f_vco >= 0, f"oscillator frequency must not be negative, got {f_vco}")
    ratio = _whole(ratio, "ratio", 1)
    cycles = _whole(cycles, "cycles", 1)
    return math.floor(cycles * f_vco / (ratio * F_REF))


@dataclass
class SearchResult:
    band: int
    count: int
    cal_fail: bool
    visited: list


def band_search(count_of_band):
    visited = []

    def count(band):
        value = _whole(count_of_band(band), f"count of band {band}", 0)
        visited.append((band, value))
        return value

    # Set bits MSB first while the band is not too fast
    band = 0
    for bit in range(3, -1, -1):
        trial = band | (1 << bit)
        if count(trial) <= SEARCH_CYCLES:
            band = trial

    # Count the kept band and its neighbour again
    neighbour = band + 1 if band < 15 else band - 1
    own = count(band)
    other = count(neighbour)

    # Keep the nearer, the lower band on a tie
    pair = sorted([(band, own), (neighbour, other)])
    kept, kept_count = min(pair, key=lambda entry: abs(entry[1] - SEARCH_CYCLES))

    # Keep the slower instead when the faster is too fast for the window to pull down
    tolerance = CAL_TOLERANCE * SEARCH_CYCLES
    slower, faster = sorted(pair, key=lambda entry: entry[1])
    if (faster[1] > slower[1] and faster[1] - SEARCH_CYCLES > FAST_PULL_COUNTS
            and abs(slower[1] - SEARCH_CYCLES) <= tolerance):
        kept, kept_count = slower
    cal_fail = kept_count == 0 or abs(kept_count - SEARCH_CYCLES) > tolerance
    return SearchResult(kept, kept_count, cal_fail, visited)


@dataclass
class FineResult:
    code: int
    count: int
    trim_limit: bool
    visited: list


def fine_search(count_of_code):
    """The logic's fine search of the trim code on a function that gives the SEARCH count at a code."""
    _require(callable(count_of_code), "count_of_code must be callable")
    visited = []

    def count(code):
        value = _whole(count_of_code(code), f"count of trim code {code}", 0)
        visited.append((code, value))
        return value

    # Set bits MSB first while the ring is not too fast
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if count(trial) <= SEARCH_CYCLES:
            code = trial

    # Count the kept code and the code above it again, and keep the nearer, the lower on a tie
    kept, kept_count = code, count(code)
    if code < TRIM_TOP_CODE:
        above = count(code + 1)
        if abs(above - SEARCH_CYCLES) < abs(kept_count - SEARCH_CYCLES):
            kept, kept_count = code + 1, above
    trim_limit = abs(kept_count - SEARCH_CYCLES) > FINE_TOLERANCE_COUNTS
    return FineResult(kept, kept_count, trim_limit, visited)


def fine_search_edges():
    """Counts slow and fast of SEARCH_CYCLES at which the fine search can leave a part without trim_limit."""
    return float(FINE_TOLERANCE_COUNTS), float(FINE_TOLERANCE_COUNTS)


def window_compare(vctrl, vdd, offset=0.0):
    """above and below of the window comparator: vctrl over the 18/36 tap, and under the 16/36 tap.

    offset is the comparator's input offset, which moves both thresholds up when positive.
    """
    vctrl = _finite(vctrl, "vctrl")
    vdd = _finite(vdd, "vdd")
    _require(vdd > 0, f"vdd must be positive, got {vdd}")
    offset = _finite(offset, "window offset")
    low, high = (fraction * vdd + offset for fraction in WINDOW_FRACTIONS)
    return vctrl > high, vctrl < low


class TrackingWait:
    """The logic's tracking wait: a trim step of +1 or -1 once `wait` samples in a row in LOCKED lie outside the
    window on one side. A sample inside the window, both flags at once, or a cycle out of LOCKED clears the count,
    a sample on the other side starts it again at one, and each step starts it again at zero."""

    def __init__(self, wait=TRACK_WAIT_CYCLES):
        self.wait = _whole(wait, "tracking wait", 2)
        self.count = 0
        self.side = 0

    def sample(self, locked, above, below):
        for name, value in (("locked", locked), ("above", above), ("below", below)):
            _require(isinstance(value, (bool, np.bool_)) or value in (0, 1) and not isinstance(value, float),
                     f"{name} must be a flag, got {value!r}")
        side = 0 if not locked or bool(above) == bool(below) else (1 if above else -1)
        if side == 0 or (self.count and side != self.side):
            self.count = 0
        self.side = side
        if side == 0:
            return 0
        self.count += 1
        if self.count < self.wait:
            return 0
        self.count = 0
        return side


def gain_taps(search_count):
    """Tap pair GAIN counts on, from the kept SEARCH count at vmid.

    A fast band sits low on its curve at lock, so the pair moves down to (bottom, mid), and a slow band's
    pair moves up to (mid, top). Every pair spans 4/36 of vdd.
    """
    search_count = _whole(search_count, "search count", 0)
    if search_count > SEARCH_CYCLES + GAIN_SHIFT_COUNTS:
        return ("bottom", "mid")
    if search_count < SEARCH_CYCLES - GAIN_SHIFT_COUNTS:
        return ("mid", "top")
    return ("low", "high")


def gain_code(count_low, count_high):
    count_low = _whole(count_low, "low-tap count", 0)
    count_high = _whole(count_high, "high-tap count", 0)
    difference = count_high - count_low
    if difference <= 0:
        return 15
    return sum(1 for threshold in GAIN_THRESHOLDS if difference < threshold)


def pump_current_nominal(code, unit=BIAS_UNIT_NOMINAL):
    code = _whole(code, "pump code", 0, 15)
    unit = _finite(unit, "bias unit")
    _require(unit > 0, f"bias unit must be positive, got {unit}")
    return PUMP_RATIO[code] * unit


def pump_ladder(unit=BIAS_UNIT_NOMINAL):
    """Callable code -> pump current for CycleLoop, from the nominal ladder at a bias unit."""
    return lambda code: pump_current_nominal(code, unit)


def target_icp(count_difference, unit=BIAS_UNIT_NOMINAL):
    """Pump current that GAIN_TARGET asks for at a count difference, with no code rounding."""
    count_difference = _finite(count_difference, "count difference")
    _require(count_difference > 0, f"count difference must be positive, got {count_difference}")
    return GAIN_TARGET * 1e-6 / count_difference * unit / BIAS_UNIT_NOMINAL


def gain_count_difference(gain, vdd):
    """GAIN count difference, not floored, for Kvco/f = gain (1/V) at either ratio.

    With Kvco = gain * N * F_REF the ratio cancels from GAIN_CYCLES * (Kvco / N) * dV / F_REF.
    """
    return GAIN_CYCLES * _finite(gain, "gain") * (tap_voltage("high", vdd) - tap_voltage("low", vdd))


def search_edges(step_counts):
    """Counts slow and fast of SEARCH_CYCLES of the slowest and fastest band the search can keep.

    step_counts is the largest step between neighbouring bands at vmid, in SEARCH counts. Take the pair
    that straddles the target, the slower x counts slow and the faster y = s - x fast. The slower is kept
    when it is nearer (x <= s/2) or when the faster is beyond the pull (y > FAST_PULL_COUNTS, so
    x < s - 12), and only within the tolerance, so x reaches min(20, max(s - 12, s/2)). The faster is
    kept when it is nearer and within the pull (y < s/2, y <= 12) or when the slower is beyond the
    tolerance (x > 20, so y < s - 20), and only within the tolerance, so y reaches
    max(min(12, s/2), min(20, s - 20)).
    """
    step = _finite(step_counts, "band step")
    _require(step > 0, f"band step must be positive, got {step}")
    tolerance = CAL_TOLERANCE * SEARCH_CYCLES
    slow = min(tolerance, max(step - FAST_PULL_COUNTS, step / 2))
    fast = max(min(FAST_PULL_COUNTS, step / 2), min(tolerance, step - tolerance))
    return slow, fast


# Loop parameters

@dataclass
class LoopParams:
    ratio: int = 8
    f_ref: float = F_REF
    icp: float = 40e-6
    mismatch: float = 0.0
    r: float = 21e3
    c1: float = 11e-12
    c2: float = 0.45e-12
    kvco: float = 208e6
    vdd: float = 1.8
    leakage: float = 0.0
    restart_offset: float = 0.0
    reset_delay: float = 250e-12
    preset_resistance: float = 10e3
    temperature: float = 300.15
    reference_time_constant: float = REFERENCE_TIME_CONSTANT
    bypass_time_constant: float = BYPASS_TIME_CONSTANT
    window_offset: float = 0.0

    def check(self, time_domain=False):
        _whole(self.ratio, "ratio", 1)
        for name in ("f_ref", "icp", "r", "c1", "kvco", "vdd", "preset_resistance", "temperature",
                     "reference_time_constant", "bypass_time_constant"):
            value = _finite(getattr(self, name), name)
            _require(value > 0, f"{name} must be positive, got {value}")
        for name in ("mismatch", "leakage", "restart_offset", "reset_delay", "window_offset"):
            _finite(getattr(self, name), name)
        _require(self.bypass_time_constant <= self.reference_time_constant,
                 f"bypass time constant {self.bypass_time_constant} is longer than the reference's "
                 f"{self.reference_time_constant}")
        c2 = _finite(self.c2, "c2")
        _require(c2 > 0 if time_domain else c2 >= 0, f"c2 must be positive, got {c2}")
        _require(abs(self.mismatch) < 2, f"mismatch {self.mismatch} leaves a pump direction without current")
        _require(0 <= self.reset_delay < 0.5 / self.f_ref, f"reset delay {self.reset_delay} out of range")
        return self

    @property
    def series_capacitance(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)


# Frequency domain

def _s(f):
    f = np.asarray(f, dtype=float)
    _require(np.all(np.isfinite(f)) and np.all(f > 0), "frequencies must be positive and finite")
    return 2j * np.pi * f


def filter_impedance(params, f):
    params.check()
    s = _s(f)
    c_total = params.c1 + params.c2
    return (1 + s * params.r * params.c1) / (s * c_total * (1 + s * params.r * params.series_capacitance))


def open_loop(params, f):
    params.check()
    s = _s(f)
    pump = params.icp / (2 * np.pi)
    oscillator = 2 * np.pi * params.kvco / (params.ratio * s)
    sampling = np.exp(-s / (2 * params.f_ref))
    return pump * filter_impedance(params, f) * oscillator * sampling


def closed_loop(params, f):
    """Output phase over reference phase, N L / (1 + L)."""
    loop = open_loop(params, f)
    return params.ratio * loop / (1 + loop)


def crossover_hz(params):
    params.check()

    # Bisect |L| = 1 in log frequency, |L| falls monotonically
    low, high = 1.0, 10 * params.f_ref
    _require(abs(open_loop(params, low)) > 1 > abs(open_loop(params, high)), "no unity-gain crossover found")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(params, middle)) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)


def phase_margin_deg(params):
    omega = 2 * math.pi * crossover_hz(params)
    lead = math.atan(omega * params.r * params.c1) - math.atan(omega * params.r * params.series_capacitance)
    return math.degrees(lead - omega / (2 * params.f_ref))


def closed_loop_3db_hz(params):
    params.check()
    start = crossover_hz(params) / 10
    grid = np.geomspace(start, params.f_ref / 2, 4001)
    level = np.abs(closed_loop(params, grid)) / params.ratio
    above = np.nonzero(level >= 1 / math.sqrt(2))[0]
    _require(above.size > 0 and above[0] == 0, "closed loop is below -3 dB at a tenth of the crossover")
    _require(above[-1] < grid.size - 1, "closed loop does not fall 3 dB below half the reference")

    # Bisect between the last grid point above and the next
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(closed_loop(params, middle)) / params.ratio >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(params):
    """Crossover, phase margin and closed-loop -3 dB of one parameter set."""
    return {"crossover_hz": crossover_hz(params), "phase_margin_deg": phase_margin_deg(params),
            "closed_loop_3db_hz": closed_loop_3db_hz(params)}


def gain_error_extremes(params, count_difference, counts=2, span=0.05, rounding=PUMP_HALF_STEP):
    """Parameter sets at the low and high end of the GAIN error stack.

    params must carry the pump current that GAIN_TARGET asks for (see target_icp). The stack multiplies
    the code rounding, a count error of `counts` in `count_difference` and the tap span error with vdd.
    """
    count_difference = _finite(count_difference, "count difference")
    counts = _finite(counts, "count error")
    _require(0 <= counts < count_difference, f"count error {counts} out of range for {count_difference}")
    _require(0 <= span < 1 and 0 <= rounding < 1, "span and rounding must lie in [0, 1)")
    params.check()

    # Low and high ends of Icp * Kvco / N
    low = count_difference / (count_difference + counts) / (1 + rounding) / (1 + span)
    high = count_difference / (count_difference - counts) * (1 + rounding) / (1 - span)
    return replace(params, icp=params.icp * low), replace(params, icp=params.icp * high)


# Oscillator band table

class Oscillator:
    """Band table at the search's trim code and at table_celsius.

    Each trim code of the rail scales the whole table by trim_step, and each degree of die temperature by
    drift_per_c, both about the table's own point:
        f(band, vctrl, rail, T) = f_table(band, vctrl) * (1 + trim_step (rail - 128)) * (1 + drift_per_c (T - T_table))
    """

    def __init__(self, vpoints, freqs, trim_step=0.003, drift_per_c=0.0, table_celsius=27.0):
        vpoints = np.asarray(vpoints, dtype=float)
        freqs = np.asarray(freqs, dtype=float)
        _require(vpoints.ndim == 1 and vpoints.size >= 2, "need at least two vctrl points")
        _require(np.all(np.isfinite(vpoints)) and np.all(np.diff(vpoints) > 0), "vctrl points must increase")
        _require(freqs.shape == (16, vpoints.size), f"band table is {freqs.shape}, need (16, {vpoints.size})")
        _require(np.all(np.isfinite(freqs)) and np.all(freqs >= 0), "band frequencies must not be negative")
        trim_step = _finite(trim_step, "trim step")
        _require(0 <= trim_step < 1 / TRIM_SEARCH_CODE,
                 f"trim step must be at least 0 and under {1 / TRIM_SEARCH_CODE}, got {trim_step}")
        self.trim_step = trim_step
        self.drift_per_c = _finite(drift_per_c, "drift per degree")
        _require(abs(self.drift_per_c) < 1 / 200, f"drift per degree must be under 0.5%, got {self.drift_per_c}")
        self.table_celsius = _finite(table_celsius, "table temperature")
        self.vpoints = vpoints
        self.freqs = freqs
        self.slopes = np.diff(freqs, axis=1) / np.diff(vpoints)
        self.breaks = vpoints.tolist()

        # Bands whose points lie on one line, where the phase needs no correction at the breakpoints
        self.straight = np.all(np.abs(self.slopes - self.slopes[:, :1]) <= 1e-9 * np.abs(self.slopes[:, :1]), axis=1)

    def _piece(self, band, vctrl):
        _whole(band, "band", 0, 15)
        if np.ndim(vctrl) == 0:
            return min(max(bisect.bisect_right(self.breaks, vctrl) - 1, 0), len(self.breaks) - 2)
        return np.clip(np.searchsorted(self.vpoints, vctrl, side="right") - 1, 0, self.vpoints.size - 2)

    def rail_scale(self, level):
        """Scale at a rail level in codes, which the reference's low-pass leaves between codes."""
        level = _finite(level, "rail level")
        _require(0 <= level <= TRIM_TOP_CODE, f"rail level must lie in 0 to {TRIM_TOP_CODE}, got {level}")
        return 1 + self.trim_step * (level - TRIM_SEARCH_CODE)

    def trim_scale(self, trim):
        return self.rail_scale(_whole(trim, "trim code", 0, TRIM_TOP_CODE))

    def temperature_scale(self, celsius):
        celsius = _finite(celsius, "die temperature")
        _require(-273.15 < celsius < 400, f"die temperature {celsius} C out of range")
        return 1 + self.drift_per_c * (celsius - self.table_celsius)

    def scale(self, trim=TRIM_SEARCH_CODE, celsius=None):
        """Scale at a settled trim code and a die temperature, the table's own when None."""
        return self.trim_scale(trim) * (1.0 if celsius is None else self.temperature_scale(celsius))

    def scaled_frequency(self, band, vctrl, scale):
        piece = self._piece(band, vctrl)
        value = (self.freqs[band, piece] + self.slopes[band, piece] * (vctrl - self.vpoints[piece])) * scale
        return float(value) if np.ndim(value) == 0 else value

    def scaled_kvco(self, band, vctrl, scale):
        value = self.slopes[band, self._piece(band, vctrl)] * scale
        return float(value) if np.ndim(value) == 0 else value

    def frequency(self, band, vctrl, trim=TRIM_SEARCH_CODE, celsius=None):
        return self.scaled_frequency(band, vctrl, self.scale(trim, celsius))

    def kvco(self, band, vctrl, trim=TRIM_SEARCH_CODE, celsius=None):
        return self.scaled_kvco(band, vctrl, self.scale(trim, celsius))

    def lock_vctrl(self, band, frequency, trim=TRIM_SEARCH_CODE, celsius=None):
        """vctrl at which a band runs at `frequency`, on the extrapolated table."""
        scale = self.scale(trim, celsius)
        low, high = self.vpoints[0] - 1, self.vpoints[-1] + 1
        rising = self.scaled_frequency(band, high, scale) > self.scaled_frequency(band, low, scale)
        _require((self.scaled_frequency(band, low, scale) - frequency)
                 * (self.scaled_frequency(band, high, scale) - frequency) <= 0,
                 f"band {band} does not reach {frequency:.4g} Hz")
        for _ in range(100):
            middle = (low + high) / 2
            if (self.scaled_frequency(band, middle, scale) < frequency) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def ideal_oscillator(frequency, kvco, vctrl, trim_step=0.003, drift_per_c=0.0, table_celsius=27.0):
    """Every band the same straight line through (vctrl, frequency) with slope kvco."""
    line = [frequency - kvco, frequency + kvco]
    return Oscillator([vctrl - 1, vctrl + 1], [line] * 16, trim_step, drift_per_c, table_celsius)


def banded_oscillator(f_slowest=0.430e9, f_fastest=0.977e9, gain=0.26, vdd=1.8,
                      vpoints=(0.50, 0.675, 0.85, 1.025, 1.20), trim_step=0.003, drift_per_c=0.0,
                      table_celsius=27.0):
    """Synthetic table: bands geometric at the vmid tap, each with Kvco/f = gain there (not a fit)."""
    vmid = tap_voltage("mid", vdd)
    centres = f_slowest * (f_fastest / f_slowest) ** (np.arange(16) / 15)
    vpoints = np.asarray(vpoints, dtype=float)
    return Oscillator(vpoints, centres[:, None] * (1 + gain * (vpoints[None, :] - vmid)), trim_step, drift_per_c,
                      table_celsius)


# Tuning curve of one band

CURVE_POINTS = 7


class OutOfWindow(ValueError):
    """A band that never runs at the asked frequency inside its measured window."""


class TuningCurve:
    """A band's frequency against vctrl, a monotone cubic through measured points.

    Each knot takes the slope of the parabola through it and its neighbours (one-sided at the ends), so
    a quadratic comes back exactly. That slope is then held within 0 and three times the smaller secant
    beside it, which keeps the cubic rising wherever the points rise.
    """

    def __init__(self, vpoints, freqs, points=CURVE_POINTS):
        vpoints = np.asarray(vpoints, dtype=float)
        freqs = np.asarray(freqs, dtype=float)
        _require(vpoints.ndim == 1 and vpoints.shape == freqs.shape, "vctrl points and frequencies differ in shape")
        _require(vpoints.size >= max(points, 3), f"a tuning curve needs {points} points, got {vpoints.size}")
        _require(np.all(np.isfinite(vpoints)) and np.all(np.isfinite(freqs)), "non-finite vctrl or frequency")
        _require(np.all(np.diff(vpoints) > 0), f"vctrl points must increase: {vpoints}")
        _require(np.all(freqs > 0) and np.all(np.diff(freqs) > 0), f"frequency must rise with vctrl: {freqs}")
        widths = np.diff(vpoints)
        secants = np.diff(freqs) / widths

        # Parabola slopes at the knots, then the monotone bound
        slopes = np.empty(vpoints.size)
        slopes[1:-1] = (widths[1:] * secants[:-1] + widths[:-1] * secants[1:]) / (widths[:-1] + widths[1:])
        slopes[0] = secants[0] - (secants[1] - secants[0]) * widths[0] / (widths[0] + widths[1])
        slopes[-1] = secants[-1] + (secants[-1] - secants[-2]) * widths[-1] / (widths[-2] + widths[-1])
        beside = np.minimum(np.concatenate([secants[:1], secants]), np.concatenate([secants, secants[-1:]]))
        self.vpoints = vpoints
        self.freqs = freqs
        self.widths = widths
        self.knot_slopes = np.clip(slopes, 0.0, 3 * beside)

    def _place(self, vctrl):
        vctrl = _finite(vctrl, "vctrl")
        low, high = self.vpoints[0], self.vpoints[-1]
        _require(low - 1e-9 <= vctrl <= high + 1e-9, f"vctrl {vctrl:.4f} V is outside the curve ({low:.3f} to "
                 f"{high:.3f} V)")
        piece = min(max(int(np.searchsorted(self.vpoints, vctrl, side="right")) - 1, 0), self.vpoints.size - 2)
        return piece, (vctrl - self.vpoints[piece]) / self.widths[piece]

    def frequency(self, vctrl):
        k, t = self._place(vctrl)
        h = self.widths[k]
        return float(self.freqs[k] * (2 * t ** 3 - 3 * t ** 2 + 1) + h * self.knot_slopes[k] * (t ** 3 - 2 * t ** 2 + t)
                     + self.freqs[k + 1] * (3 * t ** 2 - 2 * t ** 3) + h * self.knot_slopes[k + 1] * (t ** 3 - t ** 2))

    def slope(self, vctrl):
        k, t = self._place(vctrl)
        h = self.widths[k]
        return float((self.freqs[k + 1] - self.freqs[k]) * (6 * t - 6 * t ** 2) / h
                     + self.knot_slopes[k] * (3 * t ** 2 - 4 * t + 1) + self.knot_slopes[k + 1] * (3 * t ** 2 - 2 * t))

    def lock_vctrl(self, frequency):
        """vctrl at which the band runs at `frequency`, inside the measured window only."""
        frequency = _finite(frequency, "frequency")
        if not self.freqs[0] <= frequency <= self.freqs[-1]:
            raise OutOfWindow(f"the curve runs {self.freqs[0] / 1e9:.4f} to {self.freqs[-1] / 1e9:.4f} GHz from "
                              f"{self.vpoints[0]:.3f} to {self.vpoints[-1]:.3f} V, never at {frequency / 1e9:.4f} GHz")
        low, high = float(self.vpoints[0]), float(self.vpoints[-1])
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# Time domain

@dataclass
class Controls:
    band: int = 0
    icp_code: int = 0
    pre: bool = False
    pre_sel: int = 0
    vco_en: bool = False
    cp_en: bool = False
    div_rst: bool = True
    pfd_rst: bool = True
    ratio: int = 8
    lock: bool = False
    trim: int = TRIM_SEARCH_CODE
    trim_fast: bool = False


@dataclass
class CycleResult:
    fb_edges: list
    phase_error: float = None
    slip: bool = False
    vctrl: float = 0.0
    lock_window: bool = False
    hold: bool = False
    hold_at: float = None
    above: bool = False
    below: bool = False


def _grow(rate, time):
    """(exp(rate t) - 1) / rate and its integral over [0, t], for a scalar or an array of t."""
    if rate == 0:
        return time, time * time / 2
    if np.ndim(time):
        x = rate * time
        small = np.abs(x) < 1e-4
        first = np.where(small, time * (1 + x / 2 + x * x / 6), np.expm1(x) / rate)
        second = np.where(small, time * time * (0.5 + x / 6 + x * x / 24), (first - time) / rate)
        return first, second
    x = rate * time
    if abs(x) < 1e-4:
        return time * (1 + x / 2 + x * x / 6), time * time * (0.5 + x / 6 + x * x / 24)
    first = math.expm1(x) / rate
    return first, (first - time) / rate


class _FilterModes:
    """Modal form of C2 at vctrl, R in series with C1, and the preset source when present."""

    def __init__(self, params, preset):
        g = 1 / params.r
        g_preset = 1 / params.preset_resistance if preset else 0.0
        a11 = -(g + g_preset) / params.c2
        a21, a22 = g / params.c1, -g / params.c1
        trace = a11 + a22
        determinant = g_preset * g / (params.c1 * params.c2)
        fast = (trace - math.sqrt(trace * trace - 4 * determinant)) / 2
        slow = determinant / fast
        self.rates = (float(fast), float(slow))
        self.vectors = np.array([[fast - a22, slow - a22], [a21, a21]])
        self.inverse = np.linalg.inv(self.vectors)
        self.g_preset = g_preset
        self.c2 = params.c2


class _Segment:
    """Filter state and oscillator phase over an interval of constant pump current and preset."""

    def __init__(self, modes, state, current, v_tap, oscillator, band, running, scale=1.0):
        self.modes = modes
        drive = np.array([(current + modes.g_preset * v_tap) / modes.c2, 0.0])
        self.z0 = (modes.inverse @ state).tolist()
        self.beta = (modes.inverse @ drive).tolist()
        self.row = modes.vectors[0].tolist()
        self.oscillator = oscillator
        self.band = band
        self.scale = scale
        self.running = running
        v0 = state[0]
        self.v0 = v0
        self.f0 = max(oscillator.scaled_frequency(band, v0, scale), 0.0)
        self.slope = oscillator.scaled_kvco(band, v0, scale)
        self.straight = bool(oscillator.straight[band]) and self.f0 > 0

    def modal(self, time):
        """Modal coordinates and their integrals over [0, time]."""
        values, integrals = [], []
        for rate, z0, beta in zip(self.modes.rates, self.z0, self.beta):
            first, second = _grow(rate, time)
            values.append(z0 * (1 + rate * first) + beta * first)
            integrals.append(z0 * first + beta * second)
        return values, integrals

    def state(self, time):
        values, _ = self.modal(time)
        return self.modes.vectors @ np.array(values, dtype=float)

    def vctrl(self, time):
        values, _ = self.modal(time)
        return self.row[0] * values[0] + self.row[1] * values[1]

    def tangent_frequency(self, time):
        return self.f0 + self.slope * (self.vctrl(time) - self.v0)

    def phase(self, time):
        """Oscillator cycles gained over [0, time]."""
        if not self.running or time <= 0:
            return 0.0
        values, integrals = self.modal(time)
        vctrl_integral = self.row[0] * integrals[0] + self.row[1] * integrals[1]
        linear = self.f0 * time + self.slope * (vctrl_integral - self.v0 * time)
        if self.straight:
            return linear

        # Skip the correction when vctrl stays on the piece of v0; each modal term is monotonic
        ends = [(self.row[j] * self.z0[j], self.row[j] * values[j]) for j in range(2)]
        lowest = sum(min(pair) for pair in ends)
        highest = sum(max(pair) for pair in ends)
        piece = self.oscillator._piece(self.band, self.v0)
        if (self.oscillator._piece(self.band, lowest) == piece == self.oscillator._piece(self.band, highest)
                and min(self.f0 + self.slope * (lowest - self.v0), self.f0 + self.slope * (highest - self.v0)) > 0):
            return linear

        return linear + self._correction(0.0, time, 0)

    def _correction(self, start, end, depth):
        """Integral of the frequency minus its tangent at v0, halving panels that hold a breakpoint."""
        nodes, weights = _GAUSS
        vctrl = self.vctrl(start + (end - start) * (nodes + 1) / 2)
        pieces = self.oscillator._piece(self.band, vctrl)
        if depth < 12 and pieces.min() != pieces.max():
            middle = (start + end) / 2
            return self._correction(start, middle, depth + 1) + self._correction(middle, end, depth + 1)
        tangent = self.f0 + self.slope * (vctrl - self.v0)
        actual = np.maximum(self.oscillator.scaled_frequency(self.band, vctrl, self.scale), 0.0)
        return (end - start) / 2 * float(weights @ (actual - tangent))

    def crossing(self, cycles, duration):
        """Time within [0, duration] at which the phase gains `cycles`, or None."""
        if not self.running:
            return None
        if cycles <= 0:
            return 0.0
        if self.phase(duration) < cycles:
            return None

        # Newton on the phase with a bisection bracket
        low, high = 0.0, duration
        time = min(cycles / self.f0, duration) if self.f0 > 0 else duration / 2
        for _ in range(100):
            error = self.phase(time) - cycles
            if error > 0:
                high = time
            else:
                low = time
            rate = self.tangent_frequency(time)
            guess = time - error / rate if rate > 0 else (low + high) / 2
            if not low <= guess <= high:
                guess = (low + high) / 2
            if abs(guess - time) < 1e-18 or high - low < 1e-18:
                return guess
            time = guess
        return time


_GAUSS = np.polynomial.legendre.leggauss(8)


class CycleLoop:
    """Cycle-by-cycle loop. Each step is one reference period starting at its reference edge.

    The controls of a step are the logic's registers clocked by that edge, so they act just after it.
    A PFD released in a step therefore misses that step's reference edge, as the product's release
    timing intends. A positive phase error means the feedback edge is late, so UP raises vctrl and the
    oscillator speeds up.

    The trim reaches the ring through the rail reference's first-order low-pass, of reference_time_constant, or
    of bypass_time_constant while trim_fast is high. Over a step of period T from rail level r0 towards code c,
        r(T) = c + (r0 - c) exp(-T / tau),
    and the step runs at the mean level c + (r0 - c) (tau / T) (1 - exp(-T / tau)). The rail starts settled at
    the first code it is given. The die temperature `celsius` starts at the table's and can be set or ramped, and
    the window comparator samples vctrl half a period after the reference edge.
    """

    def __init__(self, params, oscillator, vctrl=None, pump_current=None):
        params.check(time_domain=True)
        _require(isinstance(oscillator, Oscillator), "oscillator must be an Oscillator")
        _require(pump_current is None or callable(pump_current), "pump_current must be callable or None")
        self.params = params
        self.oscillator = oscillator
        self.pump_current = pump_current
        vctrl = tap_voltage("mid", params.vdd) if vctrl is None else _finite(vctrl, "vctrl")
        self.state = np.array([vctrl, vctrl])
        self.period = 1 / params.f_ref
        self.modes = {False: _FilterModes(params, False), True: _FilterModes(params, True)}
        self.controls = Controls()
        self.time = 0.0
        self.phase = 0.0
        self.rail = None
        self.scale = 1.0
        self.celsius = oscillator.table_celsius
        self.ramp_target = None
        self.ramp_steps = 0
        self.running = False
        self.next_edge = None
        self.edges_left = None
        self.up = False
        self.down = False
        self.reset_at = None
        self.pfd_active = False
        self.late_edges = []
        self.pending_delay = 0.0
        self.hold = False
        self.up_since = None
        self.down_since = None

    @property
    def vctrl(self):
        return float(self.state[0])

    @property
    def settled_vctrl(self):
        """vctrl once C1 and C2 share their charge, as it settles with the pump tristated."""
        c1, c2 = self.params.c1, self.params.c2
        return float((c1 * self.state[1] + c2 * self.state[0]) / (c1 + c2))

    def start_in_lock(self, controls):
        """Run the oscillator, divider and PFD with a feedback edge on the next reference edge."""
        controls = self._checked(controls)
        _require(controls.vco_en and not controls.div_rst and not controls.pfd_rst,
                 "start_in_lock needs vco_en high and div_rst, pfd_rst low")
        self.controls = controls
        self.rail = float(controls.trim)
        self.running = True
        self.phase = 0.0
        self.next_edge = 0.0
        self.edges_left = None
        self.pfd_active = True
        self.up = self.down = False
        self.reset_at = None
        self.late_edges = []

    def delay_feedback(self, seconds):
        """Delay the oscillator phase by `seconds` half-way through the next step."""
        self.pending_delay += _finite(seconds, "delay")

    def set_temperature(self, celsius):
        """Set the die temperature at once and stop any ramp."""
        self.oscillator.temperature_scale(celsius)
        self.celsius = float(celsius)
        self.ramp_target = None
        self.ramp_steps = 0

    def ramp_temperature(self, celsius, seconds):
        """Ramp the die temperature in a straight line to `celsius` over `seconds`, in whole steps from the next."""
        self.oscillator.temperature_scale(celsius)
        seconds = _finite(seconds, "ramp time")
        _require(seconds > 0, f"ramp time must be positive, got {seconds}")
        self.ramp_target = float(celsius)
        self.ramp_steps = max(math.ceil(seconds / self.period - 1e-9), 1)

    def _advance(self, controls):
        """Move the rail and the die temperature across one step; returns the ring's scale at their means."""
        period = self.period
        if self.rail is None:
            self.rail = float(controls.trim)
        tau = self.params.bypass_time_constant if controls.trim_fast else self.params.reference_time_constant
        settled = -math.expm1(-period / tau)
        start = self.rail
        self.rail = controls.trim + (start - controls.trim) * (1 - settled)
        rail_mean = controls.trim + (start - controls.trim) * settled * tau / period

        # Temperature along its ramp, an equal share of what is left each step
        before = self.celsius
        if self.ramp_steps:
            self.celsius += (self.ramp_target - self.celsius) / self.ramp_steps
            self.ramp_steps -= 1
        self.scale = self.oscillator.rail_scale(rail_mean) * self.oscillator.temperature_scale(
            (before + self.celsius) / 2)
        return self.scale

    def _checked(self, controls):
        _require(isinstance(controls, Controls), "controls must be a Controls")
        _whole(controls.band, "band", 0, 15)
        _whole(controls.icp_code, "icp_code", 0, 15)
        _whole(controls.trim, "trim", 0, TRIM_TOP_CODE)
        _require(isinstance(controls.trim_fast, (bool, np.bool_)),
                 f"trim_fast must be a flag, got {controls.trim_fast!r}")
        _require(controls.ratio in (6, 8), f"ratio must be 6 or 8, got {controls.ratio!r}")
        if controls.pre:
            tap_name(controls.pre_sel)
        return controls

    def _icp(self, code):
        if self.pump_current is None:
            return self.params.icp
        current = _finite(self.pump_current(code), f"pump current of code {code}")
        _require(current > 0, f"pump current of code {code} must be positive, got {current}")
        return current

    def _current(self, controls):
        if not controls.cp_en or self.hold:
            return self.params.leakage
        if controls.pfd_rst:
            return 0.0
        icp = self._icp(controls.icp_code)
        half = self.params.mismatch / 2
        return icp * (1 + half) * self.up - icp * (1 - half) * self.down

    def _segment(self, controls):
        v_tap = tap_voltage(tap_name(controls.pre_sel), self.params.vdd) if controls.pre else 0.0
        return _Segment(self.modes[bool(controls.pre)], self.state, self._current(controls), v_tap,
                        self.oscillator, controls.band, self.running, self.scale)

    def _hold_trip(self, controls):
        """Time at which the running UP or DN pulse trips the fast path, or None."""
        if not controls.lock or self.hold:
            return None
        starts = [since for since, level in ((self.up_since, self.up), (self.down_since, self.down)) if level]
        return min(starts) + HOLD_TRIP_TIME if starts else None

    def _clock_registers(self, controls, reference=True):
        ratio = controls.ratio

        # Fast path released when lock falls
        if self.hold and not controls.lock:
            self.hold = False

        # Divider reset and release
        if controls.div_rst:
            self.next_edge = None
            self.edges_left = None
        elif self.next_edge is None and self.edges_left is None:
            if self.running:
                self.next_edge = math.floor(self.phase) + ratio
            else:
                self.edges_left = ratio

        # Oscillator stop and start
        if self.running and not controls.vco_en:
            if self.next_edge is not None:
                self.edges_left = int(round(self.next_edge - math.floor(self.phase)))
                self.next_edge = None
            self.running = False
        elif controls.vco_en and not self.running:
            self.running = True
            self.phase = -self.params.restart_offset * max(
                self.oscillator.scaled_frequency(controls.band, self.vctrl, self.scale), 0.0)
            if self.edges_left is not None:
                self.next_edge = float(self.edges_left)
                self.edges_left = None

        # PFD reference edge, seen only if the PFD was released before it
        held = controls.pfd_rst or self.hold
        seen = self.pfd_active and not held and reference
        if held:
            self.up = self.down = False
            self.reset_at = None
        elif seen:
            self.up = True
            self.up_since = 0.0
            if self.down and self.reset_at is None:
                self.reset_at = self.params.reset_delay
        self.pfd_active = not held
        self.controls = controls
        return seen

    def step(self, controls, reference=True):
        """One reference period; with `reference` false the period starts without its reference edge."""
        controls = self._checked(controls)
        period = self.period
        self._advance(controls)
        seen = self._clock_registers(controls, bool(reference))
        edges = []
        delay_at = period / 2 if self.pending_delay else None
        hold_at = None

        # The window comparator's sample on the falling reference edge
        falling = period / 2
        window_vctrl = None

        # Walk the period from event to event
        now = 0.0
        while now < period:
            end = period
            if self.reset_at is not None:
                end = min(end, max(self.reset_at, now))
            if delay_at is not None:
                end = min(end, delay_at)
            trip = self._hold_trip(controls)
            if trip is not None:
                end = min(end, max(trip, now))
            segment = self._segment(controls)
            edge = None
            if self.running and self.next_edge is not None:
                edge = segment.crossing(self.next_edge - self.phase, end - now)
                if edge is not None and now + edge >= period:
                    edge = None

            span = edge if edge is not None else end - now
            if window_vctrl is None and now <= falling <= now + span:
                window_vctrl = segment.vctrl(falling - now)

            if edge is not None:
                self.state = segment.state(edge)
                now += edge
                self.phase = self.next_edge
                self.next_edge += controls.ratio
                edges.append(now)
                if self.pfd_active and not self.down:
                    self.down = True
                    self.down_since = now
                    if self.up and self.reset_at is None:
                        self.reset_at = now + self.params.reset_delay
                continue

            self.state = segment.state(end - now)
            self.phase += segment.phase(end - now)
            now = end
            if self.reset_at is not None and now >= self.reset_at:
                self.up = self.down = False
                self.reset_at = None
            if trip is not None and now >= trip and (self.up or self.down):
                self.hold = True
                self.up = self.down = False
                self.reset_at = None
                self.pfd_active = False
                hold_at = now
            if delay_at is not None and now >= delay_at:
                if self.running:
                    self.phase -= self.pending_delay * max(
                        self.oscillator.scaled_frequency(controls.band, self.vctrl, self.scale), 0.0)
                self.pending_delay = 0.0
                delay_at = None

        # Hold vctrl inside the rails, where the pump runs out of headroom
        self.state = np.clip(self.state, 0.0, self.params.vdd)

        # Carry the PFD reset and the pulse starts across the reference edge
        if self.reset_at is not None:
            self.reset_at -= period
        if self.up_since is not None:
            self.up_since -= period
        if self.down_since is not None:
            self.down_since -= period
        self.time += period

        # Pair this reference edge with the nearest feedback edge
        candidates = [edge - period for edge in self.late_edges] + [edge for edge in edges if edge < period / 2]
        self.late_edges = [edge for edge in edges if edge >= period / 2]
        error = min(candidates, key=abs) if candidates and reference else None
        inside = error is not None and abs(error) < LOCK_WINDOW
        above, below = window_compare(window_vctrl, self.params.vdd, self.params.window_offset)
        return CycleResult(fb_edges=edges, phase_error=error, slip=seen and not inside, vctrl=self.vctrl,
                           lock_window=seen and inside, hold=self.hold, hold_at=hold_at, above=above, below=below)


class LockCounter:
    """Consecutive cycles in the lock window; `locked` once the count reaches its length."""

    def __init__(self, length=LOCK_CYCLES):
        self.length = _whole(length, "lock count", 1)
        self.count = 0

    def update(self, lock_window):
        self.count = self.count + 1 if lock_window else 0
        return self.locked

    @property
    def locked(self):
        return self.count >= self.length


def running_controls(band=0, icp_code=0, ratio=8, trim=TRIM_SEARCH_CODE):
    return Controls(band=band, icp_code=icp_code, pre=False, pre_sel=PRE_SEL["mid"], vco_en=True, cp_en=True,
                    div_rst=False, pfd_rst=False, ratio=ratio, trim=trim)


def standby_controls(band=0, icp_code=0, ratio=8, trim=TRIM_SEARCH_CODE):
    return Controls(band=band, icp_code=icp_code, pre=False, pre_sel=PRE_SEL["mid"], vco_en=False,
                    cp_en=False, div_rst=True, pfd_rst=True, ratio=ratio, trim=trim)


def phase_step_response(params, step, cycles):
    """Phase error at each reference edge after the feedback is delayed by `step` (s) from lock.

    The oscillator is a straight line of slope params.kvco through N * f_ref at the vmid tap. The
    loop first settles from lock when mismatch leaves a static error.
    """
    params.check(time_domain=True)
    step = _finite(step, "step")
    cycles = _whole(cycles, "cycles", 1)
    _require(abs(step) < 0.5 / params.f_ref, f"step {step} is not inside half a reference period")

    # Start in lock on an ideal oscillator
    vmid = tap_voltage("mid", params.vdd)
    oscillator = ideal_oscillator(params.ratio * params.f_ref, params.kvco, vmid)
    loop = CycleLoop(params, oscillator, vctrl=vmid)
    controls = running_controls(ratio=params.ratio)
    loop.start_in_lock(controls)
    if params.mismatch:
        for _ in range(1000):
            loop.step(controls)

    # Delay the feedback and record the errors
    loop.delay_feedback(step)
    loop.step(controls)
    errors = np.empty(cycles)
    for k in range(cycles):
        result = loop.step(controls)
        _require(result.phase_error is not None, f"no feedback edge near reference edge {k}")
        errors[k] = result.phase_error
    return errors


def settle_time(params, step=2e-9, tolerance=20e-12, cycles=600, tail=32):
    """Time from the first reference edge after a phase step until every later error stays within
    `tolerance` of the final error (the mean of the last `tail`)."""
    tolerance = _finite(tolerance, "tolerance")
    _require(tolerance > 0, "tolerance must be positive")
    for length in (cycles, 4 * cycles):
        errors = phase_step_response(params, step, length)
        final = errors[-tail:].mean()
        outside = np.nonzero(np.abs(errors - final) >= tolerance)[0]
        if outside.size == 0:
            return 0.0
        if outside[-1] < length - 2 * tail:
            return (outside[-1] + 1) / params.f_ref
    raise RuntimeError(f"phase step of {step} s did not settle within {4 * cycles} cycles")


def relock_time(params, oscillator, band, vctrl, standby_s=100e-6, lock_count=LOCK_CYCLES, icp_code=0,
                pump_current=None, sync_cycles=2, limit_cycles=1000):
    """Time from standby exit to the lock flag, after `standby_s` of standby from lock.

    The exit takes `sync_cycles` reference cycles before the oscillator, pump and PFD restart; the
    divider is released one cycle before the restart. The flag is raised on the reference edge after
    the last of `lock_count` consecutive cycles in the lock window.
    """
    params.check(time_domain=True)
    band = _whole(band, "band", 0, 15)
    standby_cycles = round(_finite(standby_s, "standby time") * params.f_ref)
    _require(standby_cycles >= 0, "standby time must not be negative")
    sync_cycles = _whole(sync_cycles, "sync cycles", 1)
    if vctrl is None:
        vctrl = oscillator.lock_vctrl(band, params.ratio * params.f_ref)

    # Lock, then hold in standby
    loop = CycleLoop(params, oscillator, vctrl=vctrl, pump_current=pump_current)
    run = running_controls(band, icp_code, params.ratio)
    standby = standby_controls(band, icp_code, params.ratio)
    loop.start_in_lock(run)
    loop.step(run)
    for _ in range(standby_cycles):
        loop.step(standby)

    # Exit: synchronise, release the divider, then restart
    for k in range(sync_cycles):
        loop.step(replace(standby, div_rst=k < sync_cycles - 1))
    counter = LockCounter(lock_count)
    for k in range(limit_cycles):
        if counter.update(loop.step(run).lock_window):
            return (sync_cycles + k + 1) / params.f_ref
    raise RuntimeError(f"no lock flag within {limit_cycles} cycles of the restart")


def relock_floor_cycles(sync_cycles=2, lock_count=LOCK_CYCLES):
    """Fewest reference cycles relock_time can return.

    The PFD released on the restart edge misses that edge, so the lock window first counts one cycle
    after it.
    """
    return _whole(sync_cycles, "sync cycles", 1) + 1 + _whole(lock_count, "lock count", 1)


# Noise budget

def oscillator_phase_noise(f, n0, corner_hz, floor):
    """L(f) in dBc/Hz of the form n0 / f^2 * (1 + corner / f) + floor (n0 in Hz, floor in 1/Hz)."""
    f = np.asarray(f, dtype=float)
    _require(np.all(np.isfinite(f)) and np.all(f > 0), "frequencies must be positive and finite")
    for name, value in (("n0", n0), ("corner", corner_hz), ("floor", floor)):
        _require(_finite(value, name) >= 0, f"{name} must not be negative")
    return 10 * np.log10(n0 / f ** 2 * (1 + corner_hz / f) + floor)


def divider_phase_noise(f, level, corner_hz):
    """L(f) in dBc/Hz of the form level * (1 + corner / f), referred to the divider output."""
    return oscillator_phase_noise(f, 0.0, 0.0, level) + 10 * np.log10(1 + corner_hz / np.asarray(f, float))


def _fit_log(f, l_dbc, basis):
    """Non-negative coefficients c of sum(c_j basis_j(f)) fitted to L(f) by least squares in dB."""
    f = np.asarray(f, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    _require(f.ndim == 1 and f.shape == l_dbc.shape, "frequency and level arrays differ in shape")
    _require(f.size >= len(basis), f"need at least {len(basis)} points, got {f.size}")
    _require(np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.isfinite(l_dbc)),
             "frequencies must be positive and levels finite")
    target = 10 ** (l_dbc / 10)
    columns = np.array([term(f) for term in basis]).T
    best, best_cost = None, math.inf

    # Try every subset of terms, start from a relative linear fit, refine in dB by Gauss-Newton
    for mask in range(1, 2 ** len(basis)):
        used = [j for j in range(len(basis)) if mask >> j & 1]
        matrix = columns[:, used]
        relative = matrix / target[:, None]
        norms = np.linalg.norm(relative, axis=0)
        coefficients, *_ = np.linalg.lstsq(relative / norms, np.ones(f.size), rcond=None)
        coefficients = coefficients / norms
        guess = 1e-3 * np.median(target[:, None] / matrix, axis=0)
        logs = np.log(np.where(coefficients > 0, coefficients, guess))
        damping = 1e-3
        cost = math.inf
        for _ in range(200):
            model = matrix @ np.exp(logs)
            residual = 10 * np.log10(model) - l_dbc
            cost = float(residual @ residual)
            jacobian = 10 / math.log(10) * matrix * np.exp(logs) / model[:, None]
            scale = np.sqrt(damping * (np.sum(jacobian ** 2, axis=0) + 1e-12))
            system = np.vstack([jacobian, np.diag(scale)])
            move, *_ = np.linalg.lstsq(system, np.concatenate([-residual, np.zeros(len(used))]), rcond=None)
            trial = logs + np.clip(move, -5, 5)
            trial_residual = 10 * np.log10(matrix @ np.exp(trial)) - l_dbc
            if trial_residual @ trial_residual < cost:
                logs, damping = trial, damping / 3
                if np.max(np.abs(move)) < 1e-10:
                    break
            else:
                damping *= 10
                if damping > 1e10:
                    break
        model = matrix @ np.exp(logs)
        cost = float(np.sum((10 * np.log10(model) - l_dbc) ** 2))
        if cost < best_cost * (1 - 1e-9):
            best = np.zeros(len(basis))
            best[used] = np.exp(logs)
            best_cost = cost
    _require(best is not None, "no fit with positive coefficients")
    return best


def fit_oscillator(f, l_dbc):
    """n0, 1/f^3 corner and floor of the oscillator form fitted in dB."""
    n0, cubic, floor = _fit_log(f, l_dbc, [lambda x: x ** -2.0, lambda x: x ** -3.0, lambda x: 0 * x + 1])
    _require(n0 > 0, "fit found no 1/f^2 region")
    return {"n0": float(n0), "corner_hz": float(cubic / n0), "floor": float(floor)}


def fit_divider(f, l_dbc):
    """level and 1/f corner of the divider form fitted in dB."""
    level, flicker = _fit_log(f, l_dbc, [lambda x: 0 * x + 1, lambda x: 1 / x])
    _require(level > 0, "fit found no white region")
    return {"level": float(level), "corner_hz": float(flicker / level)}


def ring_phase_noise_from_isf(gamma_rms, gamma_dc, q_max, white_psd, flicker_corner_hz):
    """n0 and 1/f^3 corner of a ring from the ISF of each noisy node (Hajimiri).

    Each node adds L(f) = gamma_rms^2 * (i_n^2 / df) / (8 pi^2 f^2 q_max^2), and its flicker noise
    turns into a 1/f^3 region below flicker_corner * (gamma_dc / gamma_rms)^2. Arguments may be
    arrays, one entry a node.
    """
    gamma_rms, gamma_dc, q_max, white_psd, corner = np.broadcast_arrays(
        *[np.atleast_1d(np.asarray(value, dtype=float)) for value in
          (gamma_rms, gamma_dc, q_max, white_psd, flicker_corner_hz)])
    for name, value in (("gamma_rms", gamma_rms), ("q_max", q_max), ("white_psd", white_psd)):
        _require(np.all(np.isfinite(value)) and np.all(value > 0), f"{name} must be positive")
    _require(np.all(np.isfinite(gamma_dc)) and np.all(np.isfinite(corner)) and np.all(corner >= 0),
             "gamma_dc and flicker corner must be finite, the corner not negative")
    n0 = gamma_rms ** 2 * white_psd / (8 * math.pi ** 2 * q_max ** 2)
    cubic = corner * (gamma_dc / gamma_rms) ** 2
    return {"n0": float(n0.sum()), "corner_hz": float((n0 * cubic).sum() / n0.sum())}


@dataclass
class NoiseSource:
    """A single-sideband L(f) = n0 / f^2 * (1 + corner / f) + floor * (1 + floor_corner / f), linear.

    position says where it enters: "input" at the PFD input (reference, divider, PFD and pump, carried
    by N L / (1 + L)), "vco" at the free-running oscillator (1 / (1 + L)) or "output" after the loop.
    """
    position: str
    n0: float = 0.0
    corner_hz: float = 0.0
    floor: float = 0.0
    floor_corner_hz: float = 0.0

    def level(self, f):
        _require(self.position in _POSITIONS, f"unknown source position {self.position!r}")
        for name in ("n0", "corner_hz", "floor", "floor_corner_hz"):
            _require(_finite(getattr(self, name), name) >= 0, f"{name} must not be negative")
        return self.n0 / f ** 2 * (1 + self.corner_hz / f) + self.floor * (1 + self.floor_corner_hz / f)


_POSITIONS = ("input", "vco", "output")


def reference_source(level_10k_dbc=-130.0, floor_dbc=-150.0):
    """Reference with a 1/f^2 slope through its level at 10 kHz down to a white floor."""
    floor = 10 ** (floor_dbc / 10)
    slope = 10 ** (level_10k_dbc / 10) - floor
    _require(slope > 0, "reference level at 10 kHz must lie above its floor")
    return NoiseSource("input", n0=slope * 1e4 ** 2, floor=floor)


def oscillator_source(n0, corner_hz, floor):
    return NoiseSource("vco", n0=n0, corner_hz=corner_hz, floor=floor)


def divider_source(level, corner_hz):
    return NoiseSource("input", floor=level, floor_corner_hz=corner_hz)


def pump_source(icp, current_psd, on_fraction, flicker_hz=0.0):
    """Pump noise current (A^2/Hz, one-sided, while on) referred to phase at the PFD input."""
    icp = _finite(icp, "icp")
    _require(icp > 0, "icp must be positive")
    _require(0 < _finite(on_fraction, "on fraction") <= 1, "on fraction must lie in (0, 1]")
    phase_psd = _finite(current_psd, "current density") * on_fraction / (icp / (2 * math.pi)) ** 2
    return NoiseSource("input", floor=phase_psd / 2, floor_corner_hz=flicker_hz)


class RailSource:
    """Noise of the ring's rail, S_v(f) in V^2/Hz one-sided, through the ring's gain from its rail.

    The rail's noise moves the ring's frequency, S_f = kring^2 S_v, and its phase, L(f) = S_f / (2 f^2). It enters
    at the oscillator, so the loop high-passes it as it does the ring's own noise. S_v is interpolated in log-log
    between the points of the regulator's `.noise` run.
    """
    position = "vco"

    def __init__(self, freq, density, kring):
        freq = np.asarray(freq, dtype=float)
        density = np.asarray(density, dtype=float)
        _require(freq.ndim == 1 and freq.shape == density.shape and freq.size >= 2,
                 "need two or more rail noise points")
        _require(np.all(np.isfinite(freq)) and np.all(np.diff(freq) > 0) and freq[0] > 0,
                 "rail noise frequencies must be positive and increase")
        _require(np.all(np.isfinite(density)) and np.all(density > 0), "rail noise density must be positive")
        self.freq = freq
        self.density = density
        self.kring = _finite(kring, "kring")

    def rail_psd(self, f):
        f = np.asarray(f, dtype=float)
        _require(np.all(f >= self.freq[0] * (1 - 1e-9)) and np.all(f <= self.freq[-1] * (1 + 1e-9)),
                 f"offsets outside the rail noise run ({self.freq[0]:g} to {self.freq[-1]:g} Hz)")
        return np.exp(np.interp(np.log(f), np.log(self.freq), np.log(self.density ** 2)))

    def level(self, f):
        f = np.asarray(f, dtype=float)
        frequency_psd = self.kring ** 2 * self.rail_psd(f)
        return frequency_psd / (2 * f ** 2)


class NoiseBudget(dict):
    """Integrated rms jitter in s by source and "total"; the output spectra ride along as attributes."""

    def __init__(self, jitter, frequency, spectra, output_hz):
        super().__init__(jitter)
        self.frequency = frequency
        self.spectra = spectra
        self.output_hz = output_hz


def noise_budget(params, sources, f_lo=10e3, f_hi=50e6, points=2000):
    """Carry each source through its closed-loop transfer and integrate from f_lo to f_hi.

    The R thermal noise (4kTR) is always added. A reference at -130 dBc/Hz at 10 kHz with a -150 dBc/Hz
    floor is added unless sources names "reference" (None leaves it out).
    """
    params.check()
    _require(0 < f_lo < f_hi, f"band {f_lo} to {f_hi} Hz is empty")
    sources = dict(sources)
    sources.setdefault("reference", reference_source())
    f = np.geomspace(f_lo, f_hi, points)
    s = 2j * np.pi * f
    loop = open_loop(params, f)

    # Transfers to the output phase
    transfer = {"input": np.abs(params.ratio * loop / (1 + loop)) ** 2,
                "vco": np.abs(1 / (1 + loop)) ** 2,
                "output": np.ones_like(f)}
    spectra = {}
    for name, source in sources.items():
        if source is None:
            continue
        _require(isinstance(source, (NoiseSource, RailSource)), f"source {name!r} is not a NoiseSource")
        spectra[name] = source.level(f) * transfer[source.position]

    # Resistor voltage noise across C2, then through the oscillator inside the loop
    resistor_psd = 4 * BOLTZMANN * params.temperature * params.r
    divider = params.c1 / (params.c1 + params.c2) / (1 + s * params.r * params.series_capacitance)
    phase = np.abs(divider * 2 * np.pi * params.kvco / s / (1 + loop)) ** 2 * resistor_psd
    spectra["resistor"] = phase / 2

    # Integrate each single-sideband spectrum to rms jitter at the output
    output_hz = params.ratio * params.f_ref
    spectra["total"] = sum(spectra.values())
    widths = np.diff(f)
    jitter = {name: math.sqrt(2 * float(np.sum((level[1:] + level[:-1]) / 2 * widths))) / (2 * math.pi * output_hz)
              for name, level in spectra.items()}
    return NoiseBudget(jitter, f, spectra, output_hz)


def plot_phase_noise(budget, path, title="Phase noise at the output, model"):
    _require(isinstance(budget, NoiseBudget) and "total" in budget, "need a NoiseBudget from noise_budget")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for name, level in budget.spectra.items():
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(budget.frequency, 10 * np.log10(np.maximum(level, 1e-30)),
                      label=f"{name} {budget[name] * 1e12:.2f} ps", **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
