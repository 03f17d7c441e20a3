# VCO power over budget with 2 x 2 um MIM band units

With 2 x 2 um MIM units (9.2 fF) as the least significant band capacitor, an 8% top band step needs about 115 fF of fixed load on each ring node, and the ring then drew 3.3 to 3.8 mW in every band (development tuning sweep, tt). Power in a ring with constant drive barely depends on the band, so it could only be reduced by shrinking the unit. The unit is now 1.51 x 1.51 um (5.5 fF, still above the 1.0 um minimum MIM width), the ring devices were roughly halved with it, and the oscillator draws 1.33 to 1.37 mW at tt.
