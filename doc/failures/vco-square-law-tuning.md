# VCO tuning dead below 0.7 V with plain nfet starving

The first oscillator starved each ring stage through an nfet whose gate was vctrl, in parallel with a bias floor. An nfet_01v8 barely conducts below about 0.65 V, so at tt the fastest band moved only 0.8% from 0.50 to 0.675 V while Kvco/f reached 52 %/V at vmid, and the gain would have swung by more than 4x across the lock range (development tuning sweep, tt, bands 0 and 15). A pfet brake from vdd into each tail node, whose gate is also vctrl, was added. It is strong at low vctrl and fades as the nfet takes over, so the gain is spread over the whole 0.50 to 1.20 V window and Kvco/f at vmid is now 28 to 30 %/V in every band at tt.
