* holdpll loop filter
.subckt lpf vctrl vss

* zero resistor
XR1 vctrl r12 vss sky130_fd_pr__res_high_po w=1.41 l=29.14  $ 7 kOhm segment, 1.41 um width shared with the bias resistor so the corners cancel
XR2 r12 r23 vss sky130_fd_pr__res_high_po w=1.41 l=29.14    $ 7 kOhm segment
XR3 r23 vc1 vss sky130_fd_pr__res_high_po w=1.41 l=29.14    $ 7 kOhm segment

* integrating capacitor
XC1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit of 27.88 um square, seven make 11 pF
XC1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1e vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1f vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit
XC1g vc1 vss sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88  $ 1.57 pF unit

* ripple capacitor
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ 0.3 pF drawn, about 0.15 pF more comes from the pump and oscillator

* wiring
Cw_vc1 vc1 vss 15f  $ 150 um of met2 across the capacitor array
Cw_r12 r12 vss 3f    $ 30 um of met1 between segments
Cw_r23 r23 vss 3f    $ 30 um of met1 between segments
.ends lpf
