# div34 first edge with a two-flop counter

A two-flop Johnson counter can't divide by 4 with its output low in reset and its first rising edge on the fourth input edge, because all four states lie on the cycle, so the reset state would have to drive the output high. This was found by enumerating the state sequences, with no corner involved, before any deck was run. div34 uses a third flop as a start flag that holds the counter off its cycle for the first edge in ratio 4, and the next state of the first flop muxes that flag with sel so ratio 3 starts one edge sooner.
