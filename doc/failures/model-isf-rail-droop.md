# Model bench charge kicks on a drooping rail

With the regulator in the kick deck, the model bench at tt stopped with "edge train has a missing or extra edge". The ring's period went from 1.213 ns to 1.309 ns and back to 1.257 ns over the 140 ns run.

The cause was the rail: when the ring starts, its current pulls vring down, and the regulator takes more than 100 ns to bring it back. The period moved by 8%, far more than the fit's drift terms take up, so the edges could no longer be numbered by whole periods.

The kick deck now holds vring with an ideal source at the regulator's nominal value (6/7 of vdd), as the ring's `.noise` runs do, and the regulator's noise enters the budget as a source of its own.
