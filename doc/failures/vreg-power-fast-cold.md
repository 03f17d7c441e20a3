# Regulator power above its budget at ff_cold

The vreg bench gives 0.309 mW of the regulator's own power at ff_cold, against 0.3, and 0.276 and 0.267 mW at tt
and ss_hot (schematic, signoff sim at each corner). At ff_cold the ring draws 1.96 mA on band 15 at vctrl = 1.2 V,
far above the 0.8 mA the pass stage was first sized for, and the pass gate's diode carries 1/60 of the pass
current, 33 uA at 1.89 V. A larger mirror ratio lowers that share but also lowers the gate pole at light load,
so it needs the loop's margins checked again at every corner.

## Attempts

Development runs of the vreg bench's load and power decks on the schematic, with a kit nfet at the ring's full
current. The phase margin comes from the loop broken at XMinring's gate.

| Change | Own power ff_cold / tt / ss_hot (mW) | Phase margin ss_hot / ff_cold | Kept |
|---|---|---|---|
| None (the design of 18434a5) | 0.308 / 0.276 / 0.266 | 52° / 50° | |
| 1:100 gate diode (W = 3 µm), with the supply feedforward and the new mirror | 0.281 / 0.255 / 0.250 | 45° / 41°, crossover up to 12.6 MHz at ff_cold, noise 25.7 nV/√Hz at ss_hot | no |
| 1:80 gate diode (W = 3.75 µm), likewise | 0.291 / 0.263 / 0.256 | 49° / 46° | no |
| 1:80 gate diode and XMdrive at W = 12 µm (was 16), which brings the crossover back | 0.291 / 0.263 / 0.256 | 50° / 48.5° | yes |
| and XRg at about 120 kΩ (was 80 kΩ), for the dropout at ff_cold | 0.278 / 0.253 / 0.249 | 50° / 49° | yes |

The gate diode's share of the pass current sets most of the difference between the corners. At 1:80 it carries
24 µA at ff_cold instead of 32 µA, and the narrower XMdrive keeps the loop's gain from vint to the rail where it was.
That pair of changes lifted the dropout at ff_cold from 0.198 to 0.201 V (kit nfet at 1.94 mA), and XRg at about
120 kΩ brings it back to 0.199 V while it saves another 3 µA.

The vreg bench of the kept design gives 0.253, 0.249 and 0.278 mW at tt, ss_hot and ff_cold, and a dropout of
0.183, 0.161 and 0.198 V (regulator schematic, signoff sim at each corner), so the row is met at every corner.
