# Duty probe plan too narrow for the ring on its rail

The duty bench stopped in its probe with "band 15 at 1.9107 GHz is outside its probe plan" on the schematic
oscillator at tt, once the ring ran from vring. The probe's time step was planned for band 15 at up to 1.6 GHz,
which holds for the drawn ring with its wiring, but the schematic ring has no wiring and band 15 ran at 1.91 GHz.
Slow and cold, the drawn ring then ran band 7 at 0.231 GHz, under the 0.28 GHz that sets the probe's length.
Widening the plan to 2.4 GHz would make every sample's probe step a third finer for the schematic's sake alone.
The plan stays as it was, and a band found outside it runs once more, planned from 0.8 to 1.25 times the frequency
it showed, as the duty runs already did. On the schematic at tt the second probe of band 15 (2.29 GHz) cost 6.6 s.
