# Oscillator re-centred on its regulated rail

The ring moved from the raw supply to vring (6/7 of vdd: 1.466, 1.543 and 1.620 V at ss_hot, tt and ff_cold). With
the sizes that had been set for the raw supply it ran 26% slower at tt and 34% slower slow and cold, so band 15 at
the vmid tap missed the 0.768 GHz search reach at ss_hot (0.691 GHz) and slow and cold (0.571 GHz). Slow and cold
suffers most, because the pfets and the vctrl device both lose the most overdrive there. The vco bench could not
be used for sizing, since every run failed its settling check while vring drooped after en (0.6 to 1 mV/ns), so
the attempts below come from a development deck. It holds the oscillator with an ideal vring source at the
corner's value, the bias block, dcbuf and both div2 loads, the band bits and vctrl static, and en through a
buf_2. It measures bands 0, 14 and 15 at the window points and the taps, and fills in the other bands from a
period that is linear in the code (band 14 checks the line within 2.2%).

## Attempts

Rows judged as the vco bench judges them. "Schematic" runs add 36 fF of estimated wiring on each ring node.

| Attempt | Change | Result |
|---|---|---|
| 1 | ring pfets 4.68 to 8 µm, starved and direct nfets 1.6 and 1.4 to 2.4 and 2.1 µm | band 15 at vmid 0.779 GHz slow and cold, band 0 at vmid 0.622 GHz at ff_cold, but overlap −0.8% slow and cold and 5.0% at ss_hot (schematic) |
| 2 | vctrl device 4.86 to 7.3 µm (L 1 µm), band unit 2.05 to 2.2 µm | overlap 11.1% slow and cold, Kvco/f 39.9, 36.2, 37.4 and 34.8 %/V slow and cold, at ss_hot, ff_cold and tt (schematic) |
| 3 | vctrl device 13 µm by 2 µm, which conducts more near threshold slow and cold, pfets 9 µm, unit 2.25 µm | every range, overlap and reach row met, Kvco/f 37.7, 38.4 and 37.3 %/V slow and cold, at ff_cold and tt (schematic). The drawing of these sizes, extracted, runs band 15 at vmid at 0.738 GHz slow and cold |
| 4 | pfets 10.5 µm, nfets 2.8 and 2.45 µm, vctrl device 16 µm by 2 µm, couplers 2.65 and 1.05 µm, unit 2.4 µm | table below (extracted) |

The wiring of the drawing of attempt 3 is 37.4 to 39.9 fF a ring node, and that drawing is 11% slower than its
schematic with 36 fF a node, which attempt 4 makes up. The drawing of attempt 4 carries 39.8 to 42.3 fF a ring
node, the same on both nodes of each pair within 0.2 fF (capacitance-only extraction). Its extracted netlist in
the development deck, on an ideal vring source, gives the figures below. Bands 1 to 13 come from the period line.

| Condition | fmin GHz | fmax GHz | Overlap | vmid slowest GHz | vmid fastest GHz | Lock band, vctrl | Kvco/f %/V |
|---|---|---|---|---|---|---|---|
| tt | 0.378 | 1.273 | 22.0% | 0.411 | 1.204 | 11, 0.873 V | 28.9 |
| ss_hot | 0.267 | 0.994 | 15.1% | 0.292 | 0.936 | 14, 0.703 V | 39.8 |
| ff_cold | 0.552 | 1.686 | 30.8% | 0.601 | 1.603 | 6, 0.888 V | 35.2 |
| slow and cold | 0.224 | 0.842 | 10.6% | 0.235 | 0.775 | 15, 0.900 V | 32.1 |
| fast and hot | 0.481 | 1.410 | 29.7% | 0.524 | 1.338 | 9, 0.707 V | 33.1 |

Band 15 at 1.2 V at ss_hot (the row vco_top) is 0.994 GHz. Every range, overlap and reach row is met, with
little margin at the two ends of the search reach (0.775 GHz against 0.768 slow and cold, 0.601 GHz against
0.624 at ff_cold). Kvco/f at the lock misses at ss_hot (39.8 against 36 %/V). The schematic of the same sizes,
with 36 fF a node, instead misses the overlap slow and cold by a little, so which row is missed depends on where
the lock point falls on the curve. A 0.42 µm brake instead of 1.2 µm changes the ss_hot figure by only 0.4 %/V.

## Cause of what is left

On vring the vctrl device turns on inside the window, so each curve is steepest where it turns on (0.71 to
0.90 V slow and cold, about 37 to 40 %/V on band 15, and 0.5 to 0.71 V at ss_hot) and flatter elsewhere. A lock
point on that part gives more than 36 %/V.
The overlap needs the band's span to exceed the top step by 10%, and the top step
slow and cold is 14.2% (the MIM capacitors are at their high corner there). The step cannot shrink much. Slow and
cold band 15 at vmid and band 0 at vmid at ff_cold are only 1.29 apart, against the 1.23 that both reach rows
need, and a smaller unit narrows that ratio. Every width, length and unit tried trades the overlap against the
gain along the same line, because the shape of the curve comes from the vctrl device's turn-on. Closing both
needs a straighter tuning line slow and cold, for example a degenerated vctrl device.

## Downward reach slow and cold

The re-centring also gives the fast edge of the band search more room slow and cold. The window now lowers band
15 by 5.9% from vmid (about 15 counts of 256) and band 14 by 5.8%, against 3.7% with the raw-supply sizes on
vring and about 10 counts on the raw supply. The top step there is 14.2% (about 36 counts), so the fast edge of
the search is 16 counts. A part kept at that edge is still about 1 count beyond what the window can pull down
slow and cold, so the case of the fast edge stays open, with about 7 counts less to close than before (figures from the extracted drawing above).

## Second pass on Kvco at ss_hot

On the extracted netlist of the drawing of 22:28, a floor device of 1.8 µm instead of 0.45 µm (about 8 µA instead
of 2 µA a tail) moves the ss_hot lock to band 14 at 0.680 V with Kvco/f 38.5 %/V (39.8 before), but the
overlap slow and cold falls from 10.6% to 8.4%, under the 10% row, so it is not kept. The lock point at ss_hot
sits below vmid on the turn-on of the vctrl device, and band 14 can only be slowed there by giving up the reach
slow and cold (0.775 against 0.768 GHz). The row stays pending, at 38.5 %/V on the drawing of 23:05 (below).

The drawing of 23:05, with the local enable driver and the ring unchanged, gives the figures below in the same
development deck (extracted, ideal vring source). Every range, overlap and reach row is met, and Kvco/f at ss_hot
still misses (38.5 against 36 %/V).

| Condition | fmin GHz | fmax GHz | Overlap | vmid slowest GHz | vmid fastest GHz | Lock band, vctrl | Kvco/f %/V |
|---|---|---|---|---|---|---|---|
| tt | 0.377 | 1.269 | 22.6% | 0.410 | 1.199 | 11, 0.882 V | 28.9 |
| ss_hot | 0.266 | 0.991 | 15.7% | 0.291 | 0.933 | 14, 0.713 V | 38.5 |
| ff_cold | 0.551 | 1.684 | 30.8% | 0.601 | 1.600 | 6, 0.889 V | 34.8 |
| slow and cold | 0.223 | 0.840 | 11.0% | 0.235 | 0.773 | 15, 0.908 V | 22.6 |
| fast and hot | 0.479 | 1.405 | 30.2% | 0.523 | 1.334 | 9, 0.717 V | 31.9 |
