* resistor divider with a missing subcircuit
V1 a 0 1
R1 a b 1k
R2 b 0 1k
X1 b 0 no_such_cell
.control
set num_threads=1
tran 10p 1n
.endc
.end
