# Ring rail high while the ring is stopped

The first duty runs on the regulator stopped in the probe with "still settling (0.4729 then 0.4422 GHz)" at tt
(extracted oscillator, mismatch samples 1 to 3). At the operating point, with the ring stopped, vref stood at 1.543
V but vring at 1.709 V. The pass gate's diode-connected load can't lift the gate above about vdd less one pfet
threshold, so the 30 pass fingers still carried about 0.28 uA, and the rail rose until the stopped ring's leakage
matched it. Once en rose, the ring's current pulled vring down to 1.57 to 1.62 V over the whole 10 ns probe, and
its frequency fell with it. The regulator needs to hold its rail with the ring stopped as well as running, for
example with a small load of its own on vring or a gate pull-up that can turn the pass device off. With a bleed of
its own on vring the stopped rail now sits at 1.540 V, but once the ring starts, its current still pulls vring down
about 1.2 mV/ns for the whole 25 ns of a duty run (1.540 to 1.512 V at tt, 800 pF of decoupling and a loop that has
not yet answered), and every duty run at the three corners still fails its settling check.
