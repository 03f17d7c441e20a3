* resistor divider that writes a vector it does not have
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata divider.txt a no_such_node
.endc
.end
