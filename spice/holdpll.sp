* holdpll top level
.subckt holdpll ref bias_en vco_en cp_en pfd_rst div_rst pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0
+ ratio band3 band2 band1 band0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast lock clk_out fb slip
+ hold above below vdd vss

* bias
Xbias bias_en ibp ibn ibv vdd vss bias

* phase detector and pump
Xpfd ref fb pfd_rst lock up upb dn dnb slip hold vdd vss pfd
Xcp up upb dn dnb cp_en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vhi vlo vdd vss cpump
Xlpf vctrl vss lpf

* window comparator on vctrl against the ladder's 16/36 and 18/36 taps, for the logic's trim tracking
Xwin ref vctrl vhi vlo above below vdd vss vwin

* ring rail, oscillator and output buffer
Xvreg bias_en ibp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast vdd vss vring vreg
* The keeper carries the ring's current on vring while vco_en is low, so the ring's start is no load step.
Xkeep vco_en vctrl vring vss railkeep
Xvco vctrl band3 band2 band1 band0 vco_en ibv outp outn vring vss vco
Xbuf outp outn clk_out vdd vss dcbuf

* feedback divider, with a matching load on outn
Xdiv2 outp div_rst div2q div2qb vdd vss div2
Xdiv34 div2qb div_rst ratio fb vdd vss div34
Xdummy outn vdd dummy_q dummy_qb vdd vss div2

* wire loads between blocks
* The bias, pump and filter carry their own loads on ibp, ibn, ibv and vctrl.
Cw_fb fb vss 8f          $ 80 um of met1, divider to phase detector
Cw_lock lock vss 5f      $ 50 um of met2, logic to phase detector
Cw_outp outp vss 3f      $ 30 um of met1, oscillator to divider
Cw_outn outn vss 3f      $ 30 um of met1, oscillator to dummy
Cw_up up vss 2f          $ 20 um of met1 for each pump control
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
.ends holdpll
