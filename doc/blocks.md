# Blocks

Each block is one file, and the reason for each device size is given beside the device.

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | en ibp ibn ibv vdd vss | Weak-inversion beta multiplier on res_high_po with a start-up branch. A pfet W = 4 µm, L = 1 µm on ibp sources the 8 µA unit, an nfet W = 2 µm, L = 1 µm on ibn or ibv sinks it (tt, 27 °C). ibv is the oscillator's own leg from the core |
| pfd | `spice/pfd.sp` | ref fb rst lock up upb dn dnb slip hold vdd vss | Three-state PFD of TSPC flip-flops, 250 ps reset delay through a balanced NAND pair, complementary outputs, slip flag with a 0.49 ns window at tt. In its fast path an RC ramp (res_high_po and cap_mim_m3_1) charges while exactly one flip-flop is set and is cleared when the lagging edge arrives, so it reaches the set level only after an unmatched pulse of 1.8 to 3.6 ns over the corners (fast-path bench, development runs). With lock high that sets a latch, which holds the PFD in reset and raises hold until lock falls |
| cpump | `spice/cpump.sp` | up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vhi vlo vdd vss | Single-ended pump. Code k gives 3.5·1.4^(k>>2)·(1 + 0.1·(k&3)) bias units (27.7 to 98.8 µA at tt) from a local mirror on one ibp unit, with a cascoded down path. The sources stay biased, and en low steers both into the dump node held at vctrl by a follower. pre ties vctrl through a switch to one of five ladder taps (see [Control logic](logic.md#gain-tap-pair)). The ladder is on while pre or en is high, and its 18/36 and 16/36 nodes leave as vhi and vlo for the window comparator |
| vwin | `spice/vwin.sp` | clk vctrl vhi vlo above below vdd vss | Window comparator. On each falling edge of clk it decides whether vctrl is above vhi and below vlo, and holds both outputs through the next rising edge (see [Window comparator](#window-comparator)) |
| lpf | `spice/lpf.sp` | vctrl vss | 12 kΩ in series with 20.4 pF. No capacitor is drawn across it, because the 0.89 to 0.95 pF that the tail gates, the rail keeper and the pump put on vctrl is already the ripple capacitor |
| vco | `spice/vco.sp`, drawn by `layout/vco.py` | vctrl band3 band2 band1 band0 en ibv outp outn vring vss | Two cross-coupled three-stage rings on the regulated rail vring, with the same devices on every node pair and couplers at all three stages. They are lightly starved from vctrl with a small floor mirrored from ibv and a pfet brake, and a 4-bit MIM band bank sits on all six nodes, each bit node tied to its ring node while its switch is off. Band 15 is fastest. A small local driver makes both enable phases from en, so en carries about 35 fF. en low stops it in antiphase (a0 held high, b0 low) with outp low, and outp and outn swing from 0 to vring |
| vreg | `spice/vreg.sp` | en ibp trim7 to trim0 trim_fast vdd vss vring | Low-dropout regulator that makes the ring's rail from a trimmed, filtered reference that does not follow vdd (see [Ring supply regulator](#ring-supply-regulator)) |
| railkeep | `spice/railkeep.sp` | en vctrl vring vss | Load on vring while en is low that copies the running ring's current, so the ring's start is no load step for the regulator (see [Ring rail keeper](#ring-rail-keeper)) |
| dcbuf | `spice/dcbuf.sp` | inp inn out vdd vss | Differential-to-CMOS converter into the link's clkbuf_16 |
| div2 | `spice/div2.sp` | clk rst q qb vdd vss | Resettable TSPC divide-by-2. qb drives div34 |
| div34 | `spice/div34.sp` | clk rst sel out vdd vss | Static divide-by-3 or 4 (sel high: 4). After reset the chain's first fb edge comes on the N-th oscillator edge |
| holdpll | `spice/holdpll.sp` | ref bias_en vco_en cp_en pfd_rst div_rst pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ratio band3 band2 band1 band0 trim7 to trim0 trim_fast lock clk_out fb slip hold above below vdd vss | Top level that joins the blocks, included by the loop decks |
| holdpll_ctrl | `rtl/holdpll_ctrl.sv` | ref_clk rst_n fb slip hold, APB (psel penable pwrite paddr pwdata prdata pready), bias_en vco_en cp_en pfd_rst div_rst pre pre_sel[2:0] band icp ratio lock cal_fail trim[7:0] trim_fast | Control logic clocked by the reference, with its feedback counter and watchdog on fb |

## Ring supply regulator

`vreg` (`spice/vreg.sp`) makes the oscillator's rail `vring` from a trimmed reference that does not follow vdd. At
the search code, 128, the rail is about 1.49 V at every corner.

| Port | Direction | Function |
|---|---|---|
| en | in | The logic's bias_en. Low turns the pass device off, empties the integrator and closes the reference filter's bypass |
| ibp | in | The bias unit's pfet gate line, one 8 µA unit |
| trim7 to trim0 | in | Rail trim code from the logic's fine search, about 1.2 mV a step over 301 to 305 mV, code 128 in the band search |
| trim_fast | in | High bypasses the reference's low-pass, so that a new trim code settles within the fine search's count |
| vdd | supply | IP supply |
| vss | ground | |
| vring | out | Regulated rail of the oscillator |

### Reference

A quarter of the bias unit (about 2 µA) flows through 260 kΩ of the bias resistor's own res_high_po into the kit's
pnp. The current is PTAT through its own resistor type and the pnp's base-emitter voltage is CTAT, so the sum, `bg`,
sits near 1.11 V with little slope against temperature. The bias current still rises with vdd, so a 1.8 MΩ
xhigh_po resistor from vdd sets a current that a 1:1 mirror takes back out of the leg. A two-stage amplifier with
a 6 µA tail holds the chain's foot `fb` at `bg`, so its output `dac` is bg·(1 + R/Rgain). R is 1.69 MΩ plus eight
binary segments of 8.97 kΩ units, each shorted by a 60 µm pfet while its bit is low, and Rgain is 8.35 MΩ. A
1.92 pF MIM across the chain matches the 0.75 pF on `fb`, so `dac` follows a code step without the chain's own
5.5 µs tail.

`dac` reaches the amplifier's reference input `vref` through 6 MΩ of xhigh_po into 20 pF of nfet gate, a 120 µs
low-pass against the chain's and the amplifier's noise. A pfet in series with 11 kΩ bypasses the 6 MΩ while en is
low, for about 7 µs after en rises (the RC of 2 MΩ and 3.5 pF of gate), and while trim_fast is high. The 11 kΩ keeps
the amplifier from ringing on the 20 pF, and the 7 µs cover the rail's start, so `vref` holds the amplifier's
output when the bypass opens.

### Loop

The error amplifier is a folded nfet pair (W = 200 µm, L = 2 µm, 44 µA tail) whose output `vint` carries about 6 kΩ
in series with 15 pF, a zero near 1.8 MHz that gives the rail its DC accuracy without a second pole. The fold's
common-gate pfets take their gate from about 4.6 µA into about 67 kΩ to vss (0.23 to 0.39 V over the corners), so
the fold sources keep at least 0.1 V above their saturation voltage at every corner and at 1.71 V and −40 °C, where
the cascodes' vsg is largest. Its loop crosses over at 6.3 to 10 MHz with 30 to 36° of margin at the three corners
and slow and cold (development AC runs of the regulator alone, broken at the pair's vring gate, under the ring's
mean current). `vint` drives an nfet that pulls the pass gate down against a 1:80 pfet diode and about 120 kΩ to
vdd, so the gate follows a fast vdd step. The pass pfet is W = 900 µm, L = 0.3 µm, wide enough that the top trim
code stays out of dropout at 1.71 V slow and cold. A vdd step raises the pass current through the pass device's
output resistance, and a 0.5 pF MIM from vdd to the fold's reference side puts the charge that corrects it into the
integrator at the step, with a matching 0.5 pF on the other side to vss. A 15 µA sink keeps the pass current off
zero with the ring stopped, and 800 pF of nfet gate with 180 pF of MIM above it decouple vring and set the loop's
dominant pole.

### Figures

You should expect the following from the vreg bench, run on the schematic with the extracted oscillator as its
load (CI run of 3214a9e). The ring's full current is measured
on band 15 at vctrl = 1.2 V. PSRR is vring over vdd, and noise is the output density of vring.

| Figure | ss_hot | tt | ff_cold |
|---|---|---|---|
| rail at code 128 (V) | 1.4931 | 1.4875 | 1.4821 |
| ring's full current (mA) | 1.156 | 1.279 | 1.455 |
| error at no load (mV), row ±15 | 0.65 | 0.20 | 0.12 |
| dropout (V), row ≤ 0.2 | 0.068 | 0.055 | 0.049 |
| move from vdd 1.71 to 1.89 V (mV), row ≤ 5 | 3.09 | 1.58 | 0.07 |
| PSRR worst from 100 kHz to 10 MHz (dB), at 10 MHz | −27.9 | −26.2 | −30.1 |
| noise, largest from 100 kHz to 50 MHz (nV/√Hz), row ≤ 20 | 30.9 | 29.1 | 29.2 |
| noise at 1 MHz (nV/√Hz) | 18.5 | 14.8 | 12.2 |
| start-up from en (µs), row ≤ 2.5 | 1.88 | 1.75 | 1.57 |
| own power at full load (mW), row ≤ 0.3 | 0.273 | 0.272 | 0.286 |
| trim step, largest (mV), row ≤ 1.25 | 1.22 | 1.22 | 1.21 |
| trim span, smallest over −40, the corner and 125 °C (mV), row ≥ 290 | 303.2 | 303.0 | 301.2 |
| top code's margin to dropout at 1.71 V and −40 °C (mV), row ≥ 0 | 50.5 | 147.8 | 241.3 |
| band cases not settled under the ring, row 0 | 0 | 0 | 0 |

The start-up is measured from en to the last time vring leaves 1% of its operating point at the same load, so a
tail longer than the run counts against it. One row is missed. The noise peak lies at 100 kHz, the lower end of
the row's band, where the reference's own 3 µV/√Hz at `dac` is only about 40 dB down through the one-pole 1.3 kHz
low-pass (failure note on the trim reference).

Slow and cold (ss_hot at −40 °C), where no row judges the start or the settling, the same bench (development run of
026f060) finds every band case settled under the running ring, the start 32 mV under the operating point at the end
of its 4 µs run, and a noise peak of 28.4 nV/√Hz. The start is late because the bias starts about 1.8 µs after en
there, and the rail then creeps up as the reference settles behind its filter (failure note on the regulator's slow
start).

## Ring rail keeper

`railkeep` (`spice/railkeep.sp`) holds the regulator's load steady when the ring starts. The ring draws almost
nothing from vring while it is stopped and 0.9 to 1.9 mA once it runs, and the regulator's loop, with its crossover
near 5 to 8 MHz, lets vring fall by more than 20 mV for a few hundred nanoseconds after such a step. That slows the
ring by up to 3% at the start and at every standby exit. While en is low the keeper draws about the ring's running
current from vring, and en hands that current over to the ring.

| Port | Direction | Function |
|---|---|---|
| en | in | The logic's vco_en at vdd levels. Low turns the keeper on, high turns it off as the ring's stage 0 is enabled |
| vctrl | in | Loop filter node, the gate of the tail copy |
| vring | supply | Regulated ring rail, from which the keeper draws |
| vss | ground | |

The keeper copies each part of the ring's drive, so its current follows the ring's over process, temperature, vring
and vctrl. A pfet of W = 4.6 µm at minimum length, gated by en itself, copies the ring's unstarved pull-up pfets. An
nfet of W = 1.75 µm at minimum length, gated by en's inverse on vring, copies the direct pull-downs. An nfet of
W = 8.5 µm, L = 2 µm on vctrl, behind a pfet switch on en, copies the ring's tails, which set the slope of the ring's
current against vctrl. The three widths come from a fit of unit device currents to the ring's current at tt, ss_hot
and ff_cold. The keeper's gate on vctrl adds about 0.15 pF to the loop filter node, against 11 pF in the filter.

The ring's current hardly depends on the band, because a band with more capacitance runs slower in proportion, so
one keeper serves every band. The keeper was fitted to the ring with 10.5 µm pfets and 16 µm by 2 µm tails, and
the figures below come from development runs on that ring's schematic (bias unit, regulator, keeper and
oscillator with 40 fF of wiring on each ring node, dcbuf and div2 loads, en rising at 0.5 ns). The ring now has
14 µm pfets and 10 µm by 3.2 µm tails, and the keeper's tail copy keeps its 2 µm length. In a development deck on
the extracted oscillator, the keeper draws −8.5 to +4.0% of the ring's current on band 15 at 0.5 and 1.2 V at
ss_hot, tt and ff_cold, against −7.7 to +6.7% for the earlier ring, and no band case under the running ring is
left unsettled at the three corners (vreg bench, CI run of 3214a9e). The
ring's current is its mean from 10 to 20 ns, the keeper's is its current just before en rises, and the rail is
vring against its value before en rises.

| Corner | vctrl (V) | ring, band 0 (mA) | ring, band 15 (mA) | keeper (mA) | vring from 4 ns after en (mV) |
|---|---|---|---|---|---|
| ss_hot | 0.5 | 0.873 | 0.927 | 0.893 | −0.4 to +0.6 |
| ss_hot | 0.85 | 0.955 | 1.016 | 0.938 | −1.4 to +0.1 |
| ss_hot | 1.2 | 1.023 | 1.072 | 1.050 | −0.4 to +0.6 |
| tt | 0.5 | 1.138 | 1.203 | 1.179 | −0.2 to +1.0 |
| tt | 0.85 | 1.221 | 1.304 | 1.229 | −1.3 to +0.3 |
| tt | 1.2 | 1.333 | 1.393 | 1.385 | −0.0 to +1.1 |
| ff_cold | 0.5 | 1.545 | 1.616 | 1.581 | −0.5 to +0.9 |
| ff_cold | 0.85 | 1.629 | 1.742 | 1.634 | −1.7 to +0.2 |
| ff_cold | 1.2 | 1.802 | 1.874 | 1.848 | −0.4 to +0.9 |

The keeper agrees with the ring within 8% at every corner, band and vctrl, and vring stays within 1.7 mV of its
stopped value from 4 ns after en.

The drawn oscillator's extraction draws a little more than the schematic with its estimated wiring. The same
kind of run on the extraction (no added wiring) gives the following at the vmid tap, and at tt at the vco bench's
lock points for 0.8 GHz (band 11, vctrl = 0.859 V) and 0.6 GHz (band 7, vctrl = 0.897 V).

| Corner | band, vctrl (V) | ring (mA) | keeper (mA) | keeper against ring | vring from 4 ns after en (mV) |
|---|---|---|---|---|---|
| ss_hot | 0, 0.8075 | 0.963 | 0.928 | −3.6% | −0.4 to +0.2 |
| ss_hot | 8, 0.8075 | 0.995 | 0.928 | −6.7% | −1.0 to +0.0 |
| ss_hot | 15, 0.8075 | 1.036 | 0.928 | −10.4% | −1.8 to −0.2 |
| tt | 7, 0.897 | 1.299 | 1.244 | −4.2% | −0.8 to +0.1 |
| tt | 11, 0.859 | 1.314 | 1.231 | −6.3% | −1.3 to −0.1 |
| ff_cold | 0, 0.8925 | 1.696 | 1.652 | −2.6% | −0.6 to +0.2 |
| ff_cold | 8, 0.8925 | 1.753 | 1.652 | −5.7% | −1.5 to −0.1 |
| ff_cold | 15, 0.8925 | 1.827 | 1.652 | −9.6% | −2.7 to −0.5 |

On the extraction the keeper is 3 to 10% under the ring, and vring stays within 2.7 mV from 4 ns after en.
Without the keeper, the schematic runs at tt show vring 22 to 28 mV down 20 ns after en and still falling. Before
the keeper, the vco bench at tt stopped in its first probe with the point still settling. With it, the bench
(`signoff sim` on the extraction) meets its range, overlap, search reach and Kvco rows at tt and at the slow and
cold crossing. At the fast and hot crossing all but Kvco are met, which comes out at 36.02 %/V against at most 36.

You pay for this in standby, where the keeper draws what the ring would, about 1.2 mA from vring at tt (2.2 mW
from vdd). In OFF it draws nothing, since the regulator is off.

## Window comparator

`vwin` (`spice/vwin.sp`) tells the control logic, while the loop is locked, whether vctrl has left a dead band of
about ±50 mV around vmid, so that the logic can step the rail trim. It compares vctrl with the pump ladder's 18/36
and 16/36 taps once each reference cycle. It needs no bias input.

| Port | Direction | Function |
|---|---|---|
| clk | in | The reference. Each falling edge starts a decision |
| vctrl | in | Loop filter node |
| vhi | in | The ladder's 18/36 tap, 50 mV above vmid at 1.8 V |
| vlo | in | The ladder's 16/36 tap |
| above | out | High when vctrl was above vhi at the last falling edge of clk, held through the next rising edge |
| below | out | High when vctrl was below vlo at the last falling edge of clk, held through the next rising edge |
| vdd | supply | |
| vss | ground | |

Two copies of one clocked comparator (`vwin_half`) make the window. `above` compares vctrl with vhi, `below`
compares vlo with vctrl. Each is a double tail. While clk is high both stages are reset. On the falling edge the
first stage's nfet pair starts to discharge its two precharged nodes through a tail of about 6.6 µA at tt, mirrored
from a long pfet and a diode that the two comparators share. The node that falls faster turns on a pfet that feeds
one side of a cross-coupled latch from vdd, and the latch resolves within 1.3 to 4.6 ns of the edge, the longest
near the trip point slow and cold. Its decision opens two series switches in the first stage's tail, so the input pair stops with its channels
near weak inversion. Inverters put the same load on both latch nodes, whatever the output latch holds, and that
NAND latch keeps the decision while clk is high.

The input pairs are 1.8 µm by 0.8 µm, enough area for about 5 mV of offset at one sigma while each puts about 7 fF
on vctrl over a cycle. The small tail keeps the charge that each pair takes from its inputs near 2 fC, and the long
bias pfet gives it enough current slow and cold, where the below comparator's inputs sit lowest. Each tap carries
0.5 pF of MIM, about the capacitance on vctrl, so that both inputs of a comparator move alike while it decides. The
ladder's 7.2 kΩ settles that in 3.6 ns at tt.

The pump keeps its ladder on while en is high, so the taps exist in lock. The ladder then draws 62 µA at tt (50 µA at
ss_hot, 77 µA at ff_cold), about 0.11 mW from vdd at tt that the loop's power did not carry before. The model bench's
loaded-filter deck holds a vwin on vctrl with clk low, where it puts about 8 fF on vctrl against the 15 to 17 fF of
a clocked cycle, under 1% of vctrl's load.

### Figures

These are from development runs of the vwin bench on the schematic, `signoff sim signoff/holdpll.toml vwin
--corner CORNER --samples 20 -j 3`, and with `--at temp=-40` at ss_hot for slow and cold and with `--at temp=125
--at vdd=1.71` at ff_cold for fast and hot. Offset is the largest of the 20 mismatch samples, the other figures are
those of the run without mismatch, with the range over the samples in parentheses.

| Figure | tt | ss_hot | ff_cold | Slow and cold | Fast and hot | Row |
|---|---|---|---|---|---|---|
| Offset, largest of either comparator over 20 samples (mV) | 9.38 | 11.17 | 9.74 | 9.47 | 11.16 | ≤ 20 |
| Offset without mismatch (mV) | 0.36 | 0.54 | 0.51 | 0.31 | 0.58 | |
| Load on vctrl, a cycle's average (fF) | 15.7 (15.1 to 16.4) | 14.9 (14.3 to 15.2) | 16.1 (15.6 to 17.3) | 16.7 (16.0 to 17.0) | 14.9 (14.3 to 15.2) | ≤ 20 |
| Kickback, largest within a cycle (fC) | 4.4 (4.0 to 4.7) | 3.9 (3.5 to 4.2) | 4.9 (4.4 to 5.4) | 4.4 (3.9 to 4.9) | 3.9 (3.6 to 4.2) | |
| Power at 100 MHz (µW) | 14.5 (14.0 to 14.8) | 13.3 (13.0 to 13.7) | 16.2 (15.6 to 16.7) | 12.0 (11.6 to 12.4) | 14.0 (13.6 to 14.3) | ≤ 20 |
| Latest output edge after the falling edge (ns) | 1.97 (1.73 to 2.37) | 2.66 (2.30 to 2.90) | 1.46 (1.30 to 1.78) | 3.49 (2.82 to 4.60) | 1.89 (1.65 to 2.17) | |
| Taps vhi and vlo in lock (V) | 0.901, 0.801 | 0.856, 0.761 | 0.946, 0.841 | 0.856, 0.761 | 0.856, 0.761 | |
| Ladder's current in lock (µA) | 62.4 | 50.4 | 77.3 | 53.8 | 65.8 | |
| Wall time of one run (s) | 23.9 | 21.7 | 24.3 | 22.5 | 23.7 | |

The bench reads each decision at the logic's rising edge, as a full level from 0.2 ns before it to 0.1 ns after it,
and a decision still open there counts against the offset. Slow and cold the latest decision comes 4.6 ns after the
falling edge, 0.2 ns before that read. The power is the largest over vctrl 25 mV either side of vmid and 60 to 110 mV
outside either tap, and it comes inside the window at every corner. One run takes 22 to 26 s of wall time on one core,
three runs at a time.

In the transistor loop at tt with the comparator in the top level, the reference spur reads −55.9 dBc, against −85.7
dBc in the CI run of 0fc11c1 without it, and the power 3.30 mW against 3.17 mW (`signoff sim signoff/holdpll.toml loop
--corner tt`, development run). Of what changed, only the comparator moves charge on vctrl each cycle, and the −35 dBc
row still covers the spur by 21 dB.
