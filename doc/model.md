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
kring at the lock point, with vring on an ideal source at 6/7 of vdd and at ±10 mV, and the ring's mean current in
the same runs. The ring's own `.noise` runs with vring on an ideal source at the regulator's value, so that the
regulator's noise is counted once, and the kick run holds vring at 6/7 of vdd, since the rail's droop after the
ring starts would move the period more than the phase fit takes up.

The model's tests include a second-order type-II loop with a closed-form crossover, step response and integrated
noise. The plot below is the model bench's at tt in the CI run of b8802e7.

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Gain target and count error

The GAIN target is 2,100 µA·count, which puts the tt crossover near 3.3 MHz, the geometric mean of the window.
Code rounding (up to ±4.9% between codes), two counts in a difference of 35 to 77 and the tap span's ±5% with vdd
stack to about +17/−14% of Icp·Kvco/N (figures for the low and high taps).

GAIN counts at the pair of preset taps that the kept search count picks. The model's `gain_taps` returns the same
pair as the logic (see the GAIN tap pair in [Control logic](logic.md#gain-tap-pair)), and `TAP_FRACTIONS` and
`PRE_SEL` hold all five taps.

## Gain at the lock point

The kept band's tuning curve is a monotone cubic (`TuningCurve`) through seven points, the window's ends (0.50 and
1.20 V) and the five preset taps, so it shows the curvature of a lightly starved ring. The model takes Kvco at the
lock voltage from the slope of that curve, not from the slope between the GAIN taps.

A part can keep a band that runs off the target at vmid by up to the search's tolerance, so the model bench
evaluates three parts at each ratio: the band the corner keeps, and bands at the slow and fast edges of what the
search can keep (`search_edges`, from the largest band step at vmid and the keep rule). Each part picks its own GAIN
pair from its count. For every part at both ratios and both ends of the count error, the model bench computes the
crossover and the margin. It prints as `bw_mhz` the crossover farthest from the window's geometric centre and as
`pm_deg` the least margin. If a part that the search can keep cannot lock inside the window, it prints no
bandwidth or margin, so both rows fail, and counts such parts in `unlocked_cases`.

The same worst figures with the codes that GAIN would pick at the low and high taps, as before the tap pair, are
printed as `bw_mhz_outer_taps` and `pm_deg_outer_taps`, so that you can compare the two rules. `relock_us` comes
with `relock_cycles_beyond_floor`, the relock in cycles beyond the least that the lock counter allows.

## Relock

Relock is the model's time from standby exit to the lock flag after 100 µs of standby at 125 °C. The droop comes
from the pump's own leakage run and the restart offset from a transistor restart run at the same corner. The
restart run releases the divider and the oscillator 2.62 ns after the reference edge, the slow release delay of the
routed logic, because a later release gives the larger first phase error and the longer relock. The standby bench
measures the same exit on the transistor loop with the logic (see [Benches](benches.md#standby-bench)).
