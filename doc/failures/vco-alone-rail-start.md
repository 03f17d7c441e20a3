# Drawn oscillator alone started on an unloaded rail

The vco_alone bench on the mirrored drawing gave no band 15 frequency at tt: the point ran at 1.152 GHz in the
first half of its hold window and 1.088 GHz in the second, and the bench refused it as still settling. A longer
run of the same deck with vring written out showed the cause. While the oscillator is stopped it draws almost no
current, and with no load the regulator's pass device lets vring rise to 1.796 V, against about 1.54 V in
regulation. Once en rises, the ring discharges the decoupling down towards regulation (1.676 V at 12 ns, 1.559 V
at 25 ns), and its frequency falls with it. The regulator now draws a floor of about 20 uA from vring through a
bleeder device, so the rail stays in regulation with the ring stopped, and the same bench then measures band 15 at
0.891 GHz at tt.
