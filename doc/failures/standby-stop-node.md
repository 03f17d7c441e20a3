# The standby run's end condition named an unsaved node

The first short run of the standby deck stopped at once with "v(done_src): no such node". The deck ends the run
with `stop when v(done_src) > 0.9`, 250 ns after the logic's wrapper stops the reference, but the control block's
`save` list held only the waveforms that the measurement reads, and ngspice evaluates a `stop when` condition only
on saved vectors. The deck now adds `v(done_src)` to the saved vectors whenever the run has a reference stop.
