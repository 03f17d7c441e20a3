# Supply step moved the feedback phase through the regulated rail

The standby bench gave 58.5, 71.0 and 27.0 ps of feedback phase excursion after the 10 mV supply step in lock at
tt, ss_hot and ff_cold (CI run of 18434a5, extracted oscillator), against 20 ps. The vreg bench put the rail's
rejection of vdd at only -21 to -22 dB from 100 kHz to 10 MHz, worst near 10 MHz.

## Cause

A development deck with the regulator, the bias unit, the rail keeper and the extracted ring on band 11 at
vctrl = 0.85 V (0.796 GHz, tt) stepped vdd by 10 mV with a 100 ps edge and compared the ring's edges with those of
the same deck without the step. vring rose by up to 0.42 mV for about 50 ns, and the free-running ring gained
29.7 ps in the first 75 ns. With the rail held by a source at its nominal value the ring gained only 5 to 7 ps,
from the bias unit's ibv, which rises by 3.3 mV at the step and settles over about 75 ns. So the rail carried most
of the excursion.

The rail's error comes from the integrator. After the step the pass device carries more current through its
output resistance at the same gate voltage, so vint must settle about 0.4 mV lower (0.65 mV with a kit nfet
sinking 1.8 mA), and the only way to get there is for the pair to integrate the rail's error on the 20 pF of
XCint. The error's time integral is then about the 20 pF times the change of vint over the pair's
transconductance. With the kit nfet load, 14 to 23 pV·s came out in the first 100 ns at the three corners. In
the first nanoseconds vint even rose by 1 mV, as foldb's share of the fold's common-mode disturbance reaches vint
at once while folda's share waits on the slow mirror.

A standby run at tt with a first form of the fix below (1 pF from vdd to folda alone, the mirror, gate diode and
keeper unchanged, extracted oscillator) gave 45.6 ps. Its feedback phase errors show a second cause. The locked
start begins with the ring stopped, and the rail keeper drew 83 to 111 µA less than the ring near the locked bands
(development runs on band 11 at tt, 14 at ss_hot and 6 or 7 at ff_cold). When the ring started, vring
fell by 1.4 to 2.8 mV and came back over about 150 ns, so the phase error was still drifting when the step came,
from -8.7 ps at reference edge 9 to -39.4 ps at edge 16 (the bench's drift figure was -18.5 ps). The excursion is
taken from the mean of edges 9 to 16, so it carried that drift as well as the step's own move, about 15 to 20 ps.
The error reached -68.1 ps at edge 23 and settled near -50 ps.

## Attempts

Development runs on the schematic regulator with the bias unit and a kit nfet load at the ring's full current,
a 10 mV, 100 ps vdd step, unless the row names the ring deck. The phase margin comes from the loop broken at
XMinring's gate.

| Change | Rail after the step | Loop and noise at ss_hot | Kept |
|---|---|---|---|
| None (the design of 18434a5) | peak 0.48 mV at 25 ns, 16.9 pV·s in 100 ns at tt; ring deck +0.42 mV, ring 29.7 ps ahead at 75 ns | phase margin 52°, noise 24.6 nV/√Hz | |
| XCint at 10 or 5 pF | same 0.58 to 0.64 mV peak in the first 30 ns, then an undershoot | | no |
| 1 to 2 pF MIM from vdd to the mirror node | peak 0.20 to 0.35 mV, but later (40 to 45 ns) | the mirror's pole falls near the crossover: margin 41°, noise 59 nV/√Hz at 2 pF | no |
| 1 to 2 pF MIM from vdd to folda | peak 0.12 to 0.17 mV, PSRR -29 dB; standby bench 45.6 ps at tt with 1 pF (extracted oscillator) | margin 48°, noise 29 nV/√Hz: folda's extra load turns the fold's common-mode noise into a difference | no |
| as above, with the same MIM from foldb to vss | peak 0.09 to 0.13 mV | margin 44°, noise 27.7 nV/√Hz, the slow mirror | no |
| a separate 1:4 nfet mirror from a 1 µA diode, fed by a MIM from vdd, into vint | peak 0.11 to 0.30 mV | -5.5 mV offset at no load, 39 nV/√Hz at 100 kHz from the small devices' flicker | no |
| 0.5 pF MIM from vdd to folda and from foldb to vss, mirror at W = 4 µm, L = 6 µm (was 6 and 8), 1:80 gate diode, XMdrive at W = 12 µm | peak 0.11 to 0.13 mV, 2.9 to 4.3 pV·s in 100 ns at the three corners, PSRR -33 to -35 dB; ring deck within ±0.09 mV, ring 8.4 ps ahead at 75 ns | margin 50°, noise 23.7 nV/√Hz | yes |
| XRg at about 120 kΩ (was 80 kΩ), as the 1:80 diode and the narrower XMdrive had lifted the dropout at ff_cold to 0.2012 V | dropout 0.1989 V at ff_cold (kit nfet at 1.94 mA) | margin 50°; 30° at 50 µA, where the base design had 33° | yes |
| Rail keeper's pull-up and direct copies 7% wider | at the standby bench's locked bands (11 at 0.857 V, 14 at 0.712 V, 6 at 0.887 V) the keeper is 2, 26 and -30 µA from the ring instead of 87, 92 and 83 µA short; the start's dip 0.15, 0.69 and 0 mV instead of 1.78, 2.37 and 1.43 mV; standby bench 17.9, 22.9 and 35.8 ps | the vco bench slow and cold (CI run of b8802e7) stops on band 0 at 1.20 V still settling (0.2659 then 0.2686 GHz), where the wider keeper draws more than the slow ring | no |

## Fix

XCff, 0.5 pF of MIM from vdd to folda, puts the integrator's new charge in through the mirror at the step, with
the sign that lowers vint, so the rail no longer has to carry the error while the pair integrates it. XCbal, the
same MIM from foldb to vss, keeps the fold's two sides alike for common-mode currents. The mirror is now W = 4 µm,
L = 6 µm, whose pole sits well above the crossover and whose lower transconductance also lowers its noise.

The wider rail keeper is not kept. It matched the keeper to the ring on the locked bands, but it draws more than
the ring on band 0, whose capacitors slow the ring, and slow and cold the rail then settled too slowly after the
start for the vco bench's check. A band count taken while the ring still drifts by 1% would mislead the band
search, so the keeper stays at the sizes that match the ring over all bands. The figures of the built design are
below, from `signoff sim` at each corner with the extracted oscillator.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| `supply_step_ps`, row ≤ 20 | 45.0 | 58.4 | 13.7 | standby bench |
| `supply_step_drift_ps` | -16.3 | 1.3 | -2.4 | standby bench |
| `relock_us`, row ≤ 1 | 0.180 | 0.190 | 0.380 | standby bench |
| `holdover_mv`, row ≤ 20 | 14.1 | 8.7 | 7.0 | standby bench |
| PSRR worst from 100 kHz to 10 MHz (dB), was -21.7, -21.9, -21.2 | -34.5 | -33.5 | -34.3 | vreg bench, regulator schematic |

The row is still missed at every corner. With the wider keeper it was met at tt (17.9 ps) and came to 22.9 ps at
ss_hot and 35.8 ps at ff_cold, so most of what is left comes from the locked start, not from the step. The
paragraph below was written from the runs with the wider keeper.
The rail now hardly moves: at tt vring stays within 0.4 mV from the locked start to the step, and the
step itself moves the phase error by only about 4 ps. What is left is the locked start. In the first two
reference cycles vctrl rises by 7 mV at tt and 26 mV at ss_hot, the ring runs fast and the phase error reaches
-77, -144 and -68 ps at edge 5 (tt, ss_hot, ff_cold). It has not settled by the step at edge 16, so the
excursion from the mean of edges 9 to 16 is mostly that settling. A development deck with the filter in place of
the vctrl source and the ring on band 14 at ss_hot shows the kick without the pump. 5 ns after the ring starts,
vctrl stands 37 mV high on C2, and 51 mV high with the keeper's tail copy taken out, so the kick comes from the
ring's own start and the tail copy already takes back part of it. In the same deck vctrl still stood 8.4 mV high
65 ns after the start, and the ring's stop took 9.5 mV back. Before the keeper was widened, the rail's dip at the start
slowed the ring and hid part of the kick, most at ff_cold. The next step is to take the ring's start charge off
vctrl. A 72 fF MIM from vctrl to the keeper's inverted enable cancelled the kick's peak on C2 in that deck, but
left vctrl 18 mV low 65 ns later, so it needs sizing against the pump and a standby run at each corner for the
relock and the holdover before it can go in.
