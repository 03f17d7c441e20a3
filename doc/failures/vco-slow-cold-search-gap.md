# Band search fails slow and cold at N = 8

The model bench run once at the slow-cold crossing (ss, −40 °C, 1.71 V, resistors and capacitors high) on the
extracted oscillator found no band near 0.8 GHz at the vmid tap. Band 14 ran at 0.754 GHz and band 15 at
0.864 GHz, so the search's 256-cycle counts were 241 and 276. The search kept band 14, whose count misses 256 by
15, and the logic set cal_fail because the tolerance is 12 counts. A part at this crossing therefore stops in
FAULT at N = 8 and never acquires. N = 6 was not affected (band 12, count 252). This was a development run of
commit f1cc5f9 outside CI.

No row caught it. The vco bench at the same crossing meets every row, including the search reach (slowest band
0.253 GHz and fastest band 0.864 GHz at vmid), because those rows check only the two ends of the band set. The
model bench prints `cal_fail`, but no row holds it.

## Cause

The band bank is binary weighted, so the period rises linearly with the code and the top steps are the largest.
On the extracted oscillator the largest step near the middle of the control window is 12.7% at tt and 14.4% at
ss_hot (CI run), 14.8% slow and cold (vmid column of this run) and 15.6% at ff with resistors and capacitors
high (vco bench, development run), against the 8.5% that the plan assumed. The search accepted a count within
12 of 256 (0.953 to 1.047 of the target), so any step above about 9.9% leaves frequencies that no band reaches
at vmid. Whether the target falls into such a gap depends on the corner. At tt the kept band already misses by
11 counts (CI run).

The loop itself would lock on band 14. Band 14 reaches 0.8 GHz at vctrl 0.999 V, inside the 0.50 to 1.20 V
window, and the loop model fitted on that start gives 2.92 MHz and 61.0°.

## Fix

The bank was left as drawn. A larger fixed load on the ring nodes would shrink the top step, but the step is
about the bank's unit over that load, so 9.9% slow and cold needs about 1.5 times the load. By that estimate (not
simulated) band 15 would fall to about 0.58 GHz at vmid slow and cold, far below the 0.768 GHz search reach.

The mend is in the logic. `CAL_TOLERANCE_COUNTS` is now 20 (7.8% of 256) and the model's `CAL_TOLERANCE` is
20/256, so SEARCH fails only a kept count that is zero or more than 20 from 256. The search keeps the nearer of
two bands, so with a step of 15.6% the worst kept band is 18.5 counts from the target, and the handshake can add
one more. Twenty is the smallest tolerance that passes every step measured so far, and it covers steps up to
16.0%. A tolerance of 19 would cover only 15.1%.

A band passed at 20 counts (7.8%), or 21 with the handshake (8.2%), must still reach the target inside the
0.50 to 1.20 V window. From the vmid tap the window leaves 0.35 V either way at 1.8 V, and 0.3075 V on the short
side at 1.71 V (down) and 1.89 V (up). With Kvco/f at lock taken as constant, 8.2% needs 0.23 V at 36 %/V and
0.33 V at 25 %/V. Every corner fits except the fast-hot crossing, whose 25.4 %/V on its short side needs 0.308 V
for 20 counts and 0.323 V for 21 (CI run). The tuning tables give a truer figure than that linear estimate. For
the bands next to 0.6 and 0.8 GHz, the window raises a band by 8.5 to 11.1% (21.7 counts at least) at every
corner and crossing run, and lowers it by 8.8 to 13.9% (22.6 counts at least) everywhere but slow and cold. Fast
and hot it lowers a band by 11.4%, because the gain there is higher below vmid than at lock. These tables come
from development runs of the vco bench on the extracted oscillator, at tt, ss_hot, ff_cold, both crossings, and
ff at −40 °C and 1.89 V and ss at 125 °C and 1.71 V with resistors and capacitors at their far ends.

The logic bench cases for a target just above and just below a band edge now put the far band 9% away, past the
new tolerance, so judging cal_fail on the wrong band's count still fails them. Both ways of judging the wrong
count were tried on a changed copy of the logic, and each fails one of the two cases. The manual band case counts
the band two below the search result (222 counts), because the band one below counts exactly 236 at tt. The
model's tests hold the edges at 235 and 236 and at 276 and 277 counts.

| Run | N = 8 | N = 6 |
|---|---|---|
| Model bench, slow and cold, development run | band 14, 241 counts, cal_fail 0, vctrl 0.999 V | band 12, 252 counts, cal_fail 0, vctrl 0.852 V |
| Model bench, tt, development run | band 11, 245 counts, cal_fail 0, vctrl 1.001 V | band 8, 260 counts, cal_fail 0, vctrl 0.791 V |
| Model bench, tt at 125 °C, development run | band 11, 245 counts, cal_fail 0, vctrl 0.984 V | band 8, 261 counts, cal_fail 0, vctrl 0.793 V |
| Logic bench with the 20-count tolerance, development run | 29 cases, 0 failures, reset_unknowns 0 | |
| Logic bench with the keep rule below, development run | 30 cases, 0 failures, reset_unknowns 0 | |

The tolerance alone left one case open. Slow and cold the oscillator's frequency hardly falls below the vmid
tap, because the floor current holds the ring up, so the window lowers the bands next to 0.6 and 0.8 GHz by only
4.9 to 5.0% (12.6 to 12.8 counts). If the target lies in the upper part of a gap there, a search that keeps the
nearer band keeps the faster one, which the loop cannot pull down inside the window. The old tolerance set
cal_fail on such a band once it was 13 counts fast. The new one passes it up to 20 counts fast, and then the loop
either locks below 0.50 V or ACQUIRE times out twice and ends in FAULT without cal_fail.

## Keep rule

The neighbour compare now closes the case. Of the kept band and its neighbour, it keeps the slower (the lower
count) when the faster counts more than 12 above 256 and the slower is within the 20-count tolerance, and
otherwise it keeps the nearer, the lower band on a tie. The 12 is `FAST_PULL_COUNTS` in the logic and the model,
set by the 12.6 counts that the window reaches downward slow and cold. A slower band within 20 counts always
comes up, because the window raises a band by at least 21.7 counts at every corner and crossing run. Which band
is faster is decided by the counts, because band 15 is compared with band 14 below it. cal_fail still judges the
kept band's own count.

The model's band-search tests hold the rule with the kept band below its neighbour (bands 6 and 7) and above it
(band 15 recounting faster than band 14, from scripted counts). A band 13 counts fast against one 15 or 20 slow, and 19 fast against 15
slow, keeps the slower. A band 12 fast against 15 slow, or 13 fast against 21 slow, keeps the faster, and the
ties keep the lower band as before. The logic bench case `band_edge_faster_too_far_keeps_slower` puts band 6 at
240 and band 7 at 270 counts at tt, and the logic keeps band 6 and reaches LOCKED at vctrl 1.096 V. A copy of
the logic from before the rule keeps band 7 there and fails the case (development run).

No transistor run exercises the rule, because in every search run so far the two rules keep the same band. The
rules differ only when the faster band is the nearer and 13 to 19 counts fast, against a slower one within 20. In the model bench logs of the CI run
(tt, ss_hot and ff_cold, each also at 125 °C, both ratios) and of the development runs at the four crossings,
the faster band is more than 12 counts fast in nine of the 20 searches, and in each the slower band is the nearer
as well. Examples are tt at N = 8 (band 11 at 245 against band 12 at 273) and slow and cold at N = 8 (band 14
at 241 against band 15 at 276). In the other eleven the faster band is at most 11 counts fast, where the rule does not act.

The model bench's `cal_fail` is held by the rows search_kept and search_kept_n6 at every corner and by
cross_slow_cold_search and cross_slow_cold_search_n6 at the slow-cold crossing.
