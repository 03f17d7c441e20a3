* holdpll TSPC divide-by-2
.subckt div2 clk rst q qb vdd vss

* invert reset
Xrinp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static signal
Xrinn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static signal

* sample the inverted output while clk is low
* Keep the data pfet at the supply end. With the reset pfet there instead, releasing reset
* kicked the dynamic output up by 0.2 V through the data pfet's gate at ss_hot.
Xp1d x1 dyn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pfet stack, wide so node a still rises within half a 2 GHz cycle
Xp1r x2 rst x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same width as the stack it sits in
Xp1c a clk x2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same width as the stack, one of four clk loads
Xn1d a dyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, node a falls during the whole high phase
Xn1r a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a low in reset

* precharge b while clk is low
Xp2c b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 2 GHz cycle, clk load
Xp2r b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds b high in reset with clk stopped high
Xn2a b a y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate path sets the clk-to-output delay
Xn2c y clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the stack above, clk load

* update the output while clk is high
Xp3b dyn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the feedback and the output inverter on the rising edge
Xn3c dyn clk z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clk load, stack sized for a falling output as fast as the rising one
Xn3b z b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack above
Xn3r dyn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the output low in reset with clk stopped low

* buffer outputs
Xpqb qb dyn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the div34 clock input and q inverter
Xnqb qb dyn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, light load on the dynamic node
Xpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ q is not used by the chain, kept light
Xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet

* add wire loads
Cw_clk clk vss 1.5f $ 15 um of met1 across the cell
Cw_a a vss 0.5f $ 5 um of met1
Cw_b b vss 0.8f $ 8 um of met1
Cw_dyn dyn vss 1f $ 10 um of met1, feedback to the first stage
Cw_qb qb vss 2f $ 20 um of met2 to div34

.ends div2
