Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic against the kit's model cards and
Liberty tables. Each row below is a fault that the review could show with a failing case, the fix taken into the
plan, and the test or run that covers it. A second review of the plan and the specification added the rows R1 to R3.
"Not yet built" means the part that carries the test does not exist yet, and the item is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Loop gain spread overruns 2 to 6 MHz. With a strong-inversion bias, Icp·R grows by 24 to 53% at ss_hot,
       which gives a 6.3 to 7.0 MHz crossover and 46 to 49° of margin. The 0.15 pF of vctrl load, left out of C2,
       costs another 5°.
     - high
     - Crossover defined as in Section 2.2.3 of the 1.244 GHz low-power PLL paper. Bias is a weak-inversion beta
       multiplier on res_high_po, so Icp·R is PTAT only. A GAIN step sets the 3-bit pump code. Filter re-centred at
       21 kΩ, 11 pF, 0.3 pF plus load.
     - Rows loop_bandwidth and phase_margin (model bench): not yet built.
   * - DR2
     - Band union too narrow for the corner spread. Sixteen bands 4.5% apart tuning ±6.5% span 2.2×, but covering
       0.57 to 0.84 GHz at ss_hot and ff_cold needs 2.4 to 2.5×.
     - high
     - Union at tt of at least 0.44 to 1.18 GHz (2.7×), largest step 8.5%, each band tuning ±9%.
     - Rows range_low, range_high, band_overlap (vco bench, every corner), met at all three. The vco bench at the
       slow-cold and fast-hot crossings meets them too, but slow and cold the gain falls to 8.7 %/V (open).
   * - DR3
     - The search keeps band 6 but judges cal_fail on band 7's count, so a working part goes to FAULT. A 64-cycle
       count is too coarse.
     - high
     - 256-cycle counts, neighbour recount, cal_fail on the kept band's own count.
     - Logic bench cases at band edges: not yet built.
   * - DR4
     - SEARCH counts a divider held in reset, so the count hangs or reads zero at every start.
     - high
     - Oscillator and divider run in SEARCH with the PFD held. Every count has a timeout. ACQUIRE gives up after
       512 cycles, searches once more, then goes to FAULT.
     - Logic bench cold start, dead oscillator and range-too-low cases: not yet built.
   * - DR5
     - Restart race at standby exit. The divider's reset fell after the oscillator's enable, so div2 could miss the
       first edge and add 1.25 ns.
     - medium
     - div_rst falls on the falling reference edge half a cycle before vco_en rises. Restart budget 2.5 ns.
     - Transistor standby-exit run at tt (``make standby``), figures in the README. Row relock (model): not yet
       built.
   * - DR6
     - The CPU budget left out the duty bench (60 mismatch runs).
     - medium
     - Budget recomputed to about 115 CPU minutes.
     - Bench times of the whole sign-off run, recorded in the README. The first transistor loop runs about 45
       minutes a corner on one core, three times the plan's 15, and is listed as open.
   * - R1
     - The search counts at vmid, but the range rows use the ends of the control window. On slow silicon at
       -40 °C and 1.71 V the fastest band can reach 0.84 GHz at 1.20 V yet run 6.8% slow at vmid, so SEARCH
       reports cal_fail on a part that would lock. Fast silicon at 0.6 GHz has the same conflict.
     - high
     - The vco bench prints the slowest and the fastest band at vmid. The project's own rows ask for at most
       0.624 GHz and at least 0.768 GHz at every corner.
     - Rows search_reach_slow and search_reach_fast (vco bench, every corner), met at tt, ss_hot and ff_cold.
       One vco bench run at ss, -40 °C, 1.71 V and at ff, 125 °C, 1.71 V also meets both (0.807 and 0.479 GHz).
   * - R2
     - After standby the PFD is released on the edge after vco_en, about 0.7 ns late, so it misses that reference
       edge and catches the first feedback edge alone. DN then runs for about 8 ns and pulls vctrl about 0.6 V
       down at 125 °C.
     - high
     - The PFD is released and the pump enabled on the same reference edge as vco_en, before the first feedback
       edge. ACQUIRE entered from STANDBY skips its divider reset.
     - The loop bench and the standby-exit run use this order. The logic that must keep it: not yet built.
   * - R3
     - Pump steps of 8 µA cannot hold Icp·Kvco within ±7%: a gain of 29 %/V asks for 36 µA, and 32 or 40 µA is
       11% off. Two asynchronous counts of 13 over 0.2 V can read 15, leaving Icp·Kvco 22% low and the bandwidth
       at 1.9 MHz at -40 °C.
     - medium
     - Count over at least 1024 cycles in GAIN, use finer steps near-geometric in size, and have the model bench
       report bandwidth and margin at the worst count error.
     - Model bench and logic: not yet built. The pump keeps its 3-bit binary code for now.
