# Loop model

`model/holdpll_model.py` holds one set of loop parameters and three views of it. The model bench fits the
parameters at each corner to the block benches of the same run, and the rows for bandwidth, margin, jitter and
relock are judged on the model.

## Transfer functions

The open loop is Icp/(2π)·Z(s)·2πKvco/(N·s) with the half-cycle sampling delay. The crossover (the loop bandwidth
of the specification), the phase margin and the closed-loop −3 dB frequency follow from it.

## Cycle-by-cycle loop

The cycle-by-cycle loop steps the PFD, the filter states, the oscillator phase, the divider, the lock counter,
standby droop and the restart offset. The logic's cocotb bench closes its loops around it.

## Rail trim, temperature and window

The trim reaches the ring through the rail reference's first-order low-pass. Over each reference period T the rail
level r moves towards the code c as r ← c + (r − c)·e^(−T/τ), and the period runs at the level's mean over it.
τ is `reference_time_constant`, 120 µs from XRflt's 6 MΩ into 20 pF, or `bypass_time_constant`, 0.25 µs from
XRbypass and its switch into the same 20 pF, while `trim_fast` is high. The rail starts settled at the first code
the loop is given. Each code scales the band table by `trim_step` about code 128, and the die temperature scales it
by 1 + `drift_per_c`·(T − `table_celsius`). `DRIFT_PER_C` gives 21.8% over −40 to 125 °C for ss and 3.6% for ff,
from the vco bench at a fixed band, vctrl and rail. A bench sets the temperature with `set_temperature` or ramps it
in equal steps of a reference period with `ramp_temperature`.

The window comparator samples vctrl half a period after each reference edge, against 16/36 and 18/36 of vdd, both
moved by `window_offset`, and each step's result carries `above` and `below`. `TrackingWait` is the logic's wait on
those flags (see Tracking in [Control logic](logic.md#tracking)).

A band whose table points lie on one line needs no phase correction at its breakpoints, which keeps a locked loop
that drifts as fast to step as one that stands still.

## Noise budget

The noise budget fits the oscillator's form N0/f²·(1 + fc/f) from its impulse sensitivity (20 charge kicks on one
ring node in one transient) and from `.noise` of the ring at 12 points of the cycle. It adds the pump, the filter
resistor, the divider and the reference (−130 dBc/Hz at 10 kHz and a −150 dBc/Hz floor, assumed), carries each
through its closed-loop transfer and integrates from 10 kHz to 50 MHz. The divider's part is a smaller kT/C
estimate from its edge slews, not kicks. ngspice's devices are silent in a transient, so every jitter and phase
noise figure is an estimate of this kind.

The ring runs from the regulator's rail, so the regulator's output noise is a source of its own, `vreg`. Its
density S_v(f) comes from `.noise` of vring with the regulator loaded by the ring's mean current. The ring's gain
from its rail, kring, turns it into frequency noise kring²·S_v(f), and into phase noise
L(f) = kring²·S_v(f)/(2f²), which the loop high-passes as it does the ring's own noise. The model bench measures
kring at the lock point, with vring on an ideal source at its nominal value and at ±10 mV, and the ring's mean current in
the same runs. The ring's own `.noise` runs with vring on an ideal source at the regulator's value, so that the
regulator's noise is counted once, and the kick run holds vring at its nominal value, since the rail's droop after the
ring starts would move the period more than the phase fit takes up.

The model's tests include a second-order type-II loop with a closed-form crossover, step response and integrated
noise. The plot below is the model bench's at tt in the CI run of ab5e2a9.

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Gain target and count error

The GAIN target is 3,800 µA·count. With R at 12 kΩ it puts the tt crossover near 3.4 MHz for a part at 26 %/V, near
the window's geometric centre of 3.46 MHz. The code does not follow the pump's own current, and the crossover moves
with Icp·R, which is PTAT: at one code it runs from 0.71 of its tt value slow and cold to 1.32 at ss_hot. Code
rounding (up to ±4.9% between codes), two counts in the difference and the tap span's ±5% with vdd stack to about
+17/−14% of Icp·Kvco/N. The ladder's 28 to 99.9 µA serve count differences of 39 to 135, so GAIN calibrates every
part whose Kvco/f at vmid is at least about 19 %/V. A smaller difference takes code 15 and a lower crossover. The
rail trim holds the lock point's gain to 25 to 29 %/V, so the corners pick codes 9 to 12.

GAIN counts at the pair of preset taps that the last count at vmid picks, which after the fine search is the low
and high pair. The model's `gain_taps` returns the same pair as the logic (see the GAIN tap pair in
[Control logic](logic.md#gain-tap-pair)), and `TAP_FRACTIONS` and `PRE_SEL` hold all five taps.

## Band search in the product start

The product start runs bands 0 and 15 at vmid, then each bit's trial band of both ratios in one run, MSB first as
the logic sets the bits, and last the kept bands' neighbours. It runs at most eleven bands for both ratios rather
than all sixteen, and the counts and the kept bands are those of the logic on the whole column. The bands that did
not run are read in log between those that did, for the model's table of other bands, which no figure uses.
`band_step_counts` is the largest step between neighbouring bands that ran.

## Fine search in the product start

After the band search at trim code 128, the logic searches the 8-bit rail trim with 256-cycle counts at vmid,
MSB first, until the vmid count lies within two counts of the target (`fine_search` in the model). A frequency run
for each of its nine counts would cost too much in every model, loop and standby run, so the product start runs
the kept band at vmid at three codes and reads the counts at the other codes from the line through them. The
line is piecewise linear in log frequency and carries on along its end pieces.

| Code | Why it runs |
|---|---|
| 128 | The search code, from the vmid column |
| 192 or 64 | The fine search's second trial, up when the count at 128 is not over 256 |
| Where the line through the first two meets the target | The code the search ends near, so that its last choices rest on a measured point. If the trim moves the band by less than 2% over 64 codes, the other side of 128 runs instead |

The kept band's seven-point tuning curve then runs at the kept code. The output prints the measured codes, the
interpolated counts that the search visited, the curve's vmid count and its residual against the target
(`count_fine`, `count_vmid`, `residual_counts`), so you can see how far the interpolation was off. `trim_code` is
the kept code. The GAIN counts and the slope at the lock point come from that curve.

## Gain at the lock point

The kept band's tuning curve is a monotone cubic (`TuningCurve`) through seven points, the window's ends (0.50 and
1.20 V) and the five preset taps, so it shows the curvature of a lightly starved ring. The model takes Kvco at the
lock voltage from the slope of that curve, not from the slope between the GAIN taps.

The fine search leaves a part within two counts of the target at vmid, and the tracking comparator that follows
lets its lock point drift up to 50 mV either side of vmid before the trim steps. The model bench therefore
evaluates five parts at each ratio.

| Part | How it is made from the kept band's curve |
|---|---|
| kept | The curve as measured at the kept code |
| slow, fast | The curve scaled so that its vmid count is two counts slow or fast. Each part counts GAIN on its own curve |
| below, above | The curve scaled so that it runs at the target 50 mV below or above vmid. GAIN ran at the search, so the part keeps the kept part's codes, with the slope and the pump current of its new lock point |

For every part at both ratios and both ends of the count error, the model bench computes the crossover and the
margin. It prints as `bw_mhz` the crossover farthest from the window's geometric centre and as `pm_deg` the least
margin. If a part cannot lock inside the window, it prints no bandwidth or margin, so both rows fail, and counts
such parts in `unlocked_cases`.

The same worst figures with the codes that GAIN would pick at the low and high taps are printed as
`bw_mhz_outer_taps` and `pm_deg_outer_taps`. After the fine search both rules count at the same taps.
`relock_us` comes with `relock_cycles_beyond_floor`, the relock in cycles beyond the least that the lock counter
allows. `band_step_counts`, `edge_slow_counts` and `edge_fast_counts` still give the band search's own acceptance.

## Loop filter

The loop filter is R in series with C1, and the vctrl load is its ripple capacitor. The oscillator's six tail gates
(10 by 3.2 µm each), the rail keeper's copy of them and the pump put 0.89 to 0.95 pF on vctrl, so a drawn C2 would
only lower the ripple pole. The pole sits near 1/(2π·R·C_load) whatever C1 is, and with the 21 kΩ of the first
filter it lay at 5.7 to 8.4 MHz, under twice the highest crossover. R is now 12 kΩ, which puts the pole at 13 to
18 MHz, and the GAIN target was raised with it to keep the crossover. C1 is 20.4 pF, so the ripple
pole lies at least 20 times above the zero.

| Device | Value | Reason |
|---|---|---|
| R | 12 kΩ, two 6 kΩ res_high_po segments 1.41 µm wide | Ripple pole at 13 to 18 MHz on the load; same width as the bias resistor, so Icp·R stays PTAT |
| C1 | 20.4 pF, thirteen cap_mim_m3_1 units of 27.88 µm | Ripple pole at least 20 times the zero, at the low cap corner |
| C2 | none drawn | The vctrl load is 0.89 to 0.95 pF |

The model bench fits R, C1 and C2 to the filter's admittance alone and with the pump, the stopped oscillator and
the rail keeper on it, below 50 MHz. Above that the stopped oscillator's tail devices make the load lossy at ss_hot,
and with no drawn C2 the fit there would miss the R-C1-C2 form by more than its 5%. It prints the load as
`vctrl_load_pf` and the ripple pole over the zero, (C1 + C2)/C2 with the load, as `ripple_ratio`.

## Hold after a supply move

`supply_hold_pct` is the frequency reach left in the 0.50 to 1.20 V window after the supply moves from the corner's
vdd to 1.71 V and to 1.89 V after the search, the smaller of the reach up and down, with no tracking counted. The
bench runs each ratio's kept band at its kept code at the window's ends, at the corner's process and temperature
and the other supply, from a copy of the corner's header with its `.param vdd` line changed. At ss_hot only 1.89 V
is a move and at ff_cold only 1.71 V. A part keeps the scale of its curve across the move, so the figure is the worst
over the kept part, the parts two counts slow and fast, and the parts locked 50 mV either side of vmid
(`hold_factors` and `supply_reach`), and over both ratios.

## Hold after a temperature move

`temperature_hold_pct` is the reach left after the temperature moves from −40 to 125 °C after a search at −40 °C,
and from 125 to −40 °C after a search at 125 °C, at the corner's process and supply, with the trim's range counted.
The bench runs the band search and the fine search at each end, from a copy of the corner's header with its `.temp`
line changed, and takes the corner's own start at the end that is the corner's temperature. At the other end it runs
each ratio's kept band at code 0 at 0.50 V and at code 255 at 1.20 V, since the tracking may take the trim over its
whole range. Reach up is the part's scale times the code-255 frequency over the target, less one, and reach down is
one less the scale times the code-0 frequency over the target. The parts are those of the supply figure, except that
the dead band's edges are widened by the comparator's 20 mV offset budget to 70 mV either side of vmid
(`temperature_reach`). The figure is the worst over the parts, the ratios and both moves.

The same runs give the loop after the move with the codes kept. The band and the pump code are GAIN's at the search
temperature. At the other end the bench runs the band at vmid at the code planned from the search there and 32 codes
either side, takes the code whose frequency on the line through those lies nearest the target, runs the band at that
code from vmid − 100 mV to vmid + 100 mV, and runs the model bench's pump deck and filter run from that end's
header. `bw_mhz_after_drift` and `pm_deg_after_drift` are the worst crossover and the least margin over both moves,
both ratios and lock points at vmid and 50 mV either side of it, where the tracking holds vctrl. No row judges them.
The searches and the runs after the moves run beside the corner's own runs, with at most three ngspice runs at once.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `temperature_hold_pct` | 12.46% | 15.24% | 15.11% |
| Worst part, −40 to 125 °C | N = 6, 70 mV below vmid, +48.94% up, +12.46% down | N = 6, 70 mV below vmid, +50.18% up, +15.24% down | N = 6, 70 mV below vmid, +38.23% up, +15.11% down |
| Worst part, 125 to −40 °C | N = 8, 70 mV above vmid, +20.65% up, +43.56% down | N = 6, 70 mV above vmid, +27.57% up, +43.92% down | N = 6, 70 mV above vmid, +19.01% up, +39.45% down |
| `bw_mhz_after_drift` | 2.19 MHz | 1.76 MHz | 2.68 MHz |
| `pm_deg_after_drift` | 58.3° | 56.5° | 58.4° |

These come from development runs of `signoff sim signoff/holdpll.toml model --corner CORNER -j 3` at each corner,
with the schematic blocks and the extracted oscillator, on the change before its commit. After the search at 125 °C
and the move to −40 °C, the ss_hot crossover falls to 1.76 MHz at N = 6 with vctrl 50 mV below vmid, under the 2 MHz
of the bandwidth row, because Icp·R falls with the temperature while the pump code stays GAIN's.

## Gain at vmid in the vco bench

With the fine trim a part locks at vmid, so the vco bench's `kvco_pct_per_v` is Kvco/f at vmid of the band whose
vmid frequency lies nearest 0.8 GHz, from the slope of that band's monotone cubic curve through the window sweep
and the three taps. `kvco_band` names the band. The older figure, the gain where the band that reaches 0.8 GHz
nearest vmid at the search code does so, is printed as `kvco_lock_vctrl_pct_per_v`. Slow and cold the line is
steepest at vmid (failure note on the gain at vmid slow and cold).

## Relock

Relock is the model's time from standby exit to the lock flag after 100 µs of standby at 125 °C. The droop comes
from the pump's own leakage run and the restart offset from a transistor restart run at the same corner. The
restart run releases the divider and the oscillator 2.62 ns after the reference edge, the slow release delay of the
routed logic, because a later release gives the larger first phase error and the longer relock. The standby bench
measures the same exit on the transistor loop with the logic (see [Benches](benches.md#standby-bench)).
