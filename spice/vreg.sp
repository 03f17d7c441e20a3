* holdpll ring supply regulator
.subckt vreg en ibp vdd vss vring

* enable inverter
XMeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic size
XMeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic size

* reference divider, 6/7 of vdd
* The divider stays on while en is low, about 1 uA, so the filter needs no settling when en rises.
XRtop vdd tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=35  $ 257 kOhm unit, one above the tap
XRbot1 tap div1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=35  $ unit, six below the tap
XRbot2 div1 div2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=35  $ unit, six below the tap
XRbot3 div2 div3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=35  $ unit, six below the tap
XRbot4 div3 div4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=35  $ unit, six below the tap
XRbot5 div4 div5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=35  $ unit, six below the tap
XRbot6 div5 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=35  $ unit, six below the tap

* reference low-pass
XRflt1 tap flt1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XRflt2 flt1 flt2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XRflt3 flt2 flt3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XRflt4 flt3 flt4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XRflt5 flt4 flt5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XRflt6 flt5 flt6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XRflt7 flt6 flt7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XRflt8 flt7 vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=101  $ 750 kOhm segment, eight set 6 MOhm
XCref1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.3 pF of gate, six set 20 pF and a 120 us filter
XCref2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.3 pF of gate, six set 20 pF and a 120 us filter
XCref3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.3 pF of gate, six set 20 pF and a 120 us filter
XCref4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.3 pF of gate, six set 20 pF and a 120 us filter
XCref5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.3 pF of gate, six set 20 pF and a 120 us filter
XCref6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 3.3 pF of gate, six set 20 pF and a 120 us filter
XMbypass tap en vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the low-pass while en is low, 0.1 us into 20 pF

* bias from ibp
XMtailref nref ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA
XMnrefdiode nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 uA diode at the unit density
XMtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ 44 uA, 5.5 diodes, the pair's current sets its noise
XMfolda folda ibp vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58  $ 46 uA, above the whole tail, so neither side empties in a load step
XMfoldb foldb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58  $ 46 uA, above the whole tail, so neither side empties in a load step
XMcgref vcg ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, 4 uA
XMcgbias vcg vcg vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ wide diode, about 0.5 V on the fold gates
XMbleed vring nref vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ 15 uA floor on the pass current, keeps the loop quick with the ring stopped

* error amplifier, folded, vring on the side that drives vint
* The pair sits near vdd, where a pfet load would leave it no drain voltage, so its currents fold down.
XMinref folda vref tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58  $ weak inversion at 22 uA for a low vgs, large for flicker
XMinring foldb vring tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58  $ as XMinref
XMcga mirror vcg folda vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ common gate, wide for a low vsg, so the fold sources stay saturated at 1.71 V
XMcgb vint vcg foldb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as XMcga
XMmirrordiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long, so its noise stays small against the pair's, wide enough for vint's range
XMmirror vint mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:1 with the mirror diode
XRz vint zc vss sky130_fd_pr__res_high_po w=0.35 l=4  $ about 5 kOhm, sets the proportional gain
XCint1 vss zc vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 5 pF of gate, four set 20 pF and the zero near 1.7 MHz
XCint2 vss zc vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 5 pF of gate, four set 20 pF and the zero near 1.7 MHz
XCint3 vss zc vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 5 pF of gate, four set 20 pF and the zero near 1.7 MHz
XCint4 vss zc vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 5 pF of gate, four set 20 pF and the zero near 1.7 MHz
XMintoff vint enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties vint while en is low

* pass gate drive
* The gate sits on a diode and a resistor to vdd, so it follows a fast vdd step and the pass holds its vgs.
XMdrive gate vint vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ sinks the gate diode's and XRg's current, long for flicker
XMgatediode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:60 with the pass, at its length
XRg vdd gate vss sky130_fd_pr__res_high_po w=0.35 l=68  $ about 80 kOhm to vdd, holds the gate pole up at light load
XMoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the pass off while en is low

* pass device
XMpass vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.3 ad=87 as=87 pd=600.58 ps=600.58  $ 0.3 um for four times the output resistance of the shortest, 300 um carries the ring's 1.1 to 2.0 mA in 0.25 V

* decoupling on vring
XCring1 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring2 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring3 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring4 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring5 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring6 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring7 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring8 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring9 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring10 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring11 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring12 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring13 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring14 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring15 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring16 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring17 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring18 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring19 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring20 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring21 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring22 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring23 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring24 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring25 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring26 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring27 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring28 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring29 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring30 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring31 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring32 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring33 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring34 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring35 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring36 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring37 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring38 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring39 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring40 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring41 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring42 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring43 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring44 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring45 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring46 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring47 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCring48 vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58  $ 16.6 pF of gate, 48 set 800 pF and 180 pF of MIM above them set the dominant pole
XCmim1 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim2 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim3 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim4 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim5 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim6 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim7 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim8 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim9 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim10 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim11 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim12 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim13 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim14 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim15 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim16 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim17 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim18 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim19 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim20 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim21 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim22 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim23 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim24 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim25 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim26 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim27 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim28 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim29 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim30 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim31 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim32 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim33 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim34 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim35 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim36 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim37 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim38 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim39 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim40 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim41 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim42 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim43 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim44 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim45 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim46 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim47 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim48 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim49 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim50 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim51 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim52 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim53 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim54 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim55 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim56 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim57 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim58 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim59 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim60 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim61 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim62 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim63 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim64 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim65 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim66 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim67 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim68 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim69 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim70 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim71 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim72 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim73 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim74 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim75 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim76 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim77 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim78 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim79 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim80 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim81 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim82 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim83 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim84 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim85 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim86 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim87 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim88 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim89 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim90 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim91 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim92 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim93 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim94 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim95 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim96 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim97 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim98 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim99 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors
XCmim100 vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF over the gate capacitors

* wiring
Cw_gate gate vss 30f  $ 300 um of met2 along the pass fingers and to the gate diode
Cw_vint vint vss 5f  $ 50 um of met1 from the fold to the gate driver
Cw_folda folda vss 5f  $ 50 um of met1 across the pair
Cw_foldb foldb vss 5f  $ 50 um of met1 across the pair
Cw_vref vref vss 10f  $ 100 um of met1 from the filter to the pair
.ends vreg
