.subckt ovedsm_clockgen clk rst_n q qb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb fb1 fb1b fb0 fb0b vdd vss

* clock input
* 1/2: light load on the bench clock
xck1 clk ckb vdd vss ovedsm_clockgen_inv wn=1 wp=2
xck2 ckb ck vdd vss ovedsm_clockgen_inv wn=1 wp=2

* bit input
* 0.5/1 then 1/2: light load on the sr latch
xqa q qi vdd vss ovedsm_clockgen_inv wn=0.5 wp=1
xqb qi qbuf vdd vss ovedsm_clockgen_inv wn=1 wp=2
xqba qb qbi vdd vss ovedsm_clockgen_inv wn=0.5 wp=1
xqbb qbi qbbuf vdd vss ovedsm_clockgen_inv wn=1 wp=2

* integration hold
* While rst_n is low, phi2e and the feedback lines stay off, so no charge
* reaches either summing node while the opamps come up. The other phases run,
* because the opamps' cmfb needs them. A release passes the latch only while
* a1 is high, so run rises during phi1 and never cuts a phi2e pulse short.
* 0.5/1 input inverter, 0.42/1 keeper: the transmission gate overrides it
xrs rst_n rsb vdd vss ovedsm_clockgen_inv wn=0.5 wp=1
xrl rsb held a1 a1n vdd vss ovedsm_clockgen_latch
* held is high until a1 has seen rst_n high, and rsb clears run at once
xrun held rsb run vdd vss ovedsm_clockgen_nor2 wn=0.5 wp=2

* non-overlap core
* each phase starts only after the other's late output has fallen, and the return
* delay sets the gap
* 1/4 nor: series pmos
xn1 ckb ret2 n1 vdd vss ovedsm_clockgen_nor2 wn=1 wp=4
xn2 ck ret1 n2 vdd vss ovedsm_clockgen_nor2 wn=1 wp=4
* l 0.6 return delay: gap near 1.5 ns at tt
xr1 phi1 ret1 vdd vss ovedsm_clockgen_delay l=0.6
xr2 phi2 ret2 vdd vss ovedsm_clockgen_delay l=0.6

* phase buffers and early-to-late delay
* 1/2 then 2/4: drive four nand inputs and the delay
xa1a n1 a1n vdd vss ovedsm_clockgen_inv wn=1 wp=2
xa1b a1n a1 vdd vss ovedsm_clockgen_inv wn=2 wp=4
xa2a n2 a2n vdd vss ovedsm_clockgen_inv wn=1 wp=2
xa2b a2n a2 vdd vss ovedsm_clockgen_inv wn=2 wp=4
* l 0.45: early-to-late skew near 0.5 ns at tt
xd1 a1 a1d vdd vss ovedsm_clockgen_delay l=0.45
xd2 a2 a2d vdd vss ovedsm_clockgen_delay l=0.45

* gating
* the delayed phase sits on the same stack position in every nand, so all
* rising edges of a family match
* 2/2
xg1e a1 a1d e1n vdd vss ovedsm_clockgen_nand2
xg1 vdd a1d l1n vdd vss ovedsm_clockgen_nand2
* the phi2 family gates in three-input nands, run on top, so that phi2 and
* phi2e still rise together
* 3/3
xg2e run a2 a2d e2n vdd vss ovedsm_clockgen_nand3
xg2 vdd vdd a2d l2n vdd vss ovedsm_clockgen_nand3
xgf1 run qbuf a2d f1n vdd vss ovedsm_clockgen_nand3
xgf0 run qbbuf a2d f0n vdd vss ovedsm_clockgen_nand3

* drivers
* 4/8 last stage: 35 to 80 ff a line, switch gates and wire as measured in the
* modulator (phase_loads bench)
xo1 l1n phi1 phi1b vdd vss ovedsm_clockgen_drive w1=1 w2=2 w3=4
xo1e e1n phi1e phi1eb vdd vss ovedsm_clockgen_drive w1=1 w2=2 w3=4
xo2 l2n phi2 phi2b vdd vss ovedsm_clockgen_drive w1=1 w2=2 w3=4
xo2e e2n phi2e phi2eb vdd vss ovedsm_clockgen_drive w1=1 w2=2 w3=4
xof1 f1n fb1 fb1b vdd vss ovedsm_clockgen_drive w1=1 w2=2 w3=4
xof0 f0n fb0 fb0b vdd vss ovedsm_clockgen_drive w1=1 w2=2 w3=4

* wire load estimates
cwa1 a1 vss 5f
cwa2 a2 vss 5f
cwa1d a1d vss 5f
cwa2d a2d vss 5f
cwr1 ret1 vss 3f
cwr2 ret2 vss 3f

.ends

.subckt ovedsm_clockgen_inv a y vdd vss wn=1 wp=2
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* b is the input nearest ground
.subckt ovedsm_clockgen_nand2 a b y vdd vss w=2
Xna y a m vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xnb m b vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* c is the input nearest ground
.subckt ovedsm_clockgen_nand3 a b c y vdd vss w=3
Xna y a m1 vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* static latch, transparent while g is high
.subckt ovedsm_clockgen_latch d q g gb vdd vss
Xtn d g q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtp d gb q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfwd q qb vdd vss ovedsm_clockgen_inv wn=0.5 wp=1
Xkn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt ovedsm_clockgen_nor2 a b y vdd vss wn=1 wp=4
Xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* two slow inverters
.subckt ovedsm_clockgen_delay a y vdd vss l=0.6
* 0.5/1 at long l: about 0.3 ns a stage at tt
Xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l={l} ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={l} ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l={l} ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={l} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* true output through three inverters, complement through a pass gate and two
* inverters, so that both edges line up
.subckt ovedsm_clockgen_drive xn out outb vdd vss w1=1 w2=2 w3=6
xi1 xn t1 vdd vss ovedsm_clockgen_inv wn={w1} wp={2*w1}
xi2 t1 t2 vdd vss ovedsm_clockgen_inv wn={w2} wp={2*w2}
xi3 t2 out vdd vss ovedsm_clockgen_inv wn={w3} wp={2*w3}
* pass gate as wide as the first inverter, which it replaces in delay
xpass xn c1 vdd vss ovedsm_clockgen_pass wn={w1} wp={w1}
xc2 c1 c2 vdd vss ovedsm_clockgen_inv wn={w2} wp={2*w2}
xc3 c2 outb vdd vss ovedsm_clockgen_inv wn={w3} wp={2*w3}
.ends

.subckt ovedsm_clockgen_pass a y vdd vss wn=1 wp=1
Xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
