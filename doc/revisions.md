# Revisions

How the main figures moved as the plan was revised. Each column names the CI run that made it.

## Before and after the frequency plan on the regulated rail

The first column is the CI run of b8802e7, whose rail was 6/7 of vdd and whose filter was sized for 0.45 pF on
vctrl. The second is the CI run of 0fc11c1.

| Figure | Before, tt / ss_hot / ff_cold | After, tt / ss_hot / ff_cold |
|---|---|---|
| Loop bandwidth and phase margin, worst over the search's acceptance | —, — / —, — / 1.74 MHz, 47.0° | 2.82 MHz, 60.6° / 4.31 MHz, 57.1° / 2.22 MHz, 57.3° |
| Kvco/f at the lock point | 28.5 / 38.0 / 35.2 %/V | 27.3 / 29.0 / 27.2 %/V |
| Rail move for vdd from 1.71 to 1.89 V | 85.7%/V of vdd, about 154 mV | 1.52 / 3.11 / 0.12 mV |
| Feedback phase excursion after a 10 mV supply step in lock | 45.0 / 58.4 / 13.7 ps (built tree of b8802e7) | 21.7 / 45.5 / — ps |
| outp against outn over the 60 duty samples | −33.2 to +37.9 ps | −83.1 to +83.7 ps |
| Random jitter estimate | 4.37 / 4.97 / 3.59 ps | 4.45 / 4.40 / 4.53 ps |
| Power at tt | 3.35 mW | 3.17 mW |


## Crossings of the vco bench, CI run of ab5e2a9

Slow and cold (ss_hot at −40 °C) the bands reach 0.274 to
0.880 GHz with 20.6% overlap, band 15 runs 0.801 GHz at vmid and Kvco/f there is 28.2 %/V. Fast and hot (ff_cold at
125 °C and 1.71 V) they reach 0.543 to 1.369 GHz with 44.9% overlap, band 0 runs 0.576 GHz at vmid and Kvco/f is
25.0 %/V. The top trim code keeps 49.4 mV out of dropout at 1.71 V slow and cold.

