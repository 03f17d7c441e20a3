# Ring rail at 0.87 V in three mismatch samples at ff_cold

In the CI run of 18434a5, three of the 20 duty samples at ff_cold (11, 12 and 14) gave no duty: their band-0 run
found "0 rising edges after 4 ns". Its waves show vring at 0.867 to 0.870 V for the whole run, against 1.620 V in
the band-6 run of the same sample and deck, so the ring never started. The band-0 run begins with a new operating
point after the band bits change, and its solve ended on this state in spite of the `.nodeset` of vring and
`xvreg.vref` at 6/7 of vdd that the rail keeper's operating-point note added.

The vreg bench's start-up from en reaches 1.62 V at ff_cold in 0.66 µs, and no run of the loop or standby bench
showed the state. A development run of sample 11's own deck with an explicit `op` before its band-0 transient gave
vring 1.6246 V, and a 400 ns transient from there ran the ring with the rail within 1.4 mV of it. So the state
comes from the transient's own operating-point solve.

## Cause and fix

It is not a state of the regulator. When ngspice's gmin and source stepping both fail, its last fallback runs the
circuit as a transient from the start for 10 µs by default and takes the end as the operating point. With en high
from time zero, the reference's low-pass (6 MΩ into 20 pF, 120 µs) is not bypassed, so it has charged only part
of the way, and the regulator holds vring at that reference. A development run of the vco bench's deck at ff_cold
(band 14 at vctrl 0.85 V, the state recurred there) printed vring 0.8645 V, the filtered reference 0.8644 V and
the unfiltered tap 1.5931 V at time zero, with source stepping failed. The same deck with `optran 1 1 1 5u 2m 0`,
so that the fallback runs 2 ms in 5 µs steps, gave vring, the reference and the tap all at 1.620 V.

Every deck that holds the regulator and takes an operating point with en high now sets that fallback
(`OP_BY_TRANSIENT` in `meas/ngspice.py`). The oscillator decks that run many analyses of one circuit (the vco,
duty and rail-gain decks) also start each analysis from node sets taken from one operating point of their own
circuit (`prime`), which saves most of ngspice's gmin and source stepping. Sample 11's deck of that CI run,
primed, ran its band-0 and band-6 transients with vring at 1.623 to 1.625 V.
