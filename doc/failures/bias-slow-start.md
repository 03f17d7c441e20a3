# Bias settled slowly after a supply ramp

In the start-up deck with a 1 us supply ramp, the consumer currents reached 2% of their final value 2.1 us after the
ramp began at ss_hot and ff_cold (3.1 us at ss and -40 C). The start device released at about 3 uA, and the core then
crept up on its own loop gain while 1 uA charged the 3 pF of the W = 40 um, L = 1 um pair gates. The pair is now
W = 20 um, L = 0.5 um (the same W/L, a quarter of the gate), and the sense load is one W = 0.42 um, L = 4 um device
of 1.5 to 3 uA, which holds the start device on longer. Settling is now about 1.15 us from the ramp start.
