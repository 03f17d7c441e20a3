# Regulator noise above its budget at ss_hot

The vreg bench gives 24.6 nV/rtHz as the largest output noise of vring from 100 kHz to 50 MHz at ss_hot, against
20, and 19.5 at tt (schematic, signoff sim at each corner). At 1 MHz the density is 19.2 nV/rtHz at ss_hot, most of
it the thermal noise of the error pair (about 11 nV/rtHz for each device) and of the two fold sources (about 6 each),
and the loop's crossover near 5 to 8 MHz lifts it by about a quarter. A larger pair current lowers the pair's share,
but the regulator's own power is already 0.27 to 0.28 mW against 0.3, so the row is not met yet.
