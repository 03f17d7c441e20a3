# Logic bench too slow with Python driving every feedback edge

The first cocotb bench woke Python for each feedback edge, each slip change and each reference edge of every wait, and took about 1.5 ms of CPU a reference cycle (8.4 s for one cold start at tt). The cases would have needed about 4 minutes against the 3-minute budget. Python now hands each cycle's feedback edges and slip level to a small SystemVerilog harness that plays them, skips the hand-over on cycles with nothing to play, and waits for a state through an event instead of polling each edge. The loop model's own step (0.36 to 0.63 ms a cycle) is then most of the cost, and the whole bench takes about 2 CPU minutes.
