# Loop bench ran past its time limits

The first `signoff sim` of the loop bench at tt stopped at its 45-minute limit before the 3 µs transient ended,
with three other runs sharing the machine. The transient of about 650 transistors at a 25 ps maximum step takes
about 14 ms a time point, four Newton iterations each, so 3.06 µs needs 45 to 50 minutes of one core; the band
preset before it takes 4 to 5 minutes. In the first whole CI run, tt and ss_hot then finished (3,145 s and
2,931 s), but ff_cold was ended by the bench's own one-hour stop on ngspice: at ff_cold the loop needs about 5.7
Newton iterations a time point instead of 4.2 (250 ns trial decks at tt and ff_cold), so it runs about a third
longer. The stop in the measurement code now only catches a hung run (6 hours), the bench limit is 110 minutes,
and the run time is listed as open against the plan's 15 minutes. A trial with `.options bypass=1` ran 19% faster
but moved the pump's internal bias by 0.13 V in 150 ns at tt, so it was not used.

That landed tree's whole CI run then took about 103 minutes, so the loop bench was rebuilt around the product's
own start. It now runs only as long as the loop model, fitted at the corner first, predicts for settling within
20 ps, plus the 32-cycle lock decision and 20 cycles of margin, and it uses KLU, which gave identical edge times
to 0.01 ps and about 10% less CPU in a 150 ns trial at tt. A trial with a 50 ps maximum step saved about 22% but
moved vctrl by 5.6 mV and the feedback edges by about 50 ps after 250 ns, so the step stays at 25 ps.

With holdpll_ctrl in the loop through d_cosim, and the flow bench sharing the machine, the loops of the first CI run
with the logic took 1,423 to 1,829 s (1,216 to 1,523 s of it the transistor run), and the whole `.ci/run` took
51.4 minutes. The margin after the lock decision is now 12 cycles instead of 20, and the flow runs on one core
instead of two.
