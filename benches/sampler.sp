ovedsm sampler distortion, full-scale 20 kHz tone on the cs1 pair

.param period=81.38n half=40.69n gap=0.75n edge=0.2n early=1n
.param width={half-2*gap-edge}

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refpsrc 0 1.3
Rrefp refpsrc vrefp 10
Vrefn refnsrc 0 0.3
Rrefn refnsrc vrefn 10
Vcmi cmisrc 0 0.4
Rcmi cmisrc vcmi 10

* input tone, antiphase, 100 ohm a side
Vinp inpsrc 0 sin(0.8 0.5 20k)
Rinp inpsrc inp 100
Vinn innsrc 0 sin(0.8 -0.5 20k)
Rinn innsrc inn 100

* phases, phi2 in the first half of every cycle and phi1 in the second
* phi1e leads phi1 by 1 ns so that the strobe point, 0.2 ns after phi1e falls,
* comes well before the input switch opens. After that the bottom plate carries
* the turn-off charge and vs no longer equals the charge held on cs1.
Vphi1 phi1src 0 pulse(0 {vdd} {half+gap} {edge} {edge} {width} {period})
Rphi1 phi1src phi1 50
Vphi1b phi1bsrc 0 pulse({vdd} 0 {half+gap} {edge} {edge} {width} {period})
Rphi1b phi1bsrc phi1b 50
Vphi1e phi1esrc 0 pulse(0 {vdd} {half+gap} {edge} {edge} {width-early} {period})
Rphi1e phi1esrc phi1e 50
Vphi2 phi2src 0 pulse(0 {vdd} {gap} {edge} {edge} {width} {period})
Rphi2 phi2src phi2 50
Vphi2e phi2esrc 0 pulse(0 {vdd} {gap} {edge} {edge} {width-early} {period})
Rphi2e phi2esrc phi2e 50

* step marks only, 3 ns to 0.5 ns before phi1e falls. The solver restarts at
* each with a backward-Euler step and short steps, which clears the trapezoidal
* ringing that 2 ns steps leave on the plates while tracking (25 uV at ff_hot),
* so the held charge is read clean.
Vmark mark 0 pulse(0 1 {half+gap+edge+width-early-3n} 1n 1n 0.5n {period})

* bit, a first-order loop on the same tone, changing 5 ns into phi1
Vq qsrc 0 pwl(0.00n {vdd} 46.44n {vdd} 46.64n 0 127.82n 0 128.02n {vdd} 209.20n {vdd} 209.40n 0
+ 290.58n 0 290.78n {vdd} 371.96n {vdd} 372.16n 0 453.34n 0 453.54n {vdd} 534.72n {vdd}
+ 534.92n 0 616.10n 0 616.30n {vdd} 697.48n {vdd} 697.68n 0 778.86n 0 779.06n {vdd}
+ 860.24n {vdd} 860.44n 0 941.62n 0 941.82n {vdd} 1023.00n {vdd} 1023.20n 0 1104.38n 0
+ 1104.58n {vdd} 1267.14n {vdd} 1267.34n 0 1348.52n 0 1348.72n {vdd} 1429.90n {vdd} 1430.10n 0
+ 1511.28n 0 1511.48n {vdd} 1592.66n {vdd} 1592.86n 0 1674.04n 0 1674.24n {vdd} 1836.80n {vdd}
+ 1837.00n 0 1918.18n 0 1918.38n {vdd} 2080.94n {vdd} 2081.14n 0 2162.32n 0 2162.52n {vdd}
+ 2243.70n {vdd} 2243.90n 0 2325.08n 0 2325.28n {vdd} 2487.84n {vdd} 2488.04n 0 2569.22n 0
+ 2569.42n {vdd} 2731.98n {vdd} 2732.18n 0 2813.36n 0 2813.56n {vdd} 2976.12n {vdd} 2976.32n 0
+ 3057.50n 0 3057.70n {vdd} 3220.26n {vdd} 3220.46n 0 3301.64n 0 3301.84n {vdd} 3545.78n {vdd}
+ 3545.98n 0 3627.16n 0 3627.36n {vdd} 3789.92n {vdd} 3790.12n 0 3871.30n 0 3871.50n {vdd}
+ 4115.44n {vdd} 4115.64n 0 4196.82n 0 4197.02n {vdd} 4440.96n {vdd} 4441.16n 0 4522.34n 0
+ 4522.54n {vdd} 4766.48n {vdd} 4766.68n 0 4847.86n 0 4848.06n {vdd} 5173.38n {vdd} 5173.58n 0
+ 5254.76n 0 5254.96n {vdd} 5661.66n {vdd} 5661.86n 0 5743.04n 0 5743.24n {vdd} 6149.94n {vdd}
+ 6150.14n 0 6231.32n 0 6231.52n {vdd} 6719.60n {vdd} 6719.80n 0 6800.98n 0 6801.18n {vdd}
+ 7370.64n {vdd} 7370.84n 0 7452.02n 0 7452.22n {vdd} 8347.20n {vdd} 8347.40n 0 8428.58n 0
+ 8428.78n {vdd} 10381.70n {vdd} 10381.90n 0 10463.08n 0 10463.28n {vdd} 16322.44n {vdd}
+ 16322.64n 0 16403.82n 0 16404.02n {vdd} 17380.38n {vdd} 17380.58n 0 17461.76n 0
+ 17461.96n {vdd} 18194.18n {vdd} 18194.38n 0 18275.56n 0 18275.76n {vdd} 18763.84n {vdd}
+ 18764.04n 0 18845.22n 0 18845.42n {vdd} 19333.50n {vdd} 19333.70n 0 19414.88n 0
+ 19415.08n {vdd} 19740.40n {vdd} 19740.60n 0 19821.78n 0 19821.98n {vdd} 20147.30n {vdd}
+ 20147.50n 0 20228.68n 0 20228.88n {vdd} 20554.20n {vdd} 20554.40n 0 20635.58n 0
+ 20635.78n {vdd} 20879.72n {vdd} 20879.92n 0 20961.10n 0 20961.30n {vdd} 21205.24n {vdd}
+ 21205.44n 0 21286.62n 0 21286.82n {vdd} 21449.38n {vdd} 21449.58n 0 21530.76n 0
+ 21530.96n {vdd} 21774.90n {vdd} 21775.10n 0 21856.28n 0 21856.48n {vdd} 22019.04n {vdd}
+ 22019.24n 0 22100.42n 0 22100.62n {vdd} 22263.18n {vdd} 22263.38n 0 22344.56n 0
+ 22344.76n {vdd} 22507.32n {vdd} 22507.52n 0 22588.70n 0 22588.90n {vdd} 22751.46n {vdd}
+ 22751.66n 0 22832.84n 0 22833.04n {vdd} 22995.60n {vdd} 22995.80n 0 23076.98n 0
+ 23077.18n {vdd} 23158.36n {vdd} 23158.56n 0 23239.74n 0 23239.94n {vdd} 23402.50n {vdd}
+ 23402.70n 0 23483.88n 0 23484.08n {vdd} 23565.26n {vdd} 23565.46n 0 23646.64n 0
+ 23646.84n {vdd} 23809.40n {vdd} 23809.60n 0 23890.78n 0 23890.98n {vdd} 23972.16n {vdd}
+ 23972.36n 0 24053.54n 0 24053.74n {vdd} 24134.92n {vdd} 24135.12n 0 24216.30n 0
+ 24216.50n {vdd} 24379.06n {vdd} 24379.26n 0 24460.44n 0 24460.64n {vdd} 24541.82n {vdd}
+ 24542.02n 0 24623.20n 0 24623.40n {vdd} 24704.58n {vdd} 24704.78n 0 24785.96n 0
+ 24786.16n {vdd} 24867.34n {vdd} 24867.54n 0 24948.72n 0 24948.92n {vdd} 25030.10n {vdd}
+ 25030.30n 0 25111.48n 0 25111.68n {vdd} 25192.86n {vdd} 25193.06n 0 25274.24n 0
+ 25274.44n {vdd} 25355.62n {vdd} 25355.82n 0 25437.00n 0 25437.20n {vdd} 25518.38n {vdd}
+ 25518.58n 0 25599.76n 0 25599.96n {vdd} 25681.14n {vdd} 25681.34n 0 25762.52n 0
+ 25762.72n {vdd} 25843.90n {vdd} 25844.10n 0 26006.66n 0 26006.86n {vdd} 26088.04n {vdd}
+ 26088.24n 0 26169.42n 0 26169.62n {vdd} 26250.80n {vdd} 26251.00n 0 26332.18n 0
+ 26332.38n {vdd} 26413.56n {vdd} 26413.76n 0 26576.32n 0 26576.52n {vdd} 26657.70n {vdd}
+ 26657.90n 0 26739.08n 0 26739.28n {vdd} 26820.46n {vdd} 26820.66n 0 26983.22n 0
+ 26983.42n {vdd} 27064.60n {vdd} 27064.80n 0 27145.98n 0 27146.18n {vdd} 27227.36n {vdd}
+ 27227.56n 0 27390.12n 0 27390.32n {vdd} 27471.50n {vdd} 27471.70n 0 27634.26n 0
+ 27634.46n {vdd} 27715.64n {vdd} 27715.84n 0 27878.40n 0 27878.60n {vdd} 27959.78n {vdd}
+ 27959.98n 0 28122.54n 0 28122.74n {vdd} 28203.92n {vdd} 28204.12n 0 28448.06n 0
+ 28448.26n {vdd} 28529.44n {vdd} 28529.64n 0 28692.20n 0 28692.40n {vdd} 28773.58n {vdd}
+ 28773.78n 0 29017.72n 0 29017.92n {vdd} 29099.10n {vdd} 29099.30n 0 29343.24n 0
+ 29343.44n {vdd} 29424.62n {vdd} 29424.82n 0 29668.76n 0 29668.96n {vdd} 29750.14n {vdd}
+ 29750.34n 0 30075.66n 0 30075.86n {vdd} 30157.04n {vdd} 30157.24n 0 30482.56n 0
+ 30482.76n {vdd} 30563.94n {vdd} 30564.14n 0 30889.46n 0 30889.66n {vdd} 30970.84n {vdd}
+ 30971.04n 0 31459.12n 0 31459.32n {vdd} 31540.50n {vdd} 31540.70n 0 32110.16n 0
+ 32110.36n {vdd} 32191.54n {vdd} 32191.74n 0 32923.96n 0 32924.16n {vdd} 33005.34n {vdd}
+ 33005.54n 0 34307.42n 0 34307.62n {vdd} 34388.80n {vdd} 34389.00n 0 40573.68n 0
+ 40573.88n {vdd} 40655.06n {vdd} 40655.26n 0 42038.52n 0 42038.72n {vdd} 42119.90n {vdd}
+ 42120.10n 0 42933.70n 0 42933.90n {vdd} 43015.08n {vdd} 43015.28n 0 43584.74n 0
+ 43584.94n {vdd} 43666.12n {vdd} 43666.32n 0 44154.40n 0 44154.60n {vdd} 44235.78n {vdd}
+ 44235.98n 0 44561.30n 0 44561.50n {vdd} 44642.68n {vdd} 44642.88n 0 45049.58n 0
+ 45049.78n {vdd} 45130.96n {vdd} 45131.16n 0 45375.10n 0 45375.30n {vdd} 45456.48n {vdd}
+ 45456.68n 0 45782.00n 0 45782.20n {vdd} 45863.38n {vdd} 45863.58n 0 46107.52n 0
+ 46107.72n {vdd} 46188.90n {vdd} 46189.10n 0 46351.66n 0 46351.86n {vdd} 46433.04n {vdd}
+ 46433.24n 0 46677.18n 0 46677.38n {vdd} 46758.56n {vdd} 46758.76n 0 46921.32n 0
+ 46921.52n {vdd} 47002.70n {vdd} 47002.90n 0 47165.46n 0 47165.66n {vdd} 47246.84n {vdd}
+ 47247.04n 0 47409.60n 0 47409.80n {vdd} 47490.98n {vdd} 47491.18n 0 47653.74n 0
+ 47653.94n {vdd} 47735.12n {vdd} 47735.32n 0 47897.88n 0 47898.08n {vdd} 47979.26n {vdd}
+ 47979.46n 0 48142.02n 0 48142.22n {vdd} 48223.40n {vdd} 48223.60n 0 48304.78n 0
+ 48304.98n {vdd} 48386.16n {vdd} 48386.36n 0 48548.92n 0 48549.12n {vdd} 48630.30n {vdd}
+ 48630.50n 0 48711.68n 0 48711.88n {vdd} 48793.06n {vdd} 48793.26n 0 48955.82n 0
+ 48956.02n {vdd} 49037.20n {vdd} 49037.40n 0 49118.58n 0 49118.78n {vdd} 49199.96n {vdd}
+ 49200.16n 0 49281.34n 0 49281.54n {vdd} 49362.72n {vdd} 49362.92n 0 49444.10n 0
+ 49444.30n {vdd} 49525.48n {vdd} 49525.68n 0 49606.86n 0 49607.06n {vdd} 49688.24n {vdd}
+ 49688.44n 0 49769.62n 0 49769.82n {vdd} 49851.00n {vdd} 49851.20n 0 49932.38n 0
+ 49932.58n {vdd} 50013.76n {vdd} 50013.96n 0 50095.14n 0 50095.34n {vdd} 50176.52n {vdd}
+ 50176.72n 0 50257.90n 0 50258.10n {vdd} 50339.28n {vdd} 50339.48n 0 50420.66n 0
+ 50420.86n {vdd} 50502.04n {vdd} 50502.24n 0 50583.42n 0 50583.62n {vdd} 50664.80n {vdd}
+ 50665.00n 0 50746.18n 0 50746.38n {vdd} 50827.56n {vdd} 50827.76n 0 50908.94n 0
+ 50909.14n {vdd} 50990.32n {vdd} 50990.52n 0 51071.70n 0 51071.90n {vdd} 51234.46n {vdd}
+ 51234.66n 0 51315.84n 0 51316.04n {vdd} 51397.22n {vdd} 51397.42n 0 51478.60n 0
+ 51478.80n {vdd} 51559.98n {vdd} 51560.18n 0 51641.36n 0 51641.56n {vdd} 51804.12n {vdd}
+ 51804.32n 0 51885.50n 0 51885.70n {vdd} 51966.88n {vdd} 51967.08n 0 52048.26n 0
+ 52048.46n {vdd} 52211.02n {vdd} 52211.22n 0 52292.40n 0 52292.60n {vdd} 52455.16n {vdd}
+ 52455.36n 0 52536.54n 0 52536.74n {vdd} 52699.30n {vdd} 52699.50n 0 52780.68n 0
+ 52780.88n {vdd} 52943.44n {vdd} 52943.64n 0 53024.82n 0 53025.02n {vdd} 53187.58n {vdd}
+ 53187.78n 0 53268.96n 0 53269.16n {vdd} 53431.72n {vdd} 53431.92n 0 53513.10n 0
+ 53513.30n {vdd} 53757.24n {vdd} 53757.44n 0 53838.62n 0 53838.82n {vdd} 54082.76n {vdd}
+ 54082.96n 0 54164.14n 0 54164.34n {vdd} 54408.28n {vdd} 54408.48n 0 54489.66n 0
+ 54489.86n {vdd} 54733.80n {vdd} 54734.00n 0 54815.18n 0 54815.38n {vdd} 55140.70n {vdd}
+ 55140.90n 0 55222.08n 0 55222.28n {vdd} 55547.60n {vdd} 55547.80n 0 55628.98n 0
+ 55629.18n {vdd} 56035.88n {vdd} 56036.08n 0 56117.26n 0 56117.46n {vdd} 56524.16n {vdd}
+ 56524.36n 0 56605.54n 0 56605.74n {vdd} 57256.58n {vdd} 57256.78n 0 57337.96n 0
+ 57338.16n {vdd} 58151.76n {vdd} 58151.96n 0 58233.14n 0 58233.34n {vdd} 59697.98n {vdd}
+ 59698.18n 0 59779.36n 0 59779.56n {vdd})
Rq qsrc q 50

* feedback gating, fb1 = phi2 and q, fb0 = phi2 and not q
* minimum logic gates
Xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xnand1pa fb1b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1pb fb1b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1na fb1b phi2 nand1mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1nb nand1mid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv1p fb1 fb1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv1n fb1 fb1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0pa fb0b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0pb fb0b qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0na fb0b phi2 nand0mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0nb nand0mid qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv0p fb0 fb0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv0n fb0 fb0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* virtual grounds, 700 ohm for the ota input at 1.4 mS
Rvgp vcmi vgp 700
Rvgn vcmi vgn 700

* p side
Xswitchp inp botp phi1 phi1b vdd vss ovedsm_bootswitch
* drawn p-well to deep n-well junction, which the extraction leaves out
Xwellp xswitchp.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.25 perim=18.94
Cswoutp botp vss 3f
Xcs1p topp botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* 10/0.15: plate and summing switches as in the first integrator
Xplatep topp phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsump topp phi2e vgp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* feedback switches as in the first integrator
Xrefpp botp fb1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xrefnp botp fb0 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* plate wiring, estimates
Ctopp topp vss 10f
Cbotp botp vss 10f

* n side
Xswitchn inn botn phi1 phi1b vdd vss ovedsm_bootswitch
* drawn p-well to deep n-well junction, which the extraction leaves out
Xwelln xswitchn.well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=22.25 perim=18.94
Cswoutn botn vss 3f
Xcs1n topn botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* 10/0.15: plate and summing switches as in the first integrator
Xplaten topn phi1e vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsumn topn phi2e vgn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* feedback switches as in the first integrator
Xrefpn botn fb0b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xrefnn botn fb1 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* plate wiring, estimates
Ctopn topn vss 10f
Cbotn botn vss 10f

.control
* the kit's well junction takes its series resistance per m^2 with the area in
* um^2, about 4e-11 ohm, which stalls the time step, so it is zeroed here
altermod xwellp:diodeint rs=0
altermod xwelln:diodeint rs=0
set wr_singlescale
set wr_vecnames
save topp botp topn botn phi1e inp inn phi1 phi1b vdd
save xswitchp.gate xswitchp.well xswitchp.top xswitchp.bottom xswitchp.kick xswitchp.mid xswitchp.upper
save xswitchn.gate xswitchn.well xswitchn.top xswitchn.bottom xswitchn.kick xswitchn.mid xswitchn.upper
* 2 us of lead-in, then one period of the tone for the fit. No tight step
* cap: every corner of the phase and bit sources is a breakpoint, so each edge
* gets short steps from truncation error alone, and 2 ns only bounds the quiet
* stretches. A 0.2 ns cap took three times the steps for the same peaks
* within 3 mV.
tran 0.1n 52u 0 2n
let vs = (v(topp) - v(botp)) - (v(topn) - v(botn))
let strobe = v(phi1e)
wrdata sampler.txt vs strobe

* worst junction and device of both switches at every time point
define larger(a, b) (a + b + abs(a - b)) / 2
let forward = 0 * time - 10
let stress = 0 * time
foreach side p n
  let well = v(xswitch{$side}.well)
  let in = v(in{$side})
  let out = v(bot{$side})
  let gate = v(xswitch{$side}.gate)
  let top = v(xswitch{$side}.top)
  let bottom = v(xswitch{$side}.bottom)
  let kick = v(xswitch{$side}.kick)
  let mid = v(xswitch{$side}.mid)
  let upper = v(xswitch{$side}.upper)
  let phi = v(phi1)
  let phib = v(phi1b)
  let supply = v(vdd)

* n+ of in, out and bottom in the well, deep n-well on vdd, and the
* discharge device's n+ of the well in the substrate
  let forward = larger(forward, larger(well - in, well - out))
  let forward = larger(forward, larger(well - bottom, well - supply))
  let forward = larger(forward, -well)

* Gate-source and gate-drain also bound each oxide, because a channel at
* the source or drain potential shields it from the body.
  let stress = larger(stress, larger(abs(gate - in), abs(gate - out)))
  let stress = larger(stress, larger(abs(in - out), abs(gate - well)))
  let stress = larger(stress, larger(abs(well - in), abs(phib - well)))
  let stress = larger(stress, larger(abs(phib), abs(well)))
  let stress = larger(stress, larger(abs(gate - supply), abs(gate - top)))
  let stress = larger(stress, larger(abs(top - supply), abs(phib - bottom)))
  let stress = larger(stress, larger(abs(bottom), abs(supply - mid)))
  let stress = larger(stress, larger(abs(gate - upper), abs(phib - mid)))
  let stress = larger(stress, larger(abs(top - upper), abs(upper - mid)))
  let stress = larger(stress, larger(abs(supply - upper), abs(phi - mid)))
  let stress = larger(stress, larger(abs(mid), abs(kick - top)))
  let stress = larger(stress, larger(abs(kick - gate), abs(phi - supply)))
  let stress = larger(stress, larger(abs(phi - kick), abs(kick - supply)))
  let stress = larger(stress, larger(abs(phi - bottom), abs(kick - bottom)))
  let stress = larger(stress, larger(abs(gate - bottom), abs(in - bottom)))
end
wrdata junctions.txt forward stress
.endc

.end
