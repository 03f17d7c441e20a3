Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic against the kit's model cards and
Liberty tables. Each row below is a fault that the review could show with a failing case, the fix taken into the
plan, and the test or run that covers it. A second review of the plan and the specification added the rows R1 to R3.
A review of the first transistor loop and a review of the revised plan added the rows R4 to R13. The drawn
oscillator added R14 and R15. A review of the built design added R16 to R20, and a review of the plan's revision
for them added R21 to R25. A review of the ring on its own rail added R26 to R31, and a review of the revision for
drift after the search added R32 to R37, and the slow-cold loop rows added R38 and R39. The rows R27 to R31 belong to the work on the rail's costs and the fast
path and are not in this table yet. "Not yet built" means the part that carries the test does not exist yet, and the item
is listed in ``signoff/pending``.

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
   * - R16
     - The lock flag stays high when the reference stops. ``lock``, the slip samplers and the only exit from
       LOCKED are clocked by ``ref_clk``. The PFD's DN flip-flop stays set, DN runs, vctrl falls to ground and
       the oscillator falls to the bottom of its band (band 11 at tt runs at 0.703 GHz at 0.5 V, 12% low) while
       ``lock`` reads 1.
     - high
     - A watchdog in the feedback domain, cleared by a toggle that the reference domain flips every four
       cycles, trips in ACQUIRE and LOCKED 10 to 14 feedback edges after the last reference edge. It clears
       ``lock``, holds ``cp_en`` low and ``pfd_rst`` high at once, and sets the sticky STATUS bit ``ref_lost``
       when the reference returns. The loop then restarts through the standby exit's realignment and relocks
       without a band search.
     - Logic bench cases: the reference stops in LOCKED and ``lock`` falls within 20 feedback cycles with the
       pump off, the reference returns and the loop relocks, and one missing reference edge does not trip the
       watchdog. A watchdog slip, caught by the logic bench.
   * - R17
     - GAIN measures the slope between the outer taps, but a kept band up to 20 counts off locks well away from
       vmid, where the tuning line is flatter. At ff_cold a band 5.5% fast at vmid (half the 11.1% step) locks
       at 0.69 V with 0.74 of the tap slope, and the crossover at N = 8 falls from 2.43 to 1.87 MHz, under the
       2 MHz limit. The model took the tap slope as linear, so no row saw it.
     - high
     - The pump's ladder gains a bottom (13/36 of vdd) and a top (21/36) tap. GAIN counts on the pair that the
       kept count picks: bottom and mid above 260 counts, mid and top below 252, otherwise low and high. Every
       pair spans 4/36 of vdd, so the count length and the code thresholds stay. The model picks the same pair
       and takes Kvco at the lock voltage from a monotone cubic through seven points of the kept band.
     - Rows loop_bandwidth and phase_margin (model bench, every corner), each the worst over both ratios, both
       ends of the GAIN count error and kept counts at both edges of the search's acceptance.
   * - R18
     - The relock figure can't move. The model's 0.19 µs is the least that its relock can return (two
       synchroniser cycles, 16 lock cycles and one) for any restart offset under 0.5 ns. The offset came from a
       deck without pump, PFD or logic, and the transistor standby exit ran only on the schematic ring, from
       timed sources, with 20 cycles of standby and no droop.
     - medium
     - The standby exit runs on transistors with ``holdpll_ctrl`` in d_cosim and the drawn oscillator at every
       corner, with vctrl moved by the droop of 100 µs of standby at 125 °C from the pump's leakage bench. The
       model's restart run takes the routed logic's slow release delay, and relock is also printed in cycles
       beyond the lock counter's floor.
     - Rows relock_transistor and holdover (standby bench, transistor loop with the logic, every corner).
   * - R19
     - The outp/outn skew is built into the ring. Stage 0 is gated differently in the two rings and not
       coupled, and ring b's nodes carry 3 to 6 fF more wiring. Over the 60 duty samples of a CI run the skew is
       −59 to −120 ps and never changes sign, and outp's own duty is 46.0 to 48.5%. dcbuf hides it, but a
       quadrature ring built the same way would lose a fifth to a third of its quarter period.
     - medium
     - Stage 0 is built and drawn alike in both rings, with coupling at every stage where the start allows it,
       and the rows are mirrored.
     - Built. Both rings carry the same devices on every node pair, stage 0 of each is the same tristate
       inverter with couplers at every stage, and the layout draws the rings as mirror images (worst pair
       wiring difference 0.16 fF, vco configuration). dcbuf's driver is back at 2 to 1. Row output_skew (duty
       bench, 20 samples at every corner, 0.6 and 0.8 GHz), figures in the README.
   * - R20
     - The ring runs from the raw supply. Band 11 at vctrl 1.0 V at tt moves 745 MHz/V, 93% of its frequency
       per volt. In the transistor loop at tt with the logic and the drawn oscillator, a +10 mV supply step in
       lock moved the feedback phase error from −0.9 ps to −388 ps within 90 ns, about 200 times the 2 ps
       random-jitter estimate.
     - high
     - The ring runs from its own regulated rail, a regulator built from the kit's devices with a reference that
       does not follow supply ripple, decoupled by kit capacitors. Its noise enters the noise budget, and its
       dropout holds at 1.71 V.
     - Built. The ring, its select and enable inverters and its output inverters run from ``vring``, made by
       ``vreg`` (pfet pass device, folded error amplifier, 980 pF of decoupling, reference 6/7 of vdd through
       a 120 µs low-pass), and ``railkeep`` holds the ring's current on the rail while the ring is stopped, so
       the start and the standby exit are no load step. Row supply_step (standby bench, every corner), the
       vreg bench's rows, and the regulator's noise as a source of the model's budget.
   * - R21
     - Holdover does not hold. With the reference gone, DN runs from the next feedback edge and the watchdog
       stops the pump only after 16 to 18 feedback cycles. At tt vctrl falls 31 mV every 10 ns, so it ends at
       0.49 to 0.61 V and the held frequency 10 to 12% low.
     - high
     - A fast path in the PFD. While ``lock`` is high, an RC ramp that charges during an unmatched UP or DN
       pulse sets a latch after 1.8 to 3.6 ns over the corners (fast-path bench, development runs). The latch
       holds the PFD in reset, which tristates the pump at its switches, and raises ``hold`` until ``lock``
       falls. A trip with the reference present sends the loop back to ACQUIRE. The planned 1.5 to 3 ns can't
       be met at both ends with one ramp, so the trip row allows 4 ns, and the move that it bounds was 13.4 mV
       at ss_hot against 20 mV (development run).
     - Fast-path bench rows at every corner: the trip time, the vctrl move up to the tristate, no false trip
       with the feedback 1 ns late or early in lock, no pump pulse while held, and hold clear before lock rises
       and after it falls. Row holdover on the standby bench. Logic bench cases with a hold while the reference
       is present and with one missing reference edge. A fast-path slip, caught by the fast-path bench.
   * - R22
     - A symmetric stop state does not start. With both stage-0 nodes held at the same level, the eight-inverter
       loop of the quadrature ring latches, so SEARCH counts zero at every band and the part ends in FAULT. The
       six-node ring would start in phase and leave that mode only by mismatch.
     - high
     - The rings carry the same devices in mirrored places, with ring a's stage 0 held high and ring b's low, so
       the stop state is antiphase. In the quadrature ring the couplers or a start kick make the latched state
       unstable from any start.
     - Built for the six-node ring: ring a's stage 0 is held high by a pfet and ring b's low by an nfet of the
       same size, each node carrying the other polarity's device off. Rows ring_first_edge and
       ring_start_antiphase (duty bench, 20 samples at every corner, and both crossings). The quadrature ring
       is not built yet.
   * - R23
     - A rail reference made from a filtered fraction of vdd follows vdd at DC. A 10 mV supply change during
       100 µs of standby then moves the held frequency by 0.82%, 1.6 times the droop allowance of the relock
       budget.
     - high
     - No row bounds the static pushing, which the loop corrects. The reference either does not follow vdd at
       DC, or the standby case with a supply change is carried. The supply-step row includes a filtered
       reference's slow part.
     - Built with a filtered reference (6/7 of vdd through 6 MΩ and 20 pF, about 120 µs). The standby bench
       steps the supply by 10 mV in lock (row supply_step), and during standby moves the supply by another 10
       mV and the reference by what 100 µs of the low-pass passes, before the exit that row relock_transistor
       judges.
   * - R24
     - The watchdog trips with the reference present. In SEARCH the feedback clock can run near half the
       reference rate, where the sampled toggle stands still for 1/(f_ref/f_fb − 2) edges. Slow and cold at
       N = 8 band 8 gives 51.0 MHz and about 26 edges, past the watchdog's 16, so the part would end in FAULT.
     - medium
     - The watchdog forces outputs only in ACQUIRE and LOCKED. The toggle flips every four reference cycles,
       so any feedback clock above 25 MHz sees each flip. In SEARCH and GAIN the watchdog only marks a loss
       after 32 edges, and a reference lost there restarts SEARCH when it returns.
     - Logic bench cases with the model oscillator at 0.49 and 0.51 of N·f_ref in SEARCH at both ratios (no
       ``ref_lost``, the search completes), the feedback 10% off the reference in ACQUIRE without a trip, and
       a reference stop in SEARCH and in GAIN, each of which returns to SEARCH.
   * - R25
     - The CPU budget is short. The holdpll configuration takes about 222 CPU minutes (46.8 minutes on 8
       cores). The standby bench, seven-point tuning curves and the quadrature variant bring it to about 460 to
       500 CPU minutes, and signoff starts the long loops last. The plan's duty figure was also wrong.
     - medium
     - The budget is rebuilt from measured run times, the loop and standby runs are listed first, and the vco,
       duty and curve runs are cut to what their measurements need. CI stays under 75 minutes with both
       variants.
     - Not yet built. The bench times and the whole-run time of each CI run, recorded in the README, will carry
       it. Listed in ``signoff/pending``.
   * - R26
     - The loop loses lock when the supply or the temperature moves after its search. The rail follows vdd at DC
       through the 6/7 reference, and the ring moves 142.6% of its frequency per volt of rail at tt, so a 56 mV
       sag from the tt lock point takes vctrl to 1.20 V. At a fixed band and vctrl the ring runs 21.8% faster at
       125 °C than at −40 °C at ss, so a part searched at 27 °C loses lock near 95 °C and searches again.
     - high
     - A rail reference that does not follow vdd at DC, a fine trim of the rail with its own search after the
       band search, and a window comparator on vctrl whose tracking steps the trim in LOCKED.
     - Row hold_supply (model bench, every corner, from tuning curves at the other supply). Row
       hold_temperature (model bench, every corner, from searches at −40 and 125 °C and tuning curves at the
       other end, with the trim's range counted). The logic bench's case that ramps the model's temperature from
       −40 to 125 °C and back in lock, with no slip, lock high and the trim code moving (row logic_bench).
   * - R32
     - A 6-bit trim in 0.6% steps cannot cover the drift. A part searched at 125 °C and half a band step slow
       needs +30.7% once at −40 °C, and one searched cold and fast needs −23.7% once hot, about 282 mV of rail
       in all. A slope of the reference cannot take it, since the drift is 22% at ss and 3.6% at ff.
     - high
     - An 8-bit trim in steps of at most 1.25 mV over at least 290 mV. The trim takes the drift, and any slope
       of the reference is only a help.
     - Rows on the trim's largest step, its span and its monotonicity (vreg bench, every corner). Row
       hold_temperature at ss_hot in both directions, worst over both ends of the fine search's residual.
   * - R33
     - Centring at vmid does not restore the margin. vctrl carries 1.21 to 1.30 pF against the 0.45 pF the
       filter was sized for, so the ripple pole sits about 8 times above the zero, where 50° over the
       crossover's spread needs about 16. GAIN runs once while Icp·R is PTAT, so a crossover calibrated hot
       falls by about a third once cold.
     - high
     - The filter is sized again with the measured load, or the load comes down, so that the ripple pole sits at
       least 16 times above the zero. The bandwidth and margin after the temperature has moved are printed.
     - Rows loop_bandwidth and phase_margin (model bench, every corner and ratio, worst over the fine search's
       residual, 50 mV either side of vmid and both ends of the GAIN count error). The model bench prints the
       ripple pole's ratio to the zero and the bandwidth and margin after the temperature has moved across its
       range with the codes kept, which the README gives.
   * - R34
     - The top trim code falls into the regulator's dropout. Slow and cold at 1.71 V the part of R32 needs a rail
       0.135 to 0.142 V under vdd, against a dropout of 0.16 to 0.20 V. In dropout the rail follows vdd at
       240 %/V.
     - high
     - The headroom is budgeted as the dropout plus the top code's trim at 1.71 V and −40 °C.
     - The vreg bench at the top code, with the ring's full current at that rail, and a row on it at the
       slow-cold crossing.
   * - R35
     - The regulator misses the specification's jitter slow and cold: its noise reaches 59.9 nV/√Hz and its
       share 14.0 ps of a 14.2 ps total. Cutting the rail gain instead would multiply the trim's span.
     - high
     - The regulator's noise comes down, or moves below the loop's crossover, and the slow-cold crossing keeps a
       jitter row.
     - Not yet built. The locked row jitter_regulator (model bench, every corner) is listed in
       ``signoff/pending`` with its figures.
   * - R36
     - A ±0.1 V dead band uses up the window. Slow and cold, band 13 at N = 6 has 1.9% of reach left below
       vmid − 0.12 V, and a supply move with 1% of line regulation leaves 0.9%.
     - medium
     - A dead band of ±50 mV (the ladder's 16/36 and 18/36 taps), trim steps of at most 0.3%, and both hold rows
       worst over the dead band's edges and the comparator's offset.
     - Row hold_supply worst over lock points 50 mV either side of vmid (model bench, every corner). Row
       hold_temperature worst over lock points 70 mV either side of vmid, the dead band's edges with the
       comparator's 20 mV offset. Rows vwin_offset, vwin_load and vwin_power (vwin bench, every corner, 20
       mismatch samples).
   * - R37
     - A temperature ramp across the range in 100 ms would take the logic bench about an hour, and a reference
       slope cannot come from one PTAT or CTAT source.
     - medium
     - The tracking wait and the model's reference time constant become parameters and the ramp runs scaled.
       A sloped reference is a weighted sum of a CTAT and a PTAT term, and the relock row at ss_hot runs once.
     - The reference's level at −40, 27 and 125 °C (vreg bench). The rows relock and relock_ss_hot (model
       bench). The logic bench's temperature ramp, scaled by 1/100, its case on the unscaled wait, and its time
       in the README's bench table.
   * - R38
     - Slow and cold the regulator's fold sources sit in triode, its loop crosses at 2 MHz, and jitter reaches
       11.85 ps.
     - high
     - Fold gates on 67 kΩ to vss.
     - Row cross_slow_cold_jitter (model bench).
   * - R39
     - Slow and cold the crossover falls to 1.90 MHz: Icp·R is PTAT, GAIN does not follow it, and codes sat near
       the ladder's top.
     - medium
     - GAIN target 3,800 µA·count, pump ladder 1.4 times higher.
     - Row cross_slow_cold_loop_bandwidth.
