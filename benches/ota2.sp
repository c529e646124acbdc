second-integrator opamp on its phi2 load: gain, noise (a .noise estimate), step and swing
.include $ROOT/spice/ovedsm_ota2.sp
.include $ROOT/spice/ovedsm_comparator.sp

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

* cmfb clocks through 50 ohm, phi2 high at the start and at the end
vphi2 phi2_s 0 pulse({vdd} 0 {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
rphi2 phi2_s phi2 50
vphi2b phi2b_s 0 pulse(0 {vdd} {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
rphi2b phi2b_s phi2b 50
vphi1 phi1_s 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-gap-edge} {period})
rphi1 phi1_s phi1 50
vphi1b phi1b_s 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-gap-edge} {period})
rphi1b phi1b_s phi1b 50

xota sump sumn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss ovedsm_ota2

* integrator load in phi2: ci2 in feedback, cs2a and cs2b from the summing
* nodes to driven plates
Xcip1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcip10 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin1 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin2 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin3 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin4 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin5 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin6 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin7 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin8 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin9 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcin10 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsap1 sumn plateap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsap2 sumn plateap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsap3 sumn plateap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsap4 sumn plateap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsap5 sumn plateap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsan1 sump platean sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsan2 sump platean sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsan3 sump platean sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsan4 sump platean sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsan5 sump platean sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsbp1 sumn platebp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsbp2 sumn platebp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsbn1 sump platebn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcsbn2 sump platebn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* cs2a plates at vcm and cs2b plates at the references, as in phi2; the
* cs2a sources carry the test step
vplateap plateap_s 0 dc 0.8 ac 0.5 pulse(0.8 0.8 2n 0.2n 0.2n 1 2)
rplateap plateap_s plateap 10
vplatean platean_s 0 dc 0.8 ac 0.5 180 pulse(0.8 0.8 2n 0.2n 0.2n 1 2)
rplatean platean_s platean 10
vplatebp platebp_s 0 1.3
rplatebp platebp_s platebp 10
vplatebn platebn_s 0 0.3
rplatebn platebn_s platebn 10

* comparator on the outputs, reset in phi2
xquant outp outn phi1 q qb vdd vss ovedsm_comparator

* wiring and mim bottom plates, estimates as in the second integrator
csump sump vss 15f
csumn sumn vss 15f
coutp outp vss 40f
coutn outn vss 40f
cplateap plateap vss 15f
cplatean platean vss 15f
cplatebp platebp vss 6f
cplatebn platebn vss 6f

* feedback factor probe, a differential current into the outputs
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* operating-point holds, as in the ota1 testbench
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
set wr_singlescale
set wr_vecnames

* the run starts with the cmfb control node at the bias diode's gate, where
* it settles with the outputs at vcm
op
let hold_c = 3*v(ibias) - 2*v(vcm)
alter vhc dc = $&hold_c
run
set clocked = {$curplot}

* clocked values at the end of phi2
let last = length(time) - 1
let clocked_outp = v(outp)[last]
let clocked_outn = v(outn)[last]
let clocked_sump = v(sump)[last]
let clocked_sumn = v(sumn)[last]
let clocked_ctrl = v(xota.ctrl)[last]
let clocked_foldp = v(xota.foldp)[last]
let clocked_foldn = v(xota.foldn)[last]

* held phases, phi2 high, with the second pass of the ota1 testbench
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

* differential gain at 10 Hz, and the feedback factor at 1 MHz where the
* holds are open
ac lin 1 10 10
let dc_gain_db = db((v(outp) - v(outn))/(v(sump) - v(sumn)))
print dc_gain_db
alter vplateap ac = 0
alter vplatean ac = 0
alter iprobep ac = 0.5u
alter iproben ac = -0.5u
ac lin 1 1meg 1meg
let beta = mag((v(sump) - v(sumn))/(v(outn) - v(outp)))
print beta
alter iprobep ac = 0
alter iproben ac = 0

* output noise spectra, each device's parts written out so that the flicker
* parts can be summed
alter vplateap ac = 1
noise v(outp,outn) vplateap dec 20 100 1g 1
print onoise_total
setplot previous
wrdata noise2.txt all
alter vplateap ac = 0

* 1 V differential step on cs2a from the held point
alter @vplateap[pulse] = [ 0.8 1.3 2n 0.2n 0.2n 1 2 ]
alter @vplatean[pulse] = [ 0.8 0.3 2n 0.2n 0.2n 1 2 ]
tran 20p 62n 0 0.1n
let v2 = v(outp) - v(outn)
wrdata step2.txt v2
alter @vplateap[pulse] = [ 0.8 0.8 2n 0.2n 0.2n 1 2 ]
alter @vplatean[pulse] = [ 0.8 0.8 2n 0.2n 0.2n 1 2 ]

* output swing, both outputs driven apart through one hold from rail to rail
dc vhp -1.5 1.5 25m
let vout = v(outp) - v(outn)
let vin = v(sump) - v(sumn)
let side = v(outn)
wrdata swing2.txt vout vin side

* input offset with the holds at 0 V, as in the offset testbench
alter vhp dc = 0
alter vhn dc = 0
op
let hold_c = 3*v(ibias) - 2*v(vcm)
alter vhc dc = $&hold_c
op
let offset_mv = 1e3*(v(sump) - v(sumn))
print offset_mv
.endc

.end
