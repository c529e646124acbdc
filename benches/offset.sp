first-integrator opamp input offset, one mismatch sample
.include $ROOT/spice/ovedsm_ota1.sp

* supplies, references and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vcm vcm_s 0 0.8
rcm vcm_s vcm 10
iib 0 ibias 10u

* reset released, so the start-up boost is off as after power-up
rrst vdd rst_n 1k

* phases held in phi2
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}

xota sump sumn outp outn vcm ibias phi1 phi1b phi2 phi2b rst_n vdd vss ovedsm_ota1

* dc loop
* each summing node sits halfway between the opposite output and a 0 V
* hold, so the loop has a gain of two and the summing nodes rest near
* 0.4 V with the outputs near vcm
rfbp outn sump 1g
rhp sump 0 1g
rfbn outp sumn 1g
rhn sumn 0 1g
rcmp outp xota.ctrl 1g
rcmn outn xota.ctrl 1g
rhc xota.ctrl holdc 1g
vhc holdc 0 0.3

.option reltol=1e-6 vntol=1e-8 abstol=1e-14

.control

* cmfb control node at the tail mirror's gate, where it rests with the
* outputs at vcm
op
let hold_c = 3*v(xota.pt) - 2*v(vcm)
alter vhc dc = $&hold_c
op

* with the loop closed, the summing nodes differ by the input offset
let offset_mv = 1e3*(v(sump) - v(sumn))
let output_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print offset_mv output_cm_mv
.endc

.end
