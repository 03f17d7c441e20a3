# Bias start-up sense load fails the ss model check

The first sense load of the start-up branch was one pfet_01v8 of W = 0.42 um and L = 20 um. At ss_hot the bias
DC deck stopped with a fatal BSIM4 check (Pclm negative) on that device, because the kit's ss parameters for this
geometry bin are invalid. Lengths of 8 um and below pass the check at every corner, and the load is now one
W = 0.42 um, L = 4 um device.
