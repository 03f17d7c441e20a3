# Fast-path move read before vctrl settled

The first fast-path bench ran the locked cycles (feedback 1 ns late, then 1 ns early) and the reference stop in one
transient, with two aligned cycles between them. vctrl was still relaxing from the last 1.4 ns DN pulse through the
filter's 21 kOhm into the ripple capacitor (about 9.5 ns) during the averaging cycle, so the move read +4.6 mV at tt
although the trip's DN pulse lowers vctrl. The bench now runs two decks: the locked cycles alone, and the reference
stop after three aligned cycles from the preset, which reads -8.4 mV at tt.
