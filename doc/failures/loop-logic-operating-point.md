# The logic's outputs were low at the loop's operating point

The first deck with holdpll_ctrl in d_cosim gave every logic output 0 V at the operating point, although the
Verilog loaded the preset (bias on, pfd_rst high, preset switch on, the band and pump codes) at time zero. d_cosim
sets every output to logic 0 when it is set up and passes the Verilog's values only once the transient runs
(a 300 ns trial deck: an output whose register was loaded high at time zero reached the bridge at 27 ps). With the
bias starting from off, the loop would need about a microsecond before anything could be compared.

The wrapper `benches/loop_ctrl.sv` now sends each output as its change from the preset, and the deck gives each bit
that the preset holds high an inverted dac_bridge, so that logic 0 is the preset's level at the operating point.
`tests/test_loop_logic.py` checks that nothing moves before the first reference edge for two presets.
