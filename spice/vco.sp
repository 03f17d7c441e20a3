* holdpll ring oscillator

.subckt vco vctrl band3 band2 band1 band0 en ibv outp outn vdd vss

* Invert enable and band bits
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMenn
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast en_b fall, so ring b does not hold a0 back at start
XMselp0 sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level, bit high opens its switches
XMseln0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level
XMselp1 sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level
XMseln1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level
XMselp2 sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level
XMseln2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level
XMselp3 sel3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level
XMseln3 sel3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level

* Tail of stage pair 0
XMctl0 tail0 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.86 l=1 ad=1.409 as=1.409 pd=10.3 ps=10.3  $ sets Kvco/f, 1 um keeps the slope at ss and -40 C, where it is barely above threshold at vmid
XMflr0 tail0 ibv vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ about 2 uA, a quarter of the ibv unit, so vctrl owns the tail at every corner
XMbrk0 tail0 vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.4 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ lowers each band's bottom slow and cold, where the top bands overlap least; 4 um lifted Kvco/f at the ss_hot lock past 36 %/V

* Tail of stage pair 1
XMctl1 tail1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.86 l=1 ad=1.409 as=1.409 pd=10.3 ps=10.3  $ as XMctl0
XMflr1 tail1 ibv vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ as XMflr0
XMbrk1 tail1 vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.4 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ as XMbrk0

* Tail of stage pair 2
XMctl2 tail2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.86 l=1 ad=1.409 as=1.409 pd=10.3 ps=10.3  $ as XMctl0
XMflr2 tail2 ibv vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ as XMflr0
XMbrk2 tail2 vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.4 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ as XMbrk0

* Ring a, stage 0 gated by en
XMpa0 a0 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94  $ minimum length, the drawn ring's wiring needs the speed; width sets the ff_cold reach of band 0
XMna0 a0 a2 a0_s vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ starved part about 53%, holds Kvco/f near 28 %/V at the lock point with the drawn wiring
XMna0en a0_s en tail0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide so the series switch costs little delay
XMda0 a0 a2 a0_d vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ direct part, the rest of the pull-down
XMda0en a0_d en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as XMna0en

* Hold a0 with an nfet follower when stopped. It rests near 1.4 V instead of vdd, so its first
* fall after en is short. On the 0.32 um ring schematic the first outp edge left about 90 ps sooner;
* this was not measured again on the drawn ring.
XMholda0 vdd en_b a0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leakage-limited follower, off while running

* Ring a, stages 1 and 2
XMpa1 a1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94  $ as XMpa0
XMna1 a1 a0 tail1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ as XMna0
XMda1 a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as XMda0
XMpa2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94  $ as XMpa0
XMna2 a2 a1 tail2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ as XMna0
XMda2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as XMda0

* Ring b, stage 0 gated by en_b
XMpb0en b0_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide so the series switch costs little delay
XMpb0 b0 b2 b0_s vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94  $ as XMpa0
XMnb0 b0 b2 tail0 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ as XMna0
XMdb0 b0 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as XMda0
XMnb0en b0 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds b0 low when stopped

* Ring b, stages 1 and 2
XMpb1 b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94  $ as XMpa0
XMnb1 b1 b0 tail1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ as XMna0
XMdb1 b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as XMda0
XMpb2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94  $ as XMpa0
XMnb2 b2 b1 tail2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ as XMna0
XMdb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as XMda0

* Couple the rings in antiphase
* Leave stage 0 uncoupled. Coupling there fought the first transition after en and delayed
* the first edge by about 30 ps on the 0.32 um ring schematic, and stages 1 and 2 hold the antiphase alone.
XMxpa1 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94  $ about 25% of a ring stage, locks antiphase without stalling
XMxna1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ half the pfet, same strength
XMxpb1 a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94  $ as XMxpa1
XMxnb1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as XMxna1
XMxpa2 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94  $ as XMxpa1
XMxna2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as XMxna1
XMxpb2 a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94  $ as XMxpa1
XMxnb2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as XMxna1

* Band bank on every ring node
* Build each bit from 2.05 x 2.05 um units (about 10 fF) so the binary ratio holds
* over the MIM edge bias at every corner. The drawn wiring adds 30 to 42 fF to each ring node, which
* narrows the band set, and the unit is sized so that the slowest band at ff_cold stays under the
* search reach. A 1.9 um unit left it at 0.64 GHz at ff_cold once extracted.
XCa0_0_0 a0 a0_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05  $ unit, sets the band step against the node load
XMswa0_0 a0_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ scaled with the bit, on-resistance time constant about 28 ps
XCa0_1_0 a0 a0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_1_1 a0 a0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa0_1 a0_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ scaled with the bit, on-resistance time constant about 28 ps
XCa0_2_0 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_2_1 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_2_2 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_2_3 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa0_2 a0_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ scaled with the bit, on-resistance time constant about 28 ps
XCa0_3_0 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_3_1 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_3_2 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_3_3 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_3_4 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_3_5 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_3_6 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa0_3_7 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa0_3 a0_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ scaled with the bit, on-resistance time constant about 28 ps

XCa1_0_0 a1 a1_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa1_0 a1_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCa1_1_0 a1 a1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_1_1 a1 a1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa1_1 a1_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCa1_2_0 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_2_1 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_2_2 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_2_3 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa1_2 a1_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCa1_3_0 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_3_1 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_3_2 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_3_3 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_3_4 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_3_5 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_3_6 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa1_3_7 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa1_3 a1_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

XCa2_0_0 a2 a2_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa2_0 a2_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCa2_1_0 a2 a2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_1_1 a2 a2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa2_1 a2_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCa2_2_0 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_2_1 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_2_2 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_2_3 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa2_2 a2_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCa2_3_0 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_3_1 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_3_2 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_3_3 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_3_4 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_3_5 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_3_6 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCa2_3_7 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswa2_3 a2_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

XCb0_0_0 b0 b0_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb0_0 b0_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCb0_1_0 b0 b0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_1_1 b0 b0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb0_1 b0_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCb0_2_0 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_2_1 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_2_2 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_2_3 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb0_2 b0_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCb0_3_0 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_3_1 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_3_2 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_3_3 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_3_4 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_3_5 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_3_6 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb0_3_7 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb0_3 b0_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

XCb1_0_0 b1 b1_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb1_0 b1_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCb1_1_0 b1 b1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_1_1 b1 b1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb1_1 b1_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCb1_2_0 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_2_1 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_2_2 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_2_3 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb1_2 b1_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCb1_3_0 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_3_1 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_3_2 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_3_3 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_3_4 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_3_5 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_3_6 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb1_3_7 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb1_3 b1_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

XCb2_0_0 b2 b2_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb2_0 b2_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCb2_1_0 b2 b2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_1_1 b2 b2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb2_1 b2_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCb2_2_0 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_2_1 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_2_2 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_2_3 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb2_2 b2_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCb2_3_0 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_3_1 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_3_2 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_3_3 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_3_4 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_3_5 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_3_6 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XCb2_3_7 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
XMswb2_3 b2_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* Tie each off bit node to its ring node
* A sink to vss pulled the floating node below ground, so the off switch conducted on every cycle and
* band 15 lost 14% at ss_hot. Across the capacitor the path carries no signal current, and the
* shortest device adds the least gate capacitance to the node (band 15 is 8% slower, band 0 1%).
XMdca0_0 a0 band0 a0_bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on while its switch is off, smallest device
XMdca0_1 a0 band1 a0_bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca0_2 a0 band2 a0_bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca0_3 a0 band3 a0_bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca1_0 a1 band0 a1_bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca1_1 a1 band1 a1_bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca1_2 a1 band2 a1_bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca1_3 a1 band3 a1_bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca2_0 a2 band0 a2_bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca2_1 a2 band1 a2_bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca2_2 a2 band2 a2_bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdca2_3 a2 band3 a2_bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb0_0 b0 band0 b0_bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb0_1 b0 band1 b0_bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb0_2 b0 band2 b0_bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb0_3 b0 band3 b0_bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb1_0 b1 band0 b1_bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb1_1 b1 band1 b1_bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb1_2 b1 band2 b1_bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb1_3 b1 band3 b1_bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb2_0 b2 band0 b2_bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb2_1 b2 band1 b2_bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb2_2 b2 band2 b2_bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdcb2_3 b2 band3 b2_bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer ring nodes to outp and outn
* Keep equal pfet and nfet widths. The threshold then sits near the crossing of a0 and b0, so
* outp and outn stay close to 50% and barely overlap, which dcbuf needs to find the crossing.
XMoutpp outp a0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives div2 and dcbuf, about 15 fF
XMoutpn outp a0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ equal to the pfet, about 5 fF on a0 in all
XMoutnp outn b0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMoutpp, outn carries a matching load
XMoutnn outn b0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMoutpn

.ends vco
