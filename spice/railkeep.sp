* holdpll ring rail keeper

.subckt railkeep en vctrl vring vss
* Each part copies one part of the running ring, so that while en is low the keeper draws what the ring will
* draw once en rises, at every corner and vctrl.

* enable inverter on vring
XMinvp en_b en vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic size, en at vdd holds it off
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic size

* pull-up copy, its own switch
XMpull vss en vring vring sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ saturated at full vsg while en is low, about 0.56 mA at tt, tracks the ring's pfets

* direct pull-down copy
XMdirect vring en_b vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08  $ saturated at full vgs while en is low, about 0.59 mA at tt, tracks the ring's direct nfets

* tail copy on vctrl behind its switch
XMtailsw tail_d en vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so the tail copy keeps its drain near vring
XMtail tail_d vctrl vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ width from the ring's current slope against vctrl, fitted on the ring's earlier 2 um tails, which the 3.2 um tails still follow within -8.5 to +4%

* wiring
Cw_en_b en_b vss 2f  $ 20 um of met1 to the direct copy
Cw_tail_d tail_d vss 2f  $ 20 um of met1 between the tail copy and its switch
.ends railkeep
