# Bank drain pad beside the bit tab

To keep the ring node's track off the band bank, each DC path's drain was dropped to the top-plate met4 through a
met3 pad beside its bit tab, 0.36 um away. DRC refused it: met3 of another net must keep 1.2 um from a MIM bottom
plate (capm.2b) and 1.34 um from the capm itself in Magic's rules, and the tab is part of the bottom plate. The pad
now sits 1.2 um above the tabs, under the DC path, which the tall bit 3 switch leaves room for.
