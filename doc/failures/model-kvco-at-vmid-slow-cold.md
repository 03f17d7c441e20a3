# Oscillator gain at vmid, slow and cold

With the fine trim a part locks at vmid, so the vco bench now takes Kvco/f at vmid on the band that runs nearest
0.8 GHz there. Slow and cold (ss_hot at −40 °C) that band is 15, at 0.7734 GHz, and its gain at vmid is 37.97 %/V
against the 18 to 36 %/V of `cross_slow_cold_kvco` (vco bench, development run of this change). At the search code
the same band reaches 0.8 GHz only at 0.904 V, where its gain is 23.41 %/V, the figure the row had before.

| Band 15, slow and cold | 0.500 V | 0.675 V | 0.7125 V | 0.8075 V (vmid) | 0.850 V | 0.9025 V | 1.025 V | 1.200 V |
|---|---|---|---|---|---|---|---|---|
| GHz | 0.7280 | 0.7394 | 0.7467 | 0.7734 | 0.7861 | 0.7997 | 0.8226 | 0.8431 |

## Cause

The vctrl tails turn on just below vmid slow and cold, so the line is steepest there: 36 %/V between the low and high
taps and 38 %/V between vmid and 0.85 V. The fine trim raises the rail by about 1.4% to bring the band up the 3.3% it
lacks at vmid, which scales the frequency and leaves Kvco/f at vmid where it is. The other corners read 31.64 %/V at
ss_hot (band 14) and 34.11 %/V at ff_cold (band 6) at vmid.

## Fix

None yet, so `cross_slow_cold_kvco` fails with the gain at the lock point. Keeping the rows on the older figure is
no way out: on the new rail that figure reads 37.09 %/V at tt (band 12 reaches 0.8 GHz at 0.814 V at the search
code, vco bench of the clean-clone run of fde376b), where it read 28.5 %/V on the 6/7 rail. A straighter tuning line
(the failure note on the tuning line) would take it, or a band bank centred so that the slow-cold band at vmid lies
above the tails' turn-on. GAIN still holds Icp·Kvco/N at this gain, and the model bench judges the bandwidth and
margin at the slope of the lock point.
