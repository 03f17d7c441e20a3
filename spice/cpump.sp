* holdpll charge pump
.subckt cpump up upb dn dnb en pre pre_sel2 pre_sel1 pre_sel0 icp3 icp2 icp1 icp0 ibp ibn vctrl vhi vlo vdd vss

* invert enable and preset selects
Xinvenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvprebp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvprebn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresel2bp presel2b pre_sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresel2bn presel2b pre_sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresel1bp presel1b pre_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresel1bn presel1b pre_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresel0bp presel0b pre_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresel0bn presel0b pre_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size

* local reference from the shared bias
Xref nref ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ interface unit, the 8 uA that feeds every local mirror
Xnrefdiode nref nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide, so the fine fingers stay near the base's current density

* fine step, one and two tenths
* Narrow fingers carry less current for their width than the base, so they are a few percent wider than a tenth.
Xfinebase pfine nref vss vss sky130_fd_pr__nfet_01v8 w=19.75 l=1 ad=5.7275 as=5.7275 pd=40.08 ps=40.08  $ 1.25% under the diode, centres the code error between slow cold and fast hot
Xfine0 fine0 nref vss vss sky130_fd_pr__nfet_01v8 w=2.16 l=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9  $ one tenth of the base
Xfine1 fine1 nref vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=1 ad=1.2296 as=1.2296 pd=9.06 ps=9.06  $ two tenths of the base
Xfinesw0 pfine icp0 fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch only, under 1 uA
Xfinesw1 pfine icp1 fine1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch only, under 2 uA
Xpfinediode pfine pfine vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ wide, so every segment finger is at least 9 um

* coarse segment, steps of 1.4
* The last finger needs both code bits high, so it sits behind two series switches. The finger gates never move
* when the code changes, only their drains.
Xsegbase nseg pfine vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 1:1 with the fine diode
Xsega sega pfine vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=1 ad=2.755 as=2.755 pd=19.58 ps=19.58  $ 0.4 of the base, icp2
Xsegb segb pfine vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 0.96 of the base, icp3
Xsegc segc pfine vdd vdd sky130_fd_pr__pfet_01v8 w=9.1 l=1 ad=2.639 as=2.639 pd=18.78 ps=18.78  $ 0.384 of the base, icp3 and icp2
Xsegswa nseg icp2 sega vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so it passes the 0.8 V segment node at ss, -40 C and 1.71 V
Xsegswb nseg icp3 segb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so it passes the 0.8 V segment node at ss, -40 C and 1.71 V
Xsegswc segcm icp3 segc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so it passes the 0.8 V segment node at ss, -40 C and 1.71 V
Xsegswd nseg icp2 segcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so it passes the 0.8 V segment node at ss, -40 C and 1.71 V

* segment mirror
* The diode, the down source and the copy each sit under a cascode on ncas, so all three see the same drain
* voltage and the down current stays flat across the window. The cascode bias comes from upstream of the cascodes,
* since a bias fed by the up mirror has a stable state with no current at all.
Xnsegdiode nsegd nseg vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8 to 28.5 uA, under the unit density
Xcasdiode nseg ncas nsegd vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cascode of the diode, gate loop closed at its drain
Xcasbiasp ncas pfine vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 2.9 to 3.7 uA from the fine diode, which the cascodes do not feed
Xcasbiasn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak long diode puts ncas about 0.3 V above the mirror gate at tt

* down source
Xsrcdn xnc nseg vss vss sky130_fd_pr__nfet_01v8 w=54.32 l=1 ad=15.7528 as=15.7528 pd=109.22 ps=109.22  $ 3.5 times the diode less 3%, trimmed on the pump bench at tt to match the up source
Xcasdn xn ncas xnc vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58  $ 3.5 times the diode's cascode, about 0.2 V across it at vctrl = 0.5 V at tt

* up source
Xcopy pgatec nseg vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 1:1 with the segment diode
Xcascopy pgate ncas pgatec vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same cascode as the diode
Xpgatediode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17.4 l=1 ad=5.046 as=5.046 pd=35.38 ps=35.38  $ 8 to 28.5 uA, wide enough that its density matches the source's
Xsrcup xp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=61.88 l=1 ad=17.9452 as=17.9452 pd=124.34 ps=124.34  $ 3.5 times the diode and 2%, trimmed on the pump bench at tt

* drive switches
Xuponpa uponb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ nand sized to switch the 11.2 um pfet gate in about 30 ps
Xuponpb uponb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ nand sized to switch the 11.2 um pfet gate in about 30 ps
Xuponna uponb up uponmid vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ data input next to the output for the faster edge
Xuponnb uponmid en vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ nand sized to switch the 11.2 um pfet gate in about 30 ps
Xupdumppa updumpmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ nor with double pull-up to match the nand edges
Xupdumppb updumpb upb updumpmid vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ nor with double pull-up to match the nand edges
Xupdumpna updumpb upb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ nor with double pull-up to match the nand edges
Xupdumpnb updumpb enb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ nor with double pull-up to match the nand edges
Xdnonpa dnonmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ nor with double pull-up to match the nand edges
Xdnonpb dnon dnb dnonmid vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ nor with double pull-up to match the nand edges
Xdnonna dnon dnb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ nor with double pull-up to match the nand edges
Xdnonnb dnon enb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ nor with double pull-up to match the nand edges
Xdndumppa dndump dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ nand sized to switch the 5.6 um nfet gate in about 30 ps
Xdndumppb dndump en vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ nand sized to switch the 5.6 um nfet gate in about 30 ps
Xdndumpna dndump dn dndumpmid vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ data input next to the output for the faster edge
Xdndumpnb dndumpmid en vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ nand sized to switch the 5.6 um nfet gate in about 30 ps

* steering switches
Xswup vctrl uponb xp vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98  $ minimum length for speed, 11.2 um drops 0.04 V at 56 uA
Xdumpup dump updumpb xp vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98  $ same as the switch so the source sees the same drop
Xswdn vctrl dnon xn vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ minimum length for speed, 5.6 um drops 0.04 V at 56 uA
Xdumpdn dump dndump xn vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ same as the switch

* decode preset tap
Xdeclopa declom1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdeclopb declom2 pre_sel2 declom1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdeclopc declom3 pre_sel1 declom2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdeclopd presetlo presel0b declom3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdeclona presetlo preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdeclonb presetlo pre_sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdeclonc presetlo pre_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdeclond presetlo presel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdechipa dechim1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdechipb dechim2 pre_sel2 dechim1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdechipc dechim3 presel1b dechim2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdechipd presethi pre_sel0 dechim3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdechina presethi preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdechinb presethi pre_sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdechinc presethi presel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdechind presethi pre_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecbotpa decbotm1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdecbotpb decbotm2 pre_sel2 decbotm1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdecbotpc decbotm3 presel1b decbotm2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdecbotpd presetbot presel0b decbotm3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdecbotna presetbot preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecbotnb presetbot pre_sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecbotnc presetbot presel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecbotnd presetbot presel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdectoppa dectopm1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdectoppb dectopm2 presel2b dectopm1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdectoppc dectopm3 pre_sel1 dectopm2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdectoppd presettop pre_sel0 dectopm3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static decode, four in series
Xdectopna presettop preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdectopnb presettop presel2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdectopnc presettop pre_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdectopnd presettop pre_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
* Codes 5 to 7 select no other tap, so they fall through to mid.
Xdecmidpa decmidm1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ static decode, five in series
Xdecmidpb decmidm2 presetlo decmidm1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ static decode, five in series
Xdecmidpc decmidm3 presethi decmidm2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ static decode, five in series
Xdecmidpd decmidm4 presetbot decmidm3 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ static decode, five in series
Xdecmidpe presetmid presettop decmidm4 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ static decode, five in series
Xdecmidna presetmid preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecmidnb presetmid presetlo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecmidnc presetmid presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecmidnd presetmid presetbot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xdecmidne presetmid presettop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static decode, minimum size
Xinvpresetlop presetlob presetlo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresetlon presetlob presetlo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresetmidp presetmidb presetmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresetmidn presetmidb presetmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresethip presethib presethi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresethin presethib presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresetbotp presetbotb presetbot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresetbotn presetbotb presetbot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size
Xinvpresettopp presettopb presettop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static logic, minimum size
Xinvpresettopn presettopb presettop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum size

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
XRl13 ladder12 tap065 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl14 tap065 ladder14 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl15 ladder14 tap075 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl16 tap075 vlo vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl17 vlo tap085 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl18 tap085 vhi vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl19 vhi tap095 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl20 tap095 ladder20 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl21 ladder20 tap105 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
XRl22 tap105 ladder22 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ unit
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

* switch the ladder on while pre or en is high
Xladderon1 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ four in parallel, 60 Ohm moves vmid by under 4 mV
Xladderon2 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy
Xladderon3 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy
Xladderon4 ladderbottom pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy
* The window comparator's taps vlo and vhi need the ladder in lock, so en turns it on as well.
Xladderen1 ladderbottom en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as the preset switch, so the taps in lock sit where the preset put vmid
Xladderen2 ladderbottom en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy
Xladderen3 ladderbottom en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy
Xladderen4 ladderbottom en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ parallel copy

* select tap
Xtap075n presetnode presetlo tap075 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet carries the 0.75 to 0.95 V taps, pfet helps at the fast corner
Xtap075p presetnode presetlob tap075 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the tap gate, helps at the fast corner
Xtapmidn presetnode presetmid tap085 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet carries the 0.75 to 0.95 V taps
Xtapmidp presetnode presetmidb tap085 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the tap gate, helps at the fast corner
Xtap095n presetnode presethi tap095 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet carries the 0.75 to 0.95 V taps
Xtap095p presetnode presethib tap095 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the tap gate, helps at the fast corner
Xtap065n presetnode presetbot tap065 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet carries the low taps
Xtap065p presetnode presetbotb tap065 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet half of the tap gate, same size as the others
Xtap105n presetnode presettop tap105 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nfet half of the tap gate, same size as the others
Xtap105p presetnode presettopb tap105 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pfet carries the 1.05 V tap where the nfet has 0.75 V of drive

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
Cw_pgate pgate vss 2f  $ 20 um of met1 to the up source
Cw_nseg nseg vss 3f  $ 30 um of met1 to the down source and the copy
.ends cpump
