* holdpll charge pump
.subckt cpump up upb dn dnb en pre pre_sel1 pre_sel0 icp2 icp1 icp0 ibp ibn vctrl vdd vss

* invert enables and code
Xinvenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvicp0bp icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvicp0bn icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvicp1bp icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvicp1bn icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvicp2bp icp2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvicp2bn icp2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvprebp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvprebn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresel1bp presel1b pre_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresel1bn presel1b pre_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresel0bp presel0b pre_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresel0bn presel0b pre_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size

* decode current code
Xnor1pa nor1mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, twice the inverter pfet
Xnor1pb sel1 icp0b nor1mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, twice the inverter pfet
Xnor1na sel1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xnor1nb sel1 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvsel1bp sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvsel1bn sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xnor2pa nor2mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, twice the inverter pfet
Xnor2pb sel2 icp1b nor2mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, twice the inverter pfet
Xnor2na sel2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xnor2nb sel2 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvsel2bp sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvsel2bn sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xnor3pa nor3mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, twice the inverter pfet
Xnor3pb sel3 icp2b nor3mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pull-up, twice the inverter pfet
Xnor3na sel3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xnor3nb sel3 icp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvsel3bp sel3b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvsel3bn sel3b sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size

* switch source group gates
Xpassp0 gatep0 en ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass is enough, ibp sits near 0.6 V
Xoffp0 gatep0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns the group off
Xpassn0 gaten0 en ibn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass, ibn sits near 0.76 V
Xoffn0 gaten0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group gate at vss, off
Xpassp1 gatep1 sel1 ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass is enough, ibp sits near 0.6 V
Xoffp1 gatep1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group gate at vdd, off
Xpassn1 gaten1 sel1 ibn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass, ibn sits near 0.76 V
Xoffn1 gaten1 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group gate at vss, off
Xpassp2 gatep2 sel2 ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass is enough, ibp sits near 0.6 V
Xoffp2 gatep2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group gate at vdd, off
Xpassn2 gaten2 sel2 ibn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass, ibn sits near 0.76 V
Xoffn2 gaten2 sel2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group gate at vss, off
Xpassp3 gatep3 sel3 ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass is enough, ibp sits near 0.6 V
Xoffp3 gatep3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group gate at vdd, off
Xpassn3 gaten3 sel3 ibn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nfet pass, ibn sits near 0.76 V
Xoffn3 gaten3 sel3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the group gate at vss, off

* up sources, code + 1 units
Xsrcp0a xp gatep0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xsrcp1a xp gatep1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xsrcp2a xp gatep2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xsrcp2b xp gatep2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xsrcp3a xp gatep3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xsrcp3b xp gatep3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xsrcp3c xp gatep3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xsrcp3d xp gatep3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp

* down sources, code + 1 units
Xsrcn0a xn gaten0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xsrcn1a xn gaten1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xsrcn2a xn gaten2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xsrcn2b xn gaten2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xsrcn3a xn gaten3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xsrcn3b xn gaten3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xsrcn3c xn gaten3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xsrcn3d xn gaten3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn

* drive switches
Xuponpa uponb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand sized to switch the 8 um pfet gate in about 30 ps
Xuponpb uponb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand sized to switch the 8 um pfet gate in about 30 ps
Xuponna uponb up uponmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ data input next to the output for the faster edge
Xuponnb uponmid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand sized to switch the 8 um pfet gate in about 30 ps
Xupdumppa updumpmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nor with double pull-up to match the nand edges
Xupdumppb updumpb upb updumpmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nor with double pull-up to match the nand edges
Xupdumpna updumpb upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nor with double pull-up to match the nand edges
Xupdumpnb updumpb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nor with double pull-up to match the nand edges
Xdnonpa dnonmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nor with double pull-up to match the nand edges
Xdnonpb dnon dnb dnonmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nor with double pull-up to match the nand edges
Xdnonna dnon dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nor with double pull-up to match the nand edges
Xdnonnb dnon enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ nor with double pull-up to match the nand edges
Xdndumppa dndump dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand sized to switch the 4 um nfet gate in about 30 ps
Xdndumppb dndump en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand sized to switch the 4 um nfet gate in about 30 ps
Xdndumpna dndump dn dndumpmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ data input next to the output for the faster edge
Xdndumpnb dndumpmid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand sized to switch the 4 um nfet gate in about 30 ps

* steering switches
Xswup vctrl uponb xp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ minimum length for speed, 8 um drops 0.04 V at 40 uA
Xdumpup dump updumpb xp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as the switch so the source sees the same drop
Xswdn vctrl dnon xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ minimum length for speed, 4 um drops 0.04 V at 40 uA
Xdumpdn dump dndump xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the switch

* decode preset tap
Xdeclopa declom1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static only
Xdeclopb declom2 pre_sel1 declom1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdeclopc presetlo presel0b declom2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdeclona presetlo preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdeclonb presetlo pre_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdeclonc presetlo presel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdechipa dechim1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdechipb dechim2 presel1b dechim1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdechipc presethi pre_sel0 dechim2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdechina presethi preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdechinb presethi presel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdechinc presethi pre_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecmidpa decmidm1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdecmidpb decmidm2 presetlo decmidm1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdecmidpc presetmid presethi decmidm2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ static decode, three in series
Xdecmidna presetmid preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecmidnb presetmid presetlo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecmidnc presetmid presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xinvpresetlop presetlob presetlo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresetlon presetlob presetlo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresetmidp presetmidb presetmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresetmidn presetmidb presetmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresethip presethib presethi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresethin presethib presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size

* preset ladder
XRl1 ladderbottom ladder1 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ 0.8 kOhm unit, equal units keep the tap ratios
XRl2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl5 ladder4 ladder5 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl6 ladder5 ladder6 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl7 ladder6 ladder7 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl8 ladder7 ladder8 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl9 ladder8 ladder9 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl10 ladder9 ladder10 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl11 ladder10 ladder11 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl12 ladder11 ladder12 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl13 ladder12 ladder13 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl14 ladder13 ladder14 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl15 ladder14 tap075 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl16 tap075 ladder16 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl17 ladder16 tap085 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl18 tap085 ladder18 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl19 ladder18 tap095 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl20 tap095 ladder20 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl21 ladder20 ladder21 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl22 ladder21 ladder22 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl23 ladder22 ladder23 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl24 ladder23 ladder24 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl25 ladder24 ladder25 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl26 ladder25 ladder26 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl27 ladder26 ladder27 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl28 ladder27 ladder28 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl29 ladder28 ladder29 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl30 ladder29 ladder30 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl31 ladder30 ladder31 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl32 ladder31 ladder32 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl33 ladder32 ladder33 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl34 ladder33 ladder34 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl35 ladder34 ladder35 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl36 ladder35 vdd vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit

* switch the ladder off while pre is low
Xladderon1 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ four in parallel, 60 Ohm moves vmid by under 4 mV
Xladderon2 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy
Xladderon3 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy
Xladderon4 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy

* select tap
Xtap075n presetnode presetlo tap075 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet carries the 0.75 to 0.95 V taps, pfet helps at the fast corner
Xtap075p presetnode presetlob tap075 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the tap gate, helps at the fast corner
Xtapmidn presetnode presetmid tap085 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet carries the 0.75 to 0.95 V taps
Xtapmidp presetnode presetmidb tap085 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the tap gate, helps at the fast corner
Xtap095n presetnode presethi tap095 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet carries the 0.75 to 0.95 V taps
Xtap095p presetnode presethib tap095 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the tap gate, helps at the fast corner

* preset switch
Xpresetn vctrl pre presetnode vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 9 kOhm with the ladder, settles the filter to 5 mV within 2 us
Xpresetp vctrl preb presetnode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the preset gate

* guard the preset node
* Hold the node between the two preset switches at the dump voltage while pre is low, so the switch on vctrl
* sees no drain voltage and both of its gates are reverse biased.
Xguardn presetnode preb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, carries only leakage
Xguardp presetnode pre dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, carries only leakage

* dump buffer
* Folded cascode follower with both input pairs, so the dump node tracks vctrl over the whole window at 1.71 V.
* The short pfet pair covers the low end and the nfet pair the high end.
Xbuftailn tailn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ interface unit, 8 uA from ibn
Xbufinna folda vctrl tailn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion at 4 uA, active above about 0.65 V
Xbufinnb foldb dump tailn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches the other input
Xbuftailp tailp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA from ibp
Xbufinpa sinka vctrl tailp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ short pfet has a 0.55 V threshold, active below about 0.9 V
Xbufinpb sinkb dump tailp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches the other input
Xbuftopa folda ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, 8 uA folded current
Xbuftopb foldb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit
Xbufcasa mirror ibp folda vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Vsg 0.2 V under the unit on ibp, so the top source keeps 0.2 V
Xbufcasb dump ibp foldb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches the other cascode
Xbufcasna mirror ibn sinka vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ Vgs 0.16 V under ibn, so the bottom sink keeps 0.16 V
Xbufcasnb dump ibn sinkb vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ matches the other cascode
Xbufsinka sinka mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit size, mirror diode through the cascode
Xbufsinkb sinkb mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror output

* dump capacitor
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF holds the dump node through one-sided pulses

* wiring
Cw_vctrl vctrl vss 10f  $ 100 um of met2 to the filter and oscillator
Cw_xp xp vss 3f  $ 30 um of met1 across the up sources
Cw_xn xn vss 3f  $ 30 um of met1 across the down sources
Cw_dump dump vss 4f  $ 40 um of met1
Cw_presetnode presetnode vss 2f  $ 20 um of met1
Cw_gatep3 gatep3 vss 3f  $ 30 um of met1 across four sources
Cw_gaten3 gaten3 vss 3f  $ 30 um of met1 across four sources
.ends cpump
