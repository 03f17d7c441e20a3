# Down current rose across the window

With plain L = 1 µm mirrors, DN rose by 5% to 7% from vctrl = 0.5 to 1.2 V while UP fell by about 1.5%, so the
UP/DN mismatch reached 4.8% at ff_cold (pump bench, schematic), against a 5% budget. Doubling the length gave the
same slope, since the nfet's output conductance in moderate inversion, not its length, set it.

A first cascode with its gate on ibn left the down source in triode, 8% to 26% low. The diode, the down source and
the copy that feeds the up mirror now each sit under a cascode, so all three see the same drain voltage. DN is flat
within 0.5% over the window and the mismatch is under 2% at tt, ss_hot and ff_cold.

The cascode bias was first fed from the up mirror. That loop has a stable state with no current (no cascode bias,
no copy current, no up mirror current), and the pump bench's static deck needed gmin stepping at every point and
took 2 to 4 s a sweep. The bias now comes from the fine-step diode, upstream of every cascode.
