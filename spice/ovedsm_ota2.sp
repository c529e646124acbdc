* ovedsm_ota2

.subckt ovedsm_ota2 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss

* bias diode
* 7.5/1: one finger of the bottom sources, also the cmfb reference
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58

* bias branch sinks, 5 uA each
Xsinkp pb ibias vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.09 as=1.09 pd=8.08 ps=8.08
Xsinkt pt ibias vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.09 as=1.09 pd=8.08 ps=8.08
Xsinkc pc ibias vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.09 as=1.09 pd=8.08 ps=8.08

* pmos mirror diodes
* 30/1: two fingers of the top sources
Xdiodep pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 5/1: one finger of the tail
Xdiodet pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate bias
* 1.75/1 lvt: top sources keep 75 to 120 mV over vdsat; less costs gain
* through their output conductance, more costs output range
Xdiodec pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.51 as=0.51 pd=4.08 ps=4.08
* 30/1: 5 uA into the nmos cascode bias
Xsourcen nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 1/2: weak diode, folding nodes 0.17 to 0.22 V, 75 to 90 mV over the bottom
* sources' vdsat
Xdioden nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate decoupling
* 5/10 mos capacitors, about 0.4 pF: the weak diodes alone recover too
* slowly from the kick of a slewing step
Xdecn vss nc vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecp vdd pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, 100 uA
* 100/1, 20 fingers: same density as the tail diode
Xtail tail pt vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=29 as=29 pd=121 ps=121

* input pair, body on the common source
* lvt because a regular device needs 1.25 V of vsg at ss_cold, more than
* vdd leaves above vcmi
* 50/0.5 lvt: gm 0.45 mS at ss_hot, noise shaped by the first stage
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=64 ps=64
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=64 ps=64

* bottom sources, 100 uA a side
* 26.4/1 fixed and 45/1 under cmfb control
* the fixed part is 12% narrower than 4 diode fingers, which centers the
* output common mode over the corners
Xfixp foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=1 nf=4 ad=7.66 as=7.66 pd=35 ps=35
Xfixn foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=1 nf=4 ad=7.66 as=7.66 pd=35 ps=35
Xctlp foldp ctrlg vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=6 ad=13.1 as=13.1 pd=60 ps=60
Xctln foldn ctrlg vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=6 ad=13.1 as=13.1 pd=60 ps=60

* output range
* Each output must swing 0.8 +- 0.45 V with its cascodes saturated at 1.6 V.
* The opamp carries no noise budget, so the cascodes and top sources are made
* wide for a low vdsat: saturated over 0.33 to 1.27 V at ss_hot and 0.23 to
* 1.37 V at ss_cold.

* nmos cascodes
* 80/1: vdsat 0.10 V at ss_hot
Xcasnp outp nc foldp vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=107 ps=107
Xcasnn outn nc foldn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=107 ps=107

* pmos cascodes
* 160/1 lvt: regular devices leave no gate bias room at ss_cold; vdsat 0.13 V
* at ss_hot
Xcaspp outp pc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=202 ps=202
Xcaspn outn pc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=202 ps=202

* top sources, 50 uA a side
* the bottom sources then carry the whole tail, so no cascode turns off
* while slewing
* 300/1, 20 fingers, ten times the mirror diode: vdsat 0.10 V at ss_hot
Xtopp srcp pb vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=20 ad=87 as=87 pd=364 ps=364
Xtopn srcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=20 ad=87 as=87 pd=364 ps=364

* output compensation
* 0.2 pF a side: phi1 leaves only cs and cc on the outputs, and the margin of
* both loops there falls near 60 deg without it
Xcompp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcompp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcompn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcompn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* switched-capacitor common-mode feedback
* cc from each output to the control node, cs refreshed between vcm and the
* bias diode's gate in phi2 and laid across cc in phi1
* 0.1 pF each: the lightest output load that keeps switch charge near 4 mV
* of output common mode
Xccp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsp csip csop sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsn csin cson sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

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

* wiring, estimates
* the gate line keeps its own net behind the wire resistance, where the loop
* testbench breaks the common-mode loop
Rctrl ctrl ctrlg 20
Cctrl ctrlg vss 5f
Cfoldp foldp vss 5f
Cfoldn foldn vss 5f
Ctail tail vss 5f
Coutp outp vss 10f
Coutn outn vss 10f
* mim bottom plates on the driven side, met3 to substrate
Cbccp outp vss 3f
Cbccn outn vss 3f
Cbcsp csop vss 3f
Cbcsn cson vss 3f

.ends ovedsm_ota2
