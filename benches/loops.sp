integrator loops, differential and common mode, in phi1 and phi2
.include $ROOT/spice/ovedsm_int1.sp
.include $ROOT/spice/ovedsm_int2.sp

.param period={1/12.288e6}
.param gap=1.5n
.param skew=0.5n
.param edge=0.2n
.param t0=20n
.param cycles=12
.param tend={t0+cycles*period-gap/2-skew-0.3n}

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
vinp vinp_s 0 0.8
rinp vinp_s vinp 100
vinn vinn_s 0 0.8
rinn vinn_s vinn 100

* reset released, so OTA1's start-up boost is off as after power-up
rrst vdd rst_n 1k

* phases through 50 ohm
* the clocked run opens in phi2 with bit 1 and then alternates the bit from
* bit 0, so both integrators swing about zero
* the dc values are set later for the held phases
vphi1 phi1_s 0 dc 0 pulse(0 {vdd} {t0+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
rphi1 phi1_s phi1 50
vphi1b phi1b_s 0 dc 0 pulse({vdd} 0 {t0+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
rphi1b phi1b_s phi1b 50
vphi1e phi1e_s 0 dc 0 pulse(0 {vdd} {t0+gap/2-edge/2} {edge} {edge} {period/2-gap-skew-edge} {period})
rphi1e phi1e_s phi1e 50
vphi1eb phi1eb_s 0 dc 0 pulse({vdd} 0 {t0+gap/2-edge/2} {edge} {edge} {period/2-gap-skew-edge} {period})
rphi1eb phi1eb_s phi1eb 50
vphi2 phi2_s 0 dc 0 pulse({vdd} 0 {t0-gap/2-edge/2} {edge} {edge} {period/2+gap-edge} {period})
rphi2 phi2_s phi2 50
vphi2b phi2b_s 0 dc 0 pulse(0 {vdd} {t0-gap/2-edge/2} {edge} {edge} {period/2+gap-edge} {period})
rphi2b phi2b_s phi2b 50
vphi2e phi2e_s 0 dc 0 pulse({vdd} 0 {t0-gap/2-skew-edge/2} {edge} {edge} {period/2+gap+skew-edge} {period})
rphi2e phi2e_s phi2e 50
vphi2eb phi2eb_s 0 dc 0 pulse(0 {vdd} {t0-gap/2-skew-edge/2} {edge} {edge} {period/2+gap+skew-edge} {period})
rphi2eb phi2eb_s phi2eb 50
vfb1 fb1_s 0 dc 0 pulse({vdd} 0 {t0-gap/2-edge/2} {edge} {edge} {1.5*period+gap-edge} {2*period})
rfb1 fb1_s fb1 50
vfb1b fb1b_s 0 dc 0 pulse(0 {vdd} {t0-gap/2-edge/2} {edge} {edge} {1.5*period+gap-edge} {2*period})
rfb1b fb1b_s fb1b 50
vfb0 fb0_s 0 dc 0 pulse(0 {vdd} {t0+period/2+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {2*period})
rfb0 fb0_s fb0 50
vfb0b fb0b_s 0 dc 0 pulse({vdd} 0 {t0+period/2+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {2*period})
rfb0b fb0b_s fb0b 50

* both integrators and the quantizer as the second one's load
xint1 vinp vinn v1p v1n vrefp vrefn vcm vcmi ibias1 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ fb1 fb1b fb0 fb0b rst_n vdd vss ovedsm_int1
.include $ROOT/spice/ovedsm_int1_loads.sp
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmi ibias2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ fb1 fb1b fb0 fb0b vdd vss ovedsm_int2
xquant v2p v2n phi1 bit bitb vdd vss ovedsm_comparator

* loop breaks
* differential loops are broken at the opamp outputs across the output straps,
* common-mode loops at the cmfb gate lines
* every source is 0 V at dc, so the operating point is unchanged
vbreak1p v1p xint1.otap dc 0 ac 0
vbreak1n v1n xint1.otan dc 0 ac 0
ibreak1p 0 xint1.otap dc 0 ac 0
ibreak1n 0 xint1.otan dc 0 ac 0
vbreak1c xint1.xota.ctrlg xint1.xota.ctrl dc 0 ac 0
ibreak1c 0 xint1.xota.ctrl dc 0 ac 0
vbreak2p v2p xint2.otap dc 0 ac 0
vbreak2n v2n xint2.otan dc 0 ac 0
ibreak2p 0 xint2.otap dc 0 ac 0
ibreak2n 0 xint2.otan dc 0 ac 0
vbreak2c xint2.xota.ctrlg xint2.xota.ctrl dc 0 ac 0
ibreak2c 0 xint2.xota.ctrl dc 0 ac 0

* operating-point holds
* summing nodes and cmfb control nodes are held by 1 Gohm to a source and
* by 1 Gohm from the outputs, so the opamp's gain does not magnify the hold
* error
* the bootstrapped gates float while on and are held directly
rfb1p v1n xint1.sump 1g
rh1p xint1.sump hold1p 1g
vh1p hold1p 0 0
rfb1n v1p xint1.sumn 1g
rh1n xint1.sumn hold1n 1g
vh1n hold1n 0 0
rcm1p v1p xint1.xota.ctrl 1g
rcm1n v1n xint1.xota.ctrl 1g
rh1c xint1.xota.ctrl hold1c 1g
vh1c hold1c 0 0.38
rfb2p v2n xint2.sump 1g
rh2p xint2.sump hold2p 1g
vh2p hold2p 0 0
rfb2n v2p xint2.sumn 1g
rh2n xint2.sumn hold2n 1g
vh2n hold2n 0 0
rcm2p v2p xint2.xota.ctrl 1g
rcm2n v2n xint2.xota.ctrl 1g
rh2c xint2.xota.ctrl hold2c 1g
vh2c hold2c 0 0.38
rg1p xint1.xs1p.gate gate1p 1g
vg1p gate1p 0 0
rg1n xint1.xs1n.gate gate1n 1g
vg1n gate1n 0 0
rg2p xint2.xs2p.gate gate2p 1g
vg2p gate2p 0 0
rg2n xint2.xs2n.gate gate2n 1g
vg2n gate2n 0 0

* integrators from rest: a forced state here made the initial point fail at
* ss_cold and fall back to a transient one with OTA1 near its bottom rail,
* which left the clocked run still starting up when the holds were taken
.nodeset v(xint1.sump)=0.4 v(xint1.sumn)=0.4 v(xint2.sump)=0.4 v(xint2.sumn)=0.4

* quantizer latch at bit 1
* the sr latch holds while phi1 is low, so a free start lands on its
* metastable point or fails to converge at ff_hot
.ic v(bitb)=0

.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.tran 0.1n {tend}

.control
* the kit's well junction takes its series resistance per m^2 with the area in
* um^2, about 1e-11 ohm, which stalls the time step, so it is zeroed here
foreach model xint1wellp xint1welln xint2.xwellp xint2.xwelln
  altermod $model:diodeint rs=0
end

* the run starts with the cmfb control nodes at the tail mirrors' gates,
* where they settle with the outputs at vcm
op
let hold_c = 3*v(xint1.xota.pt) - 2*v(vcm)
alter vh1c dc = $&hold_c
run
set wr_singlescale
set wr_vecnames
set clocked = {$curplot}

* clocked values at the ends of the last phi1 and phi2
let last = length(time) - 1
let at_phi2 = last
let at_phi1 = length(time)*mean(time lt time[last] - 0.5/12.288e6)
let state_phi1 = 0
let state_phi2 = 1
let supply = v(vdd)[last]
foreach ph phi1 phi2
  foreach lv 1 2
    let {$ph}_out{$lv}p = v(v{$lv}p)[at_{$ph}]
    let {$ph}_out{$lv}n = v(v{$lv}n)[at_{$ph}]
    let {$ph}_sum{$lv}p = v(xint{$lv}.sump)[at_{$ph}]
    let {$ph}_sum{$lv}n = v(xint{$lv}.sumn)[at_{$ph}]
    let {$ph}_ctrl{$lv} = v(xint{$lv}.xota.ctrl)[at_{$ph}]
    let {$ph}_fold{$lv}p = v(xint{$lv}.xota.foldp)[at_{$ph}]
    let {$ph}_fold{$lv}n = v(xint{$lv}.xota.foldn)[at_{$ph}]
    let {$ph}_gate{$lv}p = v(xint{$lv}.xs{$lv}p.gate)[at_{$ph}]
    let {$ph}_gate{$lv}n = v(xint{$lv}.xs{$lv}n.gate)[at_{$ph}]
  end
end

let worst = vector(2)
set index = 0
foreach ph phi1 phi2

  * held phases, bit 1 in phi2
  let high = {$clocked}.supply*{$clocked}.state_{$ph}
  let low = {$clocked}.supply - high
  foreach name phi2 phi2e fb1 phi1b phi1eb
    alter v{$name} dc = $&high
  end
  foreach name phi1 phi1e phi2b phi2eb fb1b
    alter v{$name} dc = $&low
  end
  let top = {$clocked}.supply
  alter vfb0 dc = 0
  alter vfb0b dc = $&top

  * holds from the clocked run, then two passes that correct each hold by
  * the error it left, since junction and gate leakage through 1 Gohm moves
  * the held point by millivolts at 125 C
  foreach lv 1 2
    let gate_p = {$clocked}.{$ph}_gate{$lv}p
    let gate_n = {$clocked}.{$ph}_gate{$lv}n
    alter vg{$lv}p dc = $&gate_p
    alter vg{$lv}n dc = $&gate_n
    let hold_p = 2*{$clocked}.{$ph}_sum{$lv}p - {$clocked}.{$ph}_out{$lv}n
    let hold_n = 2*{$clocked}.{$ph}_sum{$lv}n - {$clocked}.{$ph}_out{$lv}p
    let hold_c = 3*{$clocked}.{$ph}_ctrl{$lv} - {$clocked}.{$ph}_out{$lv}p - {$clocked}.{$ph}_out{$lv}n
    alter vh{$lv}p dc = $&hold_p
    alter vh{$lv}n dc = $&hold_n
    alter vh{$lv}c dc = $&hold_c
  end
  foreach pass 1 2
    op
    foreach lv 1 2
      let error_p = v(v{$lv}p) - {$clocked}.{$ph}_out{$lv}p
      let error_n = v(v{$lv}n) - {$clocked}.{$ph}_out{$lv}n
      let hold_p = v(hold{$lv}p) + error_n - 2*(v(xint{$lv}.sump) - {$clocked}.{$ph}_sum{$lv}p)
      let hold_n = v(hold{$lv}n) + error_p - 2*(v(xint{$lv}.sumn) - {$clocked}.{$ph}_sum{$lv}n)
      let hold_c = v(hold{$lv}c) + error_p + error_n
      alter vh{$lv}p dc = $&hold_p
      alter vh{$lv}n dc = $&hold_n
      alter vh{$lv}c dc = $&hold_c
    end
  end
  op
  let diff = vector(14)
  set k = 0
  foreach lv 1 2
    let diff[$k] = abs(v(v{$lv}p) - {$clocked}.{$ph}_out{$lv}p)
    let diff[$k+1] = abs(v(v{$lv}n) - {$clocked}.{$ph}_out{$lv}n)
    let diff[$k+2] = abs(v(xint{$lv}.sump) - {$clocked}.{$ph}_sum{$lv}p)
    let diff[$k+3] = abs(v(xint{$lv}.sumn) - {$clocked}.{$ph}_sum{$lv}n)
    let diff[$k+4] = abs(v(xint{$lv}.xota.ctrl) - {$clocked}.{$ph}_ctrl{$lv})
    let diff[$k+5] = abs(v(xint{$lv}.xota.foldp) - {$clocked}.{$ph}_fold{$lv}p)
    let diff[$k+6] = abs(v(xint{$lv}.xota.foldn) - {$clocked}.{$ph}_fold{$lv}n)
    set k = 7
  end
  let {$clocked}.worst[$index] = 1e3*vecmax(diff)
  set index = 1

  * return ratios by voltage and current injection at each break,
  * L = (Tv Ti - 1)/(Tv + Ti + 2)
  foreach lv 1 2
    alter vbreak{$lv}p ac = 0.5
    alter vbreak{$lv}n ac = -0.5
    ac dec 20 1k 10g
    let tv = (v(xint{$lv}.otan) - v(xint{$lv}.otap))/(v(v{$lv}p) - v(v{$lv}n))
    set voltage = {$curplot}
    alter vbreak{$lv}p ac = 0
    alter vbreak{$lv}n ac = 0
    alter ibreak{$lv}p ac = 0.5
    alter ibreak{$lv}n ac = -0.5
    ac dec 20 1k 10g
    let ti = (1 + i(vbreak{$lv}p) - i(vbreak{$lv}n))/(i(vbreak{$lv}n) - i(vbreak{$lv}p))
    let L = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
    wrdata loop_int{$lv}_dm_{$ph}.txt L
    alter ibreak{$lv}p ac = 0
    alter ibreak{$lv}n ac = 0

    alter vbreak{$lv}c ac = 1
    ac dec 20 1k 10g
    let tv = -v(xint{$lv}.xota.ctrl)/v(xint{$lv}.xota.ctrlg)
    set voltage = {$curplot}
    alter vbreak{$lv}c ac = 0
    alter ibreak{$lv}c ac = 1
    ac dec 20 1k 10g
    let ti = -(1 + i(vbreak{$lv}c))/i(vbreak{$lv}c)
    let L = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
    wrdata loop_int{$lv}_cm_{$ph}.txt L
    alter ibreak{$lv}c ac = 0
  end
end

let op_diff_mv = vecmax({$clocked}.worst)
print op_diff_mv
.endc

.end
