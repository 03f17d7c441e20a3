# Model bench charge kicks read the oscillator's settling as phase steps

The first kick run of the model bench (tt, band 12 at 0.93 V, 24 kicks of 1 fC on ring node a1, 5 periods apart, schematic) fitted its rising outp edges to a fixed period plus one step a kick. The steps came out from −5.2 to +6.1 ps with neighbours of nearly equal phase differing in sign, and the fit left 0.96 ps rms of residual, as large as the steps themselves.

The cause was the oscillator itself: its period crept from 1247.0 to 1245.0 ps over the 150 ns after enable, with no kick involved, so a straight edge line bent away from the edges and the fit put the bend into the kick steps.

The fit now carries a fourth-order polynomial of the edge number beside the period and the steps. The steps then form one smooth curve over the cycle, from −1.1 to +0.9 ps, and sixth order moves them by under 0.2 ps. The kick charge was raised to 2 fC, about 4% of a node's swing, to double the steps against that residue.
