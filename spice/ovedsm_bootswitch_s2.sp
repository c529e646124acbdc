* ovedsm_bootswitch_s2

.subckt ovedsm_bootswitch_s2 in out phi phib vdd vss

* main switch in isolated p-well
* 2/0.15: 430 to 710 ohm over the corners, cs2a settles to 0.1 mV in 5 ns at
* ss_cold and 7 ns at ss_hot
Xmain in gate out well sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* body switch, as in the input switch
* 1/0.15: the well must track the plate and be back at vss before phi2
* drives out to vcm; narrower devices forward-bias the well by 0.4 V
Xwellon well gate bottom well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwelloff well phib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor
* mim 0.1 pF: vgs 0.93 vdd on this smaller gate
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* precharge in the off phase
* 1/0.15: refills 0.1 pF well inside the phase
Xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* As phi falls this device drags the bottom plate, and with it the gate,
* down while Xinput is still on, and the input (OTA1's output) supplies
* Xinput's current until the gate is off. Xdischarge is therefore made five
* times wider than Xinput, which keeps that charge near 10 fC.
* 2/0.15
Xdischarge bottom phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pull-down, cascoded twice as in the input switch
* 1/0.15 each: a quarter of the input switch's gate charge
Xgatetop gate top upper vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgatecasc upper vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgateoff mid phib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as strong as Xgateoff
Xlift vdd phi mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boosted gate drive
* 1/0.15: gate up in about 0.3 ns
Xgateon gate kick top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/0.15: kick node only
Xkickoff kick phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkickon kick phi bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkickhold kick gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.42/0.15, minimum width: lifts 0.1 pF to vin within 0.5 ns, same well as
* the main switch
Xinput in gate bottom well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ovedsm_bootswitch_s2
