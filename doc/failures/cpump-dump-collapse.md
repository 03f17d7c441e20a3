# Dump node pulled to ground with the pump disabled

With the sources left biased while `en` is low, both currents flow into the dump node, and the follower that holds
it at vctrl can only make up about 8 µA of difference. In the first pump bench run at tt, DN was 27% above UP at
the top code (see the narrow-finger note), so the dump node sat at 0.20 V against 0.85 V on vctrl before the enable,
and the up switch into the dump dropped 0.8 V.

Matching the two sources fixed it. UP and DN now differ by under 2% over the window at tt, ss_hot and ff_cold, and
the dump node stays within 5 mV of vctrl while the pump is disabled and while it is enabled with UP and DN idle
(enable run of the pump bench at tt). A pump whose UP and DN differ by more than the follower's 8 µA would pull
the dump node to a rail again, so the mismatch row also guards this.
