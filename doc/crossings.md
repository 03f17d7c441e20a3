# Crossings

With the ring on its regulated rail, the crossing rows give the following (extracted oscillator). Slow and cold
comes from the vco bench's development run of the built tree, the CI run of b8802e7 for the start and the model
bench in the CI run of 26b5c23 for the search, and fast and hot from the CI run of b8802e7. The rest of this page
is from the design before the regulated rail, except the model bench's slow-cold line and the paragraph on the edge
parts.

| Crossing | Range | Overlap | Slowest, fastest band at vmid | Kvco/f | First edge, start skew | Band search |
|---|---|---|---|---|---|---|
| Slow and cold (ss_hot at −40 °C) | 0.224 to 0.843 GHz | 12.1% | 0.236, 0.773 GHz | 23.4 %/V | 918 ps, −35.2 ps | bands 15 and 12 kept, every edge part locks |
| Fast and hot (ff_cold at 125 °C, 1.71 V) | 0.480 to 1.407 GHz | 36.8% | 0.523, 1.335 GHz | 21.6 %/V | 635 ps, +21.3 ps | |

Each block bench was run once outside CI at the four crossings that the supply and temperature ranges allow.
Slow and cold is ss at −40 °C and 1.71 V with resistors and capacitors high, and fast and hot is ff at 125 °C and
1.71 V with resistors and capacitors low. The two passive crossings set the resistor and capacitor corner against
the transistors: ss at 125 °C and 1.71 V with resistors and capacitors low, and ff at −40 °C and 1.89 V with
resistors and capacitors high.

The vco bench at slow and cold and at fast and hot is a row of the project's own configuration, so its figures come
from the CI run of 1c5a632 (see the results table of the [README](../README.md#results)). The pump's four lines
are development runs of the pump with its output stage 1.4 times wider, and the model bench slow and cold comes from
the CI run of 26b5c23. Every other line below is one development run of commit f1cc5f9, made with `signoff sim` on a
configuration that gives the four crossings as corners and holds the same rows. The vco, duty and model benches
simulate the extracted oscillator, and the other blocks are schematics. The duty bench ran once without mismatch,
not 20 samples. Run times are wall and CPU seconds of one run, with up to three ngspice threads sharing the machine
with other work.

Leakage and relock rows hold at 125 °C. At the two crossings at −40 °C their figures are printed for information
only.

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
| pump | slow and cold | code error 9.27%, monotonic, mismatch 3.45%, enable 1.35%, steps 0.003 and 0.004 mV, taps 0.60 mV, leakage 0.001 nA at −40 °C | every row met (leakage not judged) | 57 s CPU |
| pump | fast and hot | code error 2.47%, monotonic, mismatch 2.39%, enable 2.13%, ibp and ibn steps 0.049 and 0.085 mV, taps 1.05 mV, leakage 0.014 nA at 125 °C | every row met | 47 s CPU |
| pump | ss, resistors and capacitors low | code error 3.10%, monotonic, mismatch 1.43%, enable 2.56%, steps 0.003 and 0.005 mV, taps 1.17 mV, leakage 0.014 nA at 125 °C | every row met | 41 s CPU |
| pump | ff, resistors and capacitors high | code error 2.14%, monotonic, mismatch 1.82%, enable 1.66%, steps 0.001 and 0.001 mV, taps 0.39 mV, leakage 0.002 nA at −40 °C (0.015 nA and code error 8.99% at 125 °C) | every row met (leakage not judged) | 91 s CPU |
| model | slow and cold | CI run of 26b5c23: bands 15 and 12 at trim codes 129 and 135 at N = 8 and N = 6, kept parts crossing over at 2.37 and 2.40 MHz, worst 2.20 MHz (N = 6, 50 mV below vmid, pump code 11) and 62.1° over the fine search's residual and 50 mV about vmid, jitter 5.79 ps with 5.27 ps from the regulator, relock 0.27 µs at −40 °C | every bound row met | 404 s |
| model | fast and hot | development run of the pump with its 1.4 times output stage and the GAIN target of 3,800 µA·count: worst 5.11 MHz and 54.6° (N = 6, the part the fine search leaves 2 counts fast, pump code 14 at the high stack), jitter 3.28 ps with 2.80 ps from the regulator, relock 0.24 µs | every row met | about 900 s with three threads, sharing the machine |
| model | ss, resistors and capacitors low | 4.55 and 4.57 MHz, 56.9 and 56.9°, jitter 2.17 ps, relock 0.19 µs | every row met | 231 s, 251 s CPU |
| model | ff, resistors and capacitors high | 2.40 and 2.70 MHz, 62.4 and 62.0°, jitter 1.98 ps, relock 0.19 µs at −40 °C | every row met | 327 s, 355 s CPU |

Bandwidth and margin are given at N = 6 and N = 8, each at the worse end of the count error.

## Band search slow and cold

Slow and cold, the band search found no band within 12 counts of 256 at N = 8. Band 14 runs at 0.754 GHz and
band 15 at 0.864 GHz at the vmid tap, and the logic stopped in FAULT with cal_fail, although the loop locks on band
14 at vctrl 0.999 V. The drawn band bank's steps (up to 15.6%) are wider than the plan's 8.5%, so the search now
accepts a kept count within 20 of 256 (design review R15, and the failure note on the slow-cold search). A second
model run at this crossing then kept band 14 at N = 8 and band 12 at N = 6 with cal_fail 0. The case is now four
rows of the project's configuration: the search at both ratios at every corner, and slow and cold.

At ff with resistors and capacitors high the kept band misses by 11 counts. Slow and cold the window lowers a band
by only about 12.6 counts, so a faster band kept there would not come down to the target. The neighbour compare
therefore keeps the slower band when the faster one is more than 12 counts fast and the slower is within the
tolerance. In every search of the CI run and of the crossing runs the two rules keep the same band, so only the
model's tests and one logic bench case exercise the keep rule (failure note on the slow-cold search).

The model bench also judges parts at the slow and fast edges of what the search can keep (see [Loop
model](model.md#gain-at-the-lock-point)). Its run at the slow-cold crossing in the CI run of 26b5c23 locks every
case (`unlocked_cases = 0`), with a band step of 29.5 counts, the slow edge at 17.5 counts and the fast edge at 12
counts. The failure note on the fast edge slow and cold gives the earlier case that could not lock.

## Passives against transistors

The passive crossings move the pump's bias unit with the resistor and the temperature (11.6 µA at ss and 125 °C
with resistors low, 5.7 µA at ff and −40 °C with them high), and the filter resistor moves against it (18.8 and
23.4 kΩ), so the bandwidth stays inside the window. The narrowest margin is 2.40 MHz at N = 6 at ff with
resistors and capacitors high. The capacitor corner moves C1 from 9.75 to 12.38 pF.

## Noise corner and run times

The oscillator's 1/f³ corner estimate is 1,671 kHz at ss with resistors and capacitors low and 1,008 kHz fast and
hot. Both are above the block's 1 MHz budget, as at ss_hot in the CI run (1,318 kHz). No row holds the corner, and
L(1 MHz) stays at −99.0 dBc/Hz or lower. At ff with resistors and capacitors high the vco bench took 824 CPU
seconds, the model bench 355 s and the duty run 44 s. These are over their plan budgets of 8 minutes, 5 minutes
and 30 s, as at ff_cold.
