# Drawn oscillator runs at half its schematic speed

The first drawing of the oscillator passed DRC and LVS, but its extracted netlist ran band 15 at the top of the
window at 0.50 GHz at ff_cold, against 1.375 GHz for the schematic (the `vco_alone` bench of the vco configuration).
Each ring node carried 47 to 67 fF of wiring, against about 35 fF of devices in band 15 and the 2 fF that the
schematic had estimated. The devices stood on a common bottom edge, so the risers from the shorter devices to the
channel above ran up to 10 µm, side by side at 0.15 µm spacing. The two rings' nodes sat on neighbouring tracks too.

Three changes to the drawing brought the wiring down to 25 to 36 fF a node (`signoff extract`, capacitance only):
- The devices of a row now hang from a common top edge, which shortened the ring nodes' risers from 142 µm to 23 µm in
  all.
- The ring nodes take the lowest tracks of each channel, with a free track between ring a and ring b.
- The long rows got a second tap.

About 8 fF of that is the band bank's top plate and its coupling to the bit plates.

This wiring still left the 0.32 µm ring at 0.58, 0.47 and 0.74 GHz (tt, ss_hot, ff_cold) for band 15 at 1.2 V, below
the 0.8 GHz row. A faster ring was needed.

## Fix

The ring and coupling devices now use the minimum length. The starved share of the pull-down is raised to about 53%
(1.6 µm starved, 1.4 µm direct), and the band-bank unit is 2.05 µm by 2.05 µm. These runs were development sweeps of
eight tuning points on the extracted netlist, at the three corners and both crossings:
- **Minimum length alone** (1.38 µm unit): band 15 reached 1.08 GHz at ss_hot. Each band then tuned over only about
  12% of the window, at 21 %/V, and the slowest band at vmid ran at 0.86 GHz fast and hot, far above the 0.624 GHz
  search reach.
- **1.9 µm unit and the new split:** Kvco/f came back to 26 to 30 %/V, but the slowest band at vmid at ff_cold was
  still 0.641 GHz.
- **2.05 µm unit:** that band runs at 0.577 GHz at ff_cold, and band 15 runs at 0.90 GHz at vmid at ss_hot.

Flicker noise rises with the shorter channel. The noise budget's estimate still sits far inside the 10 ps jitter
limit, and the README gives the figure from the model bench on the extracted netlist.

## Duty cycle after the re-centring

The first whole CI run on the extracted oscillator gave 51.0 to 53.4% at the clkbuf_16 output at ss_hot over the
20 mismatch samples, above the 53% limit. The re-centred ring's outp and outn edges moved, and the driver of dcbuf
was still sized for the old waveforms. Its pfet (and the dummy's) went from 8.4 µm to 4.6 µm. Development runs of
the duty bench without mismatch at 4.2 and 5.0 µm gave 50.1 and 50.7% at ss_hot and 49.8 and 50.2% at ff_cold. A
stronger nfet in the oscillator's output inverters (3.6 µm against a 2.4 µm pfet) moved the duty up, not down. The
next whole CI run gives 49.2 to 51.6% over the three corners and their samples.
