# PFD output skew between up and upb

With the first output stage (pass gate 0.84/1.26 um, complement inverter 1.26/0.64 um) upb fell 24 ps after up rose and rose 35 ps after up fell at tt in the quick deck, because the inverter into its 7 fF load was slower than the pass gate. The pass gate was cut to 0.42/1.26 um and the inverter raised to 2.52/1.0 um, which brings the skew within 2 ps at tt, 8 ps at ss_hot and 4 ps at ff_cold.
