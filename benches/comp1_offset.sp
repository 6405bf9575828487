comp1_offset: first-stage comparator offset on its array, first decision

.param vd=0 c1skew=0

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

* differential dc input through 50 ohm
vinp_src inp_ext 0 {vcm + vd/2}
vinn_src inn_ext 0 {vcm - vd/2}
rinp inp_ext inp 50
rinn inn_ext inn 50

* 100 ns of sampling, neutral weights, first decision 12.5 ns later
vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)
vclk clk 0 pwl(0 0 122.5n 0 122.6n {vdd} 135n {vdd} 135.1n 0)

xbootp inp vsp vgp trk avdd avss bootstrap
xbootn inn vsn vgn trk avdd avss bootstrap
xdac vsp vsn vgp vgn topp topn smp trk avss avss avss avss avss avss avss avss avss avss
+ vrefp vrefn avdd avss sar1_dac
xcomp topp topn clk decision avdd avss comp1 skew={c1skew}
cregister decision avss 5f

* out high means topp above topn, which the array gives for a negative input
.csparam polarity = 1
.csparam search_range = 24e-3
.csparam decide_at = 132e-9
.include "$ROOT/benches/comp1_offset.inc"
.end
