# Regulator fold starved slow and cold

The model bench at the slow-cold crossing (ss_hot at −40 °C, `signoff sim signoff/holdpll.toml model --corner ss_hot
--at temp=-40`, extracted oscillator, development run of 11549ab) gave 11.85 ps of random jitter against the
specification's 10 ps, 11.54 ps of it from the regulator. The regulator's noise there did not peak at 100 kHz, as it
does at the three corners, but at 1.78 MHz with 59.3 nV/√Hz, close to the loop's 2.2 MHz crossover, where the loop
removes none of it.

## Cause

The fold's common-gate pfets took their gate from a wide nfet diode to vss, 0.47 to 0.59 V over the corners. Slow
and cold their vsg is 1.04 V, so the fold nodes sat at 1.62 V, 87 mV under the 1.71 V supply, and the fold sources
(vdsat 0.15 V) were in triode. Each fold source then carried 19 µA against the pair's 18 µA, the cascodes carried
0.9 µA, and most of the pair's signal current went into the fold sources' output conductance instead of the
cascodes. The regulator's loop crossed over at 2.0 MHz with 31.5° of margin instead of 6 to 10 MHz, and its noise
peaked there. At tt and ff_cold the fold sources were 12 and 8 mV above their saturation voltage.

## Attempts

Development runs of the regulator alone at code 128 under the ring's mean current gave the noise, the AC loop gain
broken at the pair's vring gate, and the PSRR. Slow and cold and tt are shown.

| Change | Noise peak, slow and cold | Loop crossover and margin, slow and cold | PSRR at 10 MHz, tt | Kept |
|---|---|---|---|---|
| None | 59.3 nV/√Hz at 1.78 MHz | 2.0 MHz, 31.5° | −41.4 dB | |
| Larger Rz (9 kΩ) | 41.1 at 1.88 MHz | 2.4 MHz, 43.1°, and 29.7° at tt with a 33.7 nV/√Hz peak at 11.9 MHz | | no |
| Fold gates a pfet replica's vsg and 0.26 to 0.43 V of resistor drop under vdd | 26.6 to 31.8 at 7.9 to 9.4 MHz | 7.1 to 7.9 MHz, 31 to 34° | −24.5 dB, and −48 dB at 100 kHz against −55 | no |
| Fold gates on a resistor to vss, 67 to 100 kΩ, feedforward capacitors kept at 0.5 pF | 27.4 to 27.9 at 9.4 MHz | 7.9 to 8.4 MHz, 30 to 31° | −26.3 to −26.9 dB | 67 kΩ, which leaves the fold sources 0.11 V above saturation at ss_hot |
| Fold gates on 67 or 84 kΩ to vss, feedforward capacitors 0.13 to 1.15 pF | | | −13.2 to −34.0 dB, best at 0.3 pF | see below |

With the fold saturated, 0.3 pF in the feedforward capacitors gave the best PSRR at 10 MHz and 33.7° of margin
slow and cold. The standby bench at tt (development runs of 185443d and of copies with other capacitors, extracted
oscillator) judges the supply step on the transistor loop, and there the old 0.5 pF does best: the largest feedback
phase excursion after the 10 mV step is 24.8 ps with 0.3 pF, 22.8 ps with 0.39 pF and 21.5 ps with 0.5 pF, against
22.6 ps for the tree of 11549ab in the same kind of run. The capacitors stay at 0.5 pF, and the regulator's PSRR at
10 MHz in the AC run is −26.9 dB at tt against −41.4 dB before, a figure that no row judges.

## Result

The model bench at the slow-cold crossing (development run of 026f060) gives 6.07 ps of random jitter, 5.47 ps of it
from the regulator, whose noise now peaks at 27.7 nV/√Hz near 9 MHz, well above the loop's crossover.
In the CI run of 3214a9e the supply step is 21.5 ps at tt and 45.7 ps at ss_hot, against 21.7 and 45.5 ps in the CI
run of ab5e2a9, and ff_cold still gives no figure because the excursion still grows at the window's end.
