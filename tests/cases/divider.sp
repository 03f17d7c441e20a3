* resistor divider for the ngspice runner test
V1 a 0 PULSE(0 1 0.1n 0.1n 0.1n 1n 2n)
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 4n 0 10p
wrdata divider.txt a b
.endc
.end
