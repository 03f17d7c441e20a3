# Regulator noise above its budget at ss_hot

The vreg bench gives 24.6 nV/rtHz as the largest output noise of vring from 100 kHz to 50 MHz at ss_hot, against
20, and 19.5 at tt (schematic, signoff sim at each corner). At 1 MHz the density is 19.2 nV/rtHz at ss_hot, most of
it the thermal noise of the error pair (about 11 nV/rtHz for each device) and of the two fold sources (about 6 each),
and the loop's crossover near 5 to 8 MHz lifts it by about a quarter. A larger pair current lowers the pair's share,
but the regulator's own power is already 0.27 to 0.28 mW against 0.3, so the row is not met yet.

## Attempts

Development runs of the vreg bench's noise deck on the schematic at ss_hot, with a kit nfet sinking 1.1 mA. At
100 kHz the density was 22.1 nV/√Hz, of which the pair gave 12.2 and 11.4, the fold sources 7.4 each and the mirror
5.0 each. At 4 MHz the pair gave 12.0 and 11.0, the fold sources 6.9 and 6.6, XMdrive 6.7 and XRz 4.8.

| Change | Largest density, ss_hot | At tt | Kept |
|---|---|---|---|
| None (the design of 18434a5) | 24.6 nV/√Hz at 4 MHz | 19.5 | |
| XMbleed's gate through 1 MΩ into 3.3 pF of gate, so nref's noise stays off vring | 24.5 | 19.4 | no, nref's share does not come through the floor sink |
| Fold sources at L = 2 µm | the fold sources, still biased from ibp, carry half their current and the rail falls to 0.65 V | | no |
| Mirror at W = 4 µm, L = 6 µm (was 6 and 8), with the supply feedforward | 22.9 at 3.6 MHz | 19.0 | yes |
| Mirror at W = 3 µm, L = 6 µm | 22.7, but vint nears the mirror's saturation edge and the loop loses 6 dB of gain | 19.0 | no |
| Mirror at W = 6 µm, L = 4 µm | 23.7 at 100 kHz from the mirror's flicker | 20.3 | no |
| 1:80 gate diode and XMdrive at W = 12 µm, for the power row | 23.7 at 4.2 MHz | 19.0 | yes |
| XRg at about 120 kΩ, for the dropout | 23.9 at 4.0 MHz | 19.0 | yes |

The row is still not met. A lower fold-source transconductance needs a gate bias of their own with a larger
overdrive than ibp's, and the pair's share (16.7 nV/√Hz of the 22.1 at 100 kHz) falls only with more tail current,
which the power row does not leave room for.

The vreg bench of the kept design gives 19.0, 23.9 and 16.8 nV/√Hz at tt, ss_hot and ff_cold (regulator
schematic, signoff sim at each corner), against 19.5, 24.6 and 16.4 before.
