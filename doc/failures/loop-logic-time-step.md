# The loop with the logic ran 1.6 times slower

A 120 ns trial of the loop deck at tt with holdpll_ctrl in d_cosim took 162 CPU seconds. ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is
present (its log says "Reducing trtol to 1 for xspice 'A' devices"), so the analog time steps shrank from a mean
of 24 ps to 16 ps. `set xtrtol=7` in the deck's control block keeps the default. The same trial then took 103 s,
and its feedback edges moved by about 20 ps, less than one time step.
