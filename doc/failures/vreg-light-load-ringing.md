# Regulator rang with the ring stopped

With the pass mirror's diode alone on the pass gate, the gate pole follows the pass current, and at the 20 uA of
a stopped ring it fell to about 1 MHz, under the loop's crossover. The output impedance peaked at 600 to 1,300 ohms
and the noise density at 100 to 500 nV/rtHz near the peak. A res_high_po of about 80 kOhm from vdd to the gate now
holds the gate pole up at light load, and a 15 uA floor sink keeps the pass current off zero. A capacitor from the
gate to vdd, tried for the gate's rejection of vdd at 10 MHz, lowered the same pole and made it ring again, so it
was taken out.
