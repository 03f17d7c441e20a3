# Window comparator input charge

The first window comparator was two StrongARM latches with a clocked tail switch and inputs of 2 by 1.25 µm. In a
development deck at tt it took 12 fC from vctrl at each decision and held it until the reset, because the tail pulls
the input pair's source to ground and both input channels then sit fully inverted, about 7 fC each. The same charge
on the ladder tap, whose 7 kOhm carried only its wiring, moved the tap so far during the decision that the
comparator tripped 45 mV off.

A tail held to a few microamps by a mirror, with two series switches that the outputs open at the decision, kept
the inputs near weak inversion and the charge near 4 fC. But the outputs then fell only as fast as that tail
allowed, and a decision took about 3.5 ns. Decisions near the trip were still open at the logic's read and read as
the previous cycle's, which looked like 5 to 10 mV of hysteresis. A double tail with nfet latch inputs on the first
stage's nodes drew 65 to 90 µW, because the cut left those nodes half way and the nfets fought the latch.

The comparator is now a double tail. The first stage keeps the limited tail and the cut, and its nodes drive pfets
that feed a latch from vdd, which resolves without the tail's limit and draws nothing once decided. Inverters keep
the output latch's state off the decision nodes, and 0.5 pF on each tap matches the charge that vctrl's own load
absorbs.

With a bias pfet of 20 µm, about 3 µA in each tail at tt, the slow and cold crossing (ss_hot at −40 °C) left the
below comparator of one mismatch sample undecided at the logic's read for vctrl up to 22 mV under vlo, which the
bench read as −138 mV. Its inputs sit lowest there, at 0.76 V, and its first stage's nodes must fall by about
0.9 V before the latch's pfets conduct. The bias pfet is now 10 µm long, about 6.6 µA in each tail at tt, and the
largest offset slow and cold over 20 samples is 9.5 mV. That cost about 2 µW and 1 fC of kickback at each corner.
At tt the comparator takes 4.4 fC, decides within 2 ns and trips within 0.4 mV of its tap without mismatch (vwin
bench).
