* holdpll differential to CMOS buffer

.subckt dcbuf inp inn out vdd vss

* Invert both inputs
* outp and outn swing only to vring, 0.26 V under vdd. Equal widths put the threshold 0.03 to 0.10 V above half
* of vring at every corner, where the 2 to 1 ratio of the later stages sat 0.07 to 0.14 V above it.
XMinpp first_n inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ equal to the nfet, threshold near half of vring
XMinpn first_n inp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same 3 um of gate on outp as before
XMinnp first_p inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as XMinpp
XMinnn first_p inn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as XMinpn

* Couple the first pair
XMx1ap first_p first_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 to 1 as first_n swings to vdd, pulls the crossing to mid-rail
XMx1an first_p first_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a third of XMinpn, weaker than the input
XMx1bp first_n first_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMx1ap
XMx1bn first_n first_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMx1an

* Invert again
XMsecpp second_p first_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper of 2
XMsecpn second_p first_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper of 2
XMsecnp second_n first_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMsecpp
XMsecnn second_n first_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMsecpn

* Couple the second pair
XMx2ap second_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of XMsecpp
XMx2an second_n second_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of XMsecpn
XMx2bp second_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMx2ap
XMx2bn second_p second_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMx2an

* Drive the clock driver and a matched dummy
XMdrvp out second_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2 to 1 as the other stages, the symmetric ring needs no correction
XMdrvn out second_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives a clkbuf_16 input, about 12 fF
XMdump dummy second_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMdrvp, keeps the pair loads equal
XMdumn dummy second_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMdrvn
XMloadp dummy_load dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gates of a clkbuf_16 input stage
XMloadn dummy_load dummy vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as XMloadp
Cw_out out vss 5f  $ 50 um of met2 to the clock driver
Cw_dummy dummy vss 5f  $ matches Cw_out
Cw_first_n first_n vss 0.5f  $ 5 um of met1
Cw_first_p first_p vss 0.5f  $ 5 um of met1

.ends dcbuf
