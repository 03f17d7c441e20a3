# holdpll

holdpll is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by 6 or 8 and gives
the 0.6 or 0.8 GHz forwarded transmit clock of a chiplet die-to-die link. A 4-bit band bank sets the ring
oscillator's range, and the loop tunes it within the band. After a band search the control logic measures the
oscillator gain at a pair of preset taps around the expected lock voltage and picks the pump current that holds
the loop bandwidth near 3.3 MHz at either ratio. In standby the oscillator is stopped, the pump is tristated, and
the band code, the pump code and the filter voltage are kept, so the loop relocks within about a microsecond of
standby exit instead of searching the bands again. If the reference stops in lock, the loop holds its filter
voltage and so its frequency, and it relocks the same way when the reference returns. The ring runs from its own
rail, `vring`, made by a low-dropout regulator (`vreg`), so that supply ripple does not move the clock, and its
two rings are mirror images, so that outp and outn differ only by mismatch.

```
        ┌───────────┐ up/upb ┌──────────┐ vctrl  ┌──────────────┐ outp/outn ┌───────┐ clk_out
 ref ──►│ pfd       ├───────►│ cpump    ├──┬────►│ vco, 6 nodes ├──────────►│ dcbuf ├────► link clock driver
  fb ┌─►│ fast path ├dn/dnb─►│ 5 preset │  │     │ 4-bit bands  │           └───────┘
     │  └─┬───▲───┬─┘        │ taps     │ ┌┴──┐  └──▲────┬─────┘
     │    │   │   │          └────▲─────┘ │lpf│     │vring│ outp
     │ slip lock hold     ibp ibn │       └───┘  ┌──┴───┐ │  ┌──────────┐ qb ┌──────────┐
     │    │   │   │            ┌──┴─┐    ibp ───►│ vreg │ └─►│ div2     ├───►│ div34    ├──┐
     │    ▼   │   ▼            │bias├─ibv─► vco  │ keep │    │ TSPC ÷2  │    │ ÷3 or ÷4 │  │ fb, 100 MHz
     │  ┌─────┴──────────┐     └────┘            └──────┘    └──────────┘    └──────────┘  │
     │  │ holdpll_ctrl   │ band, icp, pre, pre_sel[2:0], vco_en, cp_en,                     │
     │  │ (SV, ref_clk)  │ div_rst, pfd_rst, ratio, bias_en                                 │
     │  │ fb watchdog ◄──┼──┐                                                               │
     │  └────────────────┘  │                                                               │
     └──────────────────────┴───────────────────────────────────────────────────────────────┘
```

The logic's `lock` flag arms a fast path in the PFD. While the loop is locked, an UP or DN pulse that runs longer
than 2 to 4 ns, depending on the corner, sets `hold` and holds the PFD in reset, so the pump is tristated at its
switches within a few nanoseconds and vctrl stays where it was. A watchdog in the logic, clocked by the feedback, trips when the
reference stops, clears `lock` and keeps the pump off until the reference returns. The pump's ladder has five
preset taps, and GAIN counts on the pair that the search's kept count picks. The regulator's reference is 6/7 of
vdd through a 120 µs low-pass, and a rail keeper (`keep` in the diagram, `railkeep`) draws the ring's current
from vring while the ring is stopped and hands it to the ring as it starts, so the start and the standby exit
are no load step for the regulator.

Every analog block is a hand-written SPICE subcircuit on the kit's nfet_01v8 and pfet_01v8, with res_high_po
resistors and cap_mim_m3_1 capacitors and junction areas. The oscillator and its band bank are drawn, and every
bench that holds the oscillator simulates its extracted netlist. The other blocks are schematics with estimated
wire loads. The control logic is synthesisable
SystemVerilog clocked by the reference, and one Python model carries the loop's transfer functions, a
cycle-by-cycle loop and the noise budget.

## Operation

You start the loop by setting enable in CONTROL. The logic starts the bias, runs the oscillator with vctrl held at
the vmid tap, searches the band with 256-cycle counts, measures the gain with two 1024-cycle counts at a pair of
taps, releases the PFD and the pump, and raises `lock` after 16 reference cycles without a slip. A standby request
in LOCKED stops the oscillator and tristates the pump with every code kept, and its release relocks the loop
without a search. When the reference stops in lock, the fast path and the watchdog hold vctrl, STATUS bit 5
(`ref_lost`) records it, and the loop relocks through the same exit once the reference returns. The states,
sequences and registers are in [Control logic](doc/logic.md), and every block's ports in [Blocks](doc/blocks.md).

## Results

The oscillator is drawn, and every bench that holds it simulates its extracted netlist (capacitance only). The
regulator, the rail keeper and the other blocks are schematics with estimated wire loads. "CI run" is one whole
`.ci/run` of commit 18434a5 on a clean clone, with every bench at tt, ss_hot and ff_cold in one `signoff run`.
Loop, standby and supply-step figures come from the transistor loop with `holdpll_ctrl` in d_cosim, and
bandwidth, margin, jitter and the model's relock from the loop model fitted to the block benches at the same
corner. Jitter is an estimate from the oscillator's simulated impulse sensitivity, the devices' `.noise` and the
regulator's `.noise` times the ring's measured gain from its rail, because ngspice's devices are silent in a
transient. A dash marks a figure the run did not give, for the reason in `signoff/pending`. The
[datasheet](doc/datasheet.md) was last written by `make datasheet` from the CI run of c059aed, before the regulated
ring, and describes that design until it is written again from a whole run of this one.

| Figure | tt | ss_hot | ff_cold | Specification | Source |
|---|---|---|---|---|---|
| Lowest and highest frequency | 0.378, 1.269 GHz | 0.266, 0.990 GHz | — | ≤ 0.6, ≥ 0.8 GHz | vco bench |
| Overlap of neighbouring bands | 27.3% | 25.8% | — | ≥ 10% | vco bench |
| Slowest and fastest band at the vmid tap | 0.410, 1.199 GHz | 0.291, 0.932 GHz | — | ≤ 0.624, ≥ 0.768 GHz | vco bench |
| Kvco/f at the 0.8 GHz lock point | 28.3 %/V | 38.1 %/V | — | 18 to 36 %/V | vco bench |
| Ring's gain from its rail at the lock point | 1.141 GHz/V | 1.108 GHz/V | — | | vco bench |
| Duty at the clkbuf_16 output, 20 samples | 48.8 to 50.6% | 49.1 to 51.0% | 48.7 to 50.1% (17 samples) | 47 to 53% | duty bench |
| outp against outn, 20 samples, 0.6 and 0.8 GHz | −17.0 to 12.9 ps | −35.7 to 37.0 ps | −22.5 to 16.5 ps | ±20 ps | duty bench |
| First outp edge after en, 20 samples | 675 to 696 ps | 780 to 802 ps | 571 to 589 ps | 150 ± 50 ps | duty bench |
| First outp rise against first outn fall | −11.1 to 6.8 ps | 14.4 to 29.9 ps | −26.7 to −12.6 ps | ±20 ps | duty bench |
| Regulator: error at no load, dropout at the ring's full current, start-up | 0.30 mV, 0.184 V, 0.68 µs | 0.61 mV, 0.161 V, 0.70 µs | 0.23 mV, 0.197 V, 0.66 µs | ±15 mV, ≤ 0.2 V, ≤ 2.5 µs | vreg bench, regulator schematic |
| Regulator: noise peak 100 kHz to 50 MHz, own power, rejection 100 kHz to 10 MHz | 19.5 nV/√Hz, 0.276 mW, −21.7 dB | 24.6 nV/√Hz, 0.266 mW, −21.9 dB | 16.4 nV/√Hz, 0.308 mW, −21.2 dB | ≤ 20 nV/√Hz, ≤ 0.3 mW | vreg bench |
| Pump code error, mismatch, taps, leakage at 125 °C | 1.0%, 1.1%, 0.75 mV, 0.008 nA | 2.8%, 1.6%, 0.89 mV, 0.008 nA | 1.2%, 1.0%, 0.52 mV, 0.008 nA | ≤ 10%, 5%, 10 mV, 2 nA | pump bench, schematic |
| Band search at N = 8 and N = 6 | band 11, kept | band 14 and 12, kept | — | within 20 of 256 | model bench |
| Loop bandwidth and phase margin, worst over the search's acceptance | — | — | — | 2 to 6 MHz, ≥ 50° | model bench |
| Random jitter, 10 kHz to 50 MHz, N = 8, and the regulator's share | 4.35 ps, 3.76 ps | 5.08 ps, 4.35 ps | — | ≤ 10 ps (stretch 7) | model bench, estimate |
| Relock after 100 µs of standby at 125 °C | 0.40 µs | 0.37 µs | 0.39 µs | ≤ 1 µs | model bench at 125 °C |
| Standby exit to lock, with the droop and a 10 mV supply change in standby | 0.180 µs | 0.190 µs | 0.380 µs | ≤ 1 µs | standby bench |
| Holdover, reference stopped in lock | 14.1 mV | 8.7 mV | 4.9 mV | ≤ 20 mV | standby bench |
| Largest feedback phase excursion after a 10 mV supply step in lock | 58.5 ps | 71.0 ps | 27.0 ps | ≤ 20 ps | standby bench |
| Fast path alone: trip and vctrl move | 2.53 ns, 9.1 mV | 3.59 ns, 13.4 mV | 1.80 ns, 5.2 mV | 1.5 to 4 ns, ≤ 20 mV | fastpath bench, schematic |
| Loop locked at 0.8 GHz from the product start | yes | yes | yes | locked | loop bench |
| Power at 0.8 GHz, reference spur, static phase error | 3.38 mW, −78.4 dBc, 14.3 ps | 2.67 mW, −78.0 dBc, 33.8 ps | 4.35 mW, −65.0 dBc, 12.4 ps | ≤ 10 mW at tt, ≤ −35 dBc, ≤ 200 ps | loop bench |
| Model against transistors after the 2 ns reference step | 6.3% | 8.9% | 2.5% | ≤ 20% | loop bench |
| Logic bench failures and unknowns after reset; flow setup and hold slack, route violations | 0, 0; 0.1832 ns, 0.1484 ns, 0 | | | 0, 0; ≥ 0, ≥ 0, 0 | logic and flow benches |

### Before and after the regulated, symmetric ring

The first column is the CI run of c059aed (ring on the raw supply, rings built differently), except the supply
step, which the design review measured on that design at tt.

| Figure | Before | After (CI run of 18434a5), tt / ss_hot / ff_cold |
|---|---|---|
| Feedback phase excursion after a 10 mV supply step in lock | 388 ps at tt | 58.5 / 71.0 / 27.0 ps |
| outp against outn over the 60 duty samples | −59 to −120 ps | −35.7 to +37.0 ps |
| Duty at the clkbuf_16 output | 49.2 to 51.6% | 48.7 to 51.0% |
| Kvco/f at the lock point | 28.9 / 34.0 / 28.7 %/V | 28.3 / 38.1 / — %/V |
| Random jitter estimate | 1.91 / 2.33 / 1.97 ps | 4.35 / 5.08 / — ps |
| Power at tt | 2.71 mW | 3.38 mW |

Power at tt, from the loop bench's kit-device currents over the lock window:

| Part | Power |
|---|---|
| Ring (its current from vring, times vring) | 2.03 mW |
| Regulator, its own | 0.27 mW |
| Drop across the pass device | 0.34 mW |
| dcbuf | 0.35 mW |
| The rest (bias, pump, PFD, dividers) | 0.39 mW |
| Total from vdd | 3.38 mW |

In standby the rail keeper draws about the ring's current, so the ring rail's share of the power stays while the
ring is stopped. The two rings' wiring agrees within 0.16 fF on every node pair (vco configuration, worst pair
a0/b0). The ring's gain from its rail is 1.1 GHz/V, 142% of its frequency per volt, which makes the regulator the
largest jitter source and leaves 58 to 71 ps of the supply step. What the run did not meet is listed in
`signoff/pending`, with the attempts in [Failure notes](doc/failures/).

![Standby exit and reference stop at tt](doc/plots/standby_exit_tt.png)

## Running it

The project needs `signoff`, the sign-off command installed on these machines, which runs every bench at every
corner and judges each figure against its limit. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Besides `signoff` you need ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Magic and Netgen (which `signoff` runs for
DRC, LVS and extraction), Icarus Verilog, Verilator, Yosys with `read_slang`, GNU make, Python 3 with numpy,
matplotlib, pytest and cocotb, and a Python with the `klayout` module, named by `$PYTHON_EXE` (default
`/opt/eda/bin/python3`). The loop bench needs ngspice's d_cosim shim for Icarus (`ivlng.so`, `ivlng.vpi` and
`libvvp.so` beside ngspice's code models). The flow bench needs OpenROAD and the OpenROAD flow scripts, named by
`$FLOW_HOME`.

`make test` is the test command, and CI (`.ci/run`) calls it after it has checked the tools.

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests, lints and synthesises the logic, draws the oscillator, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make unit` | Runs the unit tests alone (pytest on `tests/`) |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make flow` | Runs the logic through the OpenROAD flow and prints its slack, violations, cells and area |
| `make loop` | Runs the loop bench at tt and writes `doc/plots/lock_tt.png` |
| `make layout` | Draws the oscillator into `build/layout/vco.gds` from the sizes in `spice/vco.sp` |
| `make layout-plot` | Draws the layout, then writes `doc/plots/vco_layout.png` |
| `make vco` | Runs the band sweep at tt and writes `doc/plots/vco_tuning_tt.png` |
| `make phase-noise` | Runs the model bench at tt and writes `doc/plots/phase_noise_tt.png` |
| `make standby` | Runs the standby bench at tt (standby exit, relock and a reference stop on the transistor loop with the logic) and writes `doc/plots/standby_exit_tt.png` |
| `make datasheet` | Writes `doc/datasheet.md` from the last `signoff run` in `build/signoff` |
| `make lint`, `make synth` | Verilator `-Wall` lint and a Yosys synthesis of `holdpll_ctrl` that fails on any latch |
| `make clean` | Removes `build/` |

To run one bench at one corner while you work, use `signoff sim signoff/holdpll.toml BENCH --corner tt`. The
benches and what each prints are described in [Benches](doc/benches.md).

## Bench times

From the CI run of 18434a5 on this 8-core machine (wall time of each run, one ngspice thread a run). The vco,
duty, vreg, model, standby and loop benches simulate the extracted oscillator.

| Bench | tt | ss_hot | ff_cold | Other runs | Plan |
|---|---|---|---|---|---|
| standby (start, leakage, alignment and regulator runs, then the transistor loop with the logic) | 1,611 s (1,237 s transistor) | 1,481 s (1,150 s transistor) | 2,873 s (2,150 s transistor) | | 14 to 21 CPU min a corner |
| loop (start and fit, then the transistor loop with the logic) | 1,395 s (1,055 s transistor) | 2,267 s (1,962 s transistor) | 2,342 s (1,656 s transistor) | | 30 min a corner |
| model | 531 s | 504 s | past its 15 minutes | 508, 518 and 544 s at 125 °C, 525 s slow and cold | 5 min a run |
| vco | 1,232 s | 994 s | past its 30 minutes | 1,034 s fast and hot, 1,097 s slow and cold | 8 min a run |
| duty (a sample, 20 a corner) | 38 to 59 s | 36 to 51 s | 61 to 126 s | 39 s slow and cold, 48 s fast and hot | 30 s a sample |
| vreg | 469 s | 340 s | 487 s | | |
| pump | 119 s | 112 s | 151 s | 111, 111 and 116 s at 125 °C | |
| fastpath | 83 s | 83 s | 67 s | | |
| logic | 173 s | | | | 3 min |
| flow (OpenROAD, one core) | 1,110 s | | | | 10 min |

The benches of the holdpll configuration took 4,142 s (69 minutes) in that run. Its six faults and the whole
`.ci/run` had not finished when these figures were taken, so their times are not given here. signoff starts the runs in the order of the rows of the locked limits file, so the
standby and loop runs start about 20 minutes into the run, after their own product starts, and set its length. The
vco and model benches at ff_cold stop at their time-outs, which `signoff/pending` lists with the rows they leave
unmeasured.

## What is open

Every row that is not met and every part of the specification that is not built yet stands in `signoff/pending`,
one item a line, and `make test` prints it at the end. No release is cut while a binding row or an unbuilt part
stands there.

## Further documents

| Document | What it holds |
|---|---|
| [Blocks](doc/blocks.md) | Every block's file, ports and function |
| [Control logic](doc/logic.md) | Ports, states, the GAIN tap pair, standby, reference loss, registers, and the logic through the OpenROAD flow |
| [Benches](doc/benches.md) | What each bench prints, how the loop bench runs the logic in the transistor loop, and the standby exit runs |
| [Loop model](doc/model.md) | Transfer functions, cycle-by-cycle loop, noise budget, gain target and relock |
| [Oscillator layout](doc/layout.md) | How the oscillator is drawn and checked, and what extraction moved |
| [Crossings](doc/crossings.md) | Every block bench at the four crossings of supply, temperature and passives |
| [Datasheet](doc/datasheet.md) | Every row at every corner of the last sign-off run, generated |
| [Design review](doc/design_review.rst) | Review findings with the test or run that covers each |
| [Failure notes](doc/failures/) | Each design failure met so far, with its cause and fix |
