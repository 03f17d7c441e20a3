# Benches

Every bench is a Python script under `benches/` that `signoff` runs at each corner of `signoff/holdpll.toml`. It
prints the figures that the rows judge. You can run one bench at one corner with
`signoff sim signoff/holdpll.toml BENCH --corner tt`, which writes `build/signoff/holdpll.sim.BENCH/`.

| Bench | Script | What it prints |
|---|---|---|
| vco | `benches/vco.py` | 16 bands by 5 vctrl points (0.50 to 1.20 V) through dcbuf into the clkbuf_16 and 200 fF: `fmin_ghz`, `fmax_ghz`, `overlap_pct`, the largest band step. Then at the preset taps of the corner's supply: the slowest and fastest band at vmid, and Kvco/f at the 0.8 GHz lock point |
| vco_alone | `benches/vco_alone.py` | Band 15 at vctrl 1.2 V on the drawn oscillator alone, in `signoff/vco.toml`: `fmax_ghz` |
| pump | `benches/pump.py` | Every code over the window: `icp_error_pct` against its ratio times the bias unit, `icp_monotonic`, `mismatch_pct`. The first cycle after enable against settled, `ibp_step_mv`, `ibn_step_mv`, the five preset taps and the unused selects 5 to 7 against their ladder fractions (`tap_error_mv`), `leakage_na` in tristate |
| vwin | `benches/vwin.py` | For each mismatch sample, the window comparator against the pump's ladder taps in lock: `offset_mv`, the larger trip point less its own tap of the two comparators from a slow vctrl ramp up and down through each tap, `load_ff`, the charge vctrl holds on it per volt as a cycle average, `kickback_fc`, the largest charge it moves on vctrl within a cycle of a decision, `power_uw` at vmid and outside the window, and `ladder_ua`, the ladder's current in lock (see [Window comparator](blocks.md#window-comparator)) |
| duty | `benches/duty.py` | For each mismatch sample, the bands nearest 0.6 and 0.8 GHz at vmid, each run started from the enable: `duty_pct` at the clkbuf_16 output with 200 fF on it, `duty_dcbuf_pct`, `skew_ps` of outp against outn, `f_ghz`, and over both runs the worst `first_edge_ps` (en to outp's first rise, the run farthest from 150 ps) and `start_skew_ps` (outp's first rise less outn's first fall, the run of largest magnitude) |
| model | `benches/model.py` | Product start, pump current and mismatch at the lock vctrl, filter values, leakage, restart offset, ISF and `.noise`; then `bw_mhz` and `pm_deg`, each the worst over both ratios, both ends of the count error, and the kept band and bands at the slow and fast edges of what the search can keep (see [Loop model](model.md#gain-at-the-lock-point)), `jitter_ps`, `relock_us`, the hold figures `supply_hold_pct` and `temperature_hold_pct` with the bandwidth and margin after the temperature moves (see [Loop model](model.md#hold-after-a-temperature-move)), and the unbound figures, among them the ring's gain from its rail `kring_ghz_per_v` and the regulator's share of the jitter `jitter_vreg_ps` |
| loop | `benches/loop.py` | The model bench's fit at N = 8, then the transistor loop with `holdpll_ctrl` in d_cosim from that start, then the model on the same start: `locked`, `power_mw`, `spur_dbc`, `static_phase_error_ps`, `step_error_pct`, the window, `clk_out_ghz`, `missing_fb_edges`, `logic_lock`, `logic_lock_cycles`, `logic_release_order`, `bridge_error_ps`, `logic_reversals` |
| logic | `benches/logic.py` | The cocotb cases around the model on Icarus, on a build with the tracking wait at 1/100 of the logic's default and, for the cases named `unscaled_`, on one with the default, and the Icarus reset test: `failures`, `reset_unknowns` |
| flow | `benches/flow.py` | The logic through the OpenROAD flow (see [Control logic](logic.md#logic-flow)) |
| fastpath | `benches/fastpath.py` | PFD, pump and filter with the lock flag from a source: `false_trips` with the feedback 1 ns late and 1 ns early in lock, then with the reference stopped in lock `trip_ns`, `move_mv`, `held_pulses` and `stuck_holds` |
| standby | `benches/standby.py` | The transistor loop with `holdpll_ctrl` in d_cosim, started in lock: a 10 mV step of the IP supply in lock, then standby for at least 20 cycles with the droop of 100 µs at 125 °C and a 10 mV supply change, the exit and relock, then the reference stops. `supply_step_ps`, `relock_us`, `cycles_beyond_floor`, `first_error_ps`, `largest_error_ps`, `holdover_mv`, `lock_fall_cycles`, `tristate_ns` |
| trimstep | `benches/trimstep.py` | The transistor loop with `holdpll_ctrl` in d_cosim, started in lock, twice: once with one trim code up on reference edge 8 and once without. `phase_ps`, the largest difference of the feedback phase error between the two runs after the step, and the rail's, the reference's and the DAC's moves in both runs |

The oscillator is drawn, and every bench that holds it (vco, duty, model, standby and loop) simulates its extracted netlist
(capacitance only), with the other blocks as schematics with estimated wire loads.

## Operating points

Every deck that holds the regulator and takes an operating point with en high sets ngspice's last fallback, a
transient from the start, to 2 ms in 5 µs steps (`OP_BY_TRANSIENT` in `meas/ngspice.py`). Its default of 10 µs
leaves the reference's 120 µs low-pass half charged, and the rail is then regulated to that
(see [the failure note on the rail's operating point](failures/rail-second-operating-point.md)). The oscillator
decks that run many analyses of one circuit (vco, duty and the rail gain) first take one operating point of their
own circuit and start every analysis from its node voltages as `.nodeset` lines, which saves most of ngspice's
gmin and source stepping in each analysis.

## Loop bench

The loop starts as the product does, and the control logic itself runs it. The band is the logic's search on
counts from one run of every band at the vmid tap. The kept band then runs at seven points (the window's ends and
the five preset taps, whose voltages are read through the pump's own preset switch), and the pump code is GAIN's
choice on the counts at the tap pair that the kept count picks. `holdpll_ctrl` then runs in
the deck through ngspice's d_cosim with Icarus (`benches/loop_ctrl.sv` wraps it in one input and one output
vector), clocked by the reference that the PFD sees.

The wrapper loads the logic's registers as they stand at the end of GAIN, one cycle before ACQUIRE, with the band
and code of the start, because the 30 µs of BIAS, SEARCH and GAIN can't be run on transistors. It also holds the
oscillator stopped at the operating point, and vctrl sits at the vmid tap through the preset switch. From there
every control edge is the logic's. Its register starts the oscillator on the first reference edge. The second edge
enters ACQUIRE, which drops pre and resets the divider for one cycle. The third releases the divider, the PFD and
the pump. The reference source then comes 2 ns late from its next edge on, so the loop sees a 2 ns phase step on
top of the divider's restart and the frequency error of the vmid tap.

The run lasts as long as the model, fitted at the corner, predicts for every later error to stay within 20 ps,
plus the 32-cycle lock decision and 12 cycles of margin. A loop that still drifts by 20 ps or more across those 32
cycles fails the lock decision.

Locked means all of the following:
- over the last 32 reference cycles every phase error is inside ±0.5 ns;
- the mean of the last 16 differs from the mean of the 16 before by under 20 ps;
- no reference edge lacks its feedback edge;
- clk_out runs within 0.1% of 0.8 GHz;
- each of the logic's timed outputs moved once and on the edge that the order above gives;
- the logic's own lock flag is high at the end.

Power and spur are taken over the same 32 cycles. step_error_pct is the largest difference between the
transistors' and the model's phase error, cycle by cycle from the release, as a share of the 2 ns step, with the
model's first error matched to the transistors'. The plot is from the CI run of ab5e2a9.

![Lock at tt](plots/lock_tt.png)

### Logic in the deck

The logic's outputs leave its registers 300 ps after the reference edge, a sky130hd flip-flop's clock-to-output
that the flow's constraints bound. The adc_bridge into the logic and d_cosim itself are set to 1 ps, and the
dac_bridges out of it to 50 ps edges. The timed controls (vco_en, cp_en, pfd_rst, div_rst, pre) then pass through
kit buf_2 cells, and the codes through 1 kΩ. An input edge reaches the Verilog at the first analog time point
after it crosses half the supply, so the bridge adds between 0 ps and one time step, 25 ps at most, to each output
edge. The loop bench prints `bridge_error_ps`, the largest difference over every output edge from the 300 ps and
the bridges' own 26 ps.

When ngspice rejects a time step just after the logic has moved, the Icarus shim reports a "time reversal" of less
than one step. The bench counts these, prints the largest, and fails a run whose reversal exceeds one 25 ps step.

d_cosim sets every output low at the operating point, so each bit leaves the wrapper as its change from the loaded
state, and the bits that start high pass through an inverted dac_bridge. ngspice also lowers trtol from 7 to 1 once
an XSPICE device is present, which made the loop 1.6 times slower, so the deck sets `xtrtol=7`. Both are written
up in the failure notes on the loop's operating point and time step.

## Fast-path bench

The fast-path bench drives the PFD, the pump at the code that GAIN keeps at N = 8 at the corner, and the filter.
The reference and the feedback come from sources through 1 kΩ and kit clkbuf_4 cells, and the lock flag through a
kit buf_2, as from the logic's flip-flops. hold and slip load buf_2 inputs.

The first run holds lock high while the feedback comes 1 ns late for three cycles and 1 ns early for three, which
is more than any phase error in lock, and counts the trips (`false_trips`). The second run aligns three cycles,
stops the reference and lets the feedback run on, then lowers lock. It prints the time from the start of the DN
pulse to the pump's DN switch turning off (`trip_ns`), the vctrl move from the last reference edge until the
tristate (`move_mv`, the holdover figure defined below), the UP and DN pulses between the trip and the fall of lock
(`held_pulses`), and whether hold was high before lock rose or 5 ns after it fell (`stuck_holds`).

The holdover figure is the settled vctrl after the trip, taken where the lock flag falls or 100 ns after the trip
with the pump tristated, minus vctrl averaged over the last reference cycle before the last reference edge. The
standby bench uses the same figure.

## Window comparator bench

The vwin bench first takes the pump's ladder in lock from operating points of the bias and the pump with en high
and pre low. They give each tap's voltage, its source resistance from 1 µA into it, and the ladder's current as the
pump's supply with en high less en low. Its two transient decks hold the taps as those Thevenin sources, drive clk through a kit
clkbuf_4 with 50 ps edges from a source through 1 kΩ, load above and below with a buf_2 input each, and give the
comparator its own supply.

The offset deck drives vctrl through the filter's 12 kΩ with 0.9 pF on it, so the comparator's own charge moves
vctrl as it would in the loop. vctrl sits at vmid, then at 0.5 and 1.2 V, then ramps by 2 mV a cycle from 24 mV
under each tap to 24 mV over it and back. Each decision is read at the next rising edge as a full level from 0.2 ns
before the edge to 0.1 ns after it, and judged against vctrl and the tap 50 ps before its falling edge. Decisions
where vctrl moves 4 mV or more by the next falling edge are left out, since the first stage integrates for up to a
few nanoseconds after the edge. Where the decisions agree with one trip point, the trip is the middle of the gap
between them. Where they overlap, the offset is the end of the overlap farther from the tap, so an output of the
wrong polarity reads as an offset as large as the farthest wrong decision.

The load deck holds vctrl from an ideal source through a sense source, in holds of four cycles: 50 mV steps about
vmid and beyond each tap by 60 mV, up and back, then the taps themselves. `load_ff` is the mean charge over two
whole cycles after the step less that before it, per volt, the step up and the step back averaged so that a slow
drift of the held charge cancels, and the worst of the three points. `kickback_fc` is the largest change of the
charge drawn from vctrl within a period of any of the first two sampling edges of each hold. `power_uw` is the
comparator's supply power over the same two cycles, the largest of the holds about vmid and those outside the window.

## Standby bench

The standby bench runs the transistor loop with `holdpll_ctrl` in d_cosim and the drawn oscillator at every
corner, at N = 8. It takes the product start, then runs the pump's tristate leakage into vctrl and the loaded
filter at 125 °C, which give the droop of 100 µs of standby. The loop starts in lock at the lock voltage, with the
logic preset to LOCKED, and a three-cycle run first places the reference on the first feedback edge.

In the main run the IP supply steps by +10 mV with a 100 ps edge a quarter cycle after reference edge 16, while
the logic's drivers and the link driver keep their own supplies. After 20 more cycles the logic takes a standby
request through its APB port and stays in STANDBY for 22 reference edges, while a current in the bench moves vctrl
by the droop. It leaves on the request's release and relocks. Five locked cycles after the lock flag, or 100 edges
after the exit without it, the reference stops, and the run goes on for 160 ns.

Four edges into standby the IP supply changes by another 10 mV over 20 ns, in the direction of the droop's
frequency error (up when the leakage raises vctrl). The regulator's reference follows only a small fraction of a
vdd change (−1.5% at ff_cold), and through a low-pass, so in 100 µs of standby it would pass only part of that.
A bench current into the filtered node (`xvreg.vref`) adds that part, the fraction of the change times
1 − exp(−100 µs/τ), with the charge set by the node's capacitance. A short run of the bias unit and the regulator
at the corner gives the fraction, and the node's conductance and capacitance from its admittance, so τ is theirs. The run treats the supply at standby entry as settled, so the
slow part of the step in lock is left out of the held interval.

The supply-step figure is the largest move of the feedback phase error (reference against feedback) over the 20
cycles after the step, from its mean over the 8 cycles before it. The loop's bandwidth of 2.4 to 3 MHz brings the
peak within 50 to 200 ns. If the peak falls in the window's last three cycles the excursion has not turned, and the
bench prints no `supply_step_ps`, so the row fails rather than pass on a figure that understates it.

| Figure | Meaning |
|---|---|
| `relock_us` | From the reference edge that leaves STANDBY to the logic's lock flag |
| `cycles_beyond_floor` | Relock in cycles beyond the lock counter's 16 |
| `first_error_ps`, `largest_error_ps` | First and largest phase error after the exit |
| `holdover_mv` | vctrl move from the last reference edge until the tristate (the holdover figure) |
| `lock_fall_cycles` | Feedback cycles from the last reference edge until the logic's lock flag falls |
| `tristate_ns` | From the DN pulse after the stop to the rise of hold |
| `hold_trips_before_stop` | Fast-path trips while the reference still ran |
| `supply_step_ps` | Largest move of the phase error after the supply step in lock, from its mean before the step |
| `supply_step_signed_ps`, `supply_step_mean_ps`, `supply_step_peak_ns` | Its sign, the mean before the step, and the peak's time after the step |
| `supply_step_drift_ps` | The mean of the last four cycles before the step less that of the four before them |
| `supply_change_mv`, `reference_target_mv` | Supply change in standby, and the reference's filtered share of it |
| `reference_standby_move_mv`, `rail_standby_move_mv` | Move of the reference node and of vring from just before the change to the exit edge |
| `reference_fraction`, `reference_tau_us` | The reference's fraction of vdd and its low-pass time constant at the corner |

`make standby` runs it at tt and writes `doc/plots/standby_exit_tt.png`.

### Earlier standby runs

Before the logic ran in the bench, the standby exit was run on the transistor loop with the controls from timed
sources, at tt and ss_hot, N = 6 and 8, from 20 reference cycles of standby from lock. The four runs were made once
outside CI, on the schematic design before the oscillator was drawn, and not run again on the extracted one. The
pump code is the one GAIN picks at that corner and ratio, and standby was entered 40 cycles after the model says
the loop has settled.

With the pump's sources kept biased, the largest error after the exit at tt and N = 8 is −67 ps, against +241 ps
with the first pump. At N = 6 the divider's first edge after the release comes about 0.4 ns earlier than at N = 8,
which sets the largest error there.

| Figure | tt, N = 6 | tt, N = 8 | ss_hot, N = 6 | ss_hot, N = 8 |
|---|---|---|---|---|
| Band, pump code | 8, 5 | 12, 6 | 12, 6 | 15, 7 |
| Phase error before standby (mean of 16 cycles) | −13.6 ps | −11.2 ps | −15.4 ps | −20.4 ps |
| First feedback edge against its reference edge | −0.440 ns | −0.066 ns | −0.237 ns | +0.144 ns |
| Largest phase error after the exit | −440 ps, first cycle | −67 ps, second cycle | −237 ps, first cycle | +144 ps, first cycle |
| Cycles until 16 consecutive cycles are inside ±0.5 ns | 0 | 0 | 0 | 0 |
| vctrl change over the standby | −1.18 mV | +0.84 mV | +0.17 mV | +1.08 mV |
| Run time (wall, with other runs sharing the machine) | 2,142 s | 2,398 s | 2,153 s | 1,488 s |

## Trim step bench

The trim step bench measures what one code of the rail trim costs the locked loop. It takes the product start
at N = 8 and starts the transistor loop in lock with the logic preset to LOCKED, as the standby bench does, then
runs it twice from the same start, one thread each. In one run the logic loads its trim register with the next
code up on reference edge 8 (the wrapper's `TRIM_STEP_EDGE`), 80 ns into the locked start. In the other the code
holds. Both runs go on for 100 cycles after the step.

The locked start still settles by tens of ps from the ring's start at that time, so the figure is the difference
between the two runs, edge by edge. Before the step the runs agree exactly. The reference's 120 µs low-pass
turns the code's step into a slow ramp of the rail. The loop's phase error follows the ramp's slope and comes
within 1% of its plateau in about 0.8 µs at a 2.8 MHz crossover. The bench compares the mean difference over the
last 20 cycles with that of the 20 before, and prints `phase_settled` false and a line in its log if the
difference still grows by 5% of its peak or more.

The runs take a largest time step of 10 ps, against 25 ps in the other loop decks. At 25 ps, two runs that
differ only by an edge into an isolated RC at the step's time differed by up to 0.26 ps, because the extra time
point moves the ring's computed phase and the loop then pulls it back. At 10 ps the same pair agreed within
0.006 ps. A pair costs about 2,700 CPU s.

| Figure | Meaning |
|---|---|
| `phase_ps`, `phase_signed_ps` | Largest difference of the phase error (feedback minus reference), stepped run less held run, after the step |
| `phase_peak_ns`, `phase_final_ps` | Its time after the step, and the mean difference over the last 20 cycles |
| `phase_growth_ps`, `phase_settled` | Magnitude of that mean less that of the 20 cycles before, and whether it stays under 5% of the peak |
| `phase_before_ps` | Largest difference before the step, which must be 0 |
| `step_ns`, `step_after_edge_ns` | When the first trim port crosses half the supply, and how long after edge 8 |
| `reference_skew_ps` | Largest difference of the reference edges between the runs, the resolution of the edge times |
| `rail_move_held_uv`, `rail_move_stepped_uv`, `rail_difference_uv` | vring's move from the cycle before the step to the last cycle of the window in each run, and the stepped run's less the held run's |
| `reference_*_uv`, `dac_*_mv` | The same for the filtered reference and for the DAC output before the filter, with the largest difference over any cycle |

The bench also writes `trimstep_difference.csv`, with each cycle's differences, and `trimstep.png`.

A development run at tt (schematic blocks with the drawn oscillator's extracted netlist, as in every loop bench)
stepped the code from 121 to 122:

| Figure | tt |
|---|---|
| Largest phase difference after the step | −0.105 ps, 260 ns after it |
| Mean difference over the last 20 cycles, and its growth | −0.067 ps, −0.014 ps |
| vring difference over the window | +4.68 µV (held run +394.1 µV, stepped run +398.7 µV, both still recovering from the ring's start) |
| DAC output difference, largest cycle and window's end | +7.50 mV, +0.47 mV |
| CPU and wall time of the pair | 2,698 s, 1,647 s |

The code's step reaches the rail more slowly than the filter alone would give, about 4.7 µV in the first µs
against 10 µV for a 1.2 mV step through 120 µs, because the DAC output itself was only 0.47 mV up after 1 µs.
Its switching first pulls the DAC output 97 mV down, back within about 3 ns, then up to 14 mV above the held run
for about 20 ns. That overshoot puts about 0.8 µV on the reference within 60 ns, and the rail's quick rise of about
1.2 µV gives the difference's first dip.

## Behavioural development loop

`benches/dev/loop_behavioural.sp` is a behavioural loop (ideal pump, oscillator and divider) that was used only to
check the loop parameters and the measurements before the blocks existed. No row judges it.

## Notes on the results

The figures below are from the CI run of c059aed, before the ring moved onto its regulated rail.

At tt the band search keeps band 11, which runs 4.3% slow at the vmid tap (band 12 runs 6.9% fast), so vctrl
travels from 0.85 V to 1.00 V after the release. With the logic releasing the loop, the first phase error is the
2 ns reference step less the divider's restart after its one-cycle reset: −0.48 ns at tt and −2.29 ns at ff_cold.
The model stays within 8.6% of the step at every corner. The smallest margins are Kvco/f at ss_hot (34.0 against
36 %/V), the bandwidth at ff_cold (2.15 against 2 MHz) and the overlap slow and cold (11.9 against 10%, see
[Crossings](crossings.md)).

The duty row runs 20 mismatch samples a corner with the kit's mismatch models and fixed seeds. Across the samples
the outp-to-outn skew spans −107 to −62 ps at tt. outp always leads outn, and dcbuf removes most of that skew.

outp and outn swing from 0 to the ring's rail, so the duty bench judges them at half of vring (the rail's mean
after settling for `skew_ps`, and its value at each time point for the start), while dcbuf's output and the
clkbuf_16 output are judged at half of vdd. The start is timed from the enable crossing half of vdd at the
oscillator's en pin, after the kit buffer that drives it.

## Power by part

Power at tt, from the loop bench's kit-device currents over the lock window (CI run of ab5e2a9):

| Part | Power |
|---|---|
| Ring (its current from vring, times vring) | 1.70 mW |
| Regulator, its own | 0.26 mW |
| Drop across the pass device | 0.37 mW |
| dcbuf | 0.37 mW |
| The rest (bias, pump and its ladder, window comparator, PFD, dividers) | 0.60 mW |
| Total from vdd | 3.30 mW |
