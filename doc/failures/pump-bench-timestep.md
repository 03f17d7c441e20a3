# Pump bench enable run stopped on a time step

The enable deck of the pump bench stopped with "Timestep too small" at the falling edge of a DN pulse, at tt and at
ss_hot, with the trouble reported on the branch of the source that drove the dnb buffer. Each control came from an
ideal PWL source straight on a kit buffer input. Moving the pulse edges did not help, and reltol = 1e-4 cured tt but
not ss_hot. Each source now drives its buffer through 1 kΩ.

After that change the tt run still stopped in the same way at its very last point, 140 ns, which lay on the 10 ns
pulse grid, and the ss_hot run wrote two rows with the same time, which the waveform reader rejects. The run now
ends 1.37 ns past the grid and its vectors are linearized onto the time step before they are written. A later tt
run, with the idle enable toggle added ahead of the pulses, stopped again at a pulse edge; wider input edges did not
help, and a 10 ps maximum step, in place of 20 ps, did. The enable run now uses 10 ps.
