first integrator, half-scale step settling, drawn core
.include $ROOT/spice/ovedsm_int1.sp
.include $ROOT/spice/ovedsm_int2.sp
.include $ROOT/spice/ovedsm_ota2.sp
* the second integrator's input switches, which the drawn core does not bring
.include $ROOT/spice/ovedsm_bootswitch_s2.sp

* phase timing of the slow corner
* duty is the clock's high share of the period, which phi1 lies within
.param duty=0.5
.param period={1/12.288e6}
.param gap=3.6n
.param skew=0.5n
.param edge=0.2n
.param t0=20n
.param warmup=6
.param high1={duty*period-gap}
.param high2={(1-duty)*period-gap}
.param rise1={t0+gap/2-edge/2}
.param rise2={t0+duty*period+gap/2-edge/2}
.param fall0={t0-gap/2-edge/2}
.param tfinal={rise2+warmup*period}
.param tstep={t0+warmup*period-period/4}
.param tstop={tfinal+210n}

* supplies, references and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 10
vrn vrefn_s 0 0.3
rrn vrefn_s vrefn 10
vcm vcm_s 0 0.8
rcm vcm_s vcm 10
vcmi vcmi_s 0 0.4
rcmi vcmi_s vcmi 10
iib1 0 ibias1 10u
iib2 0 ibias2 10u

* reset released, so OTA1's start-up boost is off as after power-up
rrst vdd rst_n 1k

* input, zero until the last sampling phase, then +0.5 V differential
vinp vinp_s 0 pwl(0 0.8 {tstep} 0.8 {tstep+edge} 1.05)
rinp vinp_s vinp 100
vinn vinn_s 0 pwl(0 0.8 {tstep} 0.8 {tstep+edge} 0.55)
rinn vinn_s vinn 100

* phases through 50 ohm
* the run opens in phi2 with bit 1 held from the cycle before and runs the
* warmup cycles with the bit alternating from 0, so v1 returns to -0.15 V
* the last cycle samples +0.5 V and takes bit 0 in a phi2 that stays high
* to the end of the run
vphi1 phi1_s 0 pulse(0 {vdd} {rise1} {edge} {edge} {high1-edge} {period} {warmup+1})
rphi1 phi1_s phi1 50
vphi1b phi1b_s 0 pulse({vdd} 0 {rise1} {edge} {edge} {high1-edge} {period} {warmup+1})
rphi1b phi1b_s phi1b 50
vphi1e phi1e_s 0 pulse(0 {vdd} {rise1} {edge} {edge} {high1-skew-edge} {period} {warmup+1})
rphi1e phi1e_s phi1e 50
vphi1eb phi1eb_s 0 pulse({vdd} 0 {rise1} {edge} {edge} {high1-skew-edge} {period} {warmup+1})
rphi1eb phi1eb_s phi1eb 50

vphi2 phi2_s phi2_a pulse(0 {vdd} {rise2} {edge} {edge} {high2-edge} {period} {warmup})
vphi2first phi2_a phi2_b pwl(0 {vdd} {fall0} {vdd} {fall0+edge} 0)
vphi2last phi2_b 0 pwl(0 0 {tfinal} 0 {tfinal+edge} {vdd})
rphi2 phi2_s phi2 50
vphi2b phi2b_s phi2b_a pulse({vdd} 0 {rise2} {edge} {edge} {high2-edge} {period} {warmup})
vphi2bfirst phi2b_a phi2b_b pwl(0 {-vdd} {fall0} {-vdd} {fall0+edge} 0)
vphi2blast phi2b_b 0 pwl(0 0 {tfinal} 0 {tfinal+edge} {-vdd})
rphi2b phi2b_s phi2b 50
vphi2e phi2e_s phi2e_a pulse(0 {vdd} {rise2} {edge} {edge} {high2-skew-edge} {period} {warmup})
vphi2efirst phi2e_a phi2e_b pwl(0 {vdd} {fall0-skew} {vdd} {fall0-skew+edge} 0)
vphi2elast phi2e_b 0 pwl(0 0 {tfinal} 0 {tfinal+edge} {vdd})
rphi2e phi2e_s phi2e 50
vphi2eb phi2eb_s phi2eb_a pulse({vdd} 0 {rise2} {edge} {edge} {high2-skew-edge} {period} {warmup})
vphi2ebfirst phi2eb_a phi2eb_b pwl(0 {-vdd} {fall0-skew} {-vdd} {fall0-skew+edge} 0)
vphi2eblast phi2eb_b 0 pwl(0 0 {tfinal} 0 {tfinal+edge} {-vdd})
rphi2eb phi2eb_s phi2eb 50

* feedback gating, bit 0 in odd cycles and in the last one
vfb0 fb0_s fb0_a pulse(0 {vdd} {rise2} {edge} {edge} {high2-edge} {2*period} {warmup/2})
vfb0last fb0_a 0 pwl(0 0 {tfinal} 0 {tfinal+edge} {vdd})
rfb0 fb0_s fb0 50
vfb0b fb0b_s fb0b_a pulse({vdd} 0 {rise2} {edge} {edge} {high2-edge} {2*period} {warmup/2})
vfb0blast fb0b_a 0 pwl(0 0 {tfinal} 0 {tfinal+edge} {-vdd})
rfb0b fb0b_s fb0b 50
vfb1 fb1_s fb1_a pulse(0 {vdd} {rise2+period} {edge} {edge} {high2-edge} {2*period} {warmup/2})
vfb1first fb1_a 0 pwl(0 {vdd} {fall0} {vdd} {fall0+edge} 0)
rfb1 fb1_s fb1 50
vfb1b fb1b_s fb1b_a pulse({vdd} 0 {rise2+period} {edge} {edge} {high2-edge} {2*period} {warmup/2})
vfb1bfirst fb1b_a 0 pwl(0 {-vdd} {fall0} {-vdd} {fall0+edge} 0)
rfb1b fb1b_s fb1b 50

* first integrator, loaded by the second
xint1 vinp vinn v1p v1n vrefp vrefn vcm vcmi ibias1 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ fb1 fb1b fb0 fb0b rst_n vdd vss ovedsm_int1
* The extracted core is flat and carries its own wiring, so only the p-well
* to deep n-well junctions of the input switches, which the extraction leaves
* out, are attached here (4.32 by 5.15 um as drawn)
Xint1wellp xint1.xs1p_well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.25 perim=18.94
Xint1welln xint1.xs1n_well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.25 perim=18.94
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmi ibias2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ fb1 fb1b fb0 fb0b vdd vss ovedsm_int2

* start-up state
* the summing nodes and cmfb control nodes have no dc path, so the initial
* point takes the integrator states from .ic and the control nodes from
* 1 Gohm to the gates they rest at (the tail mirror in ota1, the bias diode
* in ota2), which the clocked run never notices
.ic v(v1p)=0.725 v(v1n)=0.875 v(xint1.sump)=0.4 v(xint1.sumn)=0.4
.ic v(v2p)=0.8 v(v2n)=0.8 v(xint2.sump)=0.4 v(xint2.sumn)=0.4
rhold1 xint1.xota_ctrl xint1.xota_pt 1g
rhold2 xint2.xota.ctrl ibias2 1g

.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

.tran 20p {tstop}

.control
* the kit's well junction takes its series resistance per m^2 with the area in
* um^2, about 1e-11 ohm, which stalls the time step, so it is zeroed here
foreach model xint1wellp xint1welln xint2.xwellp xint2.xwelln
  altermod $model:diodeint rs=0
end
run
let v1 = v(v1p) - v(v1n)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v1 phi2
.endc

.end
