# Fast-path trip too slow

The first ramp resistor (res_high_po, 0.35 um by 80 um, about 80 kOhm) with the 4 um by 4 um MIM capacitor gave a
trip of 3.13 ns at tt on the fast-path bench, from the start of the DN pulse to the DN switch off. That is past the
3 ns top of the range, and the slow corner would have added to it. The resistor was shortened to 50 um, which gave
2.30 ns at tt, and then set to 62 um with a faster path after the ramp (see the note on the false trip at the
fast corner).
