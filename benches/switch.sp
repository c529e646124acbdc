ovedsm bootstrapped switch on-resistance across the input range

.param period=81.38n half=40.69n gap=0.75n edge=0.2n early=0.5n
.param ton={half+gap} width={half-2*gap-edge}
.param itest=100u

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi cmisrc 0 0.4
Rcmi cmisrc vcmi 10

* input staircase, 0.3 to 1.3 V, one level a cycle, stepped while the switch is off
Vin insrc 0 pwl(0 0.3 91.38n 0.3 92.38n 0.3 172.76n 0.3 173.76n 0.4 254.14n 0.4 255.14n 0.5
+ 335.52n 0.5 336.52n 0.6 416.90n 0.6 417.90n 0.7 498.28n 0.7 499.28n 0.8 579.66n 0.8 580.66n 0.9
+ 661.04n 0.9 662.04n 1.0 742.42n 1.0 743.42n 1.1 823.80n 1.1 824.80n 1.2 905.18n 1.2 906.18n 1.3)
Rin insrc in 100

* clocks
Vphi phisrc 0 pulse(0 {vdd} {ton} {edge} {edge} {width} {period})
Rphi phisrc phi 50
Vphib phibsrc 0 pulse({vdd} 0 {ton} {edge} {edge} {width} {period})
Rphib phibsrc phib 50
Vphie phiesrc 0 pulse(0 {vdd} {ton} {edge} {edge} {width-early} {period})
Rphie phiesrc phie 50

* switch, cs1 and plate switch
Xswitch in out phi phib vdd vss ovedsm_bootswitch
* The extraction gives capacitance only, so the drawn p-well to deep n-well
* junction of the switch (4.32 by 5.15 um of isolated p-well) is added here.
Xwell xswitch.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.25 perim=18.94
Xcs1 top out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* 4/0.15: plate switch to vcmi
Xplate top phie vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* plate wiring, estimates
Ctop top vss 10f
Cout out vss 10f

* test current, +itest then -itest in the middle of every on phase
Ipos vss out pulse(0 {itest} {ton+8n} 1n 1n 9n {period})
Ineg vss out pulse(0 {-itest} {ton+20n} 1n 1n 9n {period})

.control
* the kit's well junction takes its series resistance per m^2 with the area in
* um^2, about 4e-11 ohm, which stalls the time step, so it is zeroed here
altermod xwell:diodeint rs=0
set wr_singlescale
set wr_vecnames
tran 0.05n 976.56n 0 0.1n
linearize v(in) v(out)
let drop = v(out) - v(in)
let step = 0.05n
let ron = vector(11)
let level = vector(11)
let k = 0
while k < 11
  let start = (k + 1) * 81.38n + 40.69n + 0.75n
  let ipos = floor((start + 17n) / step + 0.5)
  let ineg = floor((start + 29n) / step + 0.5)
  let value = (drop[ipos] - drop[ineg]) / (2 * 100u)
  let ron[k] = value
  let level[k] = 0.3 + 0.1 * k
  let k = k + 1
end
set measured = $curplot
setplot new
let level = {$measured}.level
let ron = {$measured}.ron
setscale level ron
wrdata ron.txt ron
.endc

.end
