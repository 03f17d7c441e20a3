# Pump switches dropped too much

The first steering switches (pfet W = 2 um, nfet W = 1 um, L = 0.15 um) dropped 0.15 V at 40 uA in the pump DC
deck at tt, which took the down sources below 0.4 V at vctrl = 0.5 V and the up sources into triode at 1.2 V.
The switches and their dump twins are now W = 8 um (pfet) and W = 4 um (nfet), which drop about 40 mV.
