# dcbuf input threshold above half of the ring's rail

With the ring on vring, outp and outn swing from 0 to about 1.47 to 1.62 V while dcbuf runs from vdd. dcbuf's
input inverters kept the 2 to 1 ratio of its other stages, which switches at 0.87 to 0.88 V, 0.07 to 0.14 V above
half of vring. With the driver pfet back at 2 to 1 (6 um against 3 um), the clkbuf_16 output ran at 51.3% at ss_hot
and 50.5 to 50.8% at tt (development duty runs, drawn oscillator extracted, rail set by a bench source at its
nominal value, mismatch seed 1). Input inverters of 1 um pfet and 2 um nfet switch within 0.04 V of half of vring,
but overshot to 48.8% at ff_cold. Equal 1.5 um devices, with the same 3 um of gate on each output, switch 0.03 to
0.10 V above half of vring and gave 49.0 to 50.9% over seeds 1 to 3 at all three corners.
