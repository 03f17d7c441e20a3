# Oscillator start and output skew on vring

With the symmetric stage 0 on vring, both stage-0 nodes rest at the rails when stopped (a0 at vring, b0 at vss),
and the first outp rise came 457 ps after en crossed vdd/2 at tt on band 11 (0.82 GHz), against the 100 to 200 ps
of the start rows. outp's first rise also came 43 ps after outn's first fall, against ±20 ps. These are runs of a
development deck: the oscillator with an ideal vring source at the corner's value, en through a buf_2, the
bands at the vmid tap, and outp and outn judged at half of vring.

## Attempts on the first edge

| Attempt | Change | tt, band 11 | Other conditions |
|---|---|---|---|
| 1 | pass gate XMtgn and XMtgp 2 and 4 µm to 6 and 12 µm (kept) | 429 ps, start skew −3 ps | start skew −12 to −19 ps at ss_hot and ff_cold, +27 to +43 ps slow and cold, −30 to −34 ps fast and hot |
| 2 | also stage-0 couplers at 0.42 µm, enable switches 12 to 6 µm, output inverters 4.5 µm | 373 ps, start skew −33 ps | 516 and 672 ps slow and cold on bands 15 and 10, start skew −42 to −68 ps at ss_hot and fast and hot (not kept) |
| 3 | mirrored followers instead of the holders (an nfet from vring on a0 gated by en_b, a pfet to vss on b0 gated by en_t, each node with the other's device off) and no stage-0 couplers, on a copy of the netlist | 287 ps, a0 resting at 1.14 V and b0 at 0.38 V | 422 and 508 ps slow and cold on bands 15 and 10 (not kept) |
| 4 | attempt 3 with en driven by a 50 ps edge through 100 Ω instead of the buf_2, to split the delay | 208 ps | attempt 1 gives 288 ps the same way |

Attempts 1 to 3 used the sizes of attempt 3 in the note on the re-centring. With the final sizes (schematic, 36 fF
of estimated wiring a node) the first edge is 359 to 687 ps and the start skew −3 to −19 ps at tt, ss_hot and
ff_cold, on the bands nearest 0.6 and 0.8 GHz. The drawn oscillator, extracted, is slower still: 523 to 1,115 ps,
and start skew −36 to −51 ps at tt and ff_cold, −87 to −99 ps at ss_hot and fast and hot, and +46 to +69 ps slow
and cold.

## Cause

The first edge is a chain, and each link costs about 100 ps. The buf_2 drives about 100 fF on en (the pass gate
and the 48 µm of enable-switch gates behind it on en_t), so en rises slowly past vdd/2 and en_t lags it through
the pass gate. a0 then falls the whole way from the rail through stage 0's series switches, and the stage-0
couplers hold it back at first. The output inverter switches only once a0 is well down. Attempt 4 shows that the
en edge alone costs about 80 ps. The start skew comes from a0's first fall (nfets, partly starved from vctrl,
behind en_t) against b0's first rise (pfet, behind en_b), which move apart with the corner. The drawn en_t and
en_b nets add wiring to both.

Closing the start needs a light load on the en pin, for example en_t and en_b made by a small local driver
inside the oscillator, together with the head start of attempt 3 and a stop state that is still antiphase.

## Skew of outp against outn in operation

The rings are identical, so outn is outp delayed by half a period, and the skew of an outp rise against the
nearest outn fall is (50% − outp's duty) times the period. At 0.6 GHz each 1% of duty is 17 ps. The ring nodes
fall faster than they rise at the cold corners and slower at the hot ones. Output inverters with a 3.5 µm nfet
against a 3 µm pfet hold outp's duty at 48.6 to 50.5% at tt, ss_hot and ff_cold (schematic, 36 fF a node), a skew
of at most 16 ps. Three mismatch samples at each corner (development deck, seeds 1 to 3) gave at most 22.3 ps, at
ss_hot on band 14. On the extracted drawing without mismatch it is 7 ps at tt, 14 ps at ff_cold and 28 ps at
ss_hot (outp 47.8%), and 36 ps slow and cold. The spread of outp's duty with temperature, about 3% from ss_hot to
slow and cold, is what is left, and one output threshold cannot follow it.

## Second pass on the start

The attempts below use the same development deck on the schematic with 36 fF of estimated wiring a ring node and
none on en_t and en_b. Each cell gives the first edge in ps and then the start skew in ps, on the band nearest
0.8 GHz and then the band nearest 0.6 GHz at vmid: bands 11 and 7 at tt, 14 and 11 at ss_hot, 6 and 1 at ff_cold,
15 and 12 slow and cold (ss_hot at −40 °C), 9 and 3 fast and hot (ff_cold at 125 °C and 1.71 V).

| Attempt | Change | tt | ss_hot | ff_cold | slow and cold | fast and hot |
|---|---|---|---|---|---|---|
| before | netlist of 22:27, pass gate 6 and 12 µm on en | 424, 492; −3, −5 | 475, 551; −19, −14 | 359, 410; −10, −14 | 600, 687; +41, +22 | 366, 440; −29, −24 |
| 5 (kept) | local driver: en to an inverter (XMein, XMeip) and a 12 µm pfet inverter onto en_t, en to a 2 µm pass gate and a 6 µm nfet inverter onto en_b | 376, 443; +1, −1 | 415, 491; +16, +21 | 329, 380; −7, −11 | 457, 540; −30, −52 | 358, 433; +19, +24 |
| 6 | attempt 5 with the followers of attempt 3 and no stage-0 couplers | 285, 323; −9, −9 | 327, 387; +7, +29 | 239, 268; −7, −6 | 357, 403; −69, −72 | 309, 369; +71, +103 |
| 7 | attempt 6 with the stage-0 couplers kept | 375, 457 | | | | |
| 8 | attempt 5 with the stage-0 couplers at half width (1.3 and 0.52 µm) | 361, 426; −9, −11 | 397, 470; +4, +9 | 317, 366; −14, −18 | 441, 523; −48, −72 | 343, 414; +10, +15 |
| 9 | attempt 5 with the pass gate at 4 or 6 µm, or XMenn at 9 µm | | | | 547 to 555; −47 to −51 (band 12) | 435 to 439; +34 to +38 (band 3) |

The local driver takes the en pin from about 100 fF to about 35 fF (19 fF of it drawn wiring) and saves 7 to 147 ps on the schematic,
most slow and cold; the drawing also loses the buf_2's slow edge into the long en_t wiring. Attempt 6 is the
fastest start, but its stop levels are set by leakage rather than by the followers: a0 rests at 0.92 V slow and
cold and at 1.37 V fast and hot, b0 at 0.29 and 0.47 V, so the start skew spreads to −72 and +103 ps. Without the
stage-0 couplers, three mismatch samples at ss_hot also give a running skew of 20.8 to 31.4 ps on band 14 (17.5 ps
without mismatch), so attempt 6 is not kept. Attempt 7 shows that the stage-0 couplers undo the followers' head
start, because with b0 low XMxpb0 pulls a0 back to the rail.

With attempt 5 at tt on band 7, en_t crosses half of vring 86 ps after en crosses vdd/2, a0 crosses it 287 ps
after en and outp 443 ps after en. What is left is the ring's own first transition: a0 falls from the rail through
stage 0's pull-down against the stage-0 coupler, at the node's running slope (about 200 ps), and the output
inverter switches on that slow slope. The start skew moves with temperature: b0 crosses half of vring 181 ps after
a0 slow and cold, 19 ps after it fast and hot, and en_b lags en_t by 44 ps slow and cold against 11 ps fast and
hot. The pass gate's width moves only the fast-and-hot lag. A first edge within 200 ps needs the stage-0 nodes
held near the output inverter's threshold at a defined level, or a kick on the first transition, and the two
first transitions, a0's fall through nfets and b0's rise through pfets, need to track over temperature. Both rows
stay pending, with the figures of the drawing below.

### On the drawn driver

The drawing of attempt 5 (22:55), extracted and run in the same deck with no estimated wiring, and then the same
netlist with single sizes scaled in it, give the figures below (first edge and start skew in ps, bands as above).

| Attempt | Change | tt | ss_hot | ff_cold | slow and cold | fast and hot |
|---|---|---|---|---|---|---|
| drawing of 22:28 | before the driver | 646, 713; −46, −51 | 756, 836; −90, −87 | 530, 580; −36, −42 | 1026, 1115; +69, +46 | 523, 599; −99, −96 |
| 5, drawn | local driver | 553, 620; −28, −32 | 644, 720; −9, −6 | 464, 516; −43, −47 | 740, 824; −81, −106 | 508, 580; −4, −1 |
| 10 | stage-0 pull-up switches 16 to 24 µm | 551, 616; −6, −2 | 642, 717; +11, +21 | 463, 513; −20, −18 | 739, 822; −51, −63 | 505, 576; +13, +22 |
| 11 (kept) | XMetp 12 to 6 µm and XMenn 6 to 4.5 µm, drawn (23:05) | 610, 677; +4, 0 | 705, 781; +22, +25 | 516, 567; −12, −16 | 848, 933; −7, −33 | 560, 632; +22, +25 |

The drawn wiring moves the start skew by −23 to −50 ps against the schematic, most slow and cold. A weaker en_t
driver delays en_t most slow and cold, where b0's first rise trails a0's most, so it narrows the spread of the
start skew from 105 to 58 ps at a cost of 51 to 109 ps of first edge. Attempt 10 also lowers outp's duty
by 1.3 to 2.3% (running skew up to 47 ps at ss_hot), so it is not kept. With three mismatch samples at tt, ss_hot
and ff_cold (seeds 1 to 3), attempt 11 gives a first edge of 511 to 792 ps and a start skew of −24 to +34 ps.
Against the drawing of 22:28 the first edge is 13 to 182 ps shorter, except fast and hot where it is 33 to 37 ps
longer, and the largest start skew is 33 instead of 99 ps (without mismatch).

The duty bench on the drawing of 23:05 (extracted oscillator, the regulator and the other blocks as schematics,
three mismatch samples) gives the figures below, in ps.

| Condition | First edge | Start skew | Running skew |
|---|---|---|---|
| tt, samples 1 to 3 | 676 to 690 | −10.7 to +4.5 | −17.0 to +12.6 |
| ss_hot, samples 1 to 3 | 782 to 796 | +14.4 to +29.2 | −32.1 to +36.3 |
| ff_cold, samples 1 to 3 | 573 to 581 | −26.7 to −14.6 | −22.5 to +15.6 |
| slow and cold (ss_hot at −40 °C) | 918 | −35.0 | +7.1 to +25.1 |
| fast and hot (ff_cold at 125 °C, 1.71 V) | 635 | +21.3 | +17.6 to +24.3 |

The first-edge row stays pending at 918 ps and the start-skew row at −35 ps, both slow and cold on the bench.

## Second pass on the running skew

The spread of outp's duty with temperature comes from the ring, not from the output inverter. On the development
deck (attempt 5 netlist) a0's own duty at half of vring is 41.1% slow and cold on band 12, 46.3% at ss_hot on band
14 and 47.7% fast and hot on band 3, and the output inverter already takes that 6.6% spread down to about 3.6% on
outp (52.0% against 48.4%). The starved pull-down is near threshold at vmid, so its current rises with
temperature while the direct pfet pull-up falls.

| Attempt | Change | outp duty slow and cold, band 12 | outp duty at ss_hot, band 14 | Spread |
|---|---|---|---|---|
| 1 | starved nfets 2.8 to 2.3 µm, direct 2.45 to 2.95 µm | 52.9% | 48.8% | 4.1% |
| 2 | starved nfets 3.3 µm, direct 1.95 µm | 50.8% (0.536 GHz) | 47.8% | 3.0% |
| 3 | ring pfets 12 µm, and with attempt 2 | 51.4%, 50.2% | 47.6%, 47.0% | 3.9%, 3.2% |
| 4 | output inverters 2 and 2.33 µm, or 4.5 and 5.25 µm | 51.1%, 52.5% | 47.6%, 48.8% | 3.5%, 3.7% |
| 5 | stage-0 pull-up switches 16 to 24 µm (attempt 10 of the start, extracted drawing of 22:55) | 49.6% (51.8% before) | 46.0% (47.6% before) | 3.7% (4.1% before) |

No size takes the spread under the 2.4% that ±20 ps at 0.6 GHz allows, and attempt 2 costs 9% of frequency slow
and cold (5% with the wider pfets of attempt 3), which the search reach cannot give.
The row stays pending at 36.3 ps (duty bench, ss_hot, second mismatch sample, drawing of 23:05). The development
deck on the same drawing gives −33 ps slow and cold on band 12 and 39 ps at ss_hot on band 14 with the second of
three mismatch samples. Closing it needs a pull-up with the same temperature behaviour as the starved pull-down,
for example a pfet tail on each stage from a mirrored copy of vctrl.
