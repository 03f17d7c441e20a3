* holdpll ring oscillator
* Two three-stage rings coupled in antiphase, on the regulated rail vring. The rings carry the same devices
* on every node pair (a0/b0, a1/b1, a2/b2): stage 0 of each is a tristate inverter, and each stage-0 node
* carries one pfet and one nfet of holder size. Stopped, ring a's stage 0 is held high by its pfet and
* ring b's low by its nfet, so the stop state is antiphase; the other holder of each node is off.

.subckt vco vctrl band3 band2 band1 band0 en ibv outp outn vring vss

* Enable in two matched phases
* Drive en_t and en_b from a local two-stage driver so that the en pin carries about 35 fF with its
* wiring. en_t passes two inverters and en_b the pass gate and an inverter, so both move together.
XMein en_inverted en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ first stage, light load on en, its fall starts en_t's rise
XMeip en_inverted en vring vring sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stop edge only
XMtgn en_passed vring en vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on pass gate, the same delay as XMein
XMtgp en_passed vss en vring sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes the top of en
XMetp en_t en_inverted vring vring sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6 um holds back en_t's rise slow and cold, where b0's first rise trails a0's first fall most
XMetn en_t en_inverted vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stop edge only
XMenp en_b en_passed vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stop edge only
XMenn en_b en_passed vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ drives the 32 um of enable switches on en_b, sized with XMetp to centre the start skew
XMselp0 sel0 band0 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level, bit high opens its switches
XMseln0 sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level
XMselp1 sel1 band1 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level
XMseln1 sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level
XMselp2 sel2 band2 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level
XMseln2 sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level
XMselp3 sel3 band3 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level
XMseln3 sel3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static level

* Tail of stage pair 0
XMctl0 tail0 vctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=3.2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak and long, so the tail turns on across the whole window and the line stays straight slow and cold. 32 um2 of gate, the vctrl load that the loop filter is sized on
XMflr0 tail0 ibv vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ about 2 uA, a quarter of the ibv unit, so vctrl owns the tail at every corner
XMbrk0 tail0 vctrl vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.4 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ widens each band below vmid where it conducts, which on vring is never slow and cold

* Tail of stage pair 1
XMctl1 tail1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=3.2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as XMctl0
XMflr1 tail1 ibv vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ as XMflr0
XMbrk1 tail1 vctrl vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.4 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as XMbrk0

* Tail of stage pair 2
XMctl2 tail2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=3.2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as XMctl0
XMflr2 tail2 ibv vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ as XMflr0
XMbrk2 tail2 vctrl vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.4 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as XMbrk0

* Ring a, stage 0: tristate inverter, pull-up switch on en_b, pull-down switches on en_t
XMpa0en a0_u en_b vring vring sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide so the series switch costs little delay
XMpa0 a0 a2 a0_u vring sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ minimum length, width keeps band 15 at vmid slow and cold over 0.768 GHz with the weak tails
XMna0 a0 a2 a0_s vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ starved part about 61%, sets the tuning span slow and cold against the top band step
XMna0en a0_s en_t tail0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide so the series switch costs little delay
XMda0 a0 a2 a0_d vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ direct part, the rest of the pull-down
XMda0en a0_d en_t vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as XMna0en
XMhpa0 a0 en_t vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds a0 high when stopped, off while running
XMhna0 a0 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always off, mirrors ring b's holder on a0

* Ring a, stages 1 and 2
XMpa1 a1 a0 vring vring sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ as XMpa0
XMna1 a1 a0 tail1 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ as XMna0
XMda1 a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ as XMda0
XMpa2 a2 a1 vring vring sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ as XMpa0
XMna2 a2 a1 tail2 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ as XMna0
XMda2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ as XMda0

* Ring b, stage 0: the same tristate inverter
XMpb0en b0_u en_b vring vring sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XMpa0en
XMpb0 b0 b2 b0_u vring sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ as XMpa0
XMnb0 b0 b2 b0_s vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ as XMna0
XMnb0en b0_s en_t tail0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as XMna0en
XMdb0 b0 b2 b0_d vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ as XMda0
XMdb0en b0_d en_t vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as XMna0en
XMhpb0 b0 vring vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always off, mirrors ring a's holder on b0
XMhnb0 b0 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds b0 low when stopped, the same size as XMhpa0

* Ring b, stages 1 and 2
XMpb1 b1 b0 vring vring sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ as XMpa0
XMnb1 b1 b0 tail1 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ as XMna0
XMdb1 b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ as XMda0
XMpb2 b2 b1 vring vring sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ as XMpa0
XMnb2 b2 b1 tail2 vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ as XMna0
XMdb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ as XMda0

* Couple the rings in antiphase at every stage
* The stop state is antiphase, so the stage-0 pair agrees with the holders and only slows the first
* transitions of a0 and b0 alike.
XMxpa0 b0 a0 vring vring sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88  $ about 20% of a ring stage, locks antiphase without stalling
XMxna0 b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ 0.4 of the pfet, about its strength
XMxpb0 a0 b0 vring vring sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88  $ as XMxpa0
XMxnb0 a0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as XMxna0
XMxpa1 b1 a1 vring vring sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88  $ as XMxpa0
XMxna1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as XMxna0
XMxpb1 a1 b1 vring vring sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88  $ as XMxpa0
XMxnb1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as XMxna0
XMxpa2 b2 a2 vring vring sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88  $ as XMxpa0
XMxna2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as XMxna0
XMxpb2 a2 b2 vring vring sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88  $ as XMxpa0
XMxnb2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ as XMxna0

* Band bank on every ring node
* Build each bit from 2.2 x 2.2 um units (about 11 fF) so the binary ratio holds
* over the MIM edge bias at every corner. The unit sets the top band step, 11.6% slow and cold, which
* the straight tuning line has to overlap there. A 2.4 um unit gave a 14% step, which only the steep
* line of the 2 um tails could overlap. The slowest band at vmid runs at 0.58 GHz fast and hot, under
* the 0.624 GHz of the search reach.
XCa0_0_0 a0 a0_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ unit, sets the band step against the node load
XMswa0_0 a0_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22  $ scaled with the bit, on-resistance time constant about 24 ps
XCa0_1_0 a0 a0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_1_1 a0 a0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa0_1 a0_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86  $ scaled with the bit, on-resistance time constant about 24 ps
XCa0_2_0 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_2_1 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_2_2 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_2_3 a0 a0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa0_2 a0_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.28 l=0.15 ad=0.9512 as=0.9512 pd=7.14 ps=7.14  $ scaled with the bit, on-resistance time constant about 24 ps
XCa0_3_0 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_3_1 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_3_2 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_3_3 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_3_4 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_3_5 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_3_6 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa0_3_7 a0 a0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa0_3 a0_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6.55 l=0.15 ad=1.8995 as=1.8995 pd=13.68 ps=13.68  $ scaled with the bit, on-resistance time constant about 24 ps

XCa1_0_0 a1 a1_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa1_0 a1_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XCa1_1_0 a1 a1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_1_1 a1 a1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa1_1 a1_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
XCa1_2_0 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_2_1 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_2_2 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_2_3 a1 a1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa1_2 a1_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.28 l=0.15 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XCa1_3_0 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_3_1 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_3_2 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_3_3 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_3_4 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_3_5 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_3_6 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa1_3_7 a1 a1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa1_3 a1_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6.55 l=0.15 ad=1.8995 as=1.8995 pd=13.68 ps=13.68

XCa2_0_0 a2 a2_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa2_0 a2_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XCa2_1_0 a2 a2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_1_1 a2 a2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa2_1 a2_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
XCa2_2_0 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_2_1 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_2_2 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_2_3 a2 a2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa2_2 a2_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.28 l=0.15 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XCa2_3_0 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_3_1 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_3_2 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_3_3 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_3_4 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_3_5 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_3_6 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCa2_3_7 a2 a2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswa2_3 a2_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6.55 l=0.15 ad=1.8995 as=1.8995 pd=13.68 ps=13.68

XCb0_0_0 b0 b0_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb0_0 b0_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XCb0_1_0 b0 b0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_1_1 b0 b0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb0_1 b0_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
XCb0_2_0 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_2_1 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_2_2 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_2_3 b0 b0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb0_2 b0_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.28 l=0.15 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XCb0_3_0 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_3_1 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_3_2 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_3_3 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_3_4 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_3_5 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_3_6 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb0_3_7 b0 b0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb0_3 b0_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6.55 l=0.15 ad=1.8995 as=1.8995 pd=13.68 ps=13.68

XCb1_0_0 b1 b1_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb1_0 b1_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XCb1_1_0 b1 b1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_1_1 b1 b1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb1_1 b1_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
XCb1_2_0 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_2_1 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_2_2 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_2_3 b1 b1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb1_2 b1_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.28 l=0.15 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XCb1_3_0 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_3_1 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_3_2 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_3_3 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_3_4 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_3_5 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_3_6 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb1_3_7 b1 b1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb1_3 b1_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6.55 l=0.15 ad=1.8995 as=1.8995 pd=13.68 ps=13.68

XCb2_0_0 b2 b2_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb2_0 b2_bit0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XCb2_1_0 b2 b2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_1_1 b2 b2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb2_1 b2_bit1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
XCb2_2_0 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_2_1 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_2_2 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_2_3 b2 b2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb2_2 b2_bit2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=3.28 l=0.15 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
XCb2_3_0 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_3_1 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_3_2 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_3_3 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_3_4 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_3_5 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_3_6 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCb2_3_7 b2 b2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XMswb2_3 b2_bit3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=6.55 l=0.15 ad=1.8995 as=1.8995 pd=13.68 ps=13.68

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
* Keep the nfet a little wider than the pfet. On vring the ring nodes fall faster than they rise at
* the cold corners, and this threshold holds outp's own duty within about 0.7% of 50% at tt, ss_hot
* and ff_cold, so outp and outn stay within about 16 ps of each other without mismatch.
XMoutpp outp a0 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives div2 and dcbuf, about 15 fF
XMoutpn outp a0 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 3.5 um against the 3 um pfet centres outp's duty, about 6 fF on a0 in all
XMoutnp outn b0 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMoutpp, outn carries a matching load
XMoutnn outn b0 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as XMoutpn

.ends vco
