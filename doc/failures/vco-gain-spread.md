# Oscillator gain spread between slow-cold and fast-hot

Without the brake and with a strong vctrl device, the gain's shape differs by corner. Slow and cold the vctrl device
sits near threshold at vmid, so the curve is convex (lower tap segment 13.6 %/V, upper 28.8 %/V, with a 4 µm by 0.3
µm device). Fast and hot the same device is well on and the starved half saturates, so the curve is concave. A 7 µm
by 1 µm device fixed the slow-cold segments (21 to 31 %/V) but compressed fast-hot to 11.6 %/V on its upper segment,
and putting back the 3.47 µm brake raised the fast-hot lower segment to 55 %/V (development tap sweeps, ss at -40 °C
and ff at 125 °C, 1.71 V). The fix keeps the 1 µm channel but narrows the vctrl device to 4.86 µm and sets the
starved share of the pull-down near 39% (1.15 µm starved, 1.83 µm direct). A brake was later put back for the
band overlap. With the starved share raised to about 45% for the slow-cold crossing, it is 0.42 µm by 0.4 µm, the
largest that keeps the fast-hot gain at the lock under 36 %/V.
