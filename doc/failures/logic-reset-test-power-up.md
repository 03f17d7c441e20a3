# Reset test saw unknown outputs before the first clock edge

The first Icarus reset test reported 19 unknown output bits at 1 ns, before any reference edge, although every register of holdpll_ctrl has an asynchronous reset. The testbench declared rst_n with an initial value of 0, so the simulator never saw a falling edge on it and the reset synchroniser kept its unknown power-up value. The testbench now starts rst_n unknown and drives it low at 0.1 ns, as a supply ramp would, and the test reports 0 unknown bits. A copy of the logic with the reset of icp removed reports 224, so the test still catches a register without a reset.
