# Duty cycle lost with a high-threshold VCO output inverter

To make the first outp edge leave sooner after en, the output inverters were given a strong pfet (6 um against 0.5 um), which moves their threshold near 1.2 V. The first edge came 211 ps after en instead of 262 ps, but outp and outn each stayed high for 62% of the cycle, they overlapped, and dcbuf could not recover the crossing, so the duty cycle at the clkbuf_16 output fell to 46% (development duty deck, tt, 0.6 and 0.8 GHz). The output inverters were returned to a 3 um / 3 um pair that switches near the crossing of a0 and b0, which gives 51 to 52% at outp and outn. A 2.8 to 1 pfet ratio in the dcbuf driver then centres the clkbuf_16 output at 50.0 to 50.1% at tt.
