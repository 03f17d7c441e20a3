# Pump charge sharing with a fixed dump voltage

The first pump steered the idle source currents into the 0.85 V ladder tap. In the 300 ps pulse charge deck at tt and
ss_hot, the node between each source and its switch jumped from 0.85 V to vctrl at every pulse, so the net charge of
equal up and down pulses was -9 fC at vctrl = 0.5 V and +12 fC at 1.2 V (over 200 ps of static phase error). The dump
node is now driven by a folded cascode follower of vctrl with nfet and pfet input pairs, and the net charge is within
1.5 fC over the window.
