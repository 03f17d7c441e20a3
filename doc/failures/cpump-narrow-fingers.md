# Pump code fingers too narrow

The first 4-bit pump set its fine step with pfet fingers of W = 0.8 and 1.6 µm beside an 8 µm base, and its down
mirror with a 2.25 µm diode under an 18 µm source. In the first pump bench run at tt (schematic), code 1 was 20.6%
above code 0 instead of 10%, code 3 gave 26.9 µA against 24.2 µA at code 4, so the code was not monotonic, and DN
was 27% above UP. The kit's pfet carries about twice the current per micron at W = 0.8 µm as at 8 µm, and the nfet
about 10% less at 2 µm than at 18 µm.

Every ratio inside the pump is now set between devices of 8 µm or more, except the two fine fingers, which are nfets
of 2.16 and 4.24 µm sized from their measured current density. The next pump bench run at tt read a 3.6% worst code
error and a monotonic code.
