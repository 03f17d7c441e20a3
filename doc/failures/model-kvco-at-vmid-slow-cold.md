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

The vctrl tails are now 10 µm by 3.2 µm, the same 32 µm² of gate on vctrl as 16 µm by 2 µm but about a third of
the strength. Their turn-on spreads over the whole window at every corner, so the line no longer bends just below
vmid slow and cold. The weak tails cost speed and tuning span. Ring pfets of 14 µm instead of
10.5 µm give back the speed, and starved nfets of 3.3 µm with direct nfets of 2.1 µm (61% of the pull-down starved
instead of 53%) give back the span. The band unit is 2.2 µm instead of 2.4 µm, which lowers the top band step
slow and cold from 14.1% to 11.6%, so the straighter line still overlaps it. The drawing needs no change to the
layout script.

| Attempt | Change from 419ccfd | Slow and cold | Fast and hot | Result |
|---|---|---|---|---|
| 419ccfd | | 37.30 %/V, overlap 12.30%, step 14.13%, band 15 at vmid 0.8259 GHz | 29.20 %/V, band 0 at vmid 0.5251 GHz | misses `cross_slow_cold_kvco` |
| 1 | tails 10 µm by 3.2 µm, pfets 14 µm, starved nfets 3.3 µm, direct nfets 2.1 µm, unit 2.2 µm | 28.46 %/V, overlap 20.58%, step 11.57%, band 15 at vmid 0.8011 GHz | 25.10 %/V, band 0 at vmid 0.5768 GHz | meets every vco row, kept |
| 2 | attempt 1 with pfets 12 µm and direct nfets 2.45 µm | 23.25 %/V, overlap 2.26%, band 15 at vmid 0.8276 GHz | 21.24 %/V, band 0 at vmid 0.5916 GHz | misses `cross_slow_cold_overlap` |

the previous oscillator's figures come from the vco bench script on the previous oscillator's extracted oscillator with the same decks. Attempt 2 tried
to give back the pull-down that attempt 1 takes from the ring, for the start skew below. The larger direct share flattens band 14 at the bottom of the window
and the top step is no longer covered.

The vco bench on the drawing of attempt 1 (extracted oscillator, regulator, rail keeper, dcbuf and div2 as
schematics) gives the following. `signoff run signoff/vco.toml` passes DRC, LVS, vco_top and the bank-tab fault.

| Condition | fmin GHz | fmax GHz | Overlap | Top step | Band 0 at vmid GHz | Band 15 at vmid GHz | Kvco/f at vmid | Ring current |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3923 | 1.1262 | 35.28% | 9.48% | 0.4149 | 1.0495 | 27.30 %/V, band 12 | 1.149 mA |
| ss_hot | 0.3092 | 0.9790 | 33.28% | 10.59% | 0.3280 | 0.9076 | 28.99 %/V, band 14 | 1.033 mA |
| ff_cold | 0.5087 | 1.3303 | 41.75% | 8.33% | 0.5411 | 1.2493 | 27.36 %/V, band 9 | 1.302 mA |
| slow and cold | 0.2736 | 0.8800 | 20.58% | 11.57% | 0.2828 | 0.8011 | 28.46 %/V, band 15 | 0.895 mA |
| fast and hot | 0.5433 | 1.3710 | 44.93% | 7.76% | 0.5768 | 1.2856 | 25.10 %/V, band 8 | 1.448 mA |

| Band 15, slow and cold | 0.500 V | 0.675 V | 0.7125 V | 0.8075 V (vmid) | 0.850 V | 0.9025 V | 1.025 V | 1.200 V |
|---|---|---|---|---|---|---|---|---|
| GHz | 0.7674 | 0.7774 | 0.7824 | 0.8011 | 0.8114 | 0.8244 | 0.8520 | 0.8800 |

The vctrl load stays where the loop filter was sized. In a development deck on the extracted oscillator at vmid and
1 MHz, the stopped oscillator puts 0.783 pF on vctrl at tt against 0.787 pF for the previous oscillator, and the enabled one 0.813
against 0.811 pF. At ss_hot and slow and cold the two agree within 1.5%. The rail keeper still follows the ring.
On band 15 at 0.5 and 1.2 V at ss_hot, tt and ff_cold it draws −8.5 to +4.0% of the ring's current, against −7.7
to +6.7% for the previous oscillator. Its tail copy keeps the 2 µm length.

## What is left

The stronger pull-up moves the ring's start and its output skew, rows that were already open. The duty bench with
two mismatch samples gives these figures, and the previous oscillator's drawing in a run of the same kind. `duty_cycle` stays met.

| Figure | Attempt 1 | 419ccfd |
|---|---|---|
| Start skew, tt / ss_hot / ff_cold | +74 to +85 / +83 to +96 / +49 to +57 ps | +11 to +30 / +23 to +37 / −23 to −16 ps |
| Start skew, slow and cold / fast and hot | +28.6 / +80.8 ps | −40.0 / +20.8 ps |
| Output skew, tt / ss_hot / ff_cold | +29 to +41 / +66 to +76 / +2 to +14 ps | −13 to +8 / −29 to +29 / −38 to +30 ps |
| First edge, corners / slow and cold | 714 to 881 / 947 ps | 664 to 837 / 870 ps |
| Duty cycle | 49.09 to 51.48% | 49.24 to 51.19% |

The enable driver (XMetp and XMenn) was sized to centre the start skew on the previous ring. Sized again (XMein
3.6 µm, the pass gate's pfet 3 µm, XMetp 4.8 µm, XMenp 3.5 µm, XMenn 1.25 µm), it brought the start skew to −30.9
to +31.9 ps at the five conditions with two samples, but that drawing moved the order of the extracted devices and
so every mismatch draw, and ss_hot's first sample then read a duty of 53.36% against the 53% of `duty_cycle`. With
the previous driver and the same draw the duty read 52.25%, so the driver itself does not move the duty, and the
margin of `duty_cycle` against mismatch at ss_hot is thin. The driver was left at its previous sizes, which meet
`duty_cycle` over all 20 samples at every corner, 48.68 to 52.39% (duty bench, development run of this oscillator).
model, loop, standby and vreg benches have not been run on this oscillator.
