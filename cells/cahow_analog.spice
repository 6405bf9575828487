* analog core of cahow-pipe with the reference decoupling

.subckt cahow_analog vinp vinn vrefp vrefn vcm smp c1_clk
+ d1_set4 d1_set3 d1_set2 d1_set1 d1_set0 d1_bit4 d1_bit3 d1_bit2 d1_bit1 d1_bit0
+ amp c2_clk d2_set4 d2_set3 d2_set2 d2_set1 d2_set0 d2_bit4 d2_bit3 d2_bit2 d2_bit1 d2_bit0
+ pd c1_out c2_out avdd avss c1skew=0

* stage 1
xbs1p vinp vs1p vg1p trk1 avdd avss bootstrap
xbs1n vinn vs1n vg1n trk1 avdd avss bootstrap
xdac1 vs1p vs1n vg1p vg1n top1p top1n smp trk1 d1_set4 d1_set3 d1_set2 d1_set1 d1_set0
+ d1_bit4 d1_bit3 d1_bit2 d1_bit1 d1_bit0 vrefp vrefn avdd avss sar1_dac
* c1_out high when the input lies above the DAC level
xcomp1 top1n top1p c1_clk c1_out avdd avss comp1 skew={c1skew}

* residue amplifier and its bias
xbias ibias pd avdd avss bias
xres top1p top1n outp outn outp outn amp s2top s2bot ibias vcm vrefp pd avdd avss resamp

* stage 2
xbs2p outp vs2p vg2p s2bot avdd avss bootstrap
xbs2n outn vs2n vg2n s2bot avdd avss bootstrap
xdac2 vs2p vs2n vg2p vg2n top2p top2n s2top s2bot d2_set4 d2_set3 d2_set2 d2_set1 d2_set0
+ d2_bit4 d2_bit3 d2_bit2 d2_bit1 d2_bit0 vrefp vrefn avdd avss sar2_dac
* c2_out high when the residue is positive
xcomp2 top2p top2n c2_clk c2_out avdd avss comp2

* reference decoupling, 20 pF each
xdcp vrefp avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdcn vrefn avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdcm vcm avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

cw_outp outp avss 20f
cw_outn outn avss 20f
.ends cahow_analog
