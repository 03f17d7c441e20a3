# Oscillator layout

`layout/vco.py` draws the `vco` subcircuit with `klayout.db` and writes `build/layout/vco.gds` (`make layout`). It
takes every device size from `spice/vco.sp`, so the drawing follows the schematic, and it fails on a device that
the schematic lacks. The kit's KLayout PCells need gdsfactory and kfactory, which the kit's Python does not have,
so the script draws each device itself on the kit's layers: single-finger transistors with the gate contact above
the diffusion, substrate and well taps, and cap_mim_m3_1 units with their via3 arrays. Magic extracts them as the
kit's devices.

![Oscillator layout](plots/vco_layout.png)

## Floor plan

The devices stand in rows and hang from a common top edge. A channel of met3 tracks runs above each row, every
terminal rises to its track on met2, and met4 links join the channels. The ring nodes take the lowest tracks,
with a free track between ring a and ring b. Each ring node's band bank lies below its row, at the left for ring a
and at the right for ring b.

The bank has 8 units of bit 3 on a lower row and bits 2, 1 and 0 on an upper row. Each bit's switch and DC path
sit above it, and the switch's drain and the DC path's source drop to a met3 tab on the bit plate. The top plates
join on met4, which rises to the node's track. The wide enable switches are split into equal fingers. Every port
is labelled on its met3 track in the top cell.

## Checks

The drawn oscillator has its own configuration, `signoff/vco.toml`. It holds DRC (the kit's KLayout deck and
Magic's full rules), LVS (Magic and Netgen), the capacitance-only extraction and the row on the drawn block alone:
band 15 at vctrl 1.2 V, through dcbuf into its load, at least 0.8 GHz at every corner (`benches/vco_alone.py`).
The bias that feeds it and the stages that load it (dcbuf with its clkbuf_16, div2 and the dummy div2) are the
schematics of the holdpll configuration, included through `[spice]`, because signoff judges a row only on a bench
whose blocks are all drawn. Its fault, `tests/faults/bank_tab_row.patch`, draws every bit tab on the lower
capacitor row, and LVS must fail.

| Figure | Value | Source |
|---|---|---|
| Size | 110.6 µm by 86.7 µm, 9,583 µm² (`vco.area_um2`) | drawn layout, vco configuration |
| Extracted devices | 196 (wide devices as fingers) | extraction |
| Wiring capacitance | 786 fF in 419 capacitors (`vco.wiring_fF`) | capacitance-only extraction |
| Wiring on each ring node | 30 to 42 fF, about 11 fF of it the top plate's coupling to the bit plates | capacitance-only extraction |
| Band 15 at 1.2 V, drawn block alone | 1.277, 0.979 and 1.692 GHz at tt, ss_hot and ff_cold | extracted, vco_alone bench, CI run of 1c5a632 |

The schematic once estimated 2 fF of wiring on each ring node. Ring b's nodes carry 3 to 6 fF more than ring a's
(b2 42 fF against a2 36 fF). The core rows are not drawn mirror-symmetric between the rings, and this mismatch is
not corrected yet. The wiring figures come from `signoff run signoff/vco.toml` and `signoff extract` on this
layout.

## What extraction moved

The oscillator was re-centred for its drawn wiring, which adds 30 to 42 fF to each ring node. The ring now uses the
minimum channel length, the band-bank unit is 2.05 µm instead of 1.38 µm, and the brake is 2.5 µm. The table sets
the last CI run of the schematic design before the layout (0.32 µm ring, schematic with estimated wire loads)
beside the first CI run on the extracted netlist (83a0103, with the bench's own release in the loop).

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
