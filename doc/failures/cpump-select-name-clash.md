# Pump netlist reused the select names

The inverters for pre_sel1 and pre_sel0 drove nets named sel1b and sel0b, which were already the inverted current
code selects, so two inverters fought on one net and ngspice stopped on a duplicate instance in the pump DC deck at
tt. The preset selects are now presel1b and presel0b.
