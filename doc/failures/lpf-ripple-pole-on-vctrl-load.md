# Ripple pole on the vctrl load

Parts locked within four counts of vmid gave only 48.1° of phase margin at tt, 41.3 to 44.7° at ss_hot and 48.5°
at ff_cold (model bench, CI run of e400500), against the 50° of `phase_margin`. The table is from development
runs of the model bench on the same filter.

| Corner | R (fit) | C1 (fit) | Capacitance on vctrl | Ripple pole over zero | Ripple pole | Crossover of the kept parts |
|---|---|---|---|---|---|---|
| tt | 20.95 kΩ | 11.03 pF | 1.238 pF | 9.9 | 6.8 MHz | 2.76 to 2.96 MHz |
| ss_hot | 25.07 kΩ | 12.38 pF | 1.235 pF | 11.0 | 5.7 MHz | 3.33 to 3.84 MHz |
| ff_cold | 17.52 kΩ | 9.75 pF | 1.217 pF | 9.0 | 8.4 MHz | 2.31 to 2.50 MHz |

## Cause

The filter was sized for 0.45 pF at vctrl, its own 0.3 pF and an estimate of 0.15 pF from the pump and the
oscillator. The oscillator's six tail gates (16 by 2 µm each), the rail keeper's copy of them and the pump put 0.89
to 0.95 pF there instead. The ripple pole of the series R-C1 with a capacitance C2 across is
(C1 + C2)/(2π·R·C1·C2), so it lies near 1/(2π·R·C2) however large C1 is, and with 21 kΩ it fell to under twice
the highest crossover. A larger C1 alone lowers the zero and gives back only 1 to 2°. The band search's edges, and
after the fine trim the ±50 mV dead band, spread the crossover over about 2.3 to 1 (Icp·R is PTAT, 0.78 to 1.33 of
its 27 °C value), and at ss_hot a part locked 50 mV below vmid, where the line is steepest, crosses over near
5 MHz, where the model gives a 21 kΩ filter at most 44° with any C1.

## Fix

The ripple pole can only rise through a smaller R or a smaller load, and a smaller R alone lowers the crossover in
proportion. R is now 12 kΩ and the GAIN target 3,300 µA·count in place of 2,100, so R falls by 1.75 and Icp rises
by 1.57, the crossover moves down by a tenth, and the ripple pole moves up to 12.9 to 17.6 MHz. The drawn C2 is
gone, since the load is the ripple capacitor. C1 is 20.4 pF (thirteen 27.88 µm units), which keeps the ripple pole
at least 20 times above the zero at every corner. The pump is unchanged, and its ladder of 20 to 71.3 µA now serves
count differences of 47 to 165, Kvco/f at vmid down to about 23 %/V, against 18 %/V in the first budget. An
isolating resistor between the filter and the oscillator's tail gates would have kept the old target, but it adds a
third pole that the loop model does not hold and changes the filter's ports in every deck.
