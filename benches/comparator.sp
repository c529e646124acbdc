comparator resolve time for +-30 mV on the integrator load

.param tper=81.38n thalf=40.69n tfirst=20n

* supplies
* the comparator has its own supply so that its current can be read alone
vdut vddc 0 {vdd}
vload vddl 0 {vdd}

* clock through 50 ohm, first rising edge at tfirst
vclk clks 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {thalf-0.2n} {tper})
rclk clks clk 50

* inputs -30, +30, -30 mV, changed in the middle of the low phase
* the first decision only presets the latch, so each measured decision must toggle it
vinp sinp 0 pwl(0 0.785 {tfirst+tper-25n} 0.785 {tfirst+tper-24n} 0.815
+ {tfirst+2*tper-25n} 0.815 {tfirst+2*tper-24n} 0.785)
vinn sinn 0 pwl(0 0.815 {tfirst+tper-25n} 0.815 {tfirst+tper-24n} 0.785
+ {tfirst+2*tper-25n} 0.785 {tfirst+2*tper-24n} 0.815)

* ota2 closed-loop output and its integrating capacitors
rsp sinp inp 300
rsn sinn inn 300
cip inp 0 1p
cin inn 0 1p

xdut inp inn clk q qb vddc 0 ovedsm_comparator

* load: the clock generator's bit inputs and the wiring to them
xlqa q qa1 vddl 0 bitload_first
xlqb qa1 qa2 vddl 0 bitload_second
xlba qb qb1 vddl 0 bitload_first
xlbb qb1 qb2 vddl 0 bitload_second
cwq q 0 10f
cwqb qb 0 10f

.subckt bitload_first a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt bitload_second a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw y 0 10f
.ends

.control
tran 20p 266n 0 50p

let th = v(vddc)[0]/2
let thalf = 40.69e-9
let tper = 81.38e-9
let tfirst = 20e-9
let tm = time

* clock edges of the two measured cycles
let w = (tm gt tfirst+tper-1e-9) * (tm lt tfirst+tper+2e-9) * (v(clk) gt th)
let tclk1 = vecmin(tm*w + 1*(1-w))
let w = (tm gt tfirst+2*tper-1e-9) * (tm lt tfirst+2*tper+2e-9) * (v(clk) gt th)
let tclk2 = vecmin(tm*w + 1*(1-w))

* output crossings: q and qb after tclk1 (+30 mV), then qb and q after tclk2 (-30 mV)
* each output must start on the wrong side, cross within the phase and hold until
* the next clock
let tcross = vector(4)*0
let valid = vector(4)*0
let k = 0
while k < 4
  let t0 = tclk1
  if k > 1
    let t0 = tclk2
  end
  if (k = 0) or (k = 3)
    let sig = v(q)-th
  else
    let sig = v(qb)-th
  end
  if (k = 1) or (k = 3)
    let sig = -sig
  end
  let before = mean(sig*(tm le t0)*(tm gt t0-0.1e-9)) lt 0
  let hold = mean(sig*(tm gt t0+tper-1.5e-9)*(tm lt t0+tper-0.5e-9)) gt 0
  let w = (tm gt t0) * (tm lt t0+thalf) * (sig gt 0)
  let ta = vecmin(tm*w + 1*(1-w))
  let tb = vecmax(tm*(tm lt ta))
  let va = mean(sig*(tm eq ta))*length(tm)
  let vb = mean(sig*(tm eq tb))*length(tm)
  let tcross[k] = tb + (ta-tb)*(-vb)/(va-vb+1e-30) - t0
  let valid[k] = before * hold * (ta lt 1) * (t0 lt 1)
  let k = k + 1
end

* a wrong, missing or unheld decision counts as the whole phase
let resolve_pos_ns = thalf*1e9
if valid[0]*valid[1] > 0
  let resolve_pos_ns = vecmax(tcross[0,1])*1e9
end
let resolve_neg_ns = thalf*1e9
if valid[2]*valid[3] > 0
  let resolve_neg_ns = vecmax(tcross[2,3])*1e9
end
let resolve_ns = resolve_pos_ns
if resolve_neg_ns > resolve_pos_ns
  let resolve_ns = resolve_neg_ns
end

* supply current over the two measured cycles
let wi = (tm ge tclk1) * (tm lt tclk1+2*tper)
let qdd = integ(-i(vdut)*wi)
let current_ua = qdd[length(qdd)-1]/(2*tper)*1e6

print resolve_ns
print resolve_pos_ns
print resolve_neg_ns
print current_ua
.endc

.end
