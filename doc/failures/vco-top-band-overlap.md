# Top bands of the oscillator do not overlap

The first vco bench runs after the tail was reworked for the slow-cold gain (no brake, 2 µA floor, ring at 0.54 of
its old widths) gave a band overlap of 4.6% at tt and -13.0% at ss_hot, against at least 10%, while ff_cold held
20.3% (vco bench, tt, ss_hot and ff_cold, schematic). At ss_hot band 14 ended at 0.775 GHz at 1.20 V and band 15
began at 0.786 GHz at 0.50 V, so 0.8 GHz was reachable only on band 15 at 0.64 V, far below vmid.

Two things combined. Without the brake the tail tunes only where the vctrl device conducts, so each band spans about
11% over the 0.50 to 1.20 V window instead of about 30%. The narrower ring also has less fixed capacitance against
the same bank, so the binary bank's top step, the least significant unit against the fixed load, grew to 11% at tt
and 13% at ss_hot. The ratio of the fastest to the slowest band cannot shrink much, since it must cover the corner
spread for the search reach.

A 1 µm brake pfet on each tail is back. It widens the span below the low tap at every corner but slow and cold, and
a development sweep of bands 14 and 15 then gave 26% overlap at tt, 17% at ss_hot, 40% at ff_cold and 49% fast and
hot. Slow and cold the brake stays off, and that pair still gapped by 18% in the same sweep, so the slow-cold
crossing's overlap remains open. The bank itself needs smaller top steps for that, for instance a least significant
unit that is a smaller share of the fixed node load.

The vco bench with the brake gives an overlap of 24.1% at tt, 17.1% at ss_hot, 35.7% at ff_cold and 44.3% fast and
hot, and -17.7% slow and cold (vco bench, the three corners and both crossings, schematic).

The bank unit was then cut to 1.38 µm by 1.38 µm with the starved share raised to about 45%, which closes the
slow-cold crossing (12.3%), as the note on the slow-cold gain describes.
