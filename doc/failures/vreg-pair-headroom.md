# Regulator pair left without drain voltage

The first error amplifier was an nfet pair with pfet diode loads, its output straight on the pass mirror's diode.
At tt the pair's tail sat at 0.63 V and its drains at 0.68 to 0.72 V, because the pfet_01v8 diodes drop 1.0 to 1.1 V
and the input pair, at the 1.54 V rail, drops 0.9 V. Both pair devices were in triode, and vring came out 75 mV
above its 6/7 of vdd. The pair now sits under pfet current sources and folds its currents down through common-gate
pfets into an nfet mirror, so its drains stay about 0.3 V below vdd.
