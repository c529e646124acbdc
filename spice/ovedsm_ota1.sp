* ovedsm_ota1

.subckt ovedsm_ota1 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss

* bias diode
* 7.5/1: one finger of the bottom sources, also the cmfb reference
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58

* bias branch sinks, 10 uA each
Xsinkp pb ibias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
Xsinkt pt ibias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
Xsinkc pc ibias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58

* pmos mirror diodes
* 30/1: one finger of the top sources, drawn as two of 15 at the ends of their rows
Xdiodep pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=4.35 pd=61.16 ps=30.58
* 10/1: one finger of the tail
Xdiodet pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate bias
* 2/1 lvt: weak diode, top sources keep about 0.1 V over vdsat
Xdiodec pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 30/1: 10 uA into the nmos cascode bias, drawn like the diode
Xsourcen nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=4.35 pd=61.16 ps=30.58
* 1.2/2: weak diode, folding nodes 0.25 to 0.35 V
Xdioden nc nc vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98

* cascode gate decoupling
* 10/10 mos capacitors, about 0.85 pF: the weak diodes alone recover too
* slowly from the kick of a slewing step
Xdecn vss nc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdecp vdd pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, 240 uA
* 240/1, 24 fingers: 0.3 V over vdsat at ss_cold and 1.6 V
Xtail tail pt vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=262 ps=262

* input pair, body on the common source
* lvt because a regular device needs 1.25 V of vsg at ss_cold, more than
* vdd leaves above vcmi
* 140/0.7 lvt, 98 um^2: flicker share, gm 1.1 mS at ss_hot
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=140 l=0.7 nf=14 ad=40.6 as=40.6 pd=166 ps=166
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=140 l=0.7 nf=14 ad=40.6 as=40.6 pd=166 ps=166

* bottom sources, 240 uA a side
* 108.5/1 fixed and 75/1 under cmfb control
* the fixed part is 3% wider than 14 diode fingers, which centers the output
* common mode over the corners
Xfixp foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=108.5 l=1 nf=14 ad=31.5 as=31.5 pd=132 ps=132
Xfixn foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=108.5 l=1 nf=14 ad=31.5 as=31.5 pd=132 ps=132
Xctlp foldp ctrlg vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=10 ad=21.8 as=21.8 pd=93 ps=93
Xctln foldn ctrlg vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=10 ad=21.8 as=21.8 pd=93 ps=93

* nmos cascodes
* 80/1: gm*ro near 150 at ss_hot
Xcasnp outp nc foldp vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=100 ps=100
Xcasnn outn nc foldn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=100 ps=100

* pmos cascodes
* 200/1 lvt: regular devices leave no gate bias room at ss_cold
Xcaspp outp pc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=58 as=58 pd=246 ps=246
Xcaspn outn pc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=58 as=58 pd=246 ps=246

* top sources, 120 uA a side
* the bottom sources then carry the whole tail, so no cascode turns off
* while slewing
* 360/1: vdsat 0.13 V at ss_hot for the 1.1 V output
* drawn as 24 fingers of 15 in two rows, since the middle of a 30 um finger
* lies more than 15 um from a tap
Xtopp srcp pb vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=24 ad=52.2 as=52.2 pd=366.96 ps=366.96
Xtopn srcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=24 ad=52.2 as=52.2 pd=366.96 ps=366.96

* switched-capacitor common-mode feedback
* cc from each output to the control node, cs refreshed between vcm and the
* bias diode's gate in phi2 and laid across cc in phi1
* 0.2 pF each: switch charge stays under 2 mV of output common mode
Xccp1 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccp2 ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn1 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn2 ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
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
Xrfbpn ibias phi2 csip vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrfbpp ibias phi2b csip vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrfbnn ibias phi2 csin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrfbnp ibias phi2b csin vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* control line to the gates, 20 um of metal 1 drawn as a kit resistor
* the loops testbench breaks the common-mode loop here
Rctrl ctrl ctrlg sky130_fd_pr__res_generic_m1 w=0.5 l=20

.ends ovedsm_ota1
