* holdpll phase-frequency detector

* TSPC resettable flip-flop, D tied high
.subckt pfd_tspc_flop clk reset q vdd vss

* precharge stage
Xprecharge_reset mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gated off during reset so the clear never fights it
Xprecharge_clock hold clk mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a period to precharge, kept small for clock load
Xclear hold reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first device of the reset path, 3x the load it discharges

* evaluate stage
Xrelease state hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pulls state high on reset, sets the output fall
Xevaluate_hold state hold stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair matches the release pull-up
Xevaluate_clock stack clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock at the bottom keeps ref load low

* static copy of the state
Xcopy_p q state vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives output stage and both reset gates, about 12 fF
Xcopy_n q state vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges
Cw_state state vss 0.5f $ 5 um of met1
.ends pfd_tspc_flop

* complementary outputs with matched delay
.subckt pfd_output in out outb vdd vss

* pass gate for the true output
Xpass_n in vdd out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sized with pass_p to match the inverter delay into 7 fF
Xpass_p in vss out vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pass pair conducts both edges evenly

* inverter for the complement
Xinvert_p outb in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives a pump switch gate, 7 fF
Xinvert_n outb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges
.ends pfd_output

* static sampling flip-flop with reset
.subckt pfd_sample_flop d clk reset resetb q vdd vss

* make local clock phases
Xclockb_p clockb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair, clock toggles once a cycle
Xclockb_n clockb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclock_p clock clockb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair
Xclock_n clock clockb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* master, open while the clock is low
Xmaster_pass_n d clockb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no fight with the gated keeper
Xmaster_pass_p d clock master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_nand_pa masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_nand_pb masterb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, forces the stored value low on reset
Xmaster_nand_na masterb master master_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_nand_nb master_stack resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_keep_p master_back masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
Xmaster_keep_n master_back masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
Xmaster_gate_n master_back clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_gate_p master_back clockb master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* slave, open while the clock is high
Xslave_pass_n masterb clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_pass_p masterb clockb slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_nor_pa q_stack slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair drives slip wire, 15 fF
Xslave_nor_pb q reset q_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair drives slip wire, 15 fF
Xslave_nor_na q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_nor_nb q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears slip on reset
Xslave_keep_p slave_back q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
Xslave_keep_n slave_back q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
Xslave_gate_n slave_back clockb slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_gate_p slave_back clock slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends pfd_sample_flop

.subckt pfd ref fb rst lock up upb dn dnb slip hold vdd vss

* phase flip-flops
Xflop_up ref reset up_state vdd vss pfd_tspc_flop
Xflop_dn fb reset dn_state vdd vss pfd_tspc_flop
Cw_up_state up_state vss 1.5f $ 15 um of met1
Cw_dn_state dn_state vss 1.5f $ 15 um of met1

* output stages
Xout_up up_state up upb vdd vss pfd_output
Xout_dn dn_state dn dnb vdd vss pfd_output

* detect both high
* Two NAND2 with swapped stacks share the output, so either input arriving last sees the same path.
Xboth_pa bothb up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in parallel per input, even rise
Xboth_pb bothb dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in parallel per input, even rise
Xboth_na bothb up_state both_stack_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up on top of this stack
Xboth_nb both_stack_a dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn at the bottom
Xboth_pc bothb dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of both_pb
Xboth_pd bothb up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of both_pa
Xboth_nc bothb dn_state both_stack_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn on top of this stack
Xboth_nd both_stack_b up_state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up at the bottom

* delay the reset against the dead zone
Xdelay1_p both bothb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ also feeds the slip gate
Xdelay1_n both bothb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdelay2_p delay2 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L = 0.25 um, with the gates around them about 250 ps from up to reset
Xdelay2_n delay2 both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.25 um, with the gates around them about 250 ps from up to reset
Xdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L = 0.25 um, with the gates around them about 250 ps from up to reset
Xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.25 um, with the gates around them about 250 ps from up to reset
Xdelay4_p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L = 0.25 um, with the gates around them about 250 ps from up to reset
Xdelay4_n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.25 um, with the gates around them about 250 ps from up to reset

* invert external reset
Xrstb_p resetb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair, static signal
Xrstb_n resetb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* combine external reset and the hold latch
* The slip flip-flop keeps resetb from rst alone, so a trip does not clear slip.
Xclearb_pa clearb_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 2x so the release edge matches the old inverter
Xclearb_pb clearb held clearb_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 2x so the release edge matches the old inverter
Xclearb_na clearb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclearb_nb clearb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls down about 5 fF of reset gates in under 0.1 ns

* drive the shared reset
Xreset_pa reset delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four clear gates and the wire, about 8 fF
Xreset_pb reset clearb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the reset while rst or hold is high
Xreset_na reset delay4 reset_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pair for a quick end of reset
Xreset_nb reset_stack clearb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pair for a quick end of reset
Cw_reset reset vss 2f $ 20 um of met1, symmetric to both flip-flops

* detect either high
* Swapped series pairs keep the load on up_state and dn_state equal.
Xeither_pa either_stack_a up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only starts the window, speed not critical
Xeither_pb eitherb dn_state either_stack_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only starts the window
Xeither_pc either_stack_b dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of either_pb
Xeither_pd eitherb up_state either_stack_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of either_pa
Xeither_na eitherb up_state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xeither_nb eitherb dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* flag exactly one high
* The reset term masks the few picoseconds where up and dn fall apart at the end of a reset.
Xonly_pa only_stack_a eitherb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
Xonly_pb only_stack_b both only_stack_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
Xonly_pc only reset only_stack_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
Xonly_na only eitherb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xonly_nb only both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ends the flag at the lagging edge
Xonly_nc only reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* delay the leading edge by the lock window
* Long channels make the stage delay track the kit inverters, so the threshold moves with the corner (0.36 to 0.66 ns).
Xwindow1_p window1 eitherb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 100 ps a stage
Xwindow1_n window1 eitherb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 100 ps a stage
Xwindow2_p window2 window1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 100 ps a stage
Xwindow2_n window2 window1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 100 ps a stage
Xwindow3_p window3 window2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 100 ps a stage
Xwindow3_n window3 window2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 100 ps a stage
Xwindow4_p window4 window3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 100 ps a stage
Xwindow4_n window4 window3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 100 ps a stage
Xwindow5_p window5 window4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 100 ps a stage
Xwindow5_n window5 window4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 100 ps a stage

* sample the flag at the end of the window
* A missing edge keeps eitherb low, so no new sample is taken and slip stays high. The flip-flop is static because that can last many cycles.
Xsample only window5 rst resetb slip vdd vss pfd_sample_flop
Cw_slip slip vss 5f $ 50 um of met2 towards the logic

* ramp while exactly one flip-flop is set
* The ramp charges through the resistor only while the flag of exactly one high is up, and is cleared as soon as
* the lagging edge arrives, so it reaches the set level only after an unmatched pulse of about 2 ns. Feedback 1 ns
* off in lock raises the flag for about 1 ns, which must not set it at the fast corner, where the resistor and
* capacitor are 27% low.
Xramp_drive_p ramp_drive only vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair, the only load the fast path puts on the flag
Xramp_drive_n ramp_drive only vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the switch on within 0.1 ns
Xramp_p ramp_top ramp_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kOhm on, 3% of the resistor, so the trip follows the passives
XRramp ramp_top ramp vss sky130_fd_pr__res_high_po w=0.35 l=62 $ about 62 kOhm, with the capacitor sets the trip time, 1.8 to 3.6 ns over the corners
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, several times the gate and junction load on the ramp
Xramp_n ramp ramp_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the ramp well within the 8 ns between pulses

* set only while locked
* The ramp drives the nand directly, since each gate between the ramp and the reset adds to the trip at the slow corner.
Xsetb_pa setb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
Xsetb_pb setb lock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
Xsetb_na setb ramp setb_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
Xsetb_nb setb_stack lock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair

* hold latch, cleared while lock is low
* With lock low, heldb is high and held follows setb, which is high, so the latch starts and stays clear.
Xheld_pa held setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x, held also drives the clear gate
Xheld_pb held heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, only keeps the state
Xheld_na held setb held_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
Xheld_nb held_stack heldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
Xheldb_pa heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
Xheldb_pb heldb lock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nand
Xheldb_na heldb held heldb_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
Xheldb_nb heldb_stack lock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair

* drive hold to the logic
Xhold_p hold heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x, drives the wire to the logic, about 10 fF
Xhold_n hold heldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
Cw_ramp ramp vss 1f $ 10 um of met1 around the resistor and capacitor
Cw_hold hold vss 5f $ 50 um of met2 towards the logic
.ends pfd
