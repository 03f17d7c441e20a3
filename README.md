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
     │  ┌─────┴──────────┐     └────┘   trim ───►│ trim │    └──────────┘    └──────────┘  │
     │  │ holdpll_ctrl   │                       └──────┘                                   │
     │  │                │ band, icp, pre, pre_sel[2:0], vco_en, cp_en, trim[7:0],          │
     │  │ (SV, ref_clk)  │ trim_fast, div_rst, pfd_rst, ratio, bias_en                      │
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
`.ci/run` of commit b8802e7 on a clean clone, with every bench at tt, ss_hot and ff_cold in one `signoff run`. The
built tree differs from b8802e7 in the rail keeper, which is back at the sizes of 18434a5, and in the standby
bench's 20-cycle window after the supply step. So the standby figures, the regulator's and the slow-cold
oscillator crossing come from `signoff sim` development runs of the built tree, at every corner. Loop, standby
and supply-step figures come from the transistor loop with `holdpll_ctrl` in d_cosim, and bandwidth, margin,
jitter and the model's relock from the loop model fitted to the block benches at the same corner. Jitter is an
estimate from the oscillator's simulated impulse sensitivity, the devices' `.noise` and the regulator's `.noise`
times the ring's measured gain from its rail, because ngspice's devices are silent in a transient. A dash marks a
figure the run did not give, for the reason in `signoff/pending`. The [datasheet](doc/datasheet.md) was written by
`doc/datasheet.py` from the CI run of b8802e7.

| Figure | tt | ss_hot | ff_cold | Specification | Source |
|---|---|---|---|---|---|
| Lowest and highest frequency | 0.378, 1.271 GHz | 0.267, 0.991 GHz | 0.553, 1.687 GHz | ≤ 0.6, ≥ 0.8 GHz | vco bench |
| Overlap of neighbouring bands | 27.2% | 25.8% | 34.6% | ≥ 10% | vco bench |
| Slowest and fastest band at the vmid tap | 0.411, 1.200 GHz | 0.292, 0.933 GHz | 0.602, 1.602 GHz | ≤ 0.624, ≥ 0.768 GHz | vco bench |
| Kvco/f at the 0.8 GHz lock point | 28.5 %/V | 38.0 %/V | 35.2 %/V | 18 to 36 %/V | vco bench |
| Ring's gain from its rail at the lock point | 1.140 GHz/V | 1.107 GHz/V | 1.054 GHz/V | | vco bench |
| Duty at the clkbuf_16 output, 20 samples | 48.3 to 51.0% | 48.6 to 52.5% | 48.0 to 50.2% | 47 to 53% | duty bench |
| outp against outn, 20 samples, 0.6 and 0.8 GHz | −12.8 to 14.5 ps | −33.2 to 37.9 ps | −19.5 to 19.9 ps | ±20 ps | duty bench |
| First outp edge after en, 20 samples | 672 to 696 ps | 779 to 803 ps | 570 to 590 ps | 150 ± 50 ps | duty bench |
| First outp rise against first outn fall | −16.9 to 12.0 ps | 6.3 to 37.2 ps | −31.0 to −7.0 ps | ±20 ps | duty bench |
| Regulator: error at no load, dropout at the ring's full current, start-up | 0.35 mV, 0.183 V, 0.71 µs | 0.80 mV, 0.161 V, 0.71 µs | 0.26 mV, 0.198 V, 0.68 µs | ±15 mV, ≤ 0.2 V, ≤ 2.5 µs | vreg bench, built tree |
| Regulator: noise peak 100 kHz to 50 MHz, own power, rejection 100 kHz to 10 MHz | 19.0 nV/√Hz, 0.253 mW, −34.5 dB | 23.9 nV/√Hz, 0.249 mW, −33.5 dB | 16.8 nV/√Hz, 0.278 mW, −34.3 dB | ≤ 20 nV/√Hz, ≤ 0.3 mW | vreg bench, built tree |
| Pump code error, mismatch, taps, leakage at 125 °C | 1.0%, 1.1%, 0.75 mV, 0.008 nA | 2.8%, 1.6%, 0.89 mV, 0.008 nA | 1.2%, 1.0%, 0.52 mV, 0.008 nA | ≤ 10%, 5%, 10 mV, 2 nA | pump bench, schematic |
| Band search at N = 8 and N = 6 | band 11 and 7, kept | band 14 and 11, kept | band 6 and 0, kept | within 20 of 256 | model bench |
| Loop bandwidth and phase margin, worst over the search's acceptance | — | — | 1.74 MHz, 47.0° | 2 to 6 MHz, ≥ 50° | model bench |
| Random jitter, 10 kHz to 50 MHz, N = 8, and the regulator's share | 4.37 ps, 3.74 ps | 4.97 ps, 4.24 ps | 3.59 ps, 2.94 ps | ≤ 10 ps (stretch 7) | model bench, estimate |
| Relock after 100 µs of standby at 125 °C | 0.40 µs | 0.37 µs | 0.38 µs | ≤ 1 µs | model bench at 125 °C |
| Standby exit to lock, with the droop and a 10 mV supply change in standby | 0.180 µs | 0.190 µs | 0.380 µs | ≤ 1 µs | standby bench, built tree |
| Holdover, reference stopped in lock | 14.1 mV | 8.7 mV | 7.0 mV | ≤ 20 mV | standby bench, built tree |
| Largest feedback phase excursion after a 10 mV supply step in lock | 45.0 ps | 58.4 ps | 13.7 ps | ≤ 20 ps | standby bench, built tree |
| Fast path alone: trip and vctrl move | 2.53 ns, 9.1 mV | 3.59 ns, 13.4 mV | 1.80 ns, 5.2 mV | 1.5 to 4 ns, ≤ 20 mV | fastpath bench, schematic |
| Loop locked at 0.8 GHz from the product start | yes | yes | yes | locked | loop bench |
| Power at 0.8 GHz, reference spur, static phase error | 3.35 mW, −83.6 dBc, 17.5 ps | 2.66 mW, −78.2 dBc, 33.7 ps | 4.33 mW, −62.3 dBc, 11.5 ps | ≤ 10 mW at tt, ≤ −35 dBc, ≤ 200 ps | loop bench |
| Model against transistors after the 2 ns reference step | 7.8% | 12.0% | 8.0% | ≤ 20% | loop bench |
| Logic bench failures and unknowns after reset; flow setup and hold slack, route violations | 0, 0; 0.1832 ns, 0.1484 ns, 0 | | | 0, 0; ≥ 0, ≥ 0, 0 | logic and flow benches |

### Before and after the regulated, symmetric ring

The first column is the CI run of c059aed (ring on the raw supply, rings built differently), except the supply
step, which the design review measured on that design at tt.

| Figure | Before | After, tt / ss_hot / ff_cold |
|---|---|---|
| Feedback phase excursion after a 10 mV supply step in lock | 388 ps at tt | 45.0 / 58.4 / 13.7 ps (built tree) |
| Regulator's rejection of vdd, worst from 100 kHz to 10 MHz | none, raw supply | −34.5 / −33.5 / −34.3 dB (built tree) |
| outp against outn over the 60 duty samples | −59 to −120 ps | −33.2 to +37.9 ps (CI run of b8802e7) |
| Duty at the clkbuf_16 output | 49.2 to 51.6% | 48.0 to 52.5% (CI run of b8802e7) |
| Kvco/f at the lock point | 28.9 / 34.0 / 28.7 %/V | 28.5 / 38.0 / 35.2 %/V (CI run of b8802e7) |
| Random jitter estimate | 1.91 / 2.33 / 1.97 ps | 4.37 / 4.97 / 3.59 ps (CI run of b8802e7) |
| Power at tt | 2.71 mW | 3.35 mW (CI run of b8802e7) |

Power at tt, from the loop bench's kit-device currents over the lock window (CI run of b8802e7):

| Part | Power |
|---|---|
| Ring (its current from vring, times vring) | 2.03 mW |
| Regulator, its own | 0.25 mW |
| Drop across the pass device | 0.34 mW |
| dcbuf | 0.35 mW |
| The rest (bias, pump, PFD, dividers) | 0.38 mW |
| Total from vdd | 3.35 mW |

In standby the rail keeper draws about the ring's current, so the ring rail's share of the power stays while the
ring is stopped. The two rings' wiring agrees within 0.16 fF on every node pair (vco configuration, worst pair
a0/b0). The ring's gain from its rail is 1.1 GHz/V, 142% of its frequency per volt, which makes the regulator the
largest jitter source. A feedforward capacitor into the regulator's integrator takes the rail's error after a
supply step from 0.42 mV to under 0.1 mV. What is left of the supply-step figure is mostly the loop still settling,
when the step comes, from the vctrl kick of the ring's start in the bench's locked start (failure note on the
supply step). What the run did not meet is listed in `signoff/pending`, with the attempts in
[Failure notes](doc/failures/).

The plot below is from the standby bench's development run of the built tree at tt.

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

From the CI run of b8802e7 on this 8-core machine (wall time of each run, one ngspice thread a run). The vco,
duty, vreg, model, standby and loop benches simulate the extracted oscillator.

| Bench | tt | ss_hot | ff_cold | Other runs | Plan |
|---|---|---|---|---|---|
| standby (start, leakage, alignment and regulator runs, then the transistor loop with the logic) | 1,024 s | 891 s | 1,611 s | | 14 to 21 CPU min a corner |
| loop (start and fit, then the transistor loop with the logic) | 998 s | 1,496 s | 1,427 s | | 30 min a corner |
| model | 350 s | 339 s | 525 s | 351, 342 and 379 s at 125 °C, 256 s slow and cold | 5 min a run |
| vco | 678 s | 667 s | 1,078 s | 568 s fast and hot; slow and cold stopped in that run | 8 min a run |
| duty (a sample, 20 a corner) | 29 to 37 s | 25 to 32 s | 45 to 75 s | 27 s slow and cold, 29 s fast and hot | 30 s a sample |
| vreg | 205 s | 154 s | 416 s | | |
| pump | 81 s | 75 s | 114 s | 81, 81 and 91 s at 125 °C | |
| fastpath | 59 s | 56 s | 53 s | | |
| logic | 121 s | | | | 3 min |
| flow (OpenROAD, one core) | 808 s | | | | 10 min |

A clean-clone `.ci/run` of 792bae8, the built tree, exited 0 in 3,536 s (59 minutes), with 2,516 s of benches and 916 s of faults. The one of b8802e7 took 3,305 s (55 minutes): 2,439 s of benches in the holdpll configuration, 796 s for its six
faults (the swapped-pump fault reruns the loop bench at tt, 792 s), and under a minute each for the set-up, the unit
tests and the vco configuration. The standby bench of the built tree runs 80 ns longer a corner than in that run,
for its 20-cycle window after the supply step. signoff starts the runs in the order of the rows of the locked
limits file, so the standby and loop runs start 11 to 16 minutes into the run, after the vco, duty and model runs,
and standby at ff_cold sets the length. Two speed-ups made the run fit: the oscillator decks start each analysis
from their own circuit's operating point instead of ngspice's gmin and source stepping, and the regulator's and
the bias's unit arrays are one kit device each with `m` and `mult`, which takes 76 transistors out of every deck
that holds them. The slow-cold vco run in that CI run stopped on a band-0 point still settling, which the 7%
wider rail keeper of b8802e7 caused. The built keeper's development run there took 555 s and met every row.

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
