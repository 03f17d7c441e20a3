# holdpll

holdpll is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by 6 or 8 and gives
the 0.6 or 0.8 GHz forwarded transmit clock of a chiplet die-to-die link. A 4-bit band bank sets the ring
oscillator's range, and the loop tunes it within the band. After a band search the control logic measures the
oscillator gain at a pair of preset taps around the expected lock voltage and picks the pump current that holds
the loop bandwidth near 3.3 MHz at either ratio. In standby the oscillator is stopped, the pump is tristated, and
the band code, the pump code and the filter voltage are kept, so the loop relocks within about a microsecond of
standby exit instead of searching the bands again. If the reference stops in lock, the loop holds its filter
voltage and so its frequency, and it relocks the same way when the reference returns.

```
        ┌───────────┐ up/upb ┌──────────┐ vctrl  ┌──────────────┐ outp/outn ┌───────┐ clk_out
 ref ──►│ pfd       ├───────►│ cpump    ├──┬────►│ vco, 6 nodes ├──────────►│ dcbuf ├────► link clock driver
  fb ┌─►│ fast path ├dn/dnb─►│ 5 preset │  │     │ 4-bit bands  │           └───────┘
     │  └─┬───▲───┬─┘        │ taps     │ ┌┴──┐  └──────┬───────┘
     │    │   │   │          └────▲─────┘ │lpf│         │ outp
     │ slip lock hold     ibp ibn │       └───┘   ┌─────▼────┐ qb ┌──────────┐
     │    │   │   │            ┌──┴─┐             │ div2     ├───►│ div34    ├──┐
     │    ▼   │   ▼            │bias├─ibv─► vco   │ TSPC ÷2  │    │ ÷3 or ÷4 │  │ fb, 100 MHz
     │  ┌─────┴──────────┐     └────┘             └──────────┘    └──────────┘  │
     │  │ holdpll_ctrl   │ band, icp, pre, pre_sel[2:0], vco_en, cp_en,         │
     │  │ (SV, ref_clk)  │ div_rst, pfd_rst, ratio, bias_en                     │
     │  │ fb watchdog ◄──┼──┐                                                   │
     │  └────────────────┘  │                                                   │
     └──────────────────────┴───────────────────────────────────────────────────┘
```

The logic's `lock` flag arms a fast path in the PFD. While the loop is locked, an UP or DN pulse that runs longer
than 2 to 4 ns, depending on the corner, sets `hold` and holds the PFD in reset, so the pump is tristated at its
switches within a few nanoseconds and vctrl stays where it was. A watchdog in the logic, clocked by the feedback, trips when the
reference stops, clears `lock` and keeps the pump off until the reference returns. The pump's ladder has five
preset taps, and GAIN counts on the pair that the search's kept count picks.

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

The oscillator is drawn, and every bench that holds it (vco, duty, model, standby and loop) simulates its extracted
netlist (capacitance only), with the other blocks as schematics with estimated wire loads. The pump, fast-path and
logic figures are schematic. "CI run" is one whole `.ci/run` of commit c059aed on a clean clone, with every bench
at tt, ss_hot and ff_cold in one `signoff run`. Loop, standby and holdover figures are from the transistor loop
with `holdpll_ctrl` in d_cosim, and bandwidth, margin, jitter and the model's relock come from the loop model
fitted to the block benches at the same corner. Jitter and phase noise are estimates from the oscillator's
simulated impulse sensitivity and the devices' `.noise`, because ngspice's devices are silent in a transient.
The [datasheet](doc/datasheet.md) lists every row at every corner of the same CI run with its limit and source,
and is written by `doc/datasheet.py` (`make datasheet`).

| Figure | tt | ss_hot | ff_cold | Specification | Source, run |
|---|---|---|---|---|---|
| Lowest frequency (band 0 at 0.50 V) | 0.359 GHz | 0.241 GHz | 0.531 GHz | ≤ 0.6 GHz | extracted, vco bench, CI run |
| Highest frequency (band 15 at 1.20 V) | 1.277 GHz | 0.979 GHz | 1.692 GHz | ≥ 0.8 GHz | extracted, vco bench, CI run |
| Band 15 at 1.20 V, drawn oscillator alone | 1.277 GHz | 0.979 GHz | 1.692 GHz | ≥ 0.8 GHz | extracted, vco_alone bench (`signoff/vco.toml`), CI run |
| Overlap of neighbouring bands | 29.3% | 30.0% | 35.6% | ≥ 10% of a band | extracted, vco bench, CI run |
| Largest band step at vmid | 12.7% | 14.4% | 11.1% | | extracted, vco bench, CI run |
| Slowest and fastest band at the vmid tap | 0.390, 1.181 GHz | 0.265, 0.899 GHz | 0.577, 1.571 GHz | ≤ 0.624, ≥ 0.768 GHz (own rows) | extracted, vco bench, CI run |
| Kvco/f at the 0.8 GHz lock point | 28.9 %/V | 34.0 %/V | 28.7 %/V | 18 to 36 %/V (own row) | extracted, vco bench, CI run |
| Duty cycle at the clkbuf_16 output, 0.6 and 0.8 GHz, 20 samples | 49.3 to 51.1% | 49.6 to 51.6% | 49.2 to 51.0% | 47 to 53% | extracted, duty bench, CI run |
| Pump code error, worst code over 0.5 to 1.2 V | 1.0% | 2.8% | 1.2% | ≤ 10% (own row) | schematic, pump bench, CI run |
| UP/DN mismatch, worst code over the window | 1.1% | 1.6% | 1.0% | ≤ 5% (own row) | schematic, pump bench, CI run |
| UP and DN on the first cycle after enable | 1.0% | 0.8% | 1.6% | ≤ 5% of settled (own row) | schematic, pump bench, CI run |
| Five preset taps against 13/36 to 21/36 of vdd | 0.75 mV | 0.89 mV | 0.52 mV | ≤ 10 mV (own row) | schematic, pump bench, CI run |
| Tristate leakage into vctrl at 125 °C | 0.008 nA | 0.008 nA | 0.008 nA | ≤ 2 nA (own row) | schematic, pump bench at 125 °C, CI run |
| Band search, kept count at N = 8 and N = 6 | 245 (band 11), 260 (band 8) | 253 (band 14), 266 (band 12) | 258 (band 7), 255 (band 1) | within 20 of 256 (own rows) | counts from the extracted oscillator at vmid, model bench, CI run |
| GAIN tap pair and pump code, N = 8 and N = 6 | mid and top, code 7; low and high, code 6 | low and high, code 5; bottom and mid, code 5 | low and high, code 5; low and high, code 5 | | product start on the extracted oscillator, model bench, CI run |
| Largest band step at vmid, and the search's slow and fast edges | 32.5 counts, 20 slow, 12.5 fast | 36.9 counts, 20 slow, 16.9 fast | 28.3 counts, 16.3 slow, 12.0 fast | | model bench, CI run |
| Loop bandwidth (crossover), worst over both ratios, both count-error ends and the kept part and both edges | 2.49 MHz | 2.37 MHz | 2.15 MHz | 2 to 6 MHz | model fitted at the corner to the extracted oscillator, model bench, CI run |
| Phase margin, worst over the same cases | 60.1° | 55.4° | 56.7° | ≥ 50° | model, model bench, CI run |
| The same two worst figures with GAIN on the outer taps alone | 2.48 MHz, 60.6° | 2.21 MHz, 55.4° | 1.76 MHz, 54.0° | | model, model bench, CI run |
| Crossover and closed-loop −3 dB of the kept part, N = 8 | 3.28, 5.46 MHz | 4.13, 7.40 MHz | 2.51, 3.94 MHz | | model, model bench, CI run |
| Random jitter, 10 kHz to 50 MHz, N = 8 | 1.91 ps | 2.33 ps | 1.97 ps | ≤ 10 ps (stretch 7) | model noise-budget estimate on the extracted oscillator, model bench, CI run |
| Oscillator L(1 MHz) and 1/f³ corner | −102.6 dBc/Hz, 959 kHz | −99.4 dBc/Hz, 1,368 kHz | −103.7 dBc/Hz, 692 kHz | | model fit to ISF and `.noise` of the extracted oscillator (estimate), model bench, CI run |
| Relock after 100 µs of standby at 125 °C, and cycles beyond the 19-cycle floor | 0.25 µs, 6 | 0.25 µs, 6 | 0.24 µs, 5 | ≤ 1 µs | model with the routed logic's 2.62 ns release, model bench at 125 °C, CI run |
| Standby exit to the logic's lock flag, after the droop of 100 µs at 125 °C | 0.180 µs | 0.180 µs | 0.180 µs | ≤ 1 µs | transistor loop with the logic, standby bench, CI run |
| Cycles beyond the lock counter's 16, first and largest phase error after the exit | 2, 164 ps, 164 ps | 2, 419 ps, 419 ps | 2, −19 ps, −39 ps | | standby bench, CI run |
| Droop applied over standby (leakage at 125 °C), and the vctrl change over standby | 0.053 mV (6.1 pA), 0.40 mV | 0.051 mV (6.6 pA), 0.92 mV | 0.067 mV (6.9 pA), −0.76 mV | | standby bench, CI run |
| Holdover: vctrl move from the last reference edge to the tristate, reference stopped in lock | 6.2 mV | 7.0 mV | 4.5 mV | ≤ 20 mV | transistor loop with the logic, standby bench, CI run |
| Reference stopped in lock: fast-path trip, and feedback cycles until `lock` falls | 2.30 ns, 13 | 3.28 ns, 13 | 1.63 ns, 13 | within 20 cycles | standby bench, CI run |
| Fast path alone: trip time and vctrl move, false trips with the feedback 1 ns off | 2.53 ns, 9.1 mV, 0 | 3.59 ns, 13.4 mV, 0 | 1.80 ns, 5.2 mV, 0 | 1.5 to 4 ns, ≤ 20 mV, 0 (own rows) | schematic PFD, pump and filter, fastpath bench, CI run |
| Loop locked at 0.8 GHz from the product start | yes | yes | yes | locked | transistor loop (extracted oscillator) with `holdpll_ctrl` in d_cosim, loop bench, CI run |
| Logic's lock flag after the release | 57 cycles | 21 cycles | 32 cycles | | `holdpll_ctrl` in the transistor loop, loop bench, CI run |
| Bridge timing error of the logic's edges, and time reversals | 13.6 ps, 4 of up to 14.9 ps | 18.5 ps, 0 | 20.3 ps, 0 | within one 25 ps step | loop bench, CI run |
| Power at 0.8 GHz (IP supply, lock window) | 2.71 mW | 2.12 mW | 3.38 mW | ≤ 10 mW at tt | transistor loop, loop bench, CI run |
| Reference spur at clk_out | −76.4 dBc | −67.7 dBc | −73.5 dBc | ≤ −35 dBc | transistor loop, loop bench, CI run |
| Static phase error (mean of the last 32 cycles) | 1.2 ps | 1.6 ps | 6.9 ps | ≤ 200 ps | transistor loop, loop bench, CI run |
| First phase error after the release | −0.48 ns | −1.25 ns | −2.29 ns | | transistor loop, loop bench, CI run |
| Model against transistors after the 2 ns reference step | 8.2% | 5.3% | 8.6% | ≤ 20% of the step | model and transistor loop, loop bench, CI run |
| Transistor run length and lock window | 1.34 µs, 1.01 to 1.33 µs | 1.22 µs, 0.89 to 1.21 µs | 0.94 µs, 0.61 to 0.93 µs | | loop bench, CI run |
| Logic bench: failing cases of 40, and unknown outputs after reset | 0, 0 | | | 0, 0 | cocotb around the model and the Icarus reset test, logic bench, CI run |
| Logic through the OpenROAD flow: worst setup and hold slack, route violations | 0.1832 ns, 0.1484 ns, 0 | | | ≥ 0, ≥ 0, 0 | flow bench (slow and fast Liberty corners, 5% derate), CI run |

The standby bench starts in lock, as the specification's two-run form allows. The product start at the corner gives
the band, the code and the lock voltage on the kept band's curve, the deck presets vctrl and the filter to that
voltage, and the wrapper loads the logic's registers in LOCKED. From there every control edge is the logic's. The
wrapper writes a standby request through the APB port, the logic holds STANDBY for 22 cycles while the bench draws
the measured 125 °C leakage times 100 µs from vctrl, and the request's release starts the exit. The loop relocks in
18 cycles at every corner, the lock counter's 16 and the ACQUIRE timer's 2, because the first phase error after the
exit stays inside the 0.5 ns lock window. Five cycles after the lock flag the reference stops. The fast path trips
within 1.6 to 3.3 ns of the next feedback edge, the watchdog clears `lock` 13 feedback cycles after the last
reference edge, and vctrl has moved by at most 7.0 mV, which holds the frequency within about 0.2%.

GAIN used to count between the outer taps 15/36 and 19/36 of vdd. A part kept at the fast edge of the search locks
well below vmid, where the tuning line is flatter, and at ff_cold the worst bandwidth over the search's acceptance
was 1.76 MHz with that rule, under the 2 MHz limit (the last row of the three bandwidth rows above). GAIN now counts
on the tap pair nearest the lock point that the kept count predicts, and the worst bandwidth at ff_cold is 2.15
MHz. Slow and cold the fast edge of the search cannot be pulled down to the target at all, which is listed in
`signoff/pending` (see [Crossings](doc/crossings.md)).

`signoff run signoff/holdpll.toml --release` last ran on commit ae0c4c0, before this version, and was not
repeated on this tree.

![Standby exit and reference stop at tt](doc/plots/standby_exit_tt.png)

![Tuning curves at tt](doc/plots/vco_tuning_tt.png)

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

From the CI run of c059aed on this 8-core machine (wall time of each run, one ngspice thread a run). The vco,
duty, model, standby and loop benches simulate the extracted oscillator.

| Bench | tt | ss_hot | ff_cold | Other runs | Plan |
|---|---|---|---|---|---|
| standby (start, leakage and alignment runs, then the transistor loop with the logic) | 898 s (648 s transistor) | 820 s (619 s transistor) | 1,244 s (949 s transistor) | | 14 to 21 CPU min a corner |
| loop (start and fit, then the transistor loop with the logic) | 1,468 s (1,266 s transistor) | 1,250 s (1,055 s transistor) | 1,475 s (1,230 s transistor) | | 30 min a corner |
| model | 337 s | 310 s | 432 s | 302, 319 and 329 s at 125 °C, 270 s slow and cold | 5 min a run |
| vco | 589 s | 568 s | 872 s | 512 s fast and hot, 494 s slow and cold | 8 min a run |
| duty (a sample, 20 a corner) | 22 to 29 s | 18 to 33 s | 35 to 50 s | | 30 s a sample |
| pump | 142 s | 142 s | 163 s | 121, 131 and 127 s at 125 °C | |
| fastpath | 96 s | 82 s | 70 s | | |
| logic | 169 s | | | | 3 min |
| flow (OpenROAD, one core) | 1,102 s | | | | 10 min |
| vco_alone (`signoff/vco.toml`, with DRC, LVS and extraction) | about 20 s a corner | | | | |

The sign-off run of the holdpll configuration took 2,310 s (38.5 minutes) for the benches and 667 s for its five
faults, the vco configuration took under a minute with its fault, and the whole `.ci/run` took 50.4 minutes.
signoff starts the runs in the order of the rows of the locked limits file (vco, duty and model before standby and
loop), so the standby and loop runs start 11.6 to 16.0 minutes into the run and set its length, although they are
listed first among the benches. The flow bench runs beside them on one core. The fault that swaps the low and high
taps reruns the model bench at the three corners one after another, which sets the length of the fault stage. The
vco bench, the model bench, the slowest duty samples at ff_cold and the flow bench are over their plan budgets,
which `signoff/pending` lists.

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
