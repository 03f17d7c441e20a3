# Regulator started slowly with the trim reference

With the trim chain and the timed bypass of the reference's low-pass, the vreg bench read 2.97 to 3.25 µs from en
to vring within 1% at tt, ss_hot and ff_cold (row 2.5 µs), and at ss_hot it counted the top-code case under the
running ring as unsettled.

## Cause of the slow start

The start meets three things in turn.

1. The bypass switch alone, a few kΩ, put the 20 pF filter capacitor on the reference amplifier's output, and the
   amplifier rang on it. dac overshot by about 70 mV and swung for 2 to 3 µs.
2. The amplifier holds fb at bg, so after the slew the charge on XCf can only change through the chain's 2.8 MΩ at
   the search code, a time constant of about 5.5 µs. Where XCf and the capacitance on fb (the seven switches that
   are on and Rgain's end) divide dac differently from the chain, dac keeps a tail of that length. With 1.8 pF the
   tail was 7 to 14 mV high when the bypass opened, about 6 µs after en, and the filter then held that error on
   vref for its 120 µs.
3. The output stage pulled dac down with 3 µA only, so at ss_hot the overshoot at the end of the slew took about a
   microsecond to come back.

The earlier attempt (XCf 2.2 pF, 10 kΩ in series with the bypass, XCint 10 pF) read 1.95, 2.07 and 1.87 µs. The
bench then took the final value from the last 0.4 µs of its own 4 µs run, and there the rail was still 21 to 30 mV
under its operating point, where the open bypass left it. So the rail had not reached 1% of its operating point at
all. XCint at 10 pF also raised the noise peak at the loop's crossover to 31.3 nV/√Hz at tt and 40.2 nV/√Hz at
ss_hot, from 29.4 and 31.3 nV/√Hz at 100 kHz.

## Cause of the unsettled case at ss_hot

At code 255 and 1.71 V the pass device has 65 mV across it and works in triode, so the loop's gain is low, and the
integrator takes the 0.2 mA between the keeper's current and the running ring's back slowly. With 20 pF on XCint the
period means moved 0.92 mV in the late window, more than the 0.91 mV early. A smaller XCint makes this tail
quicker, but it moves the zero up and peaks the noise near the crossover unless XRz grows with it.

## Attempts

Start-up here is measured against the rail's operating point at the same load, in 20 µs runs of the bench's start
deck (development runs on the schematic). The figures in the ring columns are the ss_hot top-code case.

| Change from 419ccfd | Start-up tt, ss_hot, ff_cold (µs) | Notes |
|---|---|---|
| 10 kΩ bypass resistor, XCf 1.8 pF | 2.89, 6.16, 2.51 | rail 7, 14, 7 mV high after the bypass opens |
| 10 kΩ, XCf 2.2 pF, XCint 10 pF (earlier attempt) | more than 20 at every corner | rail 21 to 30 mV low at 4 µs |
| 10 kΩ, XCf 1.92 pF | 1.85, 1.97, 1.70 | overshoot 13.6 mV at ss_hot, 1.3 mV inside the band |
| 10 kΩ, XCf 2.05 pF | 4.64, 2.17, 3.51 | rail 9 to 12 mV low |
| 5 kΩ, XCf 1.92 pF | 1.91, 2.41, 1.30 | rings |
| 20 kΩ, XCf 1.92 pF | 2.84, 2.96, 2.56 | vref lags dac |
| 10 kΩ, 1.92 pF, output stage 6 µA | 1.90, 2.02, 1.74 | overshoot 5.9 mV at ss_hot |
| as above, first-stage tail 6 µA | 1.75, 1.87, 1.56 | kept |

| XCint, XRz | Ring, early then late (mV) | Noise, largest (nV/√Hz) tt, ss_hot |
|---|---|---|
| 20 pF, 5 kΩ | 0.91, 0.92, unsettled | 29.1, 31.1 |
| 10 pF, 5 kΩ | 1.44, 0.54 | 31.3, 40.2 |
| 15 pF, 5 kΩ | 1.13, 0.87 | 29.1, 31.1, peak of 30.3 at 5 MHz at ss_hot |
| 15 pF, 6 kΩ | 0.95, 0.79 | 29.1, 31.1, kept |

## Fix

XRbypass, about 11 kΩ, isolates the filter capacitor from the amplifier. XCf is 1.92 pF, which leaves a tail of 1 to
3 mV at the three corners. The first-stage tail and the output stage run at 6 µA, which speeds the slew and pulls
the overshoot back. XCint is 15 pF with XRz at about 6 kΩ, which keeps the zero near 1.8 MHz and makes the tail near
dropout quicker. The vreg bench now measures the start against the rail's operating point at the same load, so a
tail longer than its run counts. The bench reads (`signoff sim` on the schematic, with the oscillator of 419ccfd as the load; the CI run of 0fc11c1
with the new oscillator gives the same start-up):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start-up (µs), row ≤ 2.5 | 1.75 | 1.88 | 1.57 |
| top-code case, early then late (mV) | 0.29, 0.13 | 0.97, 0.77 | 0.22, 0.06 |
| noise, largest (nV/√Hz), row ≤ 20 | 29.07 | 31.03 | 29.06 |
| own power (mW), row ≤ 0.3 | 0.266 | 0.272 | 0.277 |

XCf matches the chain at the search code and the three corners only. At tt and -40 °C the rail is still 11 mV under
its operating point when the bypass opens and enters the 1% band 4.5 µs after en (4.8 µs for 419ccfd,
never for the earlier attempt). A smaller XCf (1.86 pF) brings that to 2.25 µs but takes ss_hot to 2.8 µs, so the
tail's spread over process and temperature is wider than one XCf can cover. A chain of lower impedance or smaller
switches would shorten the tail itself.

Slow and cold (ss_hot at −40 °C) the fix leaves the regulator unsettled. In the CI run of 0fc11c1 the three band
cases under the running ring still move 2.5 to 3.7 mV late in the run, more than early, the start-up ends 16 mV
under the operating point at 4 µs, and the noise peaks at 58.8 nV/√Hz. 419ccfd showed two of those cases unsettled.
No row judges the start or the settling at that crossing, so nothing fails, but the logic's BIAS wait of 5.12 µs
is the only margin there. Its cause has not been looked for yet. The pass device has about 0.21 V across it at
code 128 there, and the next work on the ring rail's costs has to take it.
