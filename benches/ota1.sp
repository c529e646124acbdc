first-integrator opamp, dc gain on its integrator load
.include $ROOT/spice/ovedsm_ota1.sp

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
iib 0 ibias 10u

* reset released, so the start-up boost is off as after power-up
rrst vdd rst_n 1k

* cmfb clocks through 50 ohm, phi1 high at the start and at the end
vphi1 phi1_s 0 pulse({vdd} 0 {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
rphi1 phi1_s phi1 50
vphi1b phi1b_s 0 pulse(0 {vdd} {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
rphi1b phi1b_s phi1b 50
vphi2 phi2_s 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-edge} {period})
rphi2 phi2_s phi2 50
vphi2b phi2b_s 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-gap-edge} {period})
rphi2b phi2b_s phi2b 50

xota sump sumn outp outn vcm ibias phi1 phi1b phi2 phi2b rst_n vdd vss ovedsm_ota1

* integrator load in phi2: ci1 in feedback, cs1 from the summing node to a
* driven plate, which also carries the ac test signal
Xcip1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcip5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin1 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin2 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin3 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin4 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcin5 sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcsp sumn platep sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcsn sump platen sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vplatep platep_s 0 dc 0.8 ac 0.5
rplatep platep_s platep 10
vplaten platen_s 0 dc 0.8 ac 0.5 180
rplaten platen_s platen 10

* second integrator's cs2a on each output
Xc2p1 vcm outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p2 vcm outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p3 vcm outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p4 vcm outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2p5 vcm outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n1 vcm outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n2 vcm outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n3 vcm outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n4 vcm outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xc2n5 vcm outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* wiring and mim bottom plates, estimates
csump sump vss 10f
csumn sumn vss 10f
coutp outp vss 160f
coutn outn vss 160f
cplatep platep vss 25f
cplaten platen vss 25f

* operating-point holds
* the summing nodes and the cmfb control node reach the circuit only through
* capacitors, so each is held by 1 Gohm to a source and by 1 Gohm from the
* outputs, which keeps the dc loop closed and the opamp's gain from
* magnifying the hold error
rfbp outn sump 1g
rhp sump holdp 1g
vhp holdp 0 0
rfbn outp sumn 1g
rhn sumn holdn 1g
vhn holdn 0 0
rcmp outp xota.ctrl 1g
rcmn outn xota.ctrl 1g
rhc xota.ctrl holdc 1g
vhc holdc 0 0.41

.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.tran 0.1n {tend}

.control

* the run starts with the cmfb control node at the tail mirror's gate,
* where it settles with the outputs at vcm
op
let hold_c = 3*v(xota.pt) - 2*v(vcm)
alter vhc dc = $&hold_c
run
set clocked = {$curplot}

* supply current over the last cycle, and the clocked values at the end of
* phi1
let last = length(time) - 1
let start = time[last] - 1/12.288e6
let charge = integ(i(vvdd)*(time ge start))
let ota1_current_ua = -1e6*charge[last]/(time[last] - start)
print ota1_current_ua
let clocked_outp = v(outp)[last]
let clocked_outn = v(outn)[last]
let clocked_sump = v(sump)[last]
let clocked_sumn = v(sumn)[last]
let clocked_ctrl = v(xota.ctrl)[last]
let clocked_foldp = v(xota.foldp)[last]
let clocked_foldn = v(xota.foldn)[last]

* held phases, phi1 high
* a second pass corrects each hold by the error it left, since junction
* leakage through 1 Gohm moves the held point by millivolts at 125 C
let hold_p = 2*clocked_sump - clocked_outn
let hold_n = 2*clocked_sumn - clocked_outp
let hold_c = 3*clocked_ctrl - clocked_outp - clocked_outn
alter vhp dc = $&hold_p
alter vhn dc = $&hold_n
alter vhc dc = $&hold_c
op
let error_p = v(outp) - {$clocked}.clocked_outp
let error_n = v(outn) - {$clocked}.clocked_outn
let hold_p = v(holdp) + error_n - 2*(v(sump) - {$clocked}.clocked_sump)
let hold_n = v(holdn) + error_p - 2*(v(sumn) - {$clocked}.clocked_sumn)
let hold_c = v(holdc) + error_p + error_n
alter vhp dc = $&hold_p
alter vhn dc = $&hold_n
alter vhc dc = $&hold_c
op
let diff = vector(7)
let diff[0] = abs(v(outp) - {$clocked}.clocked_outp)
let diff[1] = abs(v(outn) - {$clocked}.clocked_outn)
let diff[2] = abs(v(sump) - {$clocked}.clocked_sump)
let diff[3] = abs(v(sumn) - {$clocked}.clocked_sumn)
let diff[4] = abs(v(xota.ctrl) - {$clocked}.clocked_ctrl)
let diff[5] = abs(v(xota.foldp) - {$clocked}.clocked_foldp)
let diff[6] = abs(v(xota.foldn) - {$clocked}.clocked_foldn)
let op_diff_mv = 1e3*vecmax(diff)
print op_diff_mv

* differential gain at 10 Hz, output over input at the opamp's pins
ac lin 1 10 10
let dc_gain_db = db((v(outp) - v(outn))/(v(sump) - v(sumn)))
print dc_gain_db
.endc

.end
