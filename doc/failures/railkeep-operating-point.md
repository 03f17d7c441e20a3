# Operating point lost with the rail keeper on

In a development run on the schematic at ff_cold, band 15 at vctrl = 1.2 V, the operating point with the rail keeper on (en low) did not converge from a cold start. Gmin stepping and source stepping both failed, and ngspice fell back to its transient operating point, which left the reference filter's 120 µs node at 0.86 V, so vring sat at 0.86 V for the whole run and the ring never started. The same point converged when the sweep came to it from band 15 at 0.85 V, and from a cold start with a node set of 1.62 V on vring and vref.

The cause is the operating point itself. With the keeper on, the pass device carries the ring's 1.85 mA within 0.27 V of vdd, close to its dropout, and ngspice's stepping can't find that point from its own start. The regulator alone converged only through true gmin stepping.

More iterations for the operating point (`itl1` of 1,000) found two of three such points and missed band 7 at vctrl = 1.0 V. The oscillator deck and the model bench's decks with the keeper on now start the operating point from a node set of 6/7 of vdd on vring and on the reference node. With it, source stepping finds every point that failed (band 7 at vctrl = 1.0 and 1.2 V, band 15 at 1.2 V, ff_cold) and lands on the same rail.
