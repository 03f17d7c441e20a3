* holdpll ring supply regulator
.subckt vreg en ibp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast vdd vss vring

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
XCref vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6  $ six units of 3.3 pF of gate set 20 pF and a 120 us filter; m for the simulator, mult for the mismatch of six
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
XMmirrordiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ narrow for a low gm and noise, short enough that its pole stays well above the crossover, wide enough for vint's range
XMmirror vint mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 with the mirror diode
XRz vint zc vss sky130_fd_pr__res_high_po w=0.35 l=4  $ about 5 kOhm, sets the proportional gain
XCint vss zc vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=4 mult=4  $ four units of 5 pF of gate set 20 pF and the zero near 1.7 MHz

* supply feedforward into the integrator
* A vdd step raises the pass current through the pass device's output resistance, and only a new charge on XCint
* takes it back. Without XCff the rail carries the error until the pair has integrated that charge, up to 0.4 mV
* for about 50 ns after a 10 mV step. XCff puts the charge in at the step through the mirror, with the sign that lowers
* vint. XCbal loads foldb alike, so the fold's common-mode currents still cancel at vint.
XCff folda vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1 mult=1  $ 0.5 pF, sized on the rail's response to a 10 mV step at the three corners
XCbal foldb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1 mult=1  $ as XCff, to vss
XMintoff vint enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties vint while en is low

* pass gate drive
* The gate sits on a diode and a resistor to vdd, so it follows a fast vdd step and the pass holds its vgs.
XMdrive gate vint vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ sinks the gate diode's and XRg's current, long for flicker, narrow so the 1:80 gate keeps the loop's crossover
XMgatediode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.3 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ 1:80 with the pass, at its length, so its share of the pass current keeps the power within budget at ff_cold
XRg vdd gate vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 120 kOhm to vdd, holds the gate pole up at light load, no lower so the drive keeps 0.2 V dropout at ff_cold
XMoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the pass off while en is low

* pass device
XMpass vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.3 ad=87 as=87 pd=600.58 ps=600.58  $ 0.3 um for four times the output resistance of the shortest, 300 um carries the ring's 1.1 to 2.0 mA in 0.25 V

* decoupling on vring
XCring vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 m=48 mult=48  $ 48 units of 16.6 pF of gate set 800 pF, and 180 pF of MIM above them, the dominant pole
XCmim vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100 mult=100  $ 100 units of 1.8 pF over the gate capacitors

* wiring
Cw_gate gate vss 30f  $ 300 um of met2 along the pass fingers and to the gate diode
Cw_vint vint vss 5f  $ 50 um of met1 from the fold to the gate driver
Cw_folda folda vss 5f  $ 50 um of met1 across the pair
Cw_foldb foldb vss 5f  $ 50 um of met1 across the pair
Cw_vref vref vss 10f  $ 100 um of met1 from the filter to the pair
.ends vreg
