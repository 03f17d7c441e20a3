# Rail sagged when the ring started

On the ring bench the rail fell 130 mV when the oscillator started from the stopped state and took more than
0.4 us to come back, so both band cases were counted unsettled. The fold sources (26 uA) were smaller than the
pair's tail (36 uA), so one side of the fold emptied in the step, and at 1.71 V the sources ran out of drain voltage
under common gates that needed 1 V of vsg. The fold sources are now 46 uA against a 44 uA tail, the common gates are
four times wider, and the integrating capacitor is 20 pF instead of 40 pF. A 1.3 mA load step from no load now dips
46 mV and is back within 1 mV after about 0.28 us at tt (development runs on the schematic with a kit nfet load).
