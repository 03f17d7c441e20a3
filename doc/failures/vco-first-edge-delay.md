# VCO first edge late after en

The first outp rising edge followed en by 383 ps (band 10) and 422 ps (band 4) with a three-inverter output buffer, because the ring node a0 falls slowly from vdd (about 6 mV/ps into 100 fF or more) and each buffer stage waited for its threshold (development start-up deck, tt, vctrl 0.85 V). A single output inverter, a faster en_b inverter, wider en series devices and no cross-coupling on stage 0 (which fought the first transition) brought it to about 270 ps. The stopped a0 is now held by an nfet follower at about 1.4 V instead of vdd, so its first fall is short, and the first edge leaves 186 ps after en in band 12 (0.78 GHz) and 211 ps in band 8 (0.62 GHz).
