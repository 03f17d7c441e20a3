# Oscillator gain collapses slow and cold

The vco bench run once at the slow-cold crossing (ss, -40 °C, 1.71 V, resistors and capacitors high) still covered
0.29 to 0.89 GHz with 26% band overlap, but each band's curve was almost flat from 0.50 to 0.85 V (band 15: 0.775 to
0.807 GHz) and Kvco/f at 0.8 GHz was 8.7 %/V against the plan's 18 to 36 %/V. The bias floor dominated the starving
tail there. At vctrl 0.8 V each tail carried about 3 µA through the vctrl device against 10.5 µA of floor, and the
pfet brake, whose threshold is near -1.06 V slow and cold, was off over the whole tap range, so nothing but the weak
vctrl device moved the tail current.

The floor now mirrors the oscillator's own bias leg at a quarter of the unit (about 2 µA a tail at tt), the brake is
cut to 1 µm (it is off slow and cold whatever its size), and the vctrl device is 4.86 µm by 1 µm. The long channel
matters as much as the width: at 1 µm the device's current rises 5.5 times per 100 mV near threshold slow and cold,
against 8 times at 0.3 µm, which keeps the lower tap segment from flattening. With the starved share of the pull-
down cut to about 39%, development sweeps of the tap voltages gave 19 to 38 %/V on bands 0 and 15 at all five
conditions (the highest on band 0, which is never the lock band fast and hot), and the vco bench runs at the corners
and crossings give the lock-point figures.

The vco bench run at the slow-cold crossing after the change still gives 10.2 %/V at the lock point, but for another
reason. At the vmid tap band 15 runs at 0.819 GHz and band 14 near 0.72 GHz, a 14% top step, so 0.8 GHz lies on band
15 at 0.668 V, below the low tap, where the vctrl device is off and the brake is off. On the taps themselves band 15
tunes at 19 to 26 %/V. The top step is in the note on the top-band overlap.

A second attempt raised the starved share of the pull-down to about 45% (1.35 µm starved, 1.63 µm direct), cut the
band-bank unit to 1.38 µm by 1.38 µm and the brake to 0.42 µm by 0.4 µm. Slow and cold each top band now tunes over
13 to 15% instead of 11%, and the top step falls to about 12%. The whole ring runs about 4% slower, so band 15 sits
at 0.787 GHz at vmid and reaches 0.8 GHz at 0.862 V, above vmid, where the curve is steep. The vco bench at the
slow-cold crossing then gives 12.3% overlap and 32.5 %/V at the lock point. The brake balances the two crossings. At
0.5 µm it lifted the fast-hot gain at the lock to 36.7 %/V, and without it the slow-cold overlap fell to 8.8%. The
same bench meets every vco row at tt, ss_hot, ff_cold and fast and hot (33.7 %/V there). These are schematic runs of
the vco bench at the three corners and both crossings, made before the final CI run.
