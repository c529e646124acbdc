* ovedsm_int2

.subckt ovedsm_int2 v1p v1n v2p v2n vrefp vrefn vcm vcmi ibias phi1 phi1b phi1e phi1eb
+ phi2 phi2b phi2e phi2eb fb1 fb1b fb0 fb0b vdd vss

* sampling switches on the first integrator's output
xs2p v1p cs2ap phi1 phi1b vdd vss ovedsm_bootswitch_s2
xs2n v1n cs2an phi1 phi1b vdd vss ovedsm_bootswitch_s2

* input capacitors cs2a, 0.5 pF a side, bottom plate on the input side
Xcs2ap1 cs2bp cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2ap2 cs2bp cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2ap3 cs2bp cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2ap4 cs2bp cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2ap5 cs2bp cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2an1 cs2bn cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2an2 cs2bn cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2an3 cs2bn cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2an4 cs2bn cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2an5 cs2bn cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* feedback capacitors cs2b, 0.2 pF a side
Xcs2cp1 cs2dp cs2cp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2cp2 cs2dp cs2cp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2cn1 cs2dn cs2cn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcs2cn2 cs2dn cs2cn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* plate switches on the opamp side
* 3/0.15: a few hundred ohm at 0.4 V against 0.5 pF
Xcmap cs2bp phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcman cs2bn phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmbp cs2dp phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmbn cs2dn phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsumap cs2bp phi2e sumn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsuman cs2bn phi2e sump vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsumbp cs2dp phi2e sumn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsumbn cs2dn phi2e sump vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input plate of cs2a to vcm in phi2, lvt transmission gates
* 2/0.35 and 4/0.35: 5.5 kohm at 0.8 V, ss_cold and 1.6 V, against 0.5 pF
Xrsapn cs2ap phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsapp cs2ap phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrsann cs2an phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsanp cs2an phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input plate of cs2b to vcm in phi1, same gates
Xrsbpn cs2cp phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsbpp cs2cp phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrsbnn cs2cn phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsbnp cs2cn phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference switches on cs2b, bit 1 puts vrefp on the p side
* 4/0.35 lvt pmos at 1.3 V and 2/0.15 nmos at 0.3 V: under 2 kohm against
* 0.2 pF
Xfbpp cs2cp fb1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfbpn cs2cp fb0 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfbnp cs2cn fb0b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfbnn cs2cn fb1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitors ci2, 1.0 pF a side, bottom plate on the output
Xci2p1 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p2 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p3 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p4 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p5 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p6 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p7 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p8 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p9 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2p10 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n1 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n2 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n3 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n4 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n5 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n6 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n7 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n8 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n9 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xci2n10 sump v2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* opamp
xota sump sumn otap otan vcm ibias phi1 phi1b phi2 phi2b vdd vss ovedsm_ota2

* p-well to deep n-well of each sampling switch
* The cell is not drawn, so the well is an estimate: the input switch's
* 4.32 by 5.15 um less the height and one finger of its larger devices,
* about 3.8 by 3.15 um.
Xwellp xs2p.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=12.0 perim=13.9
Xwelln xs2n.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=12.0 perim=13.9

* wiring, estimates
Coutp cs2ap vss 3f
Coutn cs2an vss 3f
* the opamp outputs keep their own nets behind the wire resistance, where
* the loop testbench breaks the differential loop
Rv2p otap v2p 10
Rv2n otan v2n 10
Csump sump vss 8f
Csumn sumn vss 8f
Ccs2bp cs2bp vss 4f
Ccs2bn cs2bn vss 4f
Ccs2dp cs2dp vss 3f
Ccs2dn cs2dn vss 3f
Cv2p v2p vss 10f
Cv2n v2n vss 10f
* mim bottom plates, met3 to substrate, 3 fF a unit
Cbcs2ap cs2ap vss 15f
Cbcs2an cs2an vss 15f
Cbcs2cp cs2cp vss 6f
Cbcs2cn cs2cn vss 6f
Cbci2p v2p vss 30f
Cbci2n v2n vss 30f

.ends ovedsm_int2
