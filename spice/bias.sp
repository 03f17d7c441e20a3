* holdpll bias
.subckt bias en ibp ibn ibv vdd vss

* enable inverter
Xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic size
Xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic size

* core mirror
Xcorediode pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit pfet at 1 uA, same density as the output mirror
Xcoremirror ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1 with the diode

* weak-inversion pair
Xpairone ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ W/L 40 keeps 1 uA in weak inversion, short to keep the gate small for a fast start
Xpairk pcore ncore nsrc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8  $ K = 8, eight copies of the diode device; m for the simulator, mult for the mismatch of eight

* PTAT resistor
XRb1 nsrc rb12 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ 7.1 kOhm segment of the filter width, ten set 1 uA
XRb2 rb12 rb23 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ filter segment
XRb3 rb23 rb34 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ filter segment
XRb4 rb34 rb45 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ filter segment
XRb5 rb45 rb56 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ filter segment
XRb6 rb56 rb67 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ filter segment
XRb7 rb67 rb78 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ filter segment
XRb8 rb78 rb89 vss sky130_fd_pr__res_high_po w=1.41 l=29.45  $ filter segment
XRb9 rb89 rb910 vss sky130_fd_pr__res_high_po w=1.41 l=29.45 $ filter segment
XRb10 rb910 vss vss sky130_fd_pr__res_high_po w=1.41 l=29.45 $ filter segment

* start-up
Xstart pcore start ncore vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls the diode gate down while the core is at zero current
Xsenseload start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1.5 to 3 uA load keeps the start device on until ibn is well up
Xsense start ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ibn unit, sinks 8 uA against the load once the core runs
Xsenseoff start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds start low while disabled

* disable clamps
Xoffp pcore en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch only
Xoffn ncore enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
Xoffibp ibp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pulls the decoupled ibp up within 0.1 us
Xoffibn ibn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the decoupled ibn down within 0.1 us

* 8 uA into the ibn diode
Xibnsource ibn pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8  $ eight copies of the core diode give 8 x 1 uA; m for the simulator, mult for the mismatch of eight

* 8 uA into the oscillator floor diode, its own leg from the core
* Keep this leg apart from ibp and ibn, so that nothing the pump does reaches the oscillator's floor.
Xibvsource ibv pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8  $ eight copies of the core diode; m for the simulator, mult for the mismatch of eight
Xibvdiode ibv ibv vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit at 8 uA, as ibn
Xoffibv ibv enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls ibv down when disabled

* ibn diode
Xibndiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit at 8 uA

* 8 uA out of the ibp diode
Xibpsink ibp ibn vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74  $ 4% wider than the unit to make up its lower drain voltage

* ibp diode
Xibpdiode ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit at 8 uA

* decoupling
Xdecp vdd ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.9 pF of gate to vdd
Xdecn vss ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.9 pF of gate to vss

* wiring
Cw_ibp ibp vss 40f   $ 400 um of met2 to the pump and oscillator
Cw_ibn ibn vss 40f   $ 400 um of met2 to the pump
Cw_ibv ibv vss 30f   $ 300 um of met2 to the oscillator
.ends bias
