* the cells of a model-bench case: stage-1 weight 2 missing
.subckt resamp topp topn outp outn loadp loadn amp s2top s2bot ibias vcm vrefp pd avdd avss
X3 sump xcore_cfn sky130_fd_pr__cap_mim_m3_1 l=3.27 w=3.27
X4 sump xcore_cfn sky130_fd_pr__cap_mim_m3_1 l=3.27 w=3.27
X5 sumn xcore_cfp sky130_fd_pr__cap_mim_m3_1 l=3.27 w=3.27
X6 sumn xcore_cfp sky130_fd_pr__cap_mim_m3_1 l=3.27 w=3.27
X7 xota_o1a xota_za sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
X8 avss avss sky130_fd_pr__cap_mim_m3_1 l=3.27 w=3.27
.ends
.subckt sar1_half vs vg top drive railp railn avdd avss n=1
xc top bp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 m={n} mult={n}
xsin bp vg vs avss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*n)} l=0.15
.ends sar1_half
.subckt sar1_dac vsp vsn vgp vgn topp topn smp trk set4 set3 set2 set1 set0 bit4 bit3 bit2 bit1 bit0
+ vrefp vrefn avdd avss
* weights out of order
xw0 vsp vsn vgp vgn topp topn set0 bit0 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=1
xw4 vsp vsn vgp vgn topp topn set4 bit4 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=16
xw3 vsp vsn vgp vgn topp topn set3 bit3 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=9
xw1 vsp vsn vgp vgn topp topn set1 bit1 railp_p railn_p railp_n railn_n avdd avss
+ sar1_weight n=2
xdap vsp vgp topp avss railp_p railn_p avdd avss sar1_half n=1
xdbp vsp vgp topp avdd railp_p railn_p avdd avss sar1_half n=1
xdan vsn vgn topn avss railp_n railn_n avdd avss sar1_half n=1
xdbn vsn vgn topn avdd railp_n railn_n avdd avss sar1_half n=1
.ends sar1_dac
.subckt sar2_half vs vg top drive railp railn avdd avss n=1
xc top bp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m={n} mult={n}
.ends sar2_half
.subckt sar2_dac vsp vsn vgp vgn topp topn s2top s2bot set4 set3 set2 set1 set0 bit4 bit3 bit2 bit1 bit0
+ vrefp vrefn avdd avss
xw4 vsp vsn vgp vgn topp topn set4 bit4 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=16
xw3 vsp vsn vgp vgn topp topn set3 bit3 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=8
xw2 vsp vsn vgp vgn topp topn set2 bit2 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=4
xw1 vsp vsn vgp vgn topp topn set1 bit1 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=2
xw0 vsp vsn vgp vgn topp topn set0 bit0 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=1
xfp vsp vgp topp avdd railp_p railn_p avdd avss sar2_half n=33
xfn vsn vgn topn avdd railp_n railn_n avdd avss sar2_half n=33
.ends sar2_dac
