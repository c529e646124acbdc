* ovedsm_int1

.subckt ovedsm_int1 vinp vinn v1p v1n vrefp vrefn vcm vcmi ibias phi1 phi1b phi1e phi1eb
+ phi2 phi2b phi2e phi2eb fb1 fb1b fb0 fb0b rst_n vdd vss

* input sampling switches
xs1p vinp cs1ap phi1 phi1b vdd vss ovedsm_bootswitch
xs1n vinn cs1an phi1 phi1b vdd vss ovedsm_bootswitch

* sampling capacitors, 1.0 pF a side, bottom plate on the input side
Xcs1p cs1bp cs1ap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcs1n cs1bn cs1an sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* plate switches on the opamp side
* 10/0.15: 100 to 200 ohm at 0.4 V, small against the summing node
Xcmp cs1bp phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcmn cs1bn phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsump cs1bp phi2e sumn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsumn cs1bn phi2e sump vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference switches, bit 1 puts vrefp on the p side
* 24/0.35 lvt pmos at 1.3 V and 10/0.15 nmos at 0.3 V: about 300 ohm at
* ss_hot, small against the opamp's time constant
* a regular pmos has too little overdrive at 1.3 V and ss_cold
* each drawn as two fingers with the plate on the shared middle strip
Xfbpp cs1ap fb1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16
Xfbpn cs1ap fb0 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xfbnp cs1an fb0b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=6.96 pd=24.58 ps=49.16
Xfbnn cs1an fb1 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16

* integrating capacitors, 5.0 pF a side, bottom plate on the output
Xci1p1 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1p2 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1p3 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1p4 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1p5 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1n1 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1n2 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1n3 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1n4 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xci1n5 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* opamp
xota sump sumn otap otan vcm ibias phi1 phi1b phi2 phi2b rst_n vdd vss ovedsm_ota1

* output straps, 100 um of metal 3 drawn as kit resistors, about 5 ohm
* the loops testbench breaks the differential and common-mode loops here
Rv1p otap v1p sky130_fd_pr__res_generic_m3 w=1 l=100
Rv1n otan v1n sky130_fd_pr__res_generic_m3 w=1 l=100

.ends ovedsm_int1
