Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic against the kit's model cards and
Liberty tables. Each row below is a fault that the review could show with a failing case, the fix taken into the
plan, and the test or run that covers it. A second review of the plan and the specification added the rows R1 to R3.
A review of the first transistor loop and a review of the revised plan added the rows R4 to R13. The drawn
oscillator added R14 and R15. "Not yet
built" means the part that carries the test does not exist yet, and the item is listed in ``signoff/pending``.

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
     - Rows loop_bandwidth and phase_margin (model bench, every corner, N = 6 and 8, at the worst GAIN count
       error). The GAIN step and its code choice are tested in ``tests/test_model.py`` and by the logic bench.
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
     - Logic bench cases with the target just above and just below a band edge, and the neighbour compare in
       both orders. The model's band-search tests.
   * - DR4
     - SEARCH counts a divider held in reset, so the count hangs or reads zero at every start.
     - high
     - Oscillator and divider run in SEARCH with the PFD held. Every count has a timeout. ACQUIRE gives up after
       512 cycles, searches once more, then goes to FAULT.
     - Logic bench cold start at N = 6 and 8, dead oscillator and range-too-low cases.
   * - DR5
     - Restart race at standby exit. The divider's reset fell after the oscillator's enable, so div2 could miss the
       first edge and add 1.25 ns.
     - medium
     - div_rst falls on the falling reference edge half a cycle before vco_en rises. Restart budget 2.5 ns.
     - Transistor standby-exit runs (``make standby``), figures in the README. Row relock (model bench at
       125 °C, restart offset from the transistor restart run). Logic bench standby-exit order case.
   * - DR6
     - The CPU budget left out the duty bench (60 mismatch runs).
     - medium
     - Budget recomputed to about 115 CPU minutes.
     - Bench times of the whole sign-off run, recorded in the README. The duty bench takes 12 to 37 s a sample;
       the slowest ff_cold samples are over the plan's 30 s and listed in ``signoff/pending``.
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
     - The loop bench and the standby-exit run use this order, and the logic bench checks that the logic keeps
       it (``div_rst`` falls on the falling edge, ``vco_en``, ``cp_en`` and the PFD release on the next rising
       edge, no divider reset in that ACQUIRE).
   * - R3
     - Pump steps of 8 µA cannot hold Icp·Kvco within ±7%: a gain of 29 %/V asks for 36 µA, and 32 or 40 µA is
       11% off. Two asynchronous counts of 13 over 0.2 V can read 15, leaving Icp·Kvco 22% low and the bandwidth
       at 1.9 MHz at -40 °C.
     - medium
     - Count over at least 1024 cycles in GAIN, use finer steps near-geometric in size, and have the model bench
       report bandwidth and margin at the worst count error.
     - The pump has a 4-bit code in steps of at most 10% over 3.6× (pump bench rows). GAIN counts over 1024
       cycles. The model bench prints bandwidth and margin at the worst count error.
   * - R4
     - Enabling the pump moved the shared bias. ``cp_en`` switched the source gates between the rails, ibp rose
       by about 80 mV, the oscillator's floor current halved for 50 to 100 ns and UP and DN differed by up to
       40% just after enable.
     - high
     - The pump's sources stay biased from a local mirror, and ``en`` steers both into the dump node. The
       oscillator's floor has its own leg (``ibv``) from the bias core.
     - Rows pump_enable, pump_enable_ibp and pump_enable_ibn (pump bench, every corner).
   * - R5
     - The preset taps follow vdd, but the benches took them as 0.75, 0.85 and 0.95 V. At 1.71 V the GAIN span
       is 5% short and the search reach at vmid had almost no margin.
     - high
     - Taps are fractions of vdd, and every bench takes them from the corner's supply or from the pump's own
       preset path.
     - Row pump_taps. The vco bench prints search reach and Kvco/f at the corner's taps, and the product start
       reads the taps through the pump's preset switch.
   * - R6
     - The loop bench could not catch a wrong preset or pump code. It set vctrl by ``.ic``, used one code at
       every corner, dropped reference edges without a feedback edge silently and never checked the output
       frequency.
     - high
     - The loop bench starts as the product does. It searches the band at vmid, runs GAIN on counts from
       short frequency runs at the pump's taps, holds vctrl at the vmid tap through the preset switch at the
       operating point, counts unmatched reference edges and checks clk_out against N·f_ref.
     - Rows lock_typical and lock_corners on that start. The fault that swaps the tap decode fails
       loop_bandwidth.
   * - R7
     - Kvco collapses slow and cold. At ss, −40 °C, 1.71 V the floor carried most of each tail current and the
       brake was off, so Kvco/f at 0.8 GHz was 8.7 %/V.
     - high
     - Floor cut to about a quarter of the bias unit on its own leg, vctrl device widened and lengthened.
     - Row kvco_lock at every corner, and the crossing rows cross_slow_cold_* and cross_fast_hot_* (vco bench
       through ``at``).
   * - R8
     - slip changes up to 1.4 ns after the reference edge, inside the capture window of reference-clocked
       flip-flops, and a PFD released before the reference arrives drives UP for a whole cycle.
     - medium
     - slip is sampled on the falling reference edge. The release outputs leave registers clocked by the
       reference, and their delay against the PFD's reference input is to be bounded in the flow's SDC.
     - Logic bench cases for slip 1 ps and 1.4 ns after the edge. The SDC and the flow are not written yet
       (``signoff/pending``), so the release timing is checked only in the transistor loop's own sequence.
   * - R9
     - The first loop bench took 50 to 75 CPU minutes a corner and a whole CI run 69 to 103 minutes.
     - high
     - The loop runs only as long as the model predicts, with KLU.
     - Bench times of the whole CI run in the README.
   * - R10
     - A fixed 1.5 µs run is too short for ss_hot from the vmid tap and too long for the CPU budget.
     - high
     - The run length follows the model's settling prediction at the corner, plus the 32-cycle lock decision
       and a margin, 20 cycles at first and 12 since the logic runs in the loop.
     - Loop bench, every corner; its run length and CPU time are printed and recorded in the README.
   * - R11
     - Holding Icp·Kvco constant leaves the crossover at N = 6 a third higher than at N = 8.
     - high
     - GAIN holds Icp times the count difference, which is Icp·Kvco/N.
     - Model bench at N = 6 and 8. Logic bench case where both ratios with equal Kvco/f pick the same code.
   * - R12
     - Power and spur over the last microsecond of a short run measure acquisition, not lock.
     - medium
     - Power and spur are taken over the lock decision's 32 cycles, and the bench prints the window.
     - Rows power and ref_spur.
   * - R13
     - The GAIN tolerance of ±7% cannot be met. Code rounding, two counts in the difference and the tap span
       stack to about +16/−13%.
     - low
     - The model holds the rows at the worst stack, with each count started 300 cycles after its tap change.
     - Model bench, bandwidth and margin at the worst count error, every corner and both ratios.
   * - R14
     - The drawn ring runs at about half its schematic speed. Each ring node carries 30 to 42 fF of wiring,
       against about 35 fF of devices in band 15 and 2 fF in the schematic's estimate, so band 15 at 1.2 V
       falls to 0.47 GHz at ss_hot with the 0.32 µm ring.
     - high
     - Ring and coupling devices at the minimum length, starved share raised to about 53%, band-bank unit 2.05 µm,
       and a 2.5 µm brake for the slow-cold overlap of the top bands.
     - Row vco_top on the drawn block alone (``signoff/vco.toml``), and every vco, duty, model and loop row of
       the holdpll configuration on the extracted netlist.
   * - R15
     - The drawn band bank's steps are wider than planned. Its largest step near the middle of the window is
       12.7% at tt and 14.4% at ss_hot (CI run), 14.8% slow and cold and 15.6% at ff, −40 °C, 1.89 V with
       resistors and capacitors high (development runs of the vco bench), against the 8.5% of DR2. The search
       accepted a kept count within 12 of 256, so a step above about 9.9% leaves targets that no band reaches
       at vmid. Slow and cold at N = 8, bands 14 and 15 count 241 and 276, and a part that would lock on band 14
       at 0.999 V goes to FAULT (model bench, development run).
     - high
     - The search accepts a kept count within 20 of 256 (7.8%). A target halfway between two bands 15.6% apart
       is 18.5 counts from each, and the handshake can add one more, so 20 is the smallest tolerance that passes
       every measured step. It covers steps up to 16.0%. The tuning tables show that the window pulls a band
       21 counts off to the target at every corner run, except a faster band slow and cold, which comes down by
       only 12.6 counts. The neighbour compare therefore keeps the slower of its two bands when the faster
       counts more than 12 above 256 (``FAST_PULL_COUNTS``) and the slower lies within the tolerance, and
       otherwise keeps the nearer.
     - Model bench at the slow-cold crossing (development run) keeps band 14 at 241 counts and band 12 at 252,
       with cal_fail 0 at N = 8 and 6. Model bench at tt (development run), cal_fail 0 at both ratios. Logic
       bench cases with the target just above and just below a band edge, where the far band now lies past the
       tolerance, the manual band case, the dead oscillator and the range-too-low case. The model's band-search
       tests at 235, 236, 276 and 277 counts. For the keep rule, the model's tests put the faster band 12, 13
       and 19 counts fast against a slower one 1 to 21 counts slow, with the kept band below and above its
       neighbour, and the logic bench case with bands 6 and 7 at 240 and 270 counts keeps band 6 and locks
       (development run, 30 cases, 0 failures).
