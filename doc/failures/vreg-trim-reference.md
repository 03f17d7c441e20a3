# Regulator reference and trim chain

The reference that does not follow vdd, its 8-bit trim and the trim_fast bypass (architecture, section "Revision
for drift after the search") met three problems in development that the first form of the circuit did not show.

## Operating point in a res_xhigh_po chain

The first trim chain was res_xhigh_po, about 13 MOhm to ground and 12.7 kOhm units, inside the reference
amplifier's loop. The regulator's core needs ngspice's gmin stepping for every operating point, and from there
about one code in twenty (tt, ss_hot, ff_cold at -40, 27 and 125 C, 256 codes each) ended in a state with
kilovolts across chain resistors, or 35 V inside the 1.8 um unit segment, which res_xhigh_po's voltage
coefficient admits. Junction clamps on the chain's nodes, node sets on vring and vref, a chain of longer units
and a single-segment filter resistor each removed some of these states and not all. With linear resistors in the
chain every code converged at every corner, so the chain is now res_high_po, 8.35 MOhm and 8.97 kOhm units,
whose model is linear. The filter's res_xhigh_po is outside the loop, as before.

## The bias current follows vdd

ibp's current rises 23 to 38 %/V with vdd (the core 12 %/V, the ibn and ibp legs the rest), so a reference made
of that current through a resistor followed vdd at about 0.16 V/V and moved the rail 29 mV from 1.71 to 1.89 V.
XRline and the XMline mirror take a current that rises with vdd out of the PTAT leg, which brings the move to
-2.7 to +1.6 mV at the corners (development runs, code 128). The cancellation holds at the corners' own
temperatures, where the bias's slope is 28 to 30 %/V; slow and cold it is 37.5 %/V. A bias whose current does not
follow vdd would remove the need for it.

## Heads of the units

Each res_high_po has a head of about 680 Ohm with no temperature coefficient, against a body of +0.51e-3/K. At the
carry from code 127 to 128 seven heads change place with one, so the step grows cold and shrinks hot. The
segments carry 300 Ohm more than their units, which keeps the largest step at 1.19 to 1.26 mV and the smallest at
0.86 to 1.04 mV (development runs, all 256 codes at the three corners and at -40, 27 and 125 C).

## Start-up and settling

The chain's 10 MOhm and its parasitic capacitance (about 0.75 pF on fb) delay fb against dac by microseconds.
With a 2 pF Miller capacitor and a 2 uA tail the amplifier overshot to vdd after en rose, and the bypass, whose
gate rose on a plain RC from en, had already opened, so vref stayed at 0.06 to 0.1 V and the start failed
(vreg bench at tt). With 1.8 pF across the chain, a 1 pF Miller capacitor, a 4 uA tail and the bypass held by an
inverter for about 7 us, the rail reaches 1% of its final value 3.2 us after en at tt, and settles about 8 mV high,
which the filter then takes back over its 120 us (development run of the start deck). The start row (2.5 us) is not
met yet, and the step response has a tail of several microseconds from the chain's distributed capacitance, which
also slows the rail's settling after a code step with trim_fast high. A chain of lower impedance, or the trim as
binary current sinks on fb with a fixed feedback network, would shorten it.

## Noise below 200 kHz

The vreg bench at tt gives 29.4 nV/√Hz as the largest density of vring from 100 kHz to 50 MHz, at 100 kHz, against
19.0 for the design with the 6/7 divider, and 471 nV/√Hz at 10 kHz. Above 300 kHz the density is that of the old
design (15.4 nV/√Hz at 1 MHz). The reference's own noise at dac is about 3 µV/√Hz, flat, ahead of the 1.3 kHz
filter. Pair, loads and output stage of the reference amplifier four times larger in both dimensions, and the
bandgap mirror and line mirror likewise, lowered it only to 27.9 nV/√Hz at 100 kHz (development run of the noise
deck), so most of it comes from elsewhere, such as the chain's 2.7 MOhm at fb times the gain of 1.34, or the bias
current's own noise through the 260 kOhm of XRbg. The vreg_noise row is not met.
