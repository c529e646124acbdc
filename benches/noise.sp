first-integrator opamp noise on its phi2 load in the modulator, a .noise estimate
.include $ROOT/spice/ovedsm_ota1.sp
.include $ROOT/spice/ovedsm_bootswitch_s2.sp

.param period={1/12.288e6}
.param gap=1.5n
.param edge=0.2n
.param cycles=16
.param tend={cycles*period+period/2-gap-1n}

* supplies, references and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vcm vcm_s 0 0.8
rcm vcm_s vcm 10
vcmi vcmi_s 0 0.4
rcmi vcmi_s vcmi 10
iib 0 ibias 10u

* reset released, so the start-up boost is off as after power-up
rrst vdd rst_n 1k

* cmfb clocks through 50 ohm, phi2 high at the start and at the end
vphi2 phi2_s 0 pulse({vdd} 0 {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
rphi2 phi2_s phi2 50
vphi2b phi2b_s 0 pulse(0 {vdd} {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
rphi2b phi2b_s phi2b 50
vphi1 phi1_s 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-edge} {period})
rphi1 phi1_s phi1 50
vphi1b phi1b_s 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-gap-edge} {period})
rphi1b phi1b_s phi1b 50

xota gatep gaten otap otan vcm ibias phi1 phi1b phi2 phi2b rst_n vdd vss ovedsm_ota1

* gate resistance of the drawn pair, which the capacitance-only extraction
* leaves out: 12 fingers a side of 46.67/1.2 poly, each contacted at both ends
* (layout/ovedsm_int1.py, gate_ohms)
rgatep sump gatep 19.35
rgaten sumn gaten 19.35

* output straps of the first integrator
Rv1p otap v1p sky130_fd_pr__res_generic_m3 w=1 l=100
Rv1n otan v1n sky130_fd_pr__res_generic_m3 w=1 l=100

* phi2 load: ci1 in feedback, cs1 from the summing node to a driven plate
* the summing-node and reference switches are closed in phi2 and are taken
* as shorts here, since their own noise is the kT/C that the budget counts
Xcip1 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip2 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip3 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip4 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip5 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin1 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin2 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin3 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin4 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin5 sump v1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcsp sumn platep sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcsn sump platen sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vplatep platep_s 0 dc 0.8 ac 0
rplatep platep_s platep 10
vplaten platen_s 0 0.8
rplaten platen_s platen 10

* second integrator's input switches, open in phi2
* cs2a stays behind them, on vcm in phi2 and on v1 in phi1, with its other
* plate at vcmi
xs2p v1p cs2ap phi1 phi1b vdd vss ovedsm_bootswitch_s2
xs2n v1n cs2an phi1 phi1b vdd vss ovedsm_bootswitch_s2
Xs2wellp xs2p.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=12.0 perim=13.9
Xs2welln xs2n.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=12.0 perim=13.9
Xc2p1 vcmi cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p2 vcmi cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p3 vcmi cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p4 vcmi cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p5 vcmi cs2ap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n1 vcmi cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n2 vcmi cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n3 vcmi cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n4 vcmi cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n5 vcmi cs2an sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xrsapn cs2ap phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsapp cs2ap phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrsann cs2an phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsanp cs2an phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring and mim bottom plates, estimates of the integrators and the modulator
csump sump vss 10f
csumn sumn vss 10f
cs1bp sumn vss 8f
cs1bn sump vss 8f
cplatep platep vss 25f
cplaten platen vss 25f
cv1p v1p vss 20f
cv1n v1n vss 20f
cci1p v1p vss 125f
cci1n v1n vss 125f
cwirep v1p vss 15f
cwiren v1n vss 15f
ccs2ap cs2ap vss 18f
ccs2an cs2an vss 18f

* feedback factor probe, a differential current into the outputs
iprobep 0 v1p dc 0 ac 0
iproben 0 v1n dc 0 ac 0

* one cs1 unit on its own, for the corner's capacitance
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vunit unit 0 dc 0 ac 0

* operating-point holds, as in the ota1 testbench
* the noise measurement leaves out every device named rhold
rholdfbp v1n sump 1g
rholdp sump holdp 1g
vhp holdp 0 0
rholdfbn v1p sumn 1g
rholdn sumn holdn 1g
vhn holdn 0 0
rholdcmp v1p xota.ctrl 1g
rholdcmn v1n xota.ctrl 1g
rholdc xota.ctrl holdc 1g
vhc holdc 0 0.41

.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.tran 0.1n {tend}

.control

* the kit's well junction takes its series resistance per m^2 with the area in
* um^2, about 1e-11 ohm, which stalls the time step, so it is zeroed here
foreach model xs2wellp xs2welln
  altermod $model:diodeint rs=0
end

* the run starts with the cmfb control node at the tail mirror's gate,
* where it settles with the outputs at vcm
op
let hold_c = 3*v(xota.pt) - 2*v(vcm)
alter vhc dc = $&hold_c
run
set clocked = {$curplot}

* clocked values at the end of phi2
let last = length(time) - 1
let clocked_v1p = v(v1p)[last]
let clocked_v1n = v(v1n)[last]
let clocked_sump = v(sump)[last]
let clocked_sumn = v(sumn)[last]
let clocked_ctrl = v(xota.ctrl)[last]
let clocked_foldp = v(xota.foldp)[last]
let clocked_foldn = v(xota.foldn)[last]

* held phases, phi2 high, with the second pass of the ota1 testbench
let hold_p = 2*clocked_sump - clocked_v1n
let hold_n = 2*clocked_sumn - clocked_v1p
let hold_c = 3*clocked_ctrl - clocked_v1p - clocked_v1n
alter vhp dc = $&hold_p
alter vhn dc = $&hold_n
alter vhc dc = $&hold_c
op
let error_p = v(v1p) - {$clocked}.clocked_v1p
let error_n = v(v1n) - {$clocked}.clocked_v1n
let hold_p = v(holdp) + error_n - 2*(v(sump) - {$clocked}.clocked_sump)
let hold_n = v(holdn) + error_p - 2*(v(sumn) - {$clocked}.clocked_sumn)
let hold_c = v(holdc) + error_p + error_n
alter vhp dc = $&hold_p
alter vhn dc = $&hold_n
alter vhc dc = $&hold_c
op
let diff = vector(7)
let diff[0] = abs(v(v1p) - {$clocked}.clocked_v1p)
let diff[1] = abs(v(v1n) - {$clocked}.clocked_v1n)
let diff[2] = abs(v(sump) - {$clocked}.clocked_sump)
let diff[3] = abs(v(sumn) - {$clocked}.clocked_sumn)
let diff[4] = abs(v(xota.ctrl) - {$clocked}.clocked_ctrl)
let diff[5] = abs(v(xota.foldp) - {$clocked}.clocked_foldp)
let diff[6] = abs(v(xota.foldn) - {$clocked}.clocked_foldn)
let op_diff_mv = 1e3*vecmax(diff)
print op_diff_mv

* feedback factor, the share of the output that reaches the summing nodes,
* and the unit's capacitance, both at 1 MHz where the holds are open
alter iprobep ac = 0.5u
alter iproben ac = -0.5u
alter vunit ac = 1
ac lin 1 1meg 1meg
let beta = mag((v(sump) - v(sumn))/(v(v1n) - v(v1p)))
let cs1_pf = 1e12*mag(i(vunit))/(2*pi*real(frequency))
print beta cs1_pf
set wr_singlescale
set wr_vecnames
wrdata noise_load.txt beta cs1_pf
alter iprobep ac = 0
alter iproben ac = 0
alter vunit ac = 0

alter vplatep ac = 1

* output noise spectra with every device's parts, so that the holds can be
* left out and the flicker summed from 10 hz
noise v(v1p,v1n) vplatep dec 20 10 1g 1
print onoise_total
setplot previous
wrdata noise.txt all
.endc

.end
