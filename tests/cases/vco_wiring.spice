* vco wiring, a small extracted netlist with known sums
.subckt dcbuf in out vdd vss
C0 a0 vss 5f
.ends dcbuf

.subckt vco vctrl band3 band2 band1 band0 en ibv outp outn vring vss
X0 a1 a0 vring vring sky130_fd_pr__pfet_01v8 ad=1.357 pd=9.94 as=1.357 ps=9.94 w=4.68 l=0.15
X1 a0 a0_bit0 sky130_fd_pr__cap_mim_m3_1 l=2.05 w=2.05
Cw0 a0 vss 2.5e-15
Cw1 a0 b0 1.25e-15
Cw2 b0 vss 3.0e-15
Cw3 a1 vss 4f
Cw4 b1 a1
+ 0.5f
Cw5 b1 vss 3.4fF
Cw6 a2 vss 0.002p
Cw7 b2 vss 2.4e-15
Cw8 a2 a2_bit3 100a
.ends vco
