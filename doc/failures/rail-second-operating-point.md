# Ring rail at 0.87 V in three mismatch samples at ff_cold

In the CI run of 18434a5, three of the 20 duty samples at ff_cold (11, 12 and 14) gave no duty: their band-0 run
found "0 rising edges after 4 ns". Its waves show vring at 0.867 to 0.870 V for the whole run, against 1.620 V in
the band-6 run of the same sample and deck, so the ring never started. The band-0 run begins with a new operating
point after the band bits change, and its solve ended on this state in spite of the `.nodeset` of vring and
`xvreg.vref` at 6/7 of vdd that the rail keeper's operating-point note added.

The vreg bench's start-up from en reaches 1.62 V at ff_cold in 0.66 µs, and no run of the loop or standby bench
showed the state. A development run of sample 11's own deck with an explicit `op` before its band-0 transient gave
vring 1.6246 V, and a 400 ns transient from there ran the ring with the rail within 1.4 mV of it. So the state
comes from the transient's own operating-point solve. The 23.5 ns of the CI run is too short to tell whether the
regulator, loaded by the rail keeper near dropout, holds a second stable state at about 0.87 V that a real part
could power up into. The next step is a long transient from that state and a DC sweep of the regulator's open loop
around it. The duty_cycle row is listed in `signoff/pending` until then.
