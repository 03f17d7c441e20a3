# Fast path tripped in lock at the fast corner

With the 50 kOhm ramp resistor, two inverters after the ramp and the latch output `hold` driving the reset, the
fast-path bench tripped at ff_cold on the first locked cycle, where the feedback comes 1 ns late and UP stays high for
about 1.34 ns. The same design took 3.35 ns to trip at ss_hot, so the trip spread about 2 to 1 over the corners. The
resistor and MIM capacitor alone move 27% down at ff_cold and 35% up at ss_hot, and the switch and the six gates after
the ramp added the rest.

A second version (70 kOhm, a 2 um ramp switch behind its own buffer, the ramp straight into the set nand and the latch
node clearing the PFD) did not trip in lock, but its ramp peaked at 0.887 V at ff_cold against a set nand that
switches at 0.849 V, so only the latch's own delay kept it clear. The ramp now charges from the flag of exactly one
flip-flop high instead of either high. That flag falls when the lagging edge arrives, so a 1 ns offset charges the
ramp for about 1 ns instead of 1.34 ns, while a stopped reference keeps it up until the trip.
With the resistor at 62 kOhm, the ramp peaks at 0.738 V in the locked cycles at ff_cold, and the trip takes 1.80 ns
(ff_cold) to 3.59 ns (ss_hot) on the fast-path bench.
