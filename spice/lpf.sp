* holdpll loop filter
.subckt lpf vctrl vss

* zero resistor, 12 kOhm for a ripple pole on the vctrl load of 13 to 18 MHz, 2.7 times the highest crossover
XR1 vctrl r12 vss sky130_fd_pr__res_high_po w=1.41 l=24.81  $ 6 kOhm segment, 1.41 um width shared with the bias resistor so the corners cancel
XR2 r12 vc1 vss sky130_fd_pr__res_high_po w=1.41 l=24.81    $ 6 kOhm segment

* integrating capacitor
XC1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit of 27.88 um square, thirteen make 20.4 pF for a ripple pole at least 20 times the zero
XC1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1e vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1f vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1g vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1h vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1i vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1j vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1k vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1l vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1m vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit

* No drawn ripple capacitor: the oscillator's tail gates, the rail keeper and the pump put 0.89 to 0.95 pF on vctrl,
* which is the ripple capacitor, and any more would lower the ripple pole toward the crossover

* wiring
Cw_vc1 vc1 vss 25f  $ 250 um of met2 across the capacitor array
Cw_r12 r12 vss 3f    $ 30 um of met1 between segments
.ends lpf
