# Blocks

Each block is one file, and the reason for each device size is given beside the device.

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | en ibp ibn ibv vdd vss | Weak-inversion beta multiplier on res_high_po with a start-up branch. A pfet W = 4 µm, L = 1 µm on ibp sources the 8 µA unit, an nfet W = 2 µm, L = 1 µm on ibn or ibv sinks it (tt, 27 °C). ibv is the oscillator's own leg from the core |
| pfd | `spice/pfd.sp` | ref fb rst lock up upb dn dnb slip hold vdd vss | Three-state PFD of TSPC flip-flops, 250 ps reset delay through a balanced NAND pair, complementary outputs, slip flag with a 0.49 ns window at tt. In its fast path an RC ramp (res_high_po and cap_mim_m3_1) charges while exactly one flip-flop is set and is cleared when the lagging edge arrives, so it reaches the set level only after an unmatched pulse of 1.8 to 3.6 ns over the corners (fast-path bench, development runs). With lock high that sets a latch, which holds the PFD in reset and raises hold until lock falls |
| cpump | `spice/cpump.sp` | up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vdd vss | Single-ended pump. Code k gives 2.5·1.4^(k>>2)·(1 + 0.1·(k&3)) bias units (19.8 to 70.6 µA at tt) from a local mirror on one ibp unit, with a cascoded down path. The sources stay biased, and en low steers both into the dump node held at vctrl by a follower. pre ties vctrl through a switch to one of five ladder taps (see [Control logic](logic.md#gain-tap-pair)) |
| lpf | `spice/lpf.sp` | vctrl vss | 21 kΩ in series with 11 pF, 0.3 pF across |
| vco | `spice/vco.sp`, drawn by `layout/vco.py` | vctrl band3 band2 band1 band0 en ibv outp outn vdd vss | Two cross-coupled three-stage rings, lightly starved from vctrl with a small floor mirrored from ibv and a pfet brake, 4-bit MIM band bank on all six nodes, each bit node tied to its ring node while its switch is off. Band 15 is fastest. en low stops it with outp low |
| dcbuf | `spice/dcbuf.sp` | inp inn out vdd vss | Differential-to-CMOS converter into the link's clkbuf_16 |
| div2 | `spice/div2.sp` | clk rst q qb vdd vss | Resettable TSPC divide-by-2. qb drives div34 |
| div34 | `spice/div34.sp` | clk rst sel out vdd vss | Static divide-by-3 or 4 (sel high: 4). After reset the chain's first fb edge comes on the N-th oscillator edge |
| holdpll | `spice/holdpll.sp` | ref bias_en vco_en cp_en pfd_rst div_rst pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ratio band3 band2 band1 band0 lock clk_out fb slip hold vdd vss | Top level that joins the blocks, included by the loop decks |
| holdpll_ctrl | `rtl/holdpll_ctrl.sv` | ref_clk rst_n fb slip hold, APB (psel penable pwrite paddr pwdata prdata pready), bias_en vco_en cp_en pfd_rst div_rst pre pre_sel[2:0] band icp ratio lock cal_fail | Control logic clocked by the reference, with its feedback counter and watchdog on fb |
