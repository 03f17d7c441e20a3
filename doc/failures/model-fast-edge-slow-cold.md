# Fast edge of the band search cannot lock slow and cold

The model bench now judges the loop at the kept part and at parts on the slow and fast edges of what the band
search can keep. Run once at the slow-cold crossing (ss_hot at −40 °C, 1.71 V, development run), both fast-edge
parts could not lock inside the 0.50 to 1.20 V window, so the bench printed `unlocked_cases = 2` and no loop
bandwidth or phase margin. The corners themselves (tt, ss_hot, ff_cold) lock every case.

| Ratio | Kept band | Fast edge | Edge part at vmid | Edge part at 0.50 V | Target |
|---|---|---|---|---|---|
| N = 6 | 12 | 17.7 counts | 0.6415 GHz | 0.6162 GHz | 0.6 GHz |
| N = 8 | 14 | 17.7 counts | 0.8553 GHz | 0.8213 GHz | 0.8 GHz |

## Cause

Slow and cold the ring hardly slows below the vmid tap. Band 12 runs at 0.5915 GHz at vmid and 0.5682 GHz at
0.50 V, so the window lowers it by 3.9%, about 10 counts at N = 6. Band 14 loses 4.0% the same way. The largest
band step at vmid there is 37.7 counts (bands 14 to 15, 14.5%). The search keeps the faster band of a pair when
the slower one is more than 20 counts slow and the faster one within 20, so the fast edge is
max(min(12, s/2), min(20, s − 20)) = 17.7 counts. A part there runs 6.9% fast at vmid and cannot be pulled down
to the target, so its ACQUIRE times out twice and it ends in FAULT without cal_fail.

The keep rule's own bound is short as well. `FAST_PULL_COUNTS` is 12, from the 12.6 counts that the window
reached downward slow and cold in an earlier run, but this run reaches only about 10, so a part kept 11 or 12
counts fast also fails to lock here.

## Fix

None yet. Closing it needs a fast edge under the window's downward reach slow and cold. That takes either more
tuning below the vmid tap slow and cold, or both a band step of at most about 30 counts there (so that s − 20
stays under 10) and a fast-pull bound no larger than the reach. The model bench keeps the case: it names each part that cannot lock and gives
no bandwidth or margin while one exists.
