* holdpll ring supply regulator
.subckt vreg en ibp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast vdd vss vring

* enable inverter
XMeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic size
XMeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic size

* bandgap leg
* The bias current through a resistor of the bias's own type gives the PTAT term and the pnp the CTAT one. The
* bias current rises 23 to 38 %/V with vdd, so a current that rises with vdd through XRline is taken back out.
XMbg bg ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a quarter of the unit at its W/L, about 2 uA, whose ratio to ibp holds over the corners
XRbg bg be vss sky130_fd_pr__res_high_po w=1.41 l=1130  $ about 260 kOhm of the bias resistor's width, sets the zero slope near 1.11 V
XQbg vss vss be sky130_fd_pr__pnp_05v5_W0p68L0p68  $ the kit's unit pnp, base and collector to vss
XRline vdd lm vss sky130_fd_pr__res_xhigh_po w=0.35 l=244  $ about 1.8 MOhm, sized so vring moves under 3 mV from 1.71 to 1.89 V
XMlinediode lm lm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so its vgs moves little against the resistor's drop
XMline bg lm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1 with the line diode, about 0.7 uA out of the leg

* reference amplifier, two stages, gain set by the trim chain
XMrtail rtail nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 6 uA, three quarters of the nref diode, for the slew into Cc and the filter capacitor at the start
XMrfb ra fb rtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long and narrow, so its vgs leaves the pair drain voltage at 1.71 V slow and cold
XMrbg rb bg rtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMrfb
XMrla ra ra vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide and short for a low vsg, so the pair keeps its drain voltage
XMrlb rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 with XMrla
XMrout dac rb vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ about three load units for the 6 uA it carries, still in weak inversion 70 mV under vdd at the top code
XCc rb dac sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF Miller capacitor
XCf dac fb sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 1.92 pF, the chain's ratio to the switches' and Rgain's capacitance on fb at the search code, so the start leaves no tail
XMdacbias dac nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 6 uA into the output stage, so it pulls the filter capacitor back after the start's overshoot
XMfast dac trim_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ some uA more while trim_fast is high, so the filter capacitor is also pulled down quickly

* trim chain
* dac = fb * (1 + (R0 + the segments left in) / Rgain), fb held at bg. A pfet shorts each segment while its bit is
* low. The chain is res_high_po, whose model is linear: with res_xhigh_po the operating point search found states
* with kilovolts inside the chain. Each segment is 2^k units of about 8.97 kOhm plus 300 Ohm for the switch that
* shorts it, and each switch has its own well at its source, so it leaks nothing into the chain when hot.
XRzero dac top vss sky130_fd_pr__res_high_po w=0.35 l=1698.594  $ 1.69 MOhm, sets code 0 at about 1.33 V
XRseg7 top d7 vss sky130_fd_pr__res_high_po w=0.35 l=1153.070  $ 128 units
XMsw7 d7 trim7 top top sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRseg6 d7 d6 vss sky130_fd_pr__res_high_po w=0.35 l=576.202  $ 64 units
XMsw6 d6 trim6 d7 d7 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRseg5 d6 d5 vss sky130_fd_pr__res_high_po w=0.35 l=287.768  $ 32 units
XMsw5 d5 trim5 d6 d6 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRseg4 d5 d4 vss sky130_fd_pr__res_high_po w=0.35 l=143.551  $ 16 units
XMsw4 d4 trim4 d5 d5 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRseg3 d4 d3 vss sky130_fd_pr__res_high_po w=0.35 l=71.442  $ 8 units
XMsw3 d3 trim3 d4 d4 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRseg2 d3 d2 vss sky130_fd_pr__res_high_po w=0.35 l=35.388  $ 4 units
XMsw2 d2 trim2 d3 d3 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRseg1 d2 d1 vss sky130_fd_pr__res_high_po w=0.35 l=17.361  $ 2 units
XMsw1 d1 trim1 d2 d2 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRseg0 d1 fb vss sky130_fd_pr__res_high_po w=0.35 l=8.347  $ 1 units
XMsw0 fb trim0 d1 d1 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 100 to 300 Ohm on, small against the 8.97 kOhm unit
XRgain fb vss vss sky130_fd_pr__res_high_po w=0.35 l=8391.5  $ 8.35 MOhm, about 130 nA through the chain

* reference low-pass and its bypass
* XMbypass shorts the 6 MOhm while en is low, for about 7 us after en rises (hold, the RC of XRd and XCd, falls to
* the inverter's threshold) and while trim_fast is high. When it opens, the capacitor already holds the amplifier's
* output. XRbypass isolates the 20 pF from the amplifier's output, which rang on it through the switch alone.
XRd enb hold vss sky130_fd_pr__res_xhigh_po w=0.35 l=271  $ 2 MOhm
XCd vss hold vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 3.5 pF of gate, a 7 us RC
XMholdp dly hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so XMdly overrides it
XMholdn dly hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic size
XMdly dly trim_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the bypass on during the fine search
XRbypass dac bypass vss sky130_fd_pr__res_high_po w=0.35 l=10  $ about 11 kOhm, a 0.25 us RC with the 20 pF, 5 kOhm rang and 20 kOhm lagged
XMbypass bypass dly vref vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ a few kOhm on, in series with XRbypass
XRflt dac vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=808  $ 6 MOhm into 20 pF, a 120 us low-pass against the chain's and the amplifier's noise
XCref vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6  $ six units of 3.3 pF of gate set 20 pF; m for the simulator, mult for the mismatch of six

* bias from ibp
XMtailref nref ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA
XMnrefdiode nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 uA diode at the unit density
XMtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ 44 uA, 5.5 diodes, the pair's current sets its noise
XMfolda folda ibp vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58  $ 46 uA, above the whole tail, so neither side empties in a load step
XMfoldb foldb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58  $ 46 uA, above the whole tail, so neither side empties in a load step
XMcgref vcg ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, 4 uA
XRcg vcg vss vss sky130_fd_pr__res_high_po w=0.35 l=66  $ about 67 kOhm at tt, 0.23 to 0.39 V on the fold gates, low enough that the fold sources stay saturated at 1.71 V and -40 C
XMbleed vring nref vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ 15 uA floor on the pass current, keeps the loop quick with the ring stopped

* error amplifier, folded, vring on the side that drives vint
* The pair sits near vdd, where a pfet load would leave it no drain voltage, so its currents fold down.
XMinref folda vref tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58  $ weak inversion at 22 uA for a low vgs, large for flicker
XMinring foldb vring tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58  $ as XMinref
XMcga mirror vcg folda vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ common gate, wide for a low vsg, so the fold sources stay saturated at 1.71 V
XMcgb vint vcg foldb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as XMcga
XMmirrordiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ narrow for a low gm and noise, short enough that its pole stays well above the crossover, wide enough for vint's range
XMmirror vint mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 with the mirror diode
XRz vint zc vss sky130_fd_pr__res_high_po w=0.35 l=5  $ about 6 kOhm, sets the proportional gain
XCint vss zc vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=3 mult=3  $ three units of 5 pF of gate set 15 pF and the zero near 1.8 MHz, small for a quick tail near dropout, 10 pF peaked the noise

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
XMgatediode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.3 ad=3.2625 as=3.2625 pd=23.08 ps=23.08  $ 1:80 with the pass, at its length, so its share of the pass current keeps the power within budget at ff_cold
XRg vdd gate vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 120 kOhm to vdd, holds the gate pole up at light load, no lower so the drive keeps 0.2 V dropout at ff_cold
XMoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the pass off while en is low

* pass device
XMpass vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=900 l=0.3 ad=261 as=261 pd=1800.58 ps=1800.58  $ 0.3 um for four times the output resistance of the shortest, 900 um so the top trim code keeps out of dropout at 1.71 V slow and cold

* decoupling on vring
XCring vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 m=48 mult=48  $ 48 units of 16.6 pF of gate set 800 pF, and 180 pF of MIM above them, the dominant pole
XCmim vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100 mult=100  $ 100 units of 1.8 pF over the gate capacitors

* wiring
Cw_gate gate vss 90f  $ 900 um of met2 along the pass fingers and to the gate diode
Cw_vint vint vss 5f  $ 50 um of met1 from the fold to the gate driver
Cw_folda folda vss 5f  $ 50 um of met1 across the pair
Cw_foldb foldb vss 5f  $ 50 um of met1 across the pair
Cw_vref vref vss 10f  $ 100 um of met1 from the filter to the pair
Cw_dac dac vss 10f  $ 100 um of met1 from the reference amplifier to the filter and the trim chain
.ends vreg
