# Fine search's decisions too deep for the reference clock at the slow corner

The first RTL with the fine search took the routed design's worst setup slack to −0.0041 ns at the slow Liberty corner (flow bench, development run). The failing path ran from count_value through sixteen cells into div_rst_rise, and before placement the same kind of path into pre_sel missed by 0.47 ns. Each decision at the end of a count worked out the new count's distance from the target, compared it with the kept count's distance, picked the kept count and then worked out that count's distance or GAIN tap pair again, all in series in front of the next state and the registered outputs. The band search had the same chain before, with 0.24 ns to spare, and the fine search's logic made the routed design about half as large again (2,243 cells against 1,506), which used up the rest.

The count now registers its distance from the target one cycle after the count itself, before count_done, and the kept band's and the fine search's kept counts keep their distances in registers beside them. Each decision picks between results worked out in parallel (the calibration failure, the trim_limit bit and the GAIN tap pair of either count), so no distance or compare stands after another in series. The decisions are the same, each count ends one cycle later, and the logic bench's 44 cases pass on it. The flow bench then gave +0.0707 ns setup slack at the slow corner, now set by the div_rst release against its 3 ns bound, +0.1413 ns hold slack at the fast corner and no route violation (development run).
