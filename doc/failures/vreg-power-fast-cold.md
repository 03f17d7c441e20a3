# Regulator power above its budget at ff_cold

The vreg bench gives 0.309 mW of the regulator's own power at ff_cold, against 0.3, and 0.276 and 0.267 mW at tt
and ss_hot (schematic, signoff sim at each corner). At ff_cold the ring draws 1.96 mA on band 15 at vctrl = 1.2 V,
far above the 0.8 mA the pass stage was first sized for, and the pass gate's diode carries 1/60 of the pass
current, 33 uA at 1.89 V. A larger mirror ratio lowers that share but also lowers the gate pole at light load,
so it needs the loop's margins checked again at every corner.
