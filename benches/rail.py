"""Ring gain from its rail"""

import sys
from dataclasses import dataclass
from pathlib import Path

from meas import edges, ngspice, relock, supply, waves

RAIL_LEVEL = 1.485          # the regulator's rail at the search code, which does not follow vdd
RAIL_STEP = 10e-3
ENABLE_AT = 0.5e-9
SETTLE = 5e-9
PERIODS = 24
STEPS_PER_PERIOD = 50
SETTLED_SPREAD = 0.005      # halves of the window may differ by this share of the frequency

DECK = """\
* holdpll ring gain from its rail
.include "{header}"
.include "{netlist}"
.options method=trap

* supplies, the link driver on its own
Vdd vdd 0 {vdd:g}
Vdriver vdd_driver 0 {vdd:g}

* bench stimulus: the ring's rail from an ideal source in place of the regulator
Vring vring 0 {rail:.5f}

* static codes through the output resistance of a register, enable through a kit buffer
Vbias_en bias_en_in 0 {vdd:g}
Rbias_en bias_en_in bias_en 1k
Vdiv_rst div_rst_in 0 0
Rdiv_rst div_rst_in div_rst 1k
{bands}
Venable enable_in 0 PWL(0 0 {enable_at:g} 0 {enable_edge:g} {vdd:g})
Xbuf_en enable_in 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2
Vvctrl vctrl 0 {vctrl:.5f}

* oscillator, buffer and loads, with a matching div2 on outn
Xbias bias_en ibp ibn ibv vdd 0 bias
Xvco vctrl band3 band2 band1 band0 vco_en ibv outp outn vring 0 vco
Xdcbuf outp outn dcout vdd 0 dcbuf
Xdriver dcout 0 0 vdd_driver vdd_driver clkout sky130_fd_sc_hd__clkbuf_16
Cdriver clkout 0 200f
Xdiv2 outp div_rst q qb vdd 0 div2
Xdummy outn vdd dummy_q dummy_qb vdd 0 div2
Cw_outp outp 0 3f
Cw_outn outn 0 3f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{points}
.endc
.end
"""


@dataclass
class RailGain:
    gain: float         # Hz/V
    frequency: float    # Hz at the nominal rail
    rail: float         # V
    current: float      # A the ring draws from its rail at the nominal rail
    frequencies: tuple  # Hz at each rail


def nominal_rail(vdd):
    """Rail at the search code; the regulator's reference does not follow vdd, which is kept for the callers."""
    return RAIL_LEVEL


def rails_of(vdd):
    rail = nominal_rail(vdd)
    return (rail - RAIL_STEP, rail, rail + RAIL_STEP)


def deck(header, netlist, vdd, band, vctrl, expected=0.8e9):
    """Deck that runs the ring at the lock point once for each rail; returns its text and the data files."""
    if not 0 <= band < 16:
        raise ValueError(f"no band {band}")
    stop = SETTLE + (PERIODS + 1.5) / (0.85 * expected)
    step = 1 / (STEPS_PER_PERIOD * 1.15 * expected)
    bands = []
    for bit in range(4):
        bands += [f"Vband{bit} band{bit}_in 0 {vdd if band >> bit & 1 else 0.0:g}",
                  f"Rband{bit} band{bit}_in band{bit} 1k"]
    points, files = [], []
    for index, rail in enumerate(rails_of(vdd)):
        name = f"rail_{index}.txt"
        points += [f"alter vring dc = {rail:.5f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                   f"wrdata {name} clkout i(vring)", "destroy all"]
        files.append(name)
    text = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), vdd=vdd,
                       rail=nominal_rail(vdd), bands="\n".join(bands), enable_at=ENABLE_AT,
                       enable_edge=ENABLE_AT + 50e-12, vctrl=vctrl, points="\n".join(points))
    return text, files


def measure_point(path, vdd):
    """Frequency at the driver and mean rail current over the whole periods after the settling time."""
    wave = waves.read_wrdata(path)
    t = wave["time"]
    rises = edges.crossings(t, wave["clkout"], vdd / 2, "rise")
    rises = rises[rises >= SETTLE]
    if rises.size < PERIODS // 2:
        raise ValueError(f"{Path(path).name}: {rises.size} rising edges after {SETTLE * 1e9:g} ns")

    # Compare the halves of the window to catch a point still settling
    middle = rises.size // 2
    first, second = supply.edge_frequency(rises[:middle + 1]), supply.edge_frequency(rises[middle:])
    if abs(second - first) > SETTLED_SPREAD * second:
        raise ValueError(f"{Path(path).name}: still settling ({first / 1e9:.4f} then {second / 1e9:.4f} GHz)")
    current = -relock.time_average(t, wave["i(vring)"], rises[0], rises[-1])
    return supply.edge_frequency(rises), current


def measure_files(folder, files, vdd):
    rails = rails_of(vdd)
    found = [measure_point(Path(folder) / name, vdd) for name in files]
    frequencies = [frequency for frequency, _ in found]
    gain, frequency = supply.rail_gain(rails, frequencies, nominal_rail(vdd))
    return RailGain(gain=gain, frequency=frequency, rail=nominal_rail(vdd), current=found[1][1],
                    frequencies=tuple(frequencies))


def measure(workdir, header, netlist, vdd, band, vctrl, expected=0.8e9):
    """Ring gain from its rail at one band and vctrl, from the rail's nominal value and +-10 mV."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text, files = deck(header, netlist, vdd, band, vctrl, expected)
    (workdir / "rail.sp").write_text(text)
    print(f"rail: band {band} at vctrl {vctrl:.4f} V, rail {nominal_rail(vdd):.4f} V and +-{RAIL_STEP * 1e3:g} mV",
          file=sys.stderr, flush=True)
    ngspice.run("rail.sp", workdir, workdir / "rail.log", prime_key=("rail", str(header), str(netlist)))
    return measure_files(workdir, files, vdd)


def describe(found):
    rows = ", ".join(f"{f / 1e9:.5f}" for f in found.frequencies)
    rails = "/".join(f"{rail:.4f}" for rail in (found.rail - RAIL_STEP, found.rail, found.rail + RAIL_STEP))
    return (f"ring at {rows} GHz on rails {rails} V: "
            f"{found.gain / 1e9:.4f} GHz/V, {100 * found.gain / found.frequency:.1f}% of f per volt, "
            f"{found.current * 1e3:.3f} mA from the rail")
