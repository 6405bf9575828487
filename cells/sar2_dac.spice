* stage-2 half-reference array, monotonic switching from vrefn
* every bottom plate sits at vrefn after sampling; set=1 lifts the switched half of that
* weight to vrefp on the n side when bit=1 and on the p side when bit=0

.subckt sar2_dac vsp vsn vgp vgn topp topn s2top s2bot set4 set3 set2 set1 set0 bit4 bit3 bit2 bit1 bit0
+ vrefp vrefn avdd avss

* top-plate sampling at vrefp, 4 um for about 1 ns on 0.35 pF at ss_cold
xis2top s2top s2topb avdd avss gate_inv
xtpp topp s2topb vrefp avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpn topn s2topb vrefp avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* references connect only once the boosted gates are down
xe1 s2bot e1 avdd avss gate_inv
xe2 e1 e2 avdd avss gate_inv
xe3 e2 e3 avdd avss gate_inv
xe4 e3 e4 avdd avss gate_inv
xe5 e4 e5 avdd avss gate_inv
xe6 e5 s2botd avdd avss gate_inv
xblk s2bot s2botd blkb avdd avss gate_nor2
xblki blkb blk avdd avss gate_inv

* local reference rails a side, cut while the bottom plates track
xrpp railp_p blk vrefp avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnp railn_p blkb vrefn avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpn railp_n blk vrefp avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnn railn_n blkb vrefn avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switched halves of weights 16 8 4 2 1, in half units of 5.4 fF
xw4 vsp vsn vgp vgn topp topn set4 bit4 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=16
xw3 vsp vsn vgp vgn topp topn set3 bit3 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=8
xw2 vsp vsn vgp vgn topp topn set2 bit2 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=4
xw1 vsp vsn vgp vgn topp topn set1 bit1 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=2
xw0 vsp vsn vgp vgn topp topn set0 bit0 railp_p railn_p railp_n railn_n avdd avss sar2_weight n=1

* halves never switched (31 half units) and the dummy unit (2), always at vrefn in the search
xfp vsp vgp topp avdd railp_p railn_p avdd avss sar2_half n=33
xfn vsn vgn topn avdd railp_n railn_n avdd avss sar2_half n=33

cw_railp_p railp_p avss 5f
cw_railn_p railn_p avss 5f
cw_railp_n railp_n avss 5f
cw_railn_n railn_n avss 5f
cw_topp topp avss 10f
cw_topn topn avss 10f
cw_vsp vsp avss 10f
cw_vsn vsn avss 10f
.ends sar2_dac

* the nand outputs are the drives, low lifts a half
.subckt sar2_weight vsp vsn vgp vgn topp topn set bit railp_p railn_p railp_n railn_n avdd avss n=1
xibit bit bitb avdd avss gate_inv
xdp set bitb drive_p avdd avss gate_nand2
xdn set bit drive_n avdd avss gate_nand2
xp vsp vgp topp drive_p railp_p railn_p avdd avss sar2_half n={n}
xn vsn vgn topn drive_n railp_n railn_n avdd avss sar2_half n={n}
.ends sar2_weight

* n half units (1.5 um square, 5.4 fF) with the sampling switch and a driver from the side's
* rails; drive low selects vrefp
.subckt sar2_half vs vg top drive railp railn avdd avss n=1
xc top bp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m={n} mult={n}
* sampling switch, 0.125 um a half unit
xsin bp vg vs avss sky130_fd_pr__nfet_01v8 w={max(0.42,0.125*n)} l=0.15
+ ad={0.29*max(0.42,0.125*n)} as={0.29*max(0.42,0.125*n)} pd={2*max(0.42,0.125*n)+0.58} ps={2*max(0.42,0.125*n)+0.58}
* 0.125 um (vrefp) and 0.0625 um (vrefn) a half unit
xsp bp drive railp avdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.125*n)} l=0.15
+ ad={0.29*max(0.42,0.125*n)} as={0.29*max(0.42,0.125*n)} pd={2*max(0.42,0.125*n)+0.58} ps={2*max(0.42,0.125*n)+0.58}
xsn bp drive railn avss sky130_fd_pr__nfet_01v8 w={max(0.42,0.0625*n)} l=0.15
+ ad={0.29*max(0.42,0.0625*n)} as={0.29*max(0.42,0.0625*n)} pd={2*max(0.42,0.0625*n)+0.58} ps={2*max(0.42,0.0625*n)+0.58}
cw_bp bp avss {0.3f*n+1f}
.ends sar2_half
