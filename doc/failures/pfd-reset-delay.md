# PFD reset delay too long

The first reset delay line (three inverters at L = 0.35 um after the first one) put 360 ps between the rise of up and the rise of the shared reset, so the minimum up/dn pulse was 513 ps at tt in the quick deck. The three stages were shortened to L = 0.25 um, which gives 250 ps from up to reset and a 415 ps minimum pulse at tt.
