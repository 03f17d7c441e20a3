# Transistor loop started from a rail of 0.69 V at ff_cold

The standby bench at ff_cold stopped 0.421 µs into its transistor run because vctrl had reached 1.740 V. The ring
ran on a rail of 0.69 V instead of about 1.485 V, so the loop pulled vctrl to the top and the run ended.

## Cause

The loop decks used KLU. With the regulator's new reference, a pnp carrying about 2 µA, KLU found no operating
point of the whole loop deck at ff_cold (−40 °C). The operating point ended with "Timestep too small; trouble with
xpll.xvreg.xqbg", even with node sets on every regulator node, and ngspice's transient went on from the state that
its last attempt left. The same deck with ngspice's default solver converges through gmin stepping, with vring at
1.497 V, bg at 1.106 V and vref at 1.497 V. The loop bench at ff_cold happened to converge with KLU, and the
standby deck, which starts in lock, did not.

## Fix

The loop decks use ngspice's default solver. KLU saved about 10% of the loop's CPU in the trial that chose it (the
failure note on the loop bench's time limits).
