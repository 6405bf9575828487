comp2_offset: second-stage comparator offset on its array, first decision

.param vd=0

vsupply avdd 0 {vdd}
vground avss 0 0

* references
vrefp_src vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp_l 10
lrefp vrefp_l vrefp 1n
xdecp vrefp avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vrefn_src vrefn_ext 0 {vrefn}
rrefn vrefn_ext vrefn_l 10
lrefn vrefn_l vrefn 1n
xdecn vrefn avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* differential dc input around vcm through 50 ohm, in place of the ota outputs
vinp_src inp_ext 0 {vcm + vd/2}
vinn_src inn_ext 0 {vcm - vd/2}
rinp inp_ext inp 50
rinn inn_ext inn 50

* tracking to the end of P15, top plates first; bottom plates to vrefn in P0, decision at P1
vs2top s2top 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0)
vs2bot s2bot 0 pwl(0 0 10n 0 10.1n {vdd} 161n {vdd} 161.1n 0)
vclk clk 0 pwl(0 0 185n 0 185.1n {vdd} 197.5n {vdd} 197.6n 0)

xbootp inp vsp vgp s2bot avdd avss bootstrap
xbootn inn vsn vgn s2bot avdd avss bootstrap
xdac vsp vsn vgp vgn topp topn s2top s2bot avss avss avss avss avss avss avss avss avss avss
+ vrefp vrefn avdd avss sar2_dac
xcomp topp topn clk decision avdd avss comp2
cregister decision avss 5f

* out high means topp above topn, which the array gives for a negative input
.csparam polarity = 1
.csparam search_range = 48e-3
.csparam decide_at = 197e-9
.include "$ROOT/benches/comp1_offset.inc"
.end
