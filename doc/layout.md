# Oscillator layout

`layout/vco.py` draws the `vco` subcircuit with `klayout.db` and writes `build/layout/vco.gds` (`make layout`). It
takes every device size from `spice/vco.sp`, so the drawing follows the schematic, and it fails on a device that
the schematic lacks. The kit's KLayout PCells need gdsfactory and kfactory, which the kit's Python does not have,
so the script draws each device itself on the kit's layers: single-finger transistors with the gate contact above
the diffusion, substrate and well taps, and cap_mim_m3_1 units with their via3 arrays. Magic extracts them as the
kit's devices.

![Oscillator layout](plots/vco_layout.png)

## Floor plan

The two rings are drawn as mirror images. Ring a fills the left half of every row and ring b the right half, with
the same devices in the same order from the bank to the axis, so each node pair (a0/b0, a1/b1, a2/b2) has mirrored
devices, risers, tracks, links and banks. The script compares the two halves of every stage row, and the two
rings' enable switches, device by device, and stops if ring b's differ from ring a's in the kind or size of any
device.

Each stage row holds, from the bank to the axis, a run of nfets (a tap, one finger of the stage's vctrl tail
device, the direct and starved nfets, and on stage 0 the nfet holder and the output nfet), a run of pfets (a tap,
one finger of the brake, the pull-up pfet, on stage 0 the pfet holder and the output pfet, and the pfet coupler
whose drain is this ring's node), and the nfet coupler with a tap. The floor device stands on the axis. Stage 0
draws XMhpa0 and XMhpb0 in mirrored places, and likewise XMhna0 and XMhnb0, so only their gate nets differ.

The control row at the top holds the stage-0 enable switches, split into fingers of at most 4 µm, with ring a's on
the left and ring b's on the right in mirrored places. Ring a's side also holds the pass gate and inverter that
drive en_b and the select inverters of bits 0 and 1, and ring b's side holds the two inverters that drive en_t and
those of bits 3 and 2. The two enable phases are sized apart, so these devices need not mirror each other, and no
ring node runs in this row.

A channel of met3 tracks runs above each row, every terminal rises to its track on met2, and met4 links join the
channels. The ring nodes take the lowest tracks. The couplers put each node on a gate across the axis, so the
nodes of a pair must cross there. Every ring node point within 6.2 µm of the axis lies on a crossing track. Ring
a's crossing track continues its own track, ring b's runs two rows higher and a met4 jumper joins it to its own
track. Each riser and jumper of ring a near the axis is drawn up to ring b's crossing row as well, so both rings
carry the same metal there and only the vias differ. The other ring links stay outside that zone, 2.5 µm apart.

Each ring node's band bank lies below its row, at the left for ring a and at the right for ring b. The bank has 8
units of bit 3 on a lower row and bits 2, 1 and 0 on an upper row. Each bit's switch and DC path sit above it, and
the switch's drain and the DC path's source drop to a met3 tab on the bit plate. The DC path's drain drops to the
top-plate met4 through a pad 1.2 µm above the tabs, so the node's track ends at the bank's inner edge. The top
plates of each row join on met4, a single met4 strip joins the rows at the bank's inner edge, and a met4 tongue
rises from there to the node's track.

The block's supply is `vring`. The vring and vss rails run side by side over the control row, each 1.62 µm of
met3, and carry the ring's current of about 1 mA. Links of 0.8 µm met4, with two via3 cuts at each track, take
them down to a 0.98 µm track in every channel on both sides of the axis. Every port is labelled on its metal in
the top cell: vring and vss on their rails, en and the band lines on the control channel, and vctrl, ibv, outp
and outn on the stage-0 channel.

## Checks

The drawn oscillator has its own configuration, `signoff/vco.toml`. It holds DRC (the kit's KLayout deck and
Magic's full rules), LVS (Magic and Netgen), the capacitance-only extraction and the row on the drawn block alone:
band 15 at vctrl 1.2 V, through dcbuf into its load, at least 0.8 GHz at every corner (`benches/vco_alone.py`).
The bias and regulator that feed it and the stages that load it (dcbuf with its clkbuf_16, div2 and the dummy
div2) are the schematics of the holdpll configuration, included through `[spice]`, because signoff judges a row
only on a bench whose blocks are all drawn. `signoff run signoff/vco.toml --only drc,lvs` takes 6 to 11 s. Its
fault, `tests/faults/bank_tab_row.patch`, draws every bit tab on the lower capacitor row, and LVS must fail.

| Figure | Value | Source |
|---|---|---|
| Size | 119.4 µm by 107.7 µm, 12,856 µm² (`vco.area_um2`) | drawn layout, `signoff run signoff/vco.toml` in the CI run of 0fc11c1 |
| DRC and LVS | clean, netlists match uniquely | the same run |
| Extracted devices | 229 (wide devices as fingers) | the same run's extracted netlist |
| Wiring capacitance | 1,141 fF in 654 capacitors | capacitance-only extraction, the same run |

The vco_alone bench reads each ring node's wiring from the extracted netlist and prints it with the largest pair
difference (`wiring_a0_ff` to `wiring_b2_ff`, `wiring_pair_diff_ff`). The table gives its figures at tt in the CI
run of 0fc11c1.

| Pair | Ring a | Ring b | Difference |
|---|---|---|---|
| a0/b0 | 40.02 fF | 40.18 fF | 0.16 fF |
| a1/b1 | 39.03 fF | 39.19 fF | 0.16 fF |
| a2/b2 | 41.41 fF | 41.49 fF | 0.08 fF |

The first drawing, whose rings were not mirror images, had 30 to 42 fF on each node, with ring b's nodes 3 to 6 fF heavier. The
figures are those of the drawing for 14 µm ring pfets and 2.2 µm bank units. The drawing for 10.5 µm pfets and
2.4 µm units carried 39.8 to 42.3 fF, and the one for 4.68 µm pfets and 2.05 µm units 33.4 to 35.8 fF.

## What extraction moved

The oscillator was re-centred for the wiring of its first drawing, which added 30 to 42 fF to each ring node and
did not mirror the rings. The ring now uses the minimum channel length, the band-bank unit is 2.05 µm instead of
1.38 µm, and the brake is 2.5 µm. The table sets the last CI run of the schematic design before the layout
(0.32 µm ring, schematic with estimated wire loads) beside the first CI run on the extracted netlist (83a0103, with
the bench's own release in the loop), both on the raw supply.

| Figure | Schematic before the layout, tt / ss_hot / ff_cold | Extracted (83a0103), tt / ss_hot / ff_cold |
|---|---|---|
| Lowest and highest frequency | 0.372–1.075 / 0.259–0.860 / 0.545–1.375 GHz | 0.359–1.277 / 0.241–0.979 / 0.531–1.692 GHz |
| Overlap of neighbouring bands | 34.6 / 26.2 / 44.9% | 29.3 / 30.0 / 35.6% |
| Kvco/f at the lock point | 29.7 / 31.5 / 32.1 %/V | 28.9 / 34.0 / 28.7 %/V |
| Duty cycle, 20 samples | 49.2–50.7 / 49.4–52.1 / 48.9–49.9% | 49.3 to 51.1% / 49.6 to 51.6% / 49.2 to 51.0% |
| Bandwidth, N = 6 and 8 | 3.18, 3.21 / 4.23, 4.94 / 2.54, 2.67 MHz | 3.19, 3.29 / 4.65, 4.36 / 2.72, 2.43 MHz |
| Phase margin, N = 6 and 8 | 61.0, 61.0 / 57.6, 54.5 / 58.7, 59.1° | 60.8, 60.6 / 54.5, 55.8 / 58.7, 57.9° |
| Random jitter (estimate) | 2.00 / 2.28 / 1.87 ps | 1.91 / 2.35 / 1.98 ps |
| Power at 0.8 GHz | 1.73 / 1.48 / 2.13 mW | 2.71 / 2.12 / 3.38 mW |
| Reference spur | −80.1 / −79.1 / −72.5 dBc | −79.1 / −72.8 / −78.5 dBc |

The shorter ring carries more current at the same frequency, which is most of the power increase, and its flicker
noise rises, but the jitter estimate stays near 2 ps. Kvco/f and the loop figures hardly moved, because GAIN sets
the pump code from the measured gain.

The bare schematic of the re-centred oscillator, with no wiring at all, is no longer a design point. In
development runs of the vco bench its band 15 reaches 3.03 GHz at tt and its bands no longer overlap (−21% at tt),
and at ff_cold no band comes down to 0.6 GHz.
