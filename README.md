# holdpll

holdpll is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 100 MHz reference by 6 or 8 and gives
the 0.6 or 0.8 GHz forwarded transmit clock of a chiplet die-to-die link. A 4-bit band bank sets the ring
oscillator's range and the loop tunes it within the band. In standby the oscillator is stopped, the pump is
tristated, and the band code and the filter voltage are kept, so the loop relocks within about a microsecond of
standby exit instead of searching the bands again.

```
 ref ──►┌─────┐ up/upb ┌───────┐ vctrl ┌──────────────┐ outp/outn ┌───────┐ clk_out
        │ pfd ├───────►│ cpump ├──┬───►│ vco, 6 nodes ├──────────►│ dcbuf ├────► link clock driver
  fb ┌─►│     ├dn/dnb─►│ + pre │  │    │ 4-bit bands  │           └───────┘
     │  └──┬──┘        └───▲───┘ ┌┴──┐ └──────┬───────┘
     │     │ slip          │ ibp │lpf│        │ outp
     │     ▼               │ ibn └───┘  ┌─────▼────┐ qb ┌──────────┐
     │  control logic    ┌─┴──┐         │ div2     ├───►│ div34    ├─┐
     │  (not built yet)  │bias│         │ TSPC ÷2  │    │ ÷3 or ÷4 │ │ fb, 100 MHz
     │                   └────┘         └──────────┘    └──────────┘ │
     └───────────────────────────────────────────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's nfet_01v8 and pfet_01v8, with res_high_po
resistors and cap_mim_m3_1 capacitors, junction areas and estimated wire loads. The reason for each device size is
given beside the device.

## Results

Every figure below comes from the schematic (with estimated wire loads), not from an extracted layout, and names
the run that made it. No figure comes from the model yet. "CI run" is one whole `.ci/run` on a clean clone of this
tree (benches at tt, ss_hot and ff_cold in one `signoff run`); "standby run" is one run of `benches/standby.py` at
tt with the same blocks. The loop figures at ff_cold come from the CI run's own ff_cold loop deck, run again alone
to its end (49 minutes of ngspice), because the CI run stopped it at an hour.

| Figure | tt | ss_hot | ff_cold | Specification | Run |
|---|---|---|---|---|---|
| Loop locked at 0.8 GHz (N = 8) | yes | yes | yes | locked | loop bench, CI run |
| Power at 0.8 GHz (IP supply, last 1 µs) | 2.06 mW | 1.70 mW | 2.56 mW | ≤ 10 mW at tt | loop bench, CI run |
| Reference spur at clk_out | −81.6 dBc | −74.4 dBc | −70.9 dBc | ≤ −35 dBc | loop bench, CI run |
| Static phase error (mean of the last 32 cycles) | 12.0 ps | 23.3 ps | 12.3 ps | ≤ 200 ps | loop bench, CI run |
| Band and vctrl preset for 0.8 GHz | 12, 0.935 V | 15, 0.925 V | 7, 0.840 V | | loop bench, CI run |
| Lowest frequency (band 0, 0.50 V) | 0.382 GHz | 0.263 GHz | 0.553 GHz | ≤ 0.6 GHz | vco bench, CI run |
| Highest frequency (band 15, 1.20 V) | 1.073 GHz | 0.863 GHz | 1.359 GHz | ≥ 0.8 GHz | vco bench, CI run |
| Overlap of neighbouring bands | 61.0% | 61.8% | 65.2% | ≥ 10% of a band | vco bench, CI run |
| Largest band step at vmid | 8.3% | 10.0% | 6.7% | | vco bench, CI run |
| Slowest and fastest band at vmid | 0.430, 0.977 GHz | 0.306, 0.781 GHz | 0.613, 1.240 GHz | ≤ 0.624, ≥ 0.768 GHz (own rows) | vco bench, CI run |
| Kvco/f at 0.8 GHz | 28.2 %/V | 31.8 %/V | 24.7 %/V | | vco bench, CI run |

The tt range misses the plan's 1.18 GHz top (1.07 GHz), because the bank was centred so that the corner rows hold.
One vco bench run at the crossings (ss, −40 °C, 1.71 V and ff, 125 °C, 1.71 V, outside CI) meets every vco row, but
slow and cold Kvco/f at 0.8 GHz falls to 8.7 %/V, which is listed as open. Phase noise and random jitter have not
been estimated yet.

Standby exit at tt (standby run, 20 reference cycles of standby from lock, schematic):

| Figure | Value |
|---|---|
| Phase error before standby | −12 ps |
| First feedback edge against its reference edge | +8 ps |
| Largest phase error after the exit | +241 ps, 3 cycles after the exit |
| Cycles until 16 consecutive cycles are inside ±0.5 ns | 0 (inside from the first compared cycle) |
| Cycles until within 20 ps of the final error | 40 |
| vctrl change over the standby | −0.08 mV |

The corner figures and what is still open are in `signoff/pending`, which CI prints.

## Getting started

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice 45, the SKY130 PDK
under `$PDK_ROOT`, GNU make and Python 3 with numpy, matplotlib and pytest. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Runs the transistor loop at the typical corner and writes `doc/plots/lock_tt.png` |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make vco` runs the band sweep alone and writes `doc/plots/vco_tuning_tt.png`. `make standby` runs the standby-exit
run from lock at the typical corner; it is recorded here and not gated.

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | en ibp ibn vdd vss | Weak-inversion beta multiplier on res_high_po with a start-up branch; a consumer's pfet W = 4 µm, L = 1 µm on ibp sources 8 µA, an nfet W = 2 µm, L = 1 µm on ibn sinks 8 µA (tt, 27 °C) |
| pfd | `spice/pfd.sp` | ref fb rst up upb dn dnb slip vdd vss | Three-state PFD of TSPC flip-flops, 250 ps reset delay through a balanced NAND pair, complementary outputs, slip flag with a 0.49 ns window at tt |
| cpump | `spice/cpump.sp` | up upb dn dnb en pre pre_sel1 pre_sel0 icp2 icp1 icp0 ibp ibn vctrl vdd vss | Single-ended pump, (code + 1) × 8 µA, dump node held at vctrl by a follower, tristate on en low, preset ladder on pre |
| lpf | `spice/lpf.sp` | vctrl vss | 21 kΩ in series with 11 pF, 0.3 pF across |
| vco | `spice/vco.sp` | vctrl band3 band2 band1 band0 en ibv outp outn vdd vss | Two cross-coupled three-stage rings, lightly starved from vctrl with a small floor mirrored from ibv and a weak pfet brake, 4-bit MIM band bank on all six nodes, each bit node tied across its capacitor while its switch is off; band 15 is fastest; en low stops it with outp low |
| dcbuf | `spice/dcbuf.sp` | inp inn out vdd vss | Differential-to-CMOS converter into the link's clkbuf_16 |
| div2 | `spice/div2.sp` | clk rst q qb vdd vss | Resettable TSPC divide-by-2; qb drives div34 |
| div34 | `spice/div34.sp` | clk rst sel out vdd vss | Static divide-by-3 or 4 (sel high: 4); after reset the chain's first fb edge comes on the N-th oscillator edge |
| holdpll | `spice/holdpll.sp` | see the file | Top level that joins the blocks; included by the loop decks |

## Benches

| Bench | Script | What it prints |
|---|---|---|
| vco | `benches/vco.py` | 16 bands by 5 vctrl points (0.50 to 1.20 V) through dcbuf into the clkbuf_16 and 200 fF: `fmin_ghz`, `fmax_ghz`, `overlap_pct`, the largest band step; then the preset taps of the corner's supply (15/36, 17/36 and 19/36 of vdd): the slowest and fastest band at the vmid tap, and Kvco/f at the lock point on the band that reaches 0.8 GHz nearest vmid |
| loop | `benches/loop.py` | Band and vctrl for 0.8 GHz from the bands at vmid and the kept band across the window, then the transistor loop from those presets with the reference 2 ns late, for 3 µs: `locked`, `power_mw`, `spur_dbc`, `static_phase_error_ps`, its own run time |
| standby | `benches/standby.py` | The same start, then standby for 200 ns from lock and the exit: the first feedback edge against its reference edge and the cycles to the lock window |

The loop bench starts the oscillator as a standby exit does: div_rst falls on the falling reference edge, then
vco_en, cp_en and the release of the PFD come together on the next rising edge, before the first feedback edge.
The oscillator is started 2 ns ahead of the reference edge, so the loop sees a 2 ns phase step. Locked means that
over the last 32 reference cycles every phase error at the PFD inputs is inside ±0.5 ns and the mean of the last 16
differs from the mean of the 16 before by under 20 ps. A run whose vctrl reaches 0.15 V from a rail is stopped there
and reported as not locked.

`benches/dev/loop_behavioural.sp` is a behavioural loop (ideal pump, oscillator and divider) used only to check the
loop parameters and the measurements before the blocks existed. It is never judged.

## Bench times

From the CI run on this 8-core machine, with every bench at every corner started together:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco | 446 s | 388 s | 547 s |
| loop | 3,145 s | 2,931 s | stopped after 3,600 s of ngspice (see below) |
| fault (loop at tt, UP and DN swapped; stops when vctrl reaches a rail) | 336 s | | |

The loop bench spends 4 to 5 minutes on the band preset and the rest on the 3.06 µs transistor transient, about
14 ms a time point at a 25 ps maximum step. That is three times the plan's 15 minutes a corner and is listed as
open. In that CI run the measurement code's own one-hour stop ended the ff_cold loop; that stop now only catches a
hung run, and the bench limit is 110 minutes. The whole CI run took 69 minutes in all (63 for the benches, 6 for the fault).

## Design review and failures

The project's table of review findings, with the run that covers each, is in `doc/design_review.rst`. Each design
failure met so far has a short note with its cause and fix in `doc/failures/`.
