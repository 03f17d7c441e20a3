# Logic bench left the reference stopped after a failing case

The first check of the watchdog fault failed 15 cases, most of them cases that never stop the reference.
The harness gates the reference for the reference-loss cases, and a case that fails while the reference is
stopped ends there, so every later case in the same simulation started with no reference edges and never
left OFF. The bench now opens the gate when each case starts its rig, and the fault fails only the four cases
that stop the reference, as it should.
