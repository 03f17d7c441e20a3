# Start-up device stayed partly on at ff_cold

With the sense nfet copied from the 1 uA core diode, the bias DC deck at ff_cold showed the start node at 0.75 V
while the core ran, because the pull-up of the sense inverter at -40 C was stronger than the 1 uA sense current.
The start device then injected extra current into the core. The sense device is now an ibn unit that sinks 8 uA
once the output branch runs, and the start node falls below 30 mV at every corner.
