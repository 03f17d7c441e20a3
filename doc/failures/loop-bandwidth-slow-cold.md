# Loop bandwidth under 2 MHz slow and cold

The model bench at the slow-cold crossing (ss_hot at −40 °C, `signoff sim signoff/holdpll.toml model --corner ss_hot
--at temp=-40`, extracted oscillator) gave a worst crossover of 1.90 MHz in the CI run of 3214a9e, against the
specification's 2 to 6 MHz at every corner. The case was N = 6, the part locked 50 mV below vmid, with the pump code
that a GAIN count two counts high picks (code 13). The margin, 62.9°, was met. After a search at 125 °C at ss_hot and
a move to −40 °C with the codes kept, the same part crossed over at 1.77 MHz.

## Cause

GAIN holds Icp times the count difference, that is Icp·Kvco/N, so the code follows the oscillator's gain but not the
pump's own current. The bias unit behind the pump is PTAT, and R is of the bias resistor's type, so Icp·R at one
code is a PTAT voltage. At code 13 it was 0.51 V slow and cold, 0.72 V at tt, 0.58 V at ff_cold and 0.95 V at
ss_hot (model bench, CI run of 3214a9e), 0.71 to 1.32 of its tt value.

The rail trim holds the ring's gain at the lock point to 25 to 29 %/V, so the GAIN count differences were 51 to 60
at every corner and the slow-cold crossing, and the codes 12 to 14. With the target of 3,300 µA·count the tt
crossover was 2.8 to 3.3 MHz, under the window's geometric centre of 3.46 MHz, and the PTAT spread took the cold end
under 2 MHz. The ladder's top, code 15, was only 18% above code 13.

## Attempts

| Change | Figures | Kept |
|---|---|---|
| GAIN target 3,800 µA·count, ladder unchanged | Computed from the counts of the CI run: every corner at code 14 or 15, slow and cold at about 2.2 MHz. Code 15 then serves a Kvco/f of 26 %/V, the plan's nominal, so GAIN would have no code above the target for a lower gain. Not run. | no |
| Ladder 1.4 times by the pump's local reference (Xref 5.6 µm), target 3,800 | Pump bench code error 6.3, 6.4 and 8.2% at ss_hot, tt and ff_cold, against 2.8, 1.0 and 1.2%: the mirrors behind the reference ran 40% above the density they were sized for, and every code came out 5 to 8% low. | no |
| Ladder 1.4 times at the output (both sources, the down cascode, the four steering switches and their drivers 1.4 times wider), target 3,800 | See below. | yes |

A code that also followed Icp·R, for example taps whose span is the bias current through a resistor of R's type,
would bring every corner to one crossover. ss_hot would then fall from 4.31 MHz towards that crossover, and the
supply step at ss_hot, a listed miss, grows as the crossover falls. It was not built.

## Fix

The pump's output stage is 1.4 times wider, so code k gives 3.5·1.4^(k>>2)·(1 + 0.1·(k&3)) bias units, 27.7 to
98.8 µA at tt, and the mirrors behind it are unchanged. The GAIN target is 3,800 µA·count, about 3.4 MHz at tt for a
part at 26 %/V. The codes are now 9 to 12 at every corner and slow and cold, with three to six codes above them.

Development runs of the model bench (`signoff sim signoff/holdpll.toml model --corner C`) on the tree with this fix gave:

| Run | Worst crossover, least margin | Codes |
|---|---|---|
| Slow and cold | 2.20 MHz, 62.1° | 10 to 12 |
| tt | 3.16 MHz (3.66 MHz at the high end), 59.5° | 10, 11 |
| ss_hot | 4.82 MHz, 54.6° | 10, 11 |
| ff_cold | 2.55 MHz, 58.1° | 9 to 11 |
| Fast and hot (ff_cold at 125 °C, 1.71 V) | 5.11 MHz, 54.6° | 12, and 14 at the high stack |
| ss_hot searched at 125 °C, moved to −40 °C | 2.05 MHz, 63.2° | 11 |
| ss_hot searched at −40 °C, moved to 125 °C | 5.13 MHz, 53.2° | 12 |

The pump bench gave code errors of 2.4, 0.7 and 1.6% at ss_hot, tt and ff_cold, and 9.3% slow and cold (8.8%
before), all a uniform offset of the whole ladder. The clean-clone CI run of 26b5c23 gave the same figures at tt, ss_hot, ff_cold and
slow and cold.

Development runs of the loop and standby benches at tt, ss_hot and ff_cold on the same tree met every row they met
before. The supply step read 20.9 and 38.2 ps at tt and ss_hot (21.5 and 45.7 ps in the CI run of 3214a9e), and the
holdover 5.3, 5.2 and 6.6 mV (1.1, 14.2 and 0.3 mV), against 20 mV.
