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

With the regulator's faster reference stages and the resistor in its bypass, the same standby deck at ff_cold
failed again, now with the default solver: gmin stepping and source stepping both gave up ("singular matrix"
at the bypass timer's node), and ngspice's last fallback, a transient from zero, ran its default 10 µs. That left
the 120 µs reference filter at 0.57 V and vring at 0.59 V, and vctrl reached 1.740 V at 0.347 µs. An operating
point of the same deck without the `.ic` on vctrl converged directly at vring = 1.471 V. The loop decks now give
the fallback 2 ms in 5 µs steps, as the oscillator decks do (`OP_BY_TRANSIENT`), and the deck's first point has
vring at 1.4712 V and vctrl at the lock voltage (development run of the standby deck's operating point). Decks
whose operating point converges by stepping never reach the fallback, so they run as before.
