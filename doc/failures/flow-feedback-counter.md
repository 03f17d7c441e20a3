# Feedback counter too slow for the fb clock at the slow corner

The fb clock is constrained at 3.2 ns, which is band 15 at the top of the control window at ff_cold (1.692 GHz, extracted) divided by 6, with 10% margin. In the first development run of the flow, Yosys mapped the counter's increment onto the kit's half adders, and their ripple of twelve ha_1 cells made the path from fb_count[0] to fb_count[10] 6.2 ns long at the slow Liberty corner (ss, 100 °C, 1.60 V), a slack of −3.46 ns before placement. The flow now leaves the adders to ABC (an empty ADDER_MAP_FILE) and lets the repair size cells across footprints (MATCH_CELL_FOOTPRINT = 0), which brought the routed slack to −0.18 ns. A later run through `signoff sim` on a tree whose only RTL change was CAL_TOLERANCE_COUNTS (12 to 20) gave −0.67 ns, because ABC mapped the same counter differently, so the margin left to the flow is not dependable.

What remains is in the RTL. The all-ones test that stops the count and the increment's carry share one AND chain over all twelve bits, and ABC maps it about ten gates deep, so the logic alone takes 2.15 ns at the slow corner, from fb_count[5] to fb_count[2], against about 1.97 ns left after the register's clock-to-Q (0.73 ns), its setup (0.28 ns), the 0.2 ns uncertainty and the tree's skew. A counter whose low four bits step on every edge and whose top eight bits step on a carry registered one edge ahead, with the top byte's all-ones test also registered, gave +0.28 ns setup and +0.14 ns hold slack with no route violation in a trial run of the whole flow on a copy of the present RTL (+0.20 and +0.14 ns on the RTL before the tolerance change), and counted the same as the present counter over 400,000 random feedback edges in Icarus, saturation included. The RTL now has that counter. The flow bench on it gave +0.281 ns setup slack at the slow corner, +0.144 ns hold slack at the fast corner and no route violation (development run of this tree), and the logic bench's 29 cases pass on it.
