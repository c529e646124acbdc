* ovedsm_ota1

.subckt ovedsm_ota1 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b rst_n vdd vss

* bias diode
* 14.4/12: one unit of the bottom sources at 10 uA, vdsat 0.3 V at 125 C
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=12 ad=4.18 as=4.18 pd=29.38 ps=29.38

* bias branch sinks, 10 uA each
Xsinkp pb ibias vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=12 ad=4.18 as=4.18 pd=29.38 ps=29.38
Xsinkt pt ibias vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=12 ad=4.18 as=4.18 pd=29.38 ps=29.38
Xsinkc pc ibias vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=12 ad=4.18 as=4.18 pd=29.38 ps=29.38

* pmos mirror diodes
* 18.75/3 lvt: one unit of the top sources, vdsat 0.26 V at 125 C
* a regular device would need about 1.45 V of vsg at ss_cold
Xdiodep pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.75 l=3 ad=5.44 as=5.44 pd=38.08 ps=38.08
* 9.06/1 against 10 um of the tail for each 10 uA: the mirror gives 10% more,
* so the cmfb rests with the outputs at vcm instead of making up the shortfall
* of the tail against the fixed sources (nominal output common mode -14.9 mV
* at 9.58 and +1.8 mV at 9.0 on the offset bench, extracted OTA1)
Xdiodet pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=9.06 l=1 ad=2.63 as=2.63 pd=18.7 ps=18.7

* bottom gate driver, 40 uA, and its start-up boost, 10 uA while rst_n is low
* the bottom gates hold about 95 pF, which all five units charge at power-up.
* The boost's unit of source and diode runs on its own node nbx, joined to nb
* through a switch while rst_n is low. Both parts have one current density, so
* the switch carries only nb's charging current, and opening it leaves nb with
* a few fC. The boost is turned off at its gate, since a switch in its source
* would drop enough to leave nb low through the hold. Four units stay on because the bias is still
* settling when rst_n rises at the slow corners, and a weaker driver leaves nb
* drifting for microseconds after it.
Xboostk nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=3 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
Xdiodek nb nb vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=12 nf=4 ad=8.35 as=12.53 pd=58.76 ps=88.14
Xboost nbx boostg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.75 l=3 ad=5.44 as=5.44 pd=38.08 ps=38.08
Xdiodeb nbx nbx vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=12 ad=4.18 as=4.18 pd=29.38 ps=29.38
* 20/0.15: a few hundred ohm, so the boost's current reaches the bottom gates
* rather than its own diodes, and about 4 fC left on nb when it opens
Xlink nb reset nbx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xpassn pb reset boostg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpassp pb rst_n boostg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xboostoff boostg reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetp reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetn reset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up aid
* while nb is low the weak inverter holds su high and the follower charges
* nb from vdd. Once nb nears its level su falls, and the follower stays off
* by at least 0.6 V at every corner. The 0.42/20 pull-up draws well under
* 1 uA.
Xsuup su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsudn su nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsuf vdd su nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate bias
* 3.8/2 lvt: weak diode, top sources 50 mV over vdsat with the output at
* 1.1 V and 1.6 V supply
Xdiodec pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=2 ad=1.1 as=1.1 pd=8.18 ps=8.18
* 18.75/3 lvt: 10 uA into the nmos cascode bias
Xsourcen nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.75 l=3 ad=5.44 as=5.44 pd=38.08 ps=38.08
* 1/2: weak diode, folding nodes 0.35 to 0.4 V, so the nmos cascodes stay
* saturated down to 0.5 V out
Xdioden nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate decoupling
* 10/10 mos capacitors, about 0.85 pF: the weak diodes alone recover too
* slowly from the kick of a slewing step
Xdecn vss nc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdecp vdd pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, 560 uA
* 280/1 from the mirror and 280/1 under cmfb control, which trims the tail
* and so the current into both folding nodes. The control half must absorb
* the mismatch of the mirrors, and half the tail keeps the output common mode
* this costs within 20 mV.
Xtail tail pt vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=1 nf=4 ad=40.6 as=60.9 pd=281.16 ps=421.74
Xtailc tail ctrlg vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=1 nf=4 ad=40.6 as=60.9 pd=281.16 ps=421.74

* input pair, body on the common source
* lvt because a regular device needs 1.25 V of vsg at ss_cold, more than
* vdd leaves above vcmi
* 560/1.2 lvt, 672 um^2: flicker near 0.9 uV in band each, gm/id about 10
* at 125 C. 12 fingers of 46.67 contacted at both ends leave about 20 ohm
* of gate resistance a side, with the contacts.
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=560.04 l=1.2 nf=12 ad=81.21 as=94.74 pd=563.52 ps=657.44
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=560.04 l=1.2 nf=12 ad=81.21 as=94.74 pd=563.52 ps=657.44

* bottom sources, 480 uA a side
* 691.2/12, 8 fingers of 86.4: the largest noise source, so gm/id is held
* near 6 by the 0.3 V vdsat that the headroom allows, and l = 12 because their
* flicker current goes as the current over l squared
Xfixp foldp nb vss vss sky130_fd_pr__nfet_01v8 w=691.2 l=12 nf=8 ad=100.22 as=125.28 pd=693.52 ps=866.9
Xfixn foldn nb vss vss sky130_fd_pr__nfet_01v8 w=691.2 l=12 nf=8 ad=100.22 as=125.28 pd=693.52 ps=866.9

* nmos cascodes
* 364/0.7: vdsat 0.1 V, and short enough to keep the folding-node pole well
* above the loop's crossover
Xcasnp outp nc foldp vss sky130_fd_pr__nfet_01v8 w=364 l=0.7 nf=4 ad=52.78 as=79.17 pd=365.16 ps=547.74
Xcasnn outn nc foldn vss sky130_fd_pr__nfet_01v8 w=364 l=0.7 nf=4 ad=52.78 as=79.17 pd=365.16 ps=547.74

* pmos cascodes
* 560/1 lvt: vdsat 0.15 V at 125 C, so the output reaches 1.1 V at 1.6 V
Xcaspp outp pc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=560 l=1 nf=8 ad=81.2 as=101.5 pd=562.32 ps=702.9
Xcaspn outn pc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=560 l=1 nf=8 ad=81.2 as=101.5 pd=562.32 ps=702.9

* top sources, 200 uA a side
* 375/3 lvt, 4 fingers: l = 3 keeps their flicker small and lets pb settle
* within the start-up time
* at 0.36 of the tail the nmos cascode on the side that takes the whole
* tail turns off for a few ns while slewing, which the settling runs
* include. In return the bottom sources carry 15% less current and noise.
Xtopp srcp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=375 l=3 nf=4 ad=54.37 as=81.56 pd=376.16 ps=564.24
Xtopn srcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=375 l=3 nf=4 ad=54.37 as=81.56 pd=376.16 ps=564.24

* output load
* about 1.9 pF across the outputs narrows the noise bandwidth as far as the
* settling time at ss_hot allows. The units face both ways so that their
* bottom plates load both outputs alike.
Xcdp1 outp outn sky130_fd_pr__cap_mim_m3_1 w=15.49 l=15.49
Xcdp2 outp outn sky130_fd_pr__cap_mim_m3_1 w=15.49 l=15.49
Xcdn1 outn outp sky130_fd_pr__cap_mim_m3_1 w=15.49 l=15.49
Xcdn2 outn outp sky130_fd_pr__cap_mim_m3_1 w=15.49 l=15.49

* switched-capacitor common-mode feedback
* cc from each output to the control node, cs refreshed between vcm and the
* tail mirror's gate in phi2 and laid across cc in phi1
* cc 0.4 pF and cs 0.2 pF a side: the loop corrects a fifth of the
* common-mode error each cycle, and switch charge stays under 2 mV
Xccp1 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccp2 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccp3 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccp4 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn1 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn2 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn3 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn4 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsp1 csip csop sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsp2 csip csop sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsn1 csin cson sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsn2 csin cson sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* cmfb switches, lvt transmission gates
* 0.42/0.35 and 0.84/0.35, minimum size: under 30 kohm at 0.8 V and ss_cold,
* and little charge on the control node
Xshopn outp phi1 csop vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshopp outp phi1b csop vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xshonn outn phi1 cson vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshonp outn phi1b cson vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xshcpn ctrl phi1 csip vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshcpp ctrl phi1b csip vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xshcnn ctrl phi1 csin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xshcnp ctrl phi1b csin vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrfopn vcm phi2 csop vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrfopp vcm phi2b csop vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrfonn vcm phi2 cson vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrfonp vcm phi2b cson vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrfbpn pt phi2 csip vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrfbpp pt phi2b csip vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrfbnn pt phi2 csin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrfbnp pt phi2b csin vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* control line to the gates, 20 um of metal 1 drawn as a kit resistor
* the loops testbench breaks the common-mode loop here
Rctrl ctrl ctrlg sky130_fd_pr__res_generic_m1 w=0.5 l=20

.ends ovedsm_ota1
