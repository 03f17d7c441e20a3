# Band-bank bit node paths that loaded the ring

Each off bit node needed a DC path. A 0.4 µA sink to vss from ibv (nfet 0.42 µm by 4 µm) on every bit node slowed
band 15 at vmid from 0.899 to 0.769 GHz at ss_hot, and band 0 by 1% (development tap sweep, ss_hot). The sink pulled
the floating node below ground on each cycle, so the off switch conducted in reverse and part of the bank stayed
connected. The long gate also coupled the node to ibv while the sink was in its linear region.

A device across each capacitor, from the ring node to the bit node and gated by the band bit, carries no signal
current because both plates move together. At 0.42 µm by 1 µm it still cost band 15 a further 23% at ss_hot through
its own gate capacitance to the band line. The path is now the smallest device (0.42 µm by 0.15 µm), which slows
band 15 by 8% and band 0 by 1% against no path at all. The search reach at ss_hot keeps about 8% of margin with it.
