# Standby bench loses the loop on the rail's droop

The locked start begins with the ring stopped, as a standby exit does. On an early regulator, vring fell from 1.543 V to 1.43 V over 300 ns once the ring started at tt, the ring ran about 15% slow, vctrl ran to 1.65 V and the rail stop ended the run at 0.45 µs. With the reworked regulator vring still dips by 36 mV in the first 40 ns and takes more than 100 ns to come back. The ring runs up to 3% slow, the phase error reaches 1.26 ns 77 ns after the start, and the logic's lock flag falls at 0.097 µs. The loop locks again at about 0.85 µs, after the host's standby request has passed, so the logic never enters standby and the run gives no standby or supply-step figures.

The cause is the regulator's response to the ring's load step, which is too slow for a loop that starts in lock with the ring stopped. The standby exit starts the ring the same way, so the relock sees the same dip.

The regulator must hold vring within a few millivolts when the ring starts, for example with a load that the ring's enable hands over to the ring, or a faster loop with more decoupling. The bench now says when a rail stop ended the run, and when the lock flag fell before the standby request.
