* stage-1 array, split-capacitor switching
* set=0 leaves a weight neutral (half a at vrefp, half b at vrefn); set=1 puts both halves
* of the p side at vrefp and of the n side at vrefn when bit=1, the reverse when bit=0

.subckt sar1_dac vsp vsn vgp vgn topp topn smp trk set4 set3 set2 set1 set0 bit4 bit3 bit2 bit1 bit0
+ vrefp vrefn avdd avss

* top-plate sampling at vrefp
* 8 um keeps the top-plate time constant near 1 ns at ss_cold; its charge lands as common mode
xismp smp smpb avdd avss gate_inv
xtpp topp smpb vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpn topn smpb vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom plates open a local delay after the top plates
xd1 smp d1 avdd avss gate_inv
xd2 d1 d2 avdd avss gate_inv
xd3 d2 d3 avdd avss gate_inv
xd4 d3 trk avdd avss gate_inv

* references connect only once the boosted gates are down
xe1 trk e1 avdd avss gate_inv
xe2 e1 e2 avdd avss gate_inv
xe3 e2 e3 avdd avss gate_inv
xe4 e3 e4 avdd avss gate_inv
xe5 e4 e5 avdd avss gate_inv
xe6 e5 trkd avdd avss gate_inv
xblk smp trkd blkb avdd avss gate_nor2
xblki blkb blk avdd avss gate_inv

* local reference rails a side, cut while the bottom plates track so that the drivers need
* no blocking device of their own; during tracking every plate of a side sits at vs, so the
* floating rails join nothing that differs
xrpp railp_p blk vrefp avdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnp railn_p blkb vrefn avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpn railp_n blk vrefp avdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnn railn_n blkb vrefn avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* weights 16 8 4 2 1, size in half units per half
xw4 vsp vsn vgp vgn topp topn set4 bit4 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=16
xw3 vsp vsn vgp vgn topp topn set3 bit3 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=8
xw2 vsp vsn vgp vgn topp topn set2 bit2 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=4
xw1 vsp vsn vgp vgn topp topn set1 bit1 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=2
xw0 vsp vsn vgp vgn topp topn set0 bit0 railp_p railn_p railp_n railn_n avdd avss sar1_weight n=1

* dummy unit, held neutral
xdap vsp vgp topp avss railp_p railn_p avdd avss sar1_half n=1
xdbp vsp vgp topp avdd railp_p railn_p avdd avss sar1_half n=1
xdan vsn vgn topn avss railp_n railn_n avdd avss sar1_half n=1
xdbn vsn vgn topn avdd railp_n railn_n avdd avss sar1_half n=1

cw_railp_p railp_p avss 10f
cw_railn_p railn_p avss 10f
cw_railp_n railp_n avss 10f
cw_railn_n railn_n avss 10f
cw_topp topp avss 15f
cw_topn topn avss 15f
cw_vsp vsp avss 20f
cw_vsn vsn avss 20f
.ends sar1_dac

* one weight, two halves a side
.subckt sar1_weight vsp vsn vgp vgn topp topn set bit railp_p railn_p railp_n railn_n avdd avss n=1
* each half takes the inverse of its level
xibit bit bitb avdd avss gate_inv
xhbn set bitb hbn_b avdd avss gate_nand2
xhbp set bit hbp_b avdd avss gate_nand2
xhap hbn_b hap_b avdd avss gate_inv
xhan hbp_b han_b avdd avss gate_inv
xpa vsp vgp topp hap_b railp_p railn_p avdd avss sar1_half n={n}
xpb vsp vgp topp hbp_b railp_p railn_p avdd avss sar1_half n={n}
xna vsn vgn topn han_b railp_n railn_n avdd avss sar1_half n={n}
xnb vsn vgn topn hbn_b railp_n railn_n avdd avss sar1_half n={n}
.ends sar1_weight

* half weight of n half units (23.4 fF each) with its sampling switch and a driver from the
* side's rails; drive low selects vrefp. Switch widths scale with n so every half settles
* with the same time constant, and the gate swing of 0 to avdd against 1.3 V and 0.5 V
* leaves a dead band in which neither device conducts
.subckt sar1_half vs vg top drive railp railn avdd avss n=1
xc top bp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 m={n} mult={n}
* sampling switch, gate from the boosted node: 0.5 um a half unit
xsin bp vg vs avss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*n)} l=0.15
+ ad={0.29*max(0.42,0.5*n)} as={0.29*max(0.42,0.5*n)} pd={2*max(0.42,0.5*n)+0.58} ps={2*max(0.42,0.5*n)+0.58}
* vrefp: 1.3 V leaves 0.4 V of overdrive at ss_cold, 0.375 um a half unit
xsp bp drive railp avdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.375*n)} l=0.15
+ ad={0.29*max(0.42,0.375*n)} as={0.29*max(0.42,0.375*n)} pd={2*max(0.42,0.375*n)+0.58} ps={2*max(0.42,0.375*n)+0.58}
* vrefn: 0.5 V leaves 0.6 V of overdrive, 0.1875 um a half unit
xsn bp drive railn avss sky130_fd_pr__nfet_01v8 w={max(0.42,0.1875*n)} l=0.15
+ ad={0.29*max(0.42,0.1875*n)} as={0.29*max(0.42,0.1875*n)} pd={2*max(0.42,0.1875*n)+0.58} ps={2*max(0.42,0.1875*n)+0.58}
cw_bp bp avss {0.5f*n+1f}
.ends sar1_half
