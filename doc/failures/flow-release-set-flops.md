# Release outputs late from the kit's set flip-flops

With the tracking path in the RTL, the routed design's worst setup slack at the slow Liberty corner fell to +0.0017 ns, and with trim_fast held through GAIN's first settle it went to −0.0365 ns (flow bench, development runs). The failing path was the pfd_rst release against its 3 ns bound from the ref_clk pin: 1.28 ns of clock tree, 1.14 ns from the clock of the dfstp_1 that held pfd_rst's reset level, and 0.42 ns of gate and output buffer. The 22 new flip-flops of the window samples and the tracking wait deepened the clock tree, and the set flip-flop is about 0.3 ns slower from its clock than the kit's reset flip-flops.

The reset outputs pfd_rst and div_rst are now stored inverted, as run levels in reset flip-flops, and each output is still one gate after its registers (pfd_rst an OR with the trip flag, div_rst a NAND of the rising-edge and falling-edge run levels). The logic's behaviour is unchanged, and the logic bench's cases and the reset test pass on it. The flow bench then gave +0.192 ns setup slack at the slow corner, +0.1237 ns hold slack at the fast corner and no route violation (development run).
