* ovedsm_bootswitch

.subckt ovedsm_bootswitch in out phi phib vdd vss

* main switch in isolated p-well
* 8/0.15: 100 to 165 ohm at 1.6 V over the corners
* drawn as two fingers of 4 with out on the shared middle strip
Xmain in gate out well sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=1.16 pd=17.16 ps=8.58

* body switch
* The well is held at vss while off, so no junction forward-biases when out is
* driven to vrefp or vrefn in the off phase. While on it follows the boost
* capacitor's bottom plate, which settles to the input. That plate trails the
* input as the switch closes and is discharged first as it opens, so the well
* never leads the n+ of in, out or bottom by more than about 0.2 V.
* 3/0.15: well settles within 0.2 ns of the plate, keeps vgd under vdd
Xwellon well gate bottom well sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1/0.15: 40 ns to discharge
Xwelloff well phib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor
* mim 0.40 pF: linear, no well to bias, drawn over the devices; vgs 0.9 vdd
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* precharge in the off phase
* 2/0.15: refills the boost capacitor well inside the phase
Xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdischarge bottom phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pull-down
* The gate reaches vin + vdd, so the pull-down is cascoded twice. The upper
* cascode's gate rides on top, so neither cascode sees more than about vdd.
* 2/0.15 each, drawn as one row with upper on the shared strip: gate off in about 0.4 ns
Xgatetop gate top upper vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
Xgatecasc upper vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xgateoff mid phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Lift through the cascodes: as phi rises it pulls the gate towards vdd - vth
* from vdd, so the boost capacitor gives up less charge before Xinput ties the
* bottom plate to the input, and the plate dips less below vss (the dip put
* vdd plus the dip across Xkickon and Xkickoff). It sees at most vdd.
* 2/0.15: as strong as Xgateoff, the gate starts rising with the kick
Xlift vdd phi mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boosted gate drive
* 4/0.15: gate up in about 0.3 ns, drawn as two fingers of 2 around gate
Xgateon gate kick top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 1/0.15: minimum, kick node only
Xkickoff kick phi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkickon kick phi bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkickhold kick gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15: lifts the capacitor to vin, same well as the main switch
Xinput in gate bottom well sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ovedsm_bootswitch
