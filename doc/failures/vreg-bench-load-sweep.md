# Regulator bench load sweep ran for minutes

The bench's DC sweep of the load nfet's gate first ran from 0 to 1.8 V. Above about 1.1 V the nfet sinks several
milliamperes, the regulator leaves regulation and every point needs gmin stepping, so the sweep alone ran for more
than two minutes. It now stops at 1.0 V, which still reaches twice the ring's full current at every corner.
