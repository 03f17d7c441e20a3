# Oscillator gain collapses slow and cold

The vco bench run once at the slow-cold crossing (ss, -40 °C, 1.71 V, resistors and capacitors high) still covers
0.29 to 0.89 GHz with 26% band overlap, and every band reaches 0.8 GHz at vmid or above, but each band's curve is
almost flat from 0.50 to 0.85 V (band 15: 0.775 to 0.807 GHz) and Kvco/f at 0.8 GHz is 8.7 %/V against the plan's
18 to 36 %/V. The vctrl nfet of the starving tail is barely on below 0.85 V when its threshold is raised by the slow,
cold corner, and the pfet brake alone sets the slope there. The loop bandwidth at that point would be about a third of
nominal, which the 3-bit pump code cannot make up. The fix is not made yet: the tail must keep its slope over the
whole window at this crossing (a lower-threshold or wider vctrl device, or a tail referred to the bias), and the
crossing is listed as open. At the fast-hot crossing (ff, 125 °C, 1.71 V) every vco row holds and Kvco/f is 36 %/V.
