# PFD sweep deck aborted on a time step

The sweep deck (a PWL reference and feedback with a new phase error every cycle) stopped at 125.05 ns at tt with "Timestep too small" on a source branch when the maximum step was 20 ps. The same deck runs to the end with a maximum step of 10 ps or 50 ps, so the development decks use 10 ps. The circuit was not changed.
