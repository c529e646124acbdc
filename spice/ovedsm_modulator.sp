* ovedsm_modulator: both integrators, comparator and clock generator

.subckt ovedsm_modulator vinp vinn vrefp vrefn vcm vcmi ibias1 ibias2 clk rst_n bit bitb vdd vss

* clocks and feedback gating
xclock clk rst_n bit bitb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb fb1 fb1b fb0 fb0b vdd vss
+ ovedsm_clockgen

* first integrator
xint1 vinp vinn v1p v1n vrefp vrefn vcm vcmi ibias1 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ fb1 fb1b fb0 fb0b rst_n vdd vss ovedsm_int1
.include ovedsm_int1_loads.sp

* second integrator
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmi ibias2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ fb1 fb1b fb0 fb0b vdd vss ovedsm_int2

* quantizer, clocked by phi1
xquant v2p v2n phi1 bit bitb vdd vss ovedsm_comparator

* wiring between blocks, estimated
* about 200 um of metal 2 from each phase driver across both integrators
cw_phi1 phi1 vss 30f
cw_phi1b phi1b vss 30f
cw_phi1e phi1e vss 30f
cw_phi1eb phi1eb vss 30f
cw_phi2 phi2 vss 30f
cw_phi2b phi2b vss 30f
cw_phi2e phi2e vss 30f
cw_phi2eb phi2eb vss 30f
cw_fb1 fb1 vss 30f
cw_fb1b fb1b vss 30f
cw_fb0 fb0 vss 30f
cw_fb0b fb0b vss 30f
* integrator outputs to the next stage, about 100 um each
cw_v1p v1p vss 15f
cw_v1n v1n vss 15f
cw_v2p v2p vss 15f
cw_v2n v2n vss 15f
cw_bit bit vss 10f
cw_bitb bitb vss 10f
cw_rst_n rst_n vss 5f

.ends ovedsm_modulator
