# holdpll

holdpll is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by 6 or 8 and gives
the 0.6 or 0.8 GHz forwarded transmit clock of a chiplet die-to-die link. A 4-bit band bank sets the ring
oscillator's range, and the loop tunes it within the band. After a band search the control logic measures the
oscillator gain at two preset taps and picks the pump current that holds the loop bandwidth near 3.3 MHz at either
ratio. In standby the oscillator is stopped, the pump is tristated, and the band code, the pump code and the filter
voltage are kept, so the loop relocks within about a microsecond of standby exit instead of searching the bands
again.

```
 ref ──►┌─────┐ up/upb ┌───────┐ vctrl ┌──────────────┐ outp/outn ┌───────┐ clk_out
        │ pfd ├───────►│ cpump ├──┬───►│ vco, 6 nodes ├──────────►│ dcbuf ├────► link clock driver
  fb ┌─►│     ├dn/dnb─►│ + pre │  │    │ 4-bit bands  │           └───────┘
     │  └──┬──┘        └───▲───┘ ┌┴──┐ └──────┬───────┘
     │     │ slip   ibp ibn│     │lpf│        │ outp
     │     ▼             ┌─┴──┐  └───┘  ┌─────▼────┐ qb ┌──────────┐
     │  ┌─────────────┐  │bias├─ibv──►  │ div2     ├───►│ div34    ├─┐
     │  │holdpll_ctrl │  └────┘         │ TSPC ÷2  │    │ ÷3 or ÷4 │ │ fb, 100 MHz
     │  │(SV, ref_clk)│ band, icp, pre, pre_sel, vco_en, cp_en,      │
     │  └─────────────┘ div_rst, pfd_rst, ratio, bias_en             │
     └───────────────────────────────────────────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's nfet_01v8 and pfet_01v8, with res_high_po
resistors and cap_mim_m3_1 capacitors and junction areas. The reason for each device size is given beside the
device. The oscillator and its band bank are drawn, and every bench that holds the oscillator simulates its
extracted netlist. The other blocks are schematics with estimated wire loads. The control logic is synthesisable SystemVerilog clocked by the reference, and one Python
model carries the loop's transfer functions, a cycle-by-cycle loop and the noise budget.

## Results

The oscillator is drawn, and every bench that holds it (vco, duty, model and loop) simulates its extracted netlist
(capacitance only), with the other blocks as schematics with estimated wire loads. The pump and logic figures are
schematic. "CI run" is one whole `.ci/run` on a clean clone of this tree, with every bench at tt, ss_hot and ff_cold
in one `signoff run`. Loop figures are from the transistor loop, bandwidth, margin, jitter and relock from the loop
model fitted to the block benches at the same corner. Jitter and phase noise are estimates from the oscillator's
simulated impulse sensitivity and the devices' `.noise`, because ngspice's devices are silent in a transient.
The datasheet, [`doc/datasheet.md`](doc/datasheet.md), lists every row at every corner of the same CI run with its
limit and source, and is written by `doc/datasheet.py` (`make datasheet`).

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
| Tristate leakage into vctrl at 125 °C | 0.008 nA | 0.008 nA | 0.008 nA | ≤ 2 nA (own row) | schematic, pump bench at 125 °C, CI run |
| Band and pump code at N = 8 | 11, 7 | 14, 5 | 7, 5 | | product start on the extracted oscillator, CI run |
| Loop bandwidth (crossover), N = 6 and N = 8, worst count error | 3.19, 3.29 MHz | 4.65, 4.36 MHz | 2.72, 2.43 MHz | 2 to 6 MHz | model fitted at the corner to the extracted oscillator, model bench, CI run |
| Phase margin, N = 6 and N = 8, worst count error | 60.8, 60.6° | 54.5, 55.8° | 58.7, 57.9° | ≥ 50° | model, model bench, CI run |
| Closed-loop −3 dB, N = 8 | 5.47 MHz | 7.21 MHz | 3.80 MHz | | model, model bench, CI run |
| Random jitter, 10 kHz to 50 MHz, N = 8 | 1.91 ps | 2.35 ps | 1.98 ps | ≤ 10 ps (stretch 7) | model noise-budget estimate on the extracted oscillator, model bench, CI run |
| Oscillator L(1 MHz) and 1/f³ corner | −102.6 dBc/Hz, 973 kHz | −99.3 dBc/Hz, 1,318 kHz | −103.8 dBc/Hz, 663 kHz | | model fit to ISF and `.noise` of the extracted oscillator (estimate), model bench, CI run |
| Relock after 100 µs of standby at 125 °C | 0.19 µs | 0.19 µs | 0.19 µs | ≤ 1 µs | model, model bench at 125 °C, CI run |
| Band search, kept count at N = 8 and N = 6 | 245 (band 11), 260 (band 8) | 253 (band 14), 266 (band 12) | 258 (band 7), 255 (band 1) | within 20 of 256 (own rows) | counts from the extracted oscillator at vmid, model bench, CI run |
| Loop locked at 0.8 GHz from the product start | yes | yes | yes | locked | transistor loop (extracted oscillator) with `holdpll_ctrl` in d_cosim, loop bench, CI run |
| Logic's lock flag after the release | 57 cycles | 21 cycles | 32 cycles | | `holdpll_ctrl` in the transistor loop, loop bench, CI run |
| Bridge timing error of the logic's edges, and time reversals | 13.6 ps, 4 of up to 14.7 ps | 17.9 ps, 0 | 20.3 ps, 0 | within one 25 ps step | loop bench, CI run |
| Power at 0.8 GHz (IP supply, lock window) | 2.71 mW | 2.12 mW | 3.38 mW | ≤ 10 mW at tt | transistor loop, loop bench, CI run |
| Reference spur at clk_out | −80.6 dBc | −71.8 dBc | −74.7 dBc | ≤ −35 dBc | transistor loop, loop bench, CI run |
| Static phase error (mean of the last 32 cycles) | 0.0 ps | 7.5 ps | 11.2 ps | ≤ 200 ps | transistor loop, loop bench, CI run |
| First phase error after the release | −0.48 ns | −1.25 ns | −2.29 ns | | transistor loop, loop bench, CI run |
| Model against transistors after the 2 ns reference step | 8.6% | 5.3% | 9.0% | ≤ 20% of the step | model and transistor loop, loop bench, CI run |
| Transistor run length and lock window | 1.40 µs, 1.07 to 1.39 µs | 1.43 µs, 1.10 to 1.42 µs | 1.05 µs, 0.72 to 1.04 µs | | loop bench, CI run |
| Logic through the OpenROAD flow: worst setup and hold slack, route violations | 0.2414 ns, 0.1388 ns, 0 | | | ≥ 0, ≥ 0, 0 | flow bench (slow and fast Liberty corners, 5% derate), CI run |

At tt the band search keeps band 11, which runs 4.3% slow at the vmid tap (band 12 runs 6.9% fast), so vctrl
travels from 0.85 V to 1.00 V after the release. With the logic releasing the loop, the first phase error is the
2 ns reference step less the divider's restart after its one-cycle reset: −0.48 ns at tt and −2.29 ns at ff_cold.
The model stays within 9.0% of the step at every corner. In the last CI run before the logic ran in the loop, with
the bench's own release, it was 17.5% at tt. The smallest margins are now Kvco/f at ss_hot (34.0 against 36 %/V)
and the overlap slow and cold (11.9 against 10%).

The crossings of every block bench are in the section Crossings below.

`signoff run signoff/holdpll.toml --release` was run once, on commit ae0c4c0, which is this tree without the
search's keep rule, with a 20-cycle loop margin and the flow on two cores. It ended SIGNOFF PASS in 2,796 s, with
46 of 46 rows met and the three faults caught. It was not repeated on the tree of the CI run above, whose
`signoff run` also ended SIGNOFF PASS.

The duty row runs 20 mismatch samples a corner with the kit's mismatch models and fixed seeds. Across the samples
the outp-to-outn skew spans −107 to −62 ps at tt. outp always leads outn, and dcbuf removes most of that skew.

### What extraction moved

The oscillator was re-centred for its drawn wiring, which adds 30 to 42 fF to each ring node. The ring now uses the
minimum channel length, the band-bank unit is 2.05 µm instead of 1.38 µm, and the brake is 2.5 µm. The table sets
the last CI run of the schematic design before the layout (0.32 µm ring, schematic with estimated wire loads)
beside the first CI run on the extracted netlist (83a0103, with the bench's own release in the loop). The bare schematic of the re-centred oscillator, with no wiring at all,
is no longer a design point: in development runs of the vco bench its band 15 reaches 3.03 GHz at tt and its bands
no longer overlap (−21% at tt), and at ff_cold no band comes down to 0.6 GHz.

| Figure | Schematic before the layout, tt / ss_hot / ff_cold | Extracted (83a0103), tt / ss_hot / ff_cold |
|---|---|---|
| Lowest and highest frequency | 0.372–1.075 / 0.259–0.860 / 0.545–1.375 GHz | 0.359–1.277 / 0.241–0.979 / 0.531–1.692 GHz |
| Overlap of neighbouring bands | 34.6 / 26.2 / 44.9% | 29.3 / 30.0 / 35.6% |
| Kvco/f at the lock point | 29.7 / 31.5 / 32.1 %/V | 28.9 / 34.0 / 28.7 %/V |
| Duty cycle, 20 samples | 49.2–50.7 / 49.4–52.1 / 48.9–49.9% | 49.3 to 51.1% / 49.6 to 51.6% / 49.2 to 51.0% |
| Bandwidth, N = 6 and 8 | 3.18, 3.21 / 4.23, 4.94 / 2.54, 2.67 MHz | 3.19, 3.29 / 4.65, 4.36 / 2.72, 2.43 MHz |
| Phase margin, N = 6 and 8 | 61.0, 61.0 / 57.6, 54.5 / 58.7, 59.1° | 60.8, 60.6 / 54.5, 55.8 / 58.7, 57.9° |
| Random jitter (estimate) | 2.00 / 2.28 / 1.87 ps | 1.91 / 2.35 / 1.98 ps |
| Power at 0.8 GHz | 1.73 / 1.48 / 2.13 mW | 2.71 / 2.12 / 3.38 mW |
| Reference spur | −80.1 / −79.1 / −72.5 dBc | −79.1 / −72.8 / −78.5 dBc |

The shorter ring carries more current at the same frequency, which is most of the power increase, and its
flicker noise rises, but the jitter estimate stays near 2 ps. Kvco/f and the loop figures hardly moved, because
GAIN sets the pump code from the measured gain.

Standby exit (`make standby`, transistor loop, 20 reference cycles of standby from lock, one run of each outside CI,
made on the schematic design before the oscillator was drawn and not run again on the extracted one). The pump code is the one GAIN picks at that corner and ratio, and standby
is entered 40 cycles after the model says the loop has settled. With the pump's sources kept biased, the largest
error after the exit at tt and N = 8 is −67 ps, against +241 ps with the first pump. At N = 6 the divider's first
edge after the release comes about 0.4 ns earlier than at N = 8, which sets the largest error there.

| Figure | tt, N = 6 | tt, N = 8 | ss_hot, N = 6 | ss_hot, N = 8 |
|---|---|---|---|---|
| Band, pump code | 8, 5 | 12, 6 | 12, 6 | 15, 7 |
| Phase error before standby (mean of 16 cycles) | −13.6 ps | −11.2 ps | −15.4 ps | −20.4 ps |
| First feedback edge against its reference edge | −0.440 ns | −0.066 ns | −0.237 ns | +0.144 ns |
| Largest phase error after the exit | −440 ps, first cycle | −67 ps, second cycle | −237 ps, first cycle | +144 ps, first cycle |
| Cycles until 16 consecutive cycles are inside ±0.5 ns | 0 | 0 | 0 | 0 |
| vctrl change over the standby | −1.18 mV | +0.84 mV | +0.17 mV | +1.08 mV |
| Run time (wall, with other runs sharing the machine) | 2,142 s | 2,398 s | 2,153 s | 1,488 s |

![Tuning curves at tt](doc/plots/vco_tuning_tt.png)

What is not met or not built yet is in `signoff/pending`, which CI prints.

## Crossings

Each block bench was run once outside CI at the four crossings that the supply and temperature ranges allow.
Slow and cold is ss at −40 °C and 1.71 V with resistors and capacitors high, and fast and hot is ff at 125 °C and
1.71 V with resistors and capacitors low. The two passive crossings set the resistor and capacitor corner against
the transistors: ss at 125 °C and 1.71 V with resistors and capacitors low, and ff at −40 °C and 1.89 V with
resistors and capacitors high. The vco bench at slow and cold and at fast and hot is a row of the project's own
configuration (CI run, see Results), and the pump bench slow and cold was run once before the oscillator was
drawn. Every other line below is one development run of commit f1cc5f9 on this tree, made with `signoff sim` on
a configuration that gives the four crossings as corners and holds the same rows. The vco, duty and model benches
simulate the extracted oscillator, and the other blocks are schematics. The duty bench ran once without mismatch,
not 20 samples. Run times are wall and CPU seconds of one run, with up to three ngspice threads sharing the
machine with other work.

Leakage and relock rows hold at 125 °C. At the two crossings at −40 °C their figures are printed for
information only.

| Bench | Crossing | Figures | Status | Run time |
|---|---|---|---|---|
| vco | slow and cold | 0.244 to 0.963 GHz, overlap 11.9%, 0.253 and 0.864 GHz at vmid, 33.6 %/V | every row met | CI run |
| vco | fast and hot | 0.444 to 1.398 GHz, overlap 39.8%, 0.485 and 1.296 GHz at vmid, 25.4 %/V | every row met | CI run |
| vco | ss, resistors and capacitors low | 0.320 to 0.990 GHz, overlap 47.3%, 0.352 and 0.909 GHz at vmid, 35.4 %/V (band 14 at 0.693 V), largest step 10.2% | every row met, Kvco/f 0.6 %/V inside its limit | 494 s, 491 s CPU |
| vco | ff, resistors and capacitors high | 0.400 to 1.679 GHz, overlap 13.6%, 0.435 and 1.559 GHz at vmid, 34.9 %/V (band 9 at 1.018 V), largest step 15.6% | every row met | 826 s, 824 s CPU |
| duty | slow and cold | 49.79% at 0.591 GHz, 49.78% at 0.754 GHz | met | 23 s, 22 s CPU |
| duty | fast and hot | 50.10% at 0.609 GHz, 50.17% at 0.836 GHz | met | 26 s, 26 s CPU |
| duty | ss, resistors and capacitors low | 50.23% at 0.598 GHz, 50.52% at 0.833 GHz | met | 24 s, 24 s CPU |
| duty | ff, resistors and capacitors high | 50.05% at 0.609 GHz, 49.98% at 0.843 GHz | met | 44 s, 44 s CPU |
| pump | slow and cold | code error 8.8% | met | one run before the oscillator was drawn |
| pump | fast and hot | code error 2.86%, monotonic, mismatch 2.67%, enable 1.35%, ibp and ibn steps 0.003 and 0.005 mV, taps 0.96 mV, leakage 0.008 nA at 125 °C | every row met | 89 s, 90 s CPU |
| pump | ss, resistors and capacitors low | code error 2.90%, monotonic, mismatch 1.88%, enable 1.50%, steps 0.004 and 0.007 mV, taps 1.07 mV, leakage 0.008 nA at 125 °C | every row met | 101 s, 101 s CPU |
| pump | ff, resistors and capacitors high | code error 2.61%, monotonic, mismatch 1.10%, enable 1.05%, steps 0.001 and 0.002 mV, taps 0.36 mV, leakage 0.002 nA at −40 °C | every row met (leakage not judged) | 146 s, 143 s CPU |
| model | slow and cold | 2.93 and 2.92 MHz, 61.0 and 61.6°, jitter 1.78 ps, relock 0.19 µs at −40 °C. Band search at N = 8: count 241, cal_fail with the 12-count tolerance; band 14 kept and cal_fail 0 with 20 counts (second run) | bound rows met; the search failed at N = 8 until the tolerance changed | 221 s, 246 s CPU; second run 228 s, 247 s CPU |
| model | fast and hot | 4.71 and 4.47 MHz, 57.3 and 57.8°, jitter 2.05 ps, relock 0.19 µs | every row met | 227 s, 251 s CPU |
| model | ss, resistors and capacitors low | 4.55 and 4.57 MHz, 56.9 and 56.9°, jitter 2.17 ps, relock 0.19 µs | every row met | 231 s, 251 s CPU |
| model | ff, resistors and capacitors high | 2.40 and 2.70 MHz, 62.4 and 62.0°, jitter 1.98 ps, relock 0.19 µs at −40 °C | every row met | 327 s, 355 s CPU |

Bandwidth and margin are given at N = 6 and N = 8, each at the worse end of the count error.

Slow and cold, the band search found no band within 12 counts of 256 at N = 8. Band 14 runs at 0.754 GHz and
band 15 at 0.864 GHz at the vmid tap, and the logic stopped in FAULT with cal_fail, although the loop locks on band
14 at vctrl 0.999 V. The drawn band bank's steps (up to 15.6%) are wider than the plan's 8.5%, so the search now
accepts a kept count within 20 of 256 (design review R15, and the failure note on the slow-cold search). A second
model run at this crossing then kept band 14 at N = 8 and band 12 at N = 6 with cal_fail 0. The case is now four
rows of the project's configuration: the search at both ratios at every corner, and slow and cold. At ff with
resistors and capacitors high the kept band misses by 11 counts. Slow and cold the window lowers a band by only
about 12.6 counts, so a faster band kept there would not come down to the target. The neighbour compare therefore
keeps the slower band when the faster one is more than 12 counts fast and the slower is within the tolerance. In
every search of the CI run and of the crossing runs the two rules keep the same band, so only the model's tests
and one logic bench case exercise it (failure note on the slow-cold search).

The passive crossings move the pump's bias unit with the resistor and the temperature (11.6 µA at ss and 125 °C
with resistors low, 5.7 µA at ff and −40 °C with them high), and the filter resistor moves against it (18.8 and
23.4 kΩ), so the bandwidth stays inside the window. The narrowest margin is 2.40 MHz at N = 6 at ff with
resistors and capacitors high. The capacitor corner moves C1 from 9.75 to 12.38 pF.

The oscillator's 1/f³ corner estimate is 1,671 kHz at ss with resistors and capacitors low and 1,008 kHz fast and
hot, above the block's 1 MHz budget, as at ss_hot in the CI run (1,318 kHz). No row holds it, and L(1 MHz) stays
at −99.0 dBc/Hz or lower. At ff with resistors and capacitors high the vco bench took 824 CPU seconds, the model
bench 355 s and the duty run 44 s, over their plan budgets of 8 minutes, 5 minutes and 30 s, as at ff_cold.

## Getting started

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice 45, the SKY130 PDK
under `$PDK_ROOT`, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), Icarus Verilog, Verilator,
Yosys with `read_slang`, GNU make, Python 3 with numpy, matplotlib, pytest and cocotb, and a Python with the
`klayout` module, named by `$PYTHON_EXE` (default `/opt/eda/bin/python3`). The loop bench needs ngspice's d_cosim
shim for Icarus (`ivlng.so`, `ivlng.vpi` and `libvvp.so` beside ngspice's code models), and the flow bench needs
OpenROAD and the OpenROAD flow scripts, named by `$FLOW_HOME`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests, lints and synthesises the logic, draws the oscillator, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | Draws the oscillator into `build/layout/vco.gds` from the sizes in `spice/vco.sp` |
| `make flow` | Runs the logic through the OpenROAD flow and prints its slack, violations, cells and area |
| `make datasheet` | Writes `doc/datasheet.md` from the last `signoff run` in `build/signoff` |
| `make layout-plot` | Draws the layout, then writes `doc/plots/vco_layout.png` |
| `make loop` | Runs the loop bench at tt and writes `doc/plots/lock_tt.png` |
| `make vco` | Runs the band sweep at tt and writes `doc/plots/vco_tuning_tt.png` |
| `make phase-noise` | Runs the model bench at tt and writes `doc/plots/phase_noise_tt.png` |
| `make standby` | Runs the standby exit at tt and ss_hot, N = 6 and 8, four runs side by side (not gated) |
| `make lint`, `make synth` | Verilator `-Wall` lint and a Yosys synthesis of `holdpll_ctrl` that fails on any latch |

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | en ibp ibn ibv vdd vss | Weak-inversion beta multiplier on res_high_po with a start-up branch. A pfet W = 4 µm, L = 1 µm on ibp sources the 8 µA unit, an nfet W = 2 µm, L = 1 µm on ibn or ibv sinks it (tt, 27 °C). ibv is the oscillator's own leg from the core |
| pfd | `spice/pfd.sp` | ref fb rst up upb dn dnb slip vdd vss | Three-state PFD of TSPC flip-flops, 250 ps reset delay through a balanced NAND pair, complementary outputs, slip flag with a 0.49 ns window at tt |
| cpump | `spice/cpump.sp` | up upb dn dnb en pre pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vdd vss | Single-ended pump. Code k gives 2.5·1.4^(k>>2)·(1 + 0.1·(k&3)) bias units (19.8 to 70.6 µA at tt) from a local mirror on one ibp unit, with a cascoded down path. The sources stay biased, and en low steers both into the dump node held at vctrl by a follower. pre ties vctrl through a switch to a ladder tap (pre_sel 00 vmid 17/36, 01 low 15/36, 10 high 19/36 of vdd) |
| lpf | `spice/lpf.sp` | vctrl vss | 21 kΩ in series with 11 pF, 0.3 pF across |
| vco | `spice/vco.sp`, drawn by `layout/vco.py` | vctrl band3 band2 band1 band0 en ibv outp outn vdd vss | Two cross-coupled three-stage rings, lightly starved from vctrl with a small floor mirrored from ibv and a pfet brake, 4-bit MIM band bank on all six nodes, each bit node tied to its ring node while its switch is off. Band 15 is fastest. en low stops it with outp low |
| dcbuf | `spice/dcbuf.sp` | inp inn out vdd vss | Differential-to-CMOS converter into the link's clkbuf_16 |
| div2 | `spice/div2.sp` | clk rst q qb vdd vss | Resettable TSPC divide-by-2. qb drives div34 |
| div34 | `spice/div34.sp` | clk rst sel out vdd vss | Static divide-by-3 or 4 (sel high: 4). After reset the chain's first fb edge comes on the N-th oscillator edge |
| holdpll | `spice/holdpll.sp` | see the file | Top level that joins the blocks, included by the loop decks |
| holdpll_ctrl | `rtl/holdpll_ctrl.sv` | ref_clk rst_n fb slip, APB (psel penable pwrite paddr pwdata prdata pready), bias_en vco_en cp_en pfd_rst div_rst pre pre_sel band icp ratio lock cal_fail | Control logic clocked by the reference |

## Oscillator layout

`layout/vco.py` draws the `vco` subcircuit with `klayout.db` and writes `build/layout/vco.gds`. It takes every
device size from `spice/vco.sp`, so the drawing follows the schematic, and it fails on a device that the schematic
lacks. The kit's KLayout PCells need gdsfactory and kfactory, which the kit's Python does not have, so the script
draws each device itself on the kit's layers: single-finger transistors with the gate contact above the diffusion,
substrate and well taps, and cap_mim_m3_1 units with their via3 arrays. Magic extracts them as the kit's devices.

The devices stand in rows and hang from a common top edge. A channel of met3 tracks runs above each row, every
terminal rises to its track on met2, and met4 links join the channels. The ring nodes take the lowest tracks,
with a free track between ring a and ring b. Each ring node's band bank lies below its row, at the left for ring a
and at the right for ring b. The bank has 8 units of bit 3 on a lower row and bits 2, 1 and 0 on an upper row. Each
bit's switch and DC path sit above it, and the switch's drain and the DC path's source drop to a met3 tab on the
bit plate. The top plates join on
met4, which rises to the node's track. The wide enable switches are split into equal fingers. Every port is labelled
on its met3 track in the top cell.

The drawn oscillator has its own configuration, `signoff/vco.toml`, which holds DRC (the kit's KLayout deck and
Magic's full rules), LVS (Magic and Netgen), the capacitance-only extraction and the row on the drawn block alone:
band 15 at vctrl 1.2 V, through dcbuf into its load, at least 0.8 GHz at every corner (`benches/vco_alone.py`). The
bias that feeds it and the stages that load it (dcbuf with its clkbuf_16, div2 and the dummy div2) are the
schematics of the holdpll configuration, included through `[spice]`, because signoff judges a row only on a bench
whose blocks are all drawn.
Its fault, `tests/faults/bank_tab_row.patch`, draws every bit tab on the lower capacitor row, and LVS must fail.

The drawn block measures 110.6 µm by 86.7 µm, 9,583 µm² (`vco.area_um2`), with 196 extracted devices (wide devices as fingers). Its capacitance-only
extraction holds 786 fF of wiring in 419 capacitors (`vco.wiring_fF`). Each ring node carries 30 to 42 fF of it,
about 11 fF of which is the top plate's coupling to the bit plates, against the 2 fF that the schematic once
estimated. Ring b's nodes carry 3 to 6 fF more than ring a's (b2 42 fF against a2 36 fF). The core rows are not
drawn mirror-symmetric between the rings, and this mismatch is not corrected yet. These figures come from
`signoff run signoff/vco.toml` and `signoff extract` on this layout. The row on the drawn block gives 1.277, 0.979
and 1.692 GHz at tt, ss_hot and ff_cold (CI run).

![Oscillator layout](doc/plots/vco_layout.png)

## Control logic

`holdpll_ctrl` starts the bias, searches the band at the vmid tap, measures the gain, acquires and then holds lock.
The band search counts feedback cycles over 256 reference cycles against 256, MSB first, and then counts the kept
band and its neighbour again and keeps the nearer. The kept count may miss 256 by up to 20 (7.8%), which covers half
the widest step of the drawn band bank (15.6%, development run) and the handshake's one count. Slow and cold the
window lowers a band by only about 12.6 counts, so the compare keeps the slower band instead whenever the faster
one counts more than 12 above 256 (`FAST_PULL_COUNTS`) and the slower is within the tolerance, as the failure note
on the slow-cold search describes. GAIN counts over 1024 cycles at the low and
the high tap, each count 300 cycles after the tap changes, and sets the pump code from the count difference so that
Icp times the difference, which is Icp·Kvco/N, stays at its target at both ratios. The feedback-domain counter is
started and stopped by a two-flop handshake, and every count has a timeout that returns zero. slip is sampled on the
falling reference edge. Verilator lint with `-Wall` is clean, and Yosys maps it to 1,490 generic cells, 169 of them
flip-flops, with no latch.

| Code | State | Outputs | Leaves when |
|---|---|---|---|
| 0 | OFF | bias, oscillator and pump off, div_rst and pfd_rst high | enable set |
| 1 | BIAS | bias_en high | after 256 cycles |
| 2 | SEARCH | oscillator and divider running, pre high at vmid, pump off, PFD in reset | after a 300-cycle settle, four binary steps and the neighbour compare; FAULT with cal_fail if the kept count is 0 or more than 20 from 256 |
| 3 | GAIN | as SEARCH, at the low tap, then the high tap, then vmid | after a 300-cycle wait before each 1024-cycle count and before leaving |
| 4 | ACQUIRE | pre low, one cycle of divider reset (not after STANDBY), then PFD released and pump on | 16 cycles without slip: LOCKED. 512 cycles: SEARCH once, then FAULT |
| 5 | LOCKED | lock high | 4 slip cycles in a row: ACQUIRE (SEARCH with auto_search). Standby request: STANDBY |
| 6 | STANDBY | oscillator and pump off, div_rst and pfd_rst high, band and code held | standby cleared: div_rst falls on the falling edge, then ACQUIRE with vco_en, cp_en and the PFD release on the next rising edge |
| 7 | FAULT | bias on, oscillator and pump off, cal_fail kept | enable cleared; the next enable starts again from BIAS |

Standby is taken only from LOCKED, and a request in any other state waits. A write that changes the ratio, or any
write to BAND, restarts the search from any state after BIAS; during STANDBY the restart waits for the exit.

The registers are 8 bits wide behind an APB port on ref_clk. pready is always high, prdata reads 0 while psel is
low, and writes to read-only or unused addresses are ignored.

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | 0 enable, 1 standby, 2 ratio (1: divide by 8), 3 auto_search, 4 manual band | 0x04 |
| 0x1 | STATUS | read | 2:0 state, 3 lock, 4 cal_fail | 0x00 |
| 0x2 | BAND | read/write | write 3:0: manual band, and search again. Read 3:0: band in use, 7:4: manual band | 0x00 |
| 0x3 | ICP | read | 3:0 pump code from GAIN | 0x00 |
| 0x4, 0x5 | SEARCH_COUNT | read | kept band's own 256-cycle count, bits 7:0 and 11:8 | 0 |
| 0x6, 0x7 | GAIN_LOW | read | 1024-cycle count at the low tap | 0 |
| 0x8, 0x9 | GAIN_HIGH | read | 1024-cycle count at the high tap | 0 |

## Logic flow

`flow/run.sh` runs `holdpll_ctrl` through the kit's stock OpenROAD flow on sky130hd, through detailed routing and
the final report, into `build/flow` (the flow bench gives it its own folder). Yosys reads the SystemVerilog with its
built-in slang front end. The flow repairs and times the logic at the kit's slow (ss, 100 °C, 1.60 V) and fast (ff,
−40 °C, 1.95 V) Liberty corners with a 5% derate, on parasitics extracted from the routed layout. The flow's own
LVS is not run, because it fails as installed. `benches/flow.py` runs the script and prints the worst setup and
hold slack over both corners, the detailed router's violations, the cell count and area without tap and fill
cells, the core area and the flow's wall time. `flow/config.mk`, `flow/holdpll_ctrl.sdc` and three small hook
scripts hold the settings. ORFS runs on one core, so that it does not crowd the transistor loops that run beside it
in a sign-off run.

| Clock or port | Constraint | Reason |
|---|---|---|
| ref_clk | 10 ns | 100 MHz reference |
| fb | 3.2 ns, asynchronous to ref_clk | Band 15 at the top of the window at ff_cold, 1.692 GHz (extracted, CI run), divided by 6, with 10% margin |
| slip, rst_n | Not timed | slip is sampled on the falling reference edge, and rst_n is released through the reset synchroniser |
| pfd_rst, vco_en, cp_en, div_rst | 0.3 to 3 ns after the ref_clk pin's edge, div_rst from its own register's edge | After the reference reaches the PFD through its clkbuf_4, and at least 5 ns before the first feedback edge |
| APB inputs, other outputs | 2 ns, against the tree's mean arrival | |

| Figure | Slow | Fast | Specification | Run |
|---|---|---|---|---|
| Worst setup slack | 0.2414 ns | 1.9000 ns | ≥ 0 | flow bench, CI run |
| Worst hold slack | 0.5356 ns | 0.1388 ns | ≥ 0 | same run |
| Route violations | 0 | | 0 | same run |
| Cells and cell area | 1,506, 12,970 µm² | | | same run |
| Core area | 27,026 µm² | | | same run |
| Flow time | 1284 s wall, 21.1 CPU minutes | | 10 CPU minutes (plan) | same run |

The release outputs leave the routed logic 0.71 ns (fast) to 2.62 ns (slow) after the ref_clk pin's edge
(development run of the flow on the RTL before the counter change below), most of it in the clock tree and the set flip-flops' clock-to-output. The transistor
loop takes 300 ps, so its first phase error after the release is up to about 2.3 ns from what a slow part's logic
would give; the release window of the plan holds over the whole range. The feedback counter's low nibble steps on
every edge and its top byte on a carry registered one edge earlier, because the first counter, one 12-bit
increment with its all-ones stop, missed the 3.2 ns clock by 0.67 ns at the slow corner (failure note
`doc/failures/flow-feedback-counter.md`).

## Loop model

`model/holdpll_model.py` holds one set of loop parameters and three views of it. The open loop is
Icp/(2π)·Z(s)·2πKvco/(N·s) with the half-cycle sampling delay, from which the crossover (the loop bandwidth of the
specification), the phase margin and the closed-loop −3 dB frequency follow. The cycle-by-cycle loop steps the PFD,
the filter states, the oscillator phase, the divider, the lock counter, standby droop and the restart offset, and
the logic's cocotb bench closes its loops around it. The noise budget fits the oscillator's form N0/f²·(1 + fc/f)
from its impulse sensitivity (20 charge kicks on one ring node in one transient) and `.noise` of the ring at 12
points of the cycle, adds the pump, R, divider and reference (−130 dBc/Hz at 10 kHz, −150 dBc/Hz floor, assumed),
carries each through its closed-loop transfer and integrates from 10 kHz to 50 MHz. The divider's part is a smaller
kT/C estimate from its edge slews, not kicks. Its tests include a second-order type-II loop with a closed-form
crossover, step response and integrated noise.

The GAIN target is 2,100 µA·count, which puts the tt crossover near 3.3 MHz, the geometric mean of the window.
Code rounding (up to ±4.9% between codes), two counts in a difference of 35 to 77 and the tap span's ±5% with vdd
stack to about +17/−14% of Icp·Kvco/N. The model bench prints bandwidth and margin at both ends of the count error
at each ratio and keeps the worse. Relock is the model's time from standby exit to the lock flag after 100 µs of
standby at 125 °C, with the droop from the pump's own leakage run and the restart offset from a transistor restart
run at the same corner.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Benches

| Bench | Script | What it prints |
|---|---|---|
| vco | `benches/vco.py` | 16 bands by 5 vctrl points (0.50 to 1.20 V) through dcbuf into the clkbuf_16 and 200 fF: `fmin_ghz`, `fmax_ghz`, `overlap_pct`, the largest band step. Then at the preset taps of the corner's supply: the slowest and fastest band at vmid, and Kvco/f at the 0.8 GHz lock point |
| vco_alone | `benches/vco_alone.py` | Band 15 at vctrl 1.2 V on the drawn oscillator alone, in `signoff/vco.toml`: `fmax_ghz` |
| pump | `benches/pump.py` | Every code over the window: `icp_error_pct` against its ratio times the bias unit, `icp_monotonic`, `mismatch_pct`. The first cycle after enable against settled, `ibp_step_mv`, `ibn_step_mv`, the three taps and `tap_error_mv`, `leakage_na` in tristate |
| duty | `benches/duty.py` | For each mismatch sample, the bands nearest 0.6 and 0.8 GHz at vmid: `duty_pct` at the clkbuf_16 output, `duty_dcbuf_pct`, `skew_ps` of outp against outn, `f_ghz` |
| model | `benches/model.py` | Product start, pump current and mismatch at the lock vctrl, filter values, leakage, restart offset, ISF and `.noise`; then `bw_mhz` and `pm_deg` at N = 6 and 8, `jitter_ps`, `relock_us` and the unbound figures |
| loop | `benches/loop.py` | The model bench's fit at N = 8, then the transistor loop with `holdpll_ctrl` in d_cosim from that start, then the model on the same start: `locked`, `power_mw`, `spur_dbc`, `static_phase_error_ps`, `step_error_pct`, the window, `clk_out_ghz`, `missing_fb_edges`, `logic_lock`, `logic_lock_cycles`, `logic_release_order`, `bridge_error_ps`, `logic_reversals` |
| logic | `benches/logic.py` | The cocotb cases around the model on Icarus and the Icarus reset test: `failures`, `reset_unknowns` |
| standby | `benches/standby.py` | The loop bench's earlier start, with the controls from timed sources in the bench rather than the logic, then lock, standby for 20 cycles and the exit: error before standby, first feedback edge, largest error after the exit, cycles to the lock window. Not gated, and not yet driven by `holdpll_ctrl` |

The loop starts as the product does, and the control logic itself runs it. The band is the logic's search on
counts from one run of every band at the vmid tap, and the pump code is GAIN's choice on counts from short runs at
the low and high taps, whose voltages are read through the pump's own preset switch. `holdpll_ctrl` then runs in
the deck through ngspice's d_cosim with Icarus (`benches/loop_ctrl.sv` wraps it in one input and one output
vector), clocked by the reference that the PFD sees. The wrapper loads the logic's registers as they stand at the
end of GAIN, one cycle before ACQUIRE, with the band and code of the start, because the 30 µs of BIAS, SEARCH and
GAIN can't be run on transistors. It also holds the oscillator stopped at the operating point, and vctrl sits at
the vmid tap through the preset switch. From there every control edge is the logic's. Its register starts the
oscillator on the first reference edge. The second edge enters ACQUIRE, which drops pre and resets the divider for
one cycle. The third releases the divider, the PFD and the pump. The reference source then comes 2 ns late from its
next edge on, so the loop sees a 2 ns phase step on top of the divider's restart and the frequency error of the
vmid tap. The run lasts as long as the model, fitted at the corner, predicts for every later error to stay within
20 ps, plus the 32-cycle lock decision and 12 cycles of margin. A loop that still drifts by 20 ps or more across
those 32 cycles fails the lock decision.

Locked means that over the last 32 reference cycles every phase error is inside ±0.5 ns, the mean of the last 16
differs from the mean of the 16 before by under 20 ps, no reference edge lacks its feedback edge, clk_out runs
within 0.1% of 0.8 GHz, each of the logic's timed outputs moved once and on the edge that the order above gives,
and the logic's own lock flag is high at the end. Power and spur are taken over the same 32 cycles.
step_error_pct is the largest difference between the transistors' and the model's phase error, cycle by cycle from
the release, as a share of the 2 ns step, with the model's first error matched to the transistors'.

The logic's outputs leave its registers 300 ps after the reference edge, a sky130hd flip-flop's clock-to-output
that the flow's constraints bound. The adc_bridge into the logic and d_cosim itself are set to 1 ps, and the
dac_bridges out of it to 50 ps edges. The timed controls (vco_en, cp_en, pfd_rst, div_rst, pre) then pass through
kit buf_2 cells, and the codes through 1 kΩ. An input edge reaches the Verilog at the first analog time point after
it crosses half the supply, so the bridge adds between 0 ps and one time step, 25 ps at most, to each output edge.
The loop bench prints `bridge_error_ps`, the largest difference over every output edge from the 300 ps and the
bridges' own 26 ps. When ngspice rejects a time step just after the logic has moved, the Icarus shim reports a
"time reversal" of less than one step. The bench counts these, prints the largest, and fails a run whose reversal
exceeds one 25 ps step. d_cosim sets every output low at the operating point, so each bit leaves the wrapper as
its change from the loaded state, and the bits that start high pass through an inverted dac_bridge. ngspice also
lowers trtol from 7 to 1 once an XSPICE device is present, which made the loop 1.6 times slower; the deck sets
`xtrtol=7`. Both are written up in `doc/failures/`.

![Lock at tt](doc/plots/lock_tt.png)

`benches/dev/loop_behavioural.sp` is a behavioural loop (ideal pump, oscillator and divider) that was used only to
check the loop parameters and the measurements before the blocks existed. No row judges it.

## Bench times

From the CI run on this 8-core machine, with every bench started together (wall time of each run, one ngspice
thread a run). The vco, duty, model and loop benches simulate the extracted oscillator.

| Bench | tt | ss_hot | ff_cold | Other runs | Plan |
|---|---|---|---|---|---|
| vco | 564 s | 554 s | 784 s | 490 s fast and hot, 539 s slow and cold | 8 min a run |
| pump | 133 s | 91 s | 111 s | | |
| duty (a sample, 20 a corner) | 24 to 32 s | 20 to 34 s | 38 to 50 s | | 30 s a sample |
| model | 231 s | 231 s | 346 s | 235 s ff_cold at 125 °C, 269 s slow and cold, 234 s ss_hot at 125 °C, 228 s tt at 125 °C | 5 min a run |
| loop (start and fit, then the transistor loop with the logic) | 1,397 s (1,231 s transistor) | 1,333 s (1,187 s transistor) | 1,591 s (1,351 s transistor) | | 30 min a corner |
| logic | 127 s | | | | 3 min |
| flow (OpenROAD, one core) | 1,324 s | | | | 10 min |
| vco_alone (`signoff/vco.toml`, with DRC, LVS and extraction) | about 20 s a corner | | | | |

The sign-off run of the holdpll configuration took 2,211 s (37 minutes) for the benches and 540 s for the three
faults, the vco configuration took under a minute with its fault, and the whole `.ci/run` took 46.8 minutes.
signoff starts the runs in the order of the rows, vco, duty and model before the loops, so the loops start 9.4 to
10.3 minutes into the run and set its length. The flow bench runs beside them on one core. The vco bench at every
corner, the model bench at ff_cold, the slowest duty samples at ss_hot and ff_cold and the flow bench are over
their plan budgets, which is listed in `signoff/pending`. A first CI run with the logic in the loop, a 20-cycle
margin after the lock decision and the flow on two cores took 51.4 minutes.

## Design review and failures

The project's table of review findings, with the run that covers each, is in `doc/design_review.rst`. Each design
failure met so far has a short note with its cause and fix in `doc/failures/`.
