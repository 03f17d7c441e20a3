# Control logic

`holdpll_ctrl` (`rtl/holdpll_ctrl.sv`) starts the bias, searches the band at the vmid tap, trims the ring's rail
in a fine search, measures the gain, acquires and then holds lock, and in lock it tracks the drift with the trim.
It is clocked by the reference, except for the feedback counter and the reference-loss watchdog, which run on the
feedback clock. You control it through an APB port on ref_clk.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clk` | input | 1 | 100 MHz reference, the same edge that the PFD sees |
| `rst_n` | input | 1 | Asynchronous reset, active low, released through a two-flop synchroniser on the reference |
| `fb` | input | 1 | Feedback from div34, which clocks the counter and the watchdog |
| `slip` | input | 1 | Slip flag from the PFD, sampled on the falling reference edge |
| `hold` | input | 1 | The PFD's fast-path flag, synchronised to the reference |
| `above`, `below` | input | 1 each | The window comparator's flags, vctrl over 18/36 or under 16/36 of vdd, latched on the falling reference edge and sampled on the next rising edge |
| `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]` | input | | APB request |
| `prdata[7:0]`, `pready` | output | | APB response. pready is always high, and prdata reads 0 while psel is low |
| `bias_en`, `vco_en`, `cp_en`, `pfd_rst`, `div_rst`, `pre` | output | 1 each | Block controls of the analog top level |
| `pre_sel[2:0]` | output | 3 | Preset tap (codes below) |
| `band[3:0]`, `icp[3:0]`, `ratio` | output | | Band code, pump code and feedback ratio (high divides by 8) |
| `lock` | output | 1 | Loop locked. It also arms the PFD's fast path |
| `cal_fail` | output | 1 | Band search failed, kept until enable is cleared |
| `trim[7:0]` | output | 8 | Trim code of the ring rail's reference, a higher code a higher rail and a faster ring. 128 through the band search |
| `trim_fast` | output | 1 | Bypasses the low-pass of the rail's reference, high through the band search's settle, the fine search and GAIN's first settle |

The parameter `TRACK_WAIT_CYCLES` (default 36,000) sets the tracking's wait. Benches may scale it, and the product
uses the default.

## Start-up and lock

The band search counts feedback cycles over 256 reference cycles against 256, MSB first, and then counts the kept
band and its neighbour again and keeps the nearer. The kept count may miss 256 by up to 20 (7.8%), which covers
half the widest step of the drawn band bank (15.6%, development run) and the handshake's one count. Slow and cold
the window lowers a band by only about 12.6 counts. The compare therefore keeps the slower band instead whenever
the faster one counts more than 12 above 256 (`FAST_PULL_COUNTS`) and the slower is within the tolerance, as the
failure note on the slow-cold search describes.

GAIN counts over 1024 cycles at two preset taps, each count 300 cycles after the tap changes. It sets the pump
code from the count difference so that Icp times the difference, which is Icp·Kvco/N, stays at its target at both
ratios. The tap pair follows the kept search count, so that the two taps bracket the voltage where the loop will
lock (see GAIN tap pair below).

The feedback-domain counter is started and stopped by a two-flop handshake, and every count has a timeout that
returns zero. slip is sampled on the falling reference edge. Verilator lint with `-Wall` is clean, and Yosys maps
the logic to 2,149 generic cells, 284 of them flip-flops, with no latch.

| Code | State | Outputs | Leaves when |
|---|---|---|---|
| 0 | OFF | bias, oscillator and pump off, div_rst and pfd_rst high | enable set |
| 1 | BIAS | bias_en high | after 256 cycles |
| 2 | SEARCH | oscillator and divider running, pre high at vmid, pump off, PFD in reset; trim at 128 and trim_fast high in the settle, trim_fast low in the band search, high in the fine search | after a 300-cycle settle, four binary steps and the neighbour compare, then the fine search of the trim (below); FAULT with cal_fail if the kept band's count is 0 or more than 20 from 256, before the fine search. Reference lost and back: SEARCH again |
| 3 | GAIN | as SEARCH, at the lower tap of the pair, then the upper tap, then vmid | after a 300-cycle wait before each 1024-cycle count and before leaving. Reference lost and back: SEARCH |
| 4 | ACQUIRE | pre low, one cycle of divider reset (not after STANDBY), then PFD released and pump on | 16 cycles without slip: LOCKED. 512 cycles: SEARCH once, then FAULT. Reference lost and back: STANDBY exit |
| 5 | LOCKED | lock high, the trim tracks the window (below) | hold from the PFD: ACQUIRE. 4 slip cycles in a row: ACQUIRE (SEARCH with auto_search). Standby request: STANDBY. Reference lost and back: STANDBY exit |
| 6 | STANDBY | oscillator and pump off, div_rst and pfd_rst high, band, pump code and trim held | standby cleared: div_rst falls on the falling edge, then ACQUIRE with vco_en, cp_en and the PFD release on the next rising edge |
| 7 | FAULT | bias on, oscillator and pump off, cal_fail kept | enable cleared; the next enable starts again from BIAS |

Standby is taken only from LOCKED, and a request in any other state waits. A write that changes the ratio, or any
write to BAND, restarts the search from any state after BIAS. During STANDBY the restart waits for the exit.

## Fine search

The band search leaves a part up to 20 counts (7.8%) off the target at vmid, so that it would lock far from vmid
with little of the window left on one side. The fine search then trims the ring's rail so that the kept band runs
within 2 counts of 256 at vmid, with vctrl still preset there. It runs in SEARCH after a band is kept, in manual band mode too, and not after cal_fail. STATUS reads
SEARCH while it runs.

With `trim_fast` high, it sets the trim bits MSB first from code 0. Each trial waits 64 cycles
(`TRIM_SETTLE_CYCLES`) for the rail, counts feedback over 256 cycles with the band search's counter and timeout,
and keeps its bit when the count is at most 256. The kept code and the code above it are then counted again, and
the nearer to 256 is kept, the lower on a tie. At code 255 only the kept code is counted again. A kept count more
than 2 from 256 (`FINE_TOLERANCE_COUNTS`) sets the sticky STATUS bit `trim_limit`, and the logic goes on to GAIN
anyway, because vctrl can still take the residual. trim_fast stays high through GAIN's 300-cycle wait before
its first count, so the last step back to the kept code settles through the bypass and not through the 120 µs
low-pass, and falls when that count starts.

The band search counts its kept band again too. Here the recount also gives code 0 a count of its own, which it
would otherwise lack when every trial is too fast.

| Figure | Cycles | Time at 100 MHz |
|---|---|---|
| One round, settle and count | 326 | 3.26 µs |
| Fine search, 10 counts | 3,259 to 3,261 | 32.6 µs |
| Fine search ending at code 255, 9 counts | 2,935 | 29.4 µs |
| Enable to lock at tt, N = 8, fine search included | 8,372 | 83.7 µs |

The cycle counts are from the logic bench's cold start and GAIN tap pair cases (development run).

The trim register holds its code through GAIN, ACQUIRE and STANDBY, and in LOCKED only the tracking moves it, so a
standby exit or a return of the reference never searches again. It returns to 128 (`TRIM_SEARCH_CODE`) when the
logic is off and whenever a band search starts: on enable, on a ratio change or a BAND write, after ACQUIRE fails,
with auto_search after a loss of lock, and when the reference returns to a search. trim_fast is also high through
the band search's 300-cycle settle, so that a search that follows a fine search starts from a rail back at code 128
and not from its low-pass. The band never changes in LOCKED.

## Tracking

In LOCKED the trim keeps vctrl near vmid while the die's temperature drifts. The window comparator `vwin` compares
vctrl with the pump ladder's 16/36 and 18/36 taps, 50 mV either side of vmid at 1.8 V, on each falling reference
edge, and the logic samples `above` and `below` into flip-flops on the next rising edge. When the samples fall on
the same side of the window for `TRACK_WAIT_CYCLES` cycles in a row, the trim steps one code, up when vctrl lies
above the window (the ring is slow) and down when it lies below, and the wait starts again. A sample inside the
window or with both flags, a sample on the other side, and any state but LOCKED start the wait again. The trim
steps on the second rising edge after the one that takes the last sample. The band never changes in LOCKED.

The default wait is three time constants of the reference's 120 µs low-pass, so each code has settled on the rail
before the next decision, and the tracking cannot hunt.

| Figure | Value |
|---|---|
| Wait, `TRACK_WAIT_CYCLES` | 36,000 cycles, 360 µs |
| Step | one code, 0.16 to 0.21% of frequency (trim step times the ring's gain from its rail) |
| Fastest drift it follows | 0.46 to 0.58% a millisecond |
| Drift of the ss corner over the whole range in 100 ms | 0.22% a millisecond |

The step is the largest trim step of the vreg bench (1.22, 1.22 and 1.21 mV) times the ring's gain from its rail at
the lock point near 0.81 GHz in the model bench (158, 134 and 173 %/V, which is 1.274, 1.088 and 1.422 GHz/V), at
tt, ss_hot and ff_cold, both on the extracted oscillator in the CI run of 630e297, whose figures are those of the
run of 26b5c23. The tracking follows one step a 360 µs wait.

A step that reaches code 0 or 255, or a wait that ends while the code is already there, sets the sticky STATUS bit
7, `track_limit`, and a read of STATUS clears it. While the tracking still presses against the end, each wait sets
it again. vctrl then takes the rest of the drift, and the loop holds lock as far as its window reaches. STANDBY and
its exit, and a return of the reference, keep the code, and the wait starts again in LOCKED.

### Tracking in the logic bench

A ramp across the temperature range in 100 ms would take about an hour in the logic bench, so its main build sets
`TRACK_WAIT_CYCLES` to 360 and the model's reference time constant to 1.2 µs, both 1/100 of their defaults, and
ramps the model's die 100 times faster too. The ramp case searches at −40 °C and ramps to 125 °C and back, 1 ms
each way, with the ss corner's drift of 21.8%. A second build keeps the default and runs `unscaled_tracking_wait`,
which checks the default against three of the model's default 120 µs time constants at 100 MHz, and that the trim
steps on exactly the 36,000th sample outside the window and not one before.

| Case | Result (logic bench, development run) |
|---|---|
| Ramp −40 to 125 °C and back, tt band table with the ss drift, band 11 at N = 8 | LOCKED and lock high throughout, no slip. Trim 134 to 77 and back to 129 (model 76 and 129), 57 codes down and 52 up, vctrl within 52.5 mV of vmid |
| Default build, window forced above | trim unchanged 36,000 cycles after the first sample above, one code up a cycle later |
| Trim at either end, 40 °C of ss drift on a part kept near code 255 or 0 | `track_limit` set, set again while pressing, band kept, lock kept with vctrl at 1.041 and 0.681 V |
| Standby with the window forced above | code kept through STANDBY and its exit, the next step a full wait after the relock |

## GAIN tap pair

The pump's ladder has five preset taps. After SEARCH the fine search's kept count c at vmid decides which pair
GAIN counts on. Within the fine search's tolerance that is always the low and high pair, and a part with
trim_limit set counts where its residual puts the lock point.
A band that counts high runs fast at vmid, so the loop will lock below vmid, and GAIN measures the slope lower on
the tuning line. Each pair spans 4/36 of vdd, so the 1024-cycle count and the code thresholds hold for every pair.

| Kept count c | Lower tap | Upper tap |
|---|---|---|
| more than 260 | bottom (13/36 of vdd) | mid (17/36) |
| 252 to 260 | low (15/36) | high (19/36) |
| less than 252 | mid (17/36) | top (21/36) |

| pre_sel | Tap | Fraction of vdd |
|---|---|---|
| 0 | mid (vmid) | 17/36 |
| 1 | low | 15/36 |
| 2 | high | 19/36 |
| 3 | bottom | 13/36 |
| 4 | top | 21/36 |
| 5 to 7 | mid | 17/36 |

## Standby

In STANDBY the oscillator is stopped, the pump is tristated, the PFD and the divider are held in reset, and the
band code, the pump code, the trim code and vctrl are kept. When you clear the standby bit, div_rst falls on the falling
reference edge, and vco_en, cp_en and the PFD release follow on the next rising edge, before the first feedback
edge. ACQUIRE entered from STANDBY skips its divider reset, so the loop relocks without a band search.

## Reference loss

Logic clocked by the reference can't act once the reference stops, so two other paths act while the loop runs in
ACQUIRE or LOCKED.

The PFD's fast path acts first. With `lock` high, an unmatched UP or DN pulse longer than 1.8 to 3.6 ns, depending
on the corner (fast-path bench, development runs), sets a latch in the PFD that holds it in reset and raises
`hold`. Both pump switches to vctrl are then off, and the pump is tristated within a few nanoseconds of the missing
reference edge. The latch stays set until lock falls.

The watchdog in the feedback domain acts next. The reference domain flips a toggle every four reference cycles, and
the watchdog counts feedback edges since the last flip it saw through a two-flop synchroniser. In ACQUIRE and
LOCKED it trips after 10 feedback edges without a flip, which is 10 to 14 feedback edges after the last reference
edge. It then clears `lock`, holds `cp_en` low and `pfd_rst` high at once, through one gate after their registers,
without waiting for ref_clk. The registered state stays where it was, and the oscillator runs on the held vctrl,
which drifts only by the pump's tristate leakage, as in standby.

When the reference returns, the reference domain sees the trip through a synchroniser. From ACQUIRE or LOCKED the
logic passes through STANDBY and leaves it at once through the standby exit's realignment: div_rst falls on a
falling reference edge, then ACQUIRE releases the PFD and the pump. The loop relocks on the kept band and pump code
without a band search. The watchdog is cleared and armed again once the return has been taken.

| Reference stops in | What holds the loop | When the reference returns |
|---|---|---|
| LOCKED | fast path within a few ns, then the watchdog after 10 to 14 feedback edges | STANDBY exit, ACQUIRE, LOCKED, no band search |
| ACQUIRE | the watchdog after 10 to 14 feedback edges (lock is low, so the fast path is not armed) | STANDBY exit, ACQUIRE, LOCKED, no band search |
| SEARCH or GAIN | nothing is forced, the pump is already off | SEARCH again from its 300-cycle settle, with the trim back at 128 |
| OFF, BIAS, STANDBY or FAULT | the watchdog is not armed | no action |

In SEARCH and GAIN the watchdog only marks the loss, after 32 feedback edges without a flip, and forces no output.
The toggle flips every four cycles rather than every cycle so that a feedback clock near half the reference rate,
which SEARCH can see on a slow band, still sees each flip. A 12.5 MHz toggle is seen by any feedback clock above
25 MHz.

A single missing reference edge in lock trips the fast path but not the watchdog. The logic then sees hold while
the reference is present, and any hold in LOCKED sends the loop back to ACQUIRE with one cycle of divider reset,
which realigns the divider and clears hold by lowering lock. ref_lost stays clear.

STATUS bit 5, `ref_lost`, records each loss once the reference has returned. It is sticky, and a read of STATUS
clears it (the read that clears it returns it set). STATUS bit 6, `trim_limit`, works the same way for a fine
search that ended more than 2 counts off, and bit 7, `track_limit`, for the tracking at either end of the trim.
ICP bits 5:4 read the tap pair that GAIN used.

## Registers

The registers are 8 bits wide behind the APB port on ref_clk. Writes to read-only or unused addresses are
ignored.

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | 0 enable, 1 standby, 2 ratio (1: divide by 8), 3 auto_search, 4 manual band | 0x04 |
| 0x1 | STATUS | read | 2:0 state, 3 lock (the registered flag), 4 cal_fail, 5 ref_lost, 6 trim_limit, 7 track_limit (5 to 7 sticky, cleared by the read) | 0x00 |
| 0x2 | BAND | read/write | write 3:0: manual band, and search again. Read 3:0: band in use, 7:4: manual band | 0x00 |
| 0x3 | ICP | read | 3:0 pump code from GAIN. 5:4 GAIN tap pair: 0 low and high, 1 bottom and mid, 2 mid and top | 0x00 |
| 0x4, 0x5 | SEARCH_COUNT | read | kept band's own 256-cycle count, bits 7:0 and 11:8 | 0 |
| 0x6, 0x7 | GAIN_LOW | read | 1024-cycle count at the pair's lower tap | 0 |
| 0x8, 0x9 | GAIN_HIGH | read | 1024-cycle count at the pair's upper tap | 0 |
| 0xA | TRIM | read | 7:0 trim code in use | 0x80 |
| 0xB, 0xC | FINE_COUNT | read | the fine search's kept 256-cycle count, bits 7:0 and 11:8, 0 from the start of each band search | 0 |

## Logic flow

`flow/run.sh` runs `holdpll_ctrl` through the kit's stock OpenROAD flow on sky130hd, through detailed routing and
the final report, into `build/flow` (the flow bench gives it its own folder). Yosys reads the SystemVerilog with
its built-in slang front end. The flow repairs and times the logic at the kit's slow (ss, 100 °C, 1.60 V) and fast
(ff, −40 °C, 1.95 V) Liberty corners with a 5% derate, on parasitics extracted from the routed layout. The flow's
own LVS is not run, because it fails as installed.

`benches/flow.py` runs the script (`make flow`) and prints the worst setup and hold slack over both corners, the
detailed router's violations, the cell count and area without tap and fill cells, the core area and the flow's
wall time. `flow/config.mk`, `flow/holdpll_ctrl.sdc` and three small hook scripts hold the settings. The flow runs
on one core, so that it does not crowd the transistor loops that run beside it in a sign-off run.

| Clock or port | Constraint | Reason |
|---|---|---|
| ref_clk | 10 ns | 100 MHz reference |
| fb | 3.2 ns, asynchronous to ref_clk | Band 15 at the top of the window at ff_cold, 1.692 GHz (extracted, CI run of 1c5a632), divided by 6, with 10% margin |
| fb domain (counter and watchdog) | 3.2 ns | The watchdog's reset release is timed in fb from its synchroniser's second flop |
| slip, rst_n, hold | Not timed | slip is sampled on the falling reference edge, rst_n is released through the reset synchroniser, and hold passes two reference flip-flops |
| above, below | 5 to 7 ns after the tree's mean arrival | The window comparator's latch moves them within 2 ns of the falling edge and holds them through the rising edge |
| lock, cp_en, pfd_rst from the watchdog's trip | within 2 ns of the mean fb arrival, in the fb clock | The trip flag gates these outputs after their reference registers, asynchronously to ref_clk |
| pfd_rst, vco_en, cp_en, div_rst | 0.3 to 3 ns after the ref_clk pin's edge, div_rst from its own register's edge | After the reference reaches the PFD through its clkbuf_4, and at least 5 ns before the first feedback edge |
| APB inputs, other outputs | 2 ns, against the tree's mean arrival | |

| Figure | Slow | Fast | Specification | Run |
|---|---|---|---|---|
| Worst setup slack | 0.0017 ns | 1.4303 ns | ≥ 0 | flow bench, development run with the tracking |
| Worst hold slack | 0.4532 ns | 0.1348 ns | ≥ 0 | same run |
| Route violations | 0 | | 0 | same run |
| Cells and cell area | 2,257, 19,772 µm² | | | same run |
| Core area | 42,134 µm² | | | same run |
| Flow time | 792 s, 13.1 CPU minutes | | 10 CPU minutes (plan) | same run |

The worst setup path of that run is the div_rst release from its rising-edge register, against its 3 ns bound
from the ref_clk pin, most of which the clock tree takes. The sequencer's worst path and the tracking's have more
slack. The fine search first cost the sequencer its margin, as the failure
note on the fine search's decisions in the flow describes.

The release outputs leave the routed logic 0.71 ns (fast) to 2.62 ns (slow) after the ref_clk pin's edge
(development run of the flow on the RTL before the counter change below), most of it in the clock tree and the set
flip-flops' clock-to-output. The transistor loop takes 300 ps, so its first phase error after the release is up
to about 2.3 ns from what a slow part's logic would give. The release window of the plan holds over the whole
range.

The feedback counter's low nibble steps on every edge and its top byte on a carry registered one edge earlier.
The first counter, one 12-bit increment with its all-ones stop, missed the 3.2 ns clock by 0.67 ns at the slow
corner (failure note on the feedback counter in the flow).
