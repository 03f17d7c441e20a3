# holdpll

holdpll is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by 6 or 8 and gives
the 0.6 or 0.8 GHz forwarded transmit clock of a chiplet die-to-die link. A 4-bit band bank sets the ring
oscillator's range, and the loop tunes it within the band. After a band search the control logic measures the
oscillator gain at a pair of preset taps around the expected lock voltage and picks the pump current that holds
the loop bandwidth near 3.4 MHz at either ratio. In standby the oscillator is stopped, the pump is tristated, and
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
     │  │ tracking ◄─────┼── above, below from vwin: vctrl against the taps at vmid ± 50 mV │
     │  │ fb watchdog ◄──┼──┐                                                               │
     │  └────────────────┘  │                                                               │
     └──────────────────────┴───────────────────────────────────────────────────────────────┘
```

The logic's `lock` flag arms a fast path in the PFD. While the loop is locked, an UP or DN pulse that runs longer
than 2 to 4 ns, depending on the corner, sets `hold` and holds the PFD in reset, so the pump is tristated at its
switches within a few nanoseconds and vctrl stays where it was. A watchdog in the logic, clocked by the feedback, trips when the
reference stops, clears `lock` and keeps the pump off until the reference returns. The pump's ladder has five
preset taps, and GAIN counts on the pair that the search's kept count picks. The regulator's reference comes
from a pnp and the bias's PTAT current, so the rail does not follow vdd, and an 8-bit DAC trims it in steps of
about 1.2 mV over 300 mV. After the band search the logic searches the trim code until the kept band runs at the
target at the vmid tap, so every part locks near vmid. A 120 µs low-pass keeps the reference's noise off the rail,
and `trim_fast` bypasses it while the trim is searched. While the loop is locked, a clocked window comparator
(`vwin`) compares vctrl with the ladder's taps 50 mV either side of vmid once a reference cycle, and the logic steps
the trim by one code when vctrl has stayed outside that window for 360 µs, three of the low-pass's time constants.
That keeps vctrl near vmid as the die's temperature moves, so the loop holds lock from −40 to 125 °C after one
search and never steps the band in operation. A rail keeper (`keep` in the diagram, `railkeep`) draws
the ring's current from vring while the ring is stopped and hands it to the ring as it starts, so the start and
the standby exit are no load step for the regulator.

Every analog block is a hand-written SPICE subcircuit on the kit's nfet_01v8 and pfet_01v8, with res_high_po and
res_xhigh_po resistors, cap_mim_m3_1 capacitors, the kit's pnp in the regulator's reference, and junction areas. The
oscillator and its band bank are drawn, and every bench that holds the oscillator simulates its extracted netlist.
The other blocks are schematics with estimated wire loads. The control logic is synthesisable SystemVerilog clocked
by the reference, and one Python model carries the loop's transfer functions, a cycle-by-cycle loop and the noise
budget.

## Operation

You start the loop by setting enable in CONTROL. The logic starts the bias, runs the oscillator with vctrl held at
the vmid tap, searches the band with 256-cycle counts, searches the rail trim with 256-cycle counts until the vmid
count is within 2 of the target, measures the gain with two 1024-cycle counts at a pair of taps, releases the PFD
and the pump, and raises `lock` after 16 reference cycles without a slip. A standby request in LOCKED stops the
oscillator and tristates the pump with every code kept, and its release relocks the loop without a search. When the
reference stops in lock, the fast path and the watchdog hold vctrl, STATUS bit 5 (`ref_lost`) records it, and the
loop relocks through the same exit once the reference returns. In LOCKED the trim follows vctrl's window, and the
code is kept through standby like the band. STATUS bit 7 (`track_limit`) is set when the tracking reaches either
end of the trim's range, and the band never moves. The states, sequences and registers are in
[Control logic](doc/logic.md), and every block's ports in [Blocks](doc/blocks.md).

## Results

The oscillator is drawn, and every bench that holds it simulates its extracted netlist (capacitance only). The
regulator, the rail keeper and the other blocks are schematics with estimated wire loads. "CI run" is one whole
`.ci/run` of commit 26b5c23 on a clean clone, with every bench at tt, ss_hot and ff_cold in one `signoff run`, and
every figure below comes from it. Loop, standby and supply-step figures come from the transistor loop with
`holdpll_ctrl` in d_cosim, and bandwidth, margin, jitter and the model's relock from the loop model fitted to the
block benches at the same corner. Jitter is an estimate from the oscillator's simulated impulse sensitivity, the
devices' `.noise` and the regulator's `.noise` times the ring's measured gain from its rail, because ngspice's
devices are silent in a transient. A dash marks a figure the run did not give, for the reason in
`signoff/pending`. The [datasheet](doc/datasheet.md) was written by `doc/datasheet.py` from the same run.

| Figure | tt | ss_hot | ff_cold | Specification | Source |
|---|---|---|---|---|---|
| Lowest and highest frequency | 0.392, 1.125 GHz | 0.309, 0.978 GHz | 0.508, 1.330 GHz | ≤ 0.6, ≥ 0.8 GHz | vco bench |
| Overlap of neighbouring bands | 35.3% | 33.3% | 41.7% | ≥ 10% | vco bench |
| Slowest and fastest band at the vmid tap | 0.415, 1.049 GHz | 0.328, 0.907 GHz | 0.541, 1.249 GHz | ≤ 0.624, ≥ 0.768 GHz | vco bench |
| Kvco/f at vmid on the band nearest 0.8 GHz | 27.3 %/V | 29.0 %/V | 27.1 %/V | 18 to 36 %/V | vco bench |
| Ring's gain from its rail at the lock point | 1.274 GHz/V | 1.088 GHz/V | 1.422 GHz/V | | model bench |
| Duty at the clkbuf_16 output with 200 fF on it, 20 samples | 47.99 to 51.69% | 48.25 to 52.98% | 48.01 to 50.72% | 47 to 53% | duty bench |
| outp against outn, 20 samples, 0.6 and 0.8 GHz | −42.9 to 52.4 ps | −78.9 to 87.7 ps | −21.6 to 30.5 ps | ±20 ps | duty bench |
| First outp edge after en, 20 samples | 694 to 841 ps | 762 to 878 ps | 612 to 776 ps | 150 ± 50 ps | duty bench |
| First outp rise against first outn fall | 50.1 to 92.0 ps | 65.3 to 107.2 ps | 33.7 to 61.6 ps | ±20 ps | duty bench |
| Regulator: error at no load, dropout at the ring's full current, start-up | 0.20 mV, 0.055 V, 1.75 µs | 0.65 mV, 0.068 V, 1.88 µs | 0.12 mV, 0.049 V, 1.57 µs | ±15 mV, ≤ 0.2 V, ≤ 2.5 µs | vreg bench |
| Regulator: noise peak 100 kHz to 50 MHz, own power, rail move from 1.71 to 1.89 V | 29.1 nV/√Hz, 0.272 mW, 1.58 mV | 30.9 nV/√Hz, 0.273 mW, 3.09 mV | 29.2 nV/√Hz, 0.286 mW, 0.07 mV | ≤ 20 nV/√Hz, ≤ 0.3 mW, ≤ 5 mV | vreg bench |
| Rail trim: largest step, span, monotonic | 1.22 mV, 303.0 mV, yes | 1.22 mV, 303.2 mV, yes | 1.21 mV, 301.2 mV, yes | ≤ 1.25 mV, ≥ 290 mV | vreg bench, at −40 °C, the corner and 125 °C |
| Pump code error, mismatch, taps, leakage at 125 °C | 0.7%, 1.1%, 0.75 mV, 0.015 nA | 2.4%, 1.1%, 0.89 mV, 0.014 nA | 1.6%, 1.5%, 0.52 mV, 0.015 nA | ≤ 10%, 5%, 10 mV, 2 nA | pump bench, schematic |
| Band and trim code from the product start at N = 8 and N = 6 | band 12 at 121, band 8 at 116 | band 14 at 114, band 11 at 109 | band 9 at 118, band 3 at 123 | band within 20 and trim within 2 of 256 counts | model bench |
| Reach left after the supply moves to 1.71 or 1.89 V | 4.71% | 4.76% | 4.81% | ≥ 1% | model bench |
| Reach left after the temperature moves across its range after a search at either end, with the trim's range | 12.43% | 15.27% | 15.11% | ≥ 1% | model bench |
| Bandwidth and margin after that move with the codes kept, worst over 50 mV about vmid | 2.33 MHz, 56.7° | 2.05 MHz, 53.2° | 2.83 MHz, 57.2° | 2 to 6 MHz, ≥ 50° (no row of its own) | model bench |
| Loop bandwidth and phase margin, worst over the fine search's residual and 50 mV about vmid | 3.16 MHz, 59.5° | 4.82 MHz, 54.6° | 2.55 MHz, 58.1° | 2 to 6 MHz, ≥ 50° | model bench |
| Random jitter, 10 kHz to 50 MHz, N = 8, and the regulator's share | 4.34 ps, 3.81 ps | 4.21 ps, 3.72 ps | 4.21 ps, 3.58 ps | ≤ 10 ps (stretch 7), share ≤ 1.5 ps | model bench, estimate |
| Slow and cold (ss_hot at −40 °C): bandwidth, margin, random jitter and the regulator's share | | 2.20 MHz, 62.1°, 5.79 ps, 5.27 ps | | 2 to 6 MHz, ≥ 50°, ≤ 10 ps | model bench, jitter an estimate |
| Relock after 100 µs of standby at 125 °C | 0.24 µs | 0.24 µs | 0.24 µs | ≤ 1 µs | model bench at 125 °C |
| Standby exit to lock, with the droop and a 10 mV supply change in standby | 0.200 µs | 0.200 µs | 0.190 µs | ≤ 1 µs | standby bench |
| Holdover, reference stopped in lock | 5.28 mV | 5.16 mV | 6.61 mV | ≤ 20 mV | standby bench |
| Largest feedback phase excursion after a 10 mV supply step in lock | 20.9 ps | 38.2 ps | — | ≤ 20 ps | standby bench |
| Fast path alone: trip and vctrl move | 2.53 ns, 6.9 mV | 3.60 ns, 9.7 mV | 1.81 ns, 4.5 mV | 1.5 to 4 ns, ≤ 20 mV | fastpath bench, schematic |
| Loop locked at 0.8 GHz from the product start | yes | yes | yes | locked | loop bench |
| Power at 0.8 GHz, reference spur, static phase error | 3.30 mW, −55.6 dBc, 10.1 ps | 2.98 mW, −57.5 dBc, 15.6 ps | 3.76 mW, −52.2 dBc, 1.4 ps | ≤ 10 mW at tt, ≤ −35 dBc, ≤ 200 ps | loop bench |
| Model against transistors after the 2 ns reference step | 7.2% | 3.8% | 4.1% | ≤ 20% | loop bench |
| Window comparator: worst offset of 20 samples (0.36, 0.54, 0.51 mV without mismatch), load on vctrl, largest kickback of 20 samples, power | 9.38 mV, 15.7 fF, 4.7 fC, 14.5 µW | 11.17 mV, 14.9 fF, 4.2 fC, 13.3 µW | 9.74 mV, 16.1 fF, 5.4 fC, 16.2 µW | ≤ 20 mV, ≤ 20 fF, ≤ 20 µW | vwin bench, schematic |
| Logic bench failures and unknowns after reset; flow setup and hold slack, route violations | 0, 0; 0.1108 ns, 0.1438 ns, 0 | | | 0, 0; ≥ 0, ≥ 0, 0 | logic and flow benches |

### Tracking the temperature

The logic bench's ramp runs the model's die from −40 to 125 °C and back in lock with the ss drift of 21.8%. The
product's fastest ramp, the whole range in 100 ms, would take the bench about an hour, so that build scales the
tracking wait to 360 cycles and the model's reference time constant to 1.2 µs, both 1/100 of the product's, and
ramps 1 ms each way. A second build keeps the product's 36,000-cycle wait and checks that a step comes exactly after
that many cycles outside the window. In the scaled ramp the loop stays locked and the trim goes 134, 77, 129.

One trim step in lock on the transistor loop at tt moves the feedback phase by at most 0.118 ps, against a run
without the step (`make trimstep`, development run of 33dd1be). The step across the DAC's carry has not been run.

No row fails on the following, but you should know them. The comparator's kickback takes the spur at tt from
−85.7 to −55.6 dBc. Slow and cold, its latest decision comes 0.2 ns before the logic's read (development run of the
vwin bench).

How the figures moved with each revision of the plan is in [Revisions](doc/revisions.md).

The power at tt by part is in [Benches](doc/benches.md#power-by-part).

The rail keeper draws about the ring's current through standby, and the regulator is the largest jitter source.
What the run did not meet is listed in `signoff/pending`, with the attempts in [Failure notes](doc/failures/).

The plot below is from the standby bench at tt in the CI run of 26b5c23.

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

From the CI run of 26b5c23 on this 8-core machine (wall time of each run, one ngspice thread a run, the model
bench up to three at once). The vco, duty, vreg, model, standby and loop benches simulate the extracted oscillator.

| Bench | tt | ss_hot | ff_cold | Other runs | Plan |
|---|---|---|---|---|---|
| standby (start, leakage, alignment and regulator runs, then the transistor loop with the logic) | 877 s | 776 s | 1,201 s | | 14 to 21 CPU min a corner |
| loop (start and fit, then the transistor loop with the logic) | 927 s | 906 s | 1,501 s | | 30 min a corner |
| model (with the searches at the other temperature) | 529 s | 477 s | 660 s | 346 and 415 s at 125 °C, 404 s slow and cold | 5 min a run |
| vco | 359 s | 292 s | 478 s | 451 s slow and cold, 424 s fast and hot | 8 min a run |
| duty (a sample, 20 a corner) | 13 to 19 s | 12 to 17 s | 21 to 74 s | 21 s slow and cold, 16 s fast and hot | 30 s a sample |
| vreg | 309 s | 259 s | 551 s | 329 s slow and cold | |
| pump | 80 s | 60 s | 110 s | 62, 60 and 67 s at 125 °C | |
| fastpath | 38 s | 38 s | 37 s | | |
| vwin (a sample, 20 a corner) | 25 to 33 s | 23 to 29 s | 27 to 32 s | | |
| logic | 417 s | | | | 5 min |
| flow (OpenROAD, one core) | 747 s | | | | 10 min |
| trimstep (`make trimstep`, not in CI) | 1,355 s, two runs on two cores | | | | |

The clean-clone `.ci/run` of 26b5c23 exited 0 in 3,475 s (58 minutes): 2,249 s of benches and 1,170 s for the eight
faults, whose runs signoff takes one after another within each fault.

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
| [Revisions](doc/revisions.md) | How the main figures moved with each revision of the plan |
| [Datasheet](doc/datasheet.md) | Every row at every corner of the last sign-off run, generated |
| [Design review](doc/design_review.rst) | Review findings with the test or run that covers each |
| [Failure notes](doc/failures/) | Each design failure met so far, with its cause and fix |
