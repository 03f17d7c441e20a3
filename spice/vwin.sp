* holdpll window comparator on vctrl

* One clocked comparator, out high when first is above second
* A double tail. The first stage integrates on a tail held to a few microamps, so its input pair stays near
* weak inversion and takes little charge from its inputs. The decision turns the first stage off, and a pfet
* latch, fed from vdd, resolves without the tail's limit. Inverters keep the output latch's state off the
* decision nodes, so the comparator has no memory of the last cycle.
.subckt vwin_half clk clkb nb first second out vdd vss

* first stage
Xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ six times the bias diode, about 6.6 uA at tt
Xswitch cut_low clkb tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide, so the three switches in the tail drop little
Xcut1 cut_mid decided1b cut_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens when side 1 wins
Xcut2 common decided2b cut_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens when side 2 wins
Xinput1 drain1 first common vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.8 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ 1.44 um2 of gate for 5 mV of offset at one sigma, 7 fF on its input over a cycle
Xinput2 drain2 second common vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.8 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ matches the other input
Xprecharge1 drain1 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, charges 2 fF in half a cycle
Xprecharge2 drain2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* latch stage, drain1 falling first raises decided1
Xfeed1 feed1 drain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ conducts once drain1 is a threshold under vdd
Xfeed2 feed2 drain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches feed1
Xlatchp1 decided1 decided2 feed1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for a quick rise
Xlatchp2 decided2 decided1 feed2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches latchp1
Xlatchn1 decided1 decided2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xlatchn2 decided2 decided1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xclear1 decided1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the latch low while clk is high
Xclear2 decided2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* decision inverters
Xinvert1p decided1b decided1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the same load on both latch nodes
Xinvert1n decided1b decided1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xinvert2p decided2b decided2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xinvert2n decided2b decided2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* output latch, both inputs high holds
Xsetpa out decided1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one standard cell input
Xsetpb out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xsetna out decided1b set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xsetnb set_mid outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xresetpa outb decided2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xresetpb outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xresetna outb decided2b reset_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xresetnb reset_mid out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends vwin_half

* Window comparator, above high while vctrl > vhi and below high while vctrl < vlo
* Both decide on clk's falling edge and hold through its next rising edge.
.subckt vwin clk vctrl vhi vlo above below vdd vss

* invert the reference
Xclockp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives four precharge and two switch gates, about 5 fF
Xclockn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half the pfet

* tail bias
Xbiasp nb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long pfet on full vdd, 1.1 uA at tt and enough at ss and -40 C
Xbiasn nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode, a sixth of each tail
Xbiascap vss nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 33 fF of gate holds nb while the tails switch

* comparators
Xabove clk clkb nb vctrl vhi above vdd vss vwin_half
Xbelow clk clkb nb vlo vctrl below vdd vss vwin_half

* tap decoupling
* The tap side of each first stage takes about the same charge as the vctrl side. With about the capacitance that
* vctrl carries, both inputs move alike during the decision.
XCtaphi vhi vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF, 3.6 ns on the ladder's 7.2 kOhm at tt
XCtaplo vlo vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF

* wiring
Cw_vctrl vctrl vss 2f  $ 20 um of met2 from the filter node
Cw_vhi vhi vss 5f  $ 50 um of met2 from the pump's ladder
Cw_vlo vlo vss 5f  $ 50 um of met2 from the pump's ladder
Cw_above above vss 3f  $ 30 um of met1 to the logic
Cw_below below vss 3f  $ 30 um of met1 to the logic
Cw_clkb clkb vss 1f  $ 10 um of met1
.ends vwin
