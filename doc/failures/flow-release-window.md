# Release outputs within 2 ns of the reference pin

The release outputs pfd_rst, vco_en, cp_en and div_rst were first bounded to leave within 2 ns of the ref_clk pin's edge. In the first development run of the flow they left 2.3 to 2.5 ns after it at the slow Liberty corner (ss, 100 °C, 1.60 V), and the repair could not close the gap (−0.73 ns on div_rst, −0.54 ns on pfd_rst). About 0.95 ns of the delay is the clock tree from the pin to the registers, and 0.7 to 1.2 ns is the registers' clock-to-Q, the set registers (dfstp_1) being the slowest. The bound is now 3 ns, which still puts the release at least 5 ns ahead of the first feedback edge, and the hold side still holds every release at least 0.3 ns after the pin's edge, after the reference has reached the PFD.
