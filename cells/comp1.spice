.subckt comp1 inp inn clk out avdd avss skew=0

* clock phases, both low while clk is low
* phi2b enables the latch one inverter ahead of the preamplifier, so the latch is live while fn and fp pass threshold
xclkn phi2b clk avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkp phi2b clk avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi1n phi1 phi2b avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi1p phi1 phi2b avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier
* weak tail for a high gm/I, which sets the gain ahead of the latch mismatch
xtail1 tail1 phi1 avss avss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16/0.3 pair, offset sigma 2.7 mV with the latch, 1 pF top plates hide its 40 fF
* skew moves the pair's widths apart for a deliberate offset in testbenches, zero in the product
xinp fn inp tail1 avss sky130_fd_pr__nfet_01v8 l=0.3 w={16*(1+skew/2)}
+ ad={4.64*(1+skew/2)} as={4.64*(1+skew/2)} pd={32*(1+skew/2)+0.58} ps={32*(1+skew/2)+0.58}
xinn fp inn tail1 avss sky130_fd_pr__nfet_01v8 l=0.3 w={16*(1-skew/2)}
+ ad={4.64*(1-skew/2)} as={4.64*(1-skew/2)} pd={32*(1-skew/2)+0.58} ps={32*(1-skew/2)+0.58}
xrstn fn phi1 avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstp fp phi1 avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch, 0.3 um lengths for matching
xtail2 tail2 phi2b avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpa outa outb tail2 avdd sky130_fd_pr__pfet_01v8 l=0.3 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpb outb outa tail2 avdd sky130_fd_pr__pfet_01v8 l=0.3 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlna outa outb avss avss sky130_fd_pr__nfet_01v8 l=0.3 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlnb outb outa avss avss sky130_fd_pr__nfet_01v8 l=0.3 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdia outa fn avss avss sky130_fd_pr__nfet_01v8 l=0.3 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdib outb fp avss avss sky130_fd_pr__nfet_01v8 l=0.3 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high-threshold buffers, so the common-mode rise of outa and outb sets nothing
* they also give both latch nodes the same load whatever the held state
xbfan set_n outa avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbfap set_n outa avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbfbn reset_n outb avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbfbp reset_n outb avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nand sr latch
xq1p q set_n avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2p q qb avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1n q set_n q_mid avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2n q_mid qb avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb1p qb reset_n avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb2p qb q avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb1n qb reset_n qb_mid avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb2n qb_mid q avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver
xon out qb avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop out qb avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_fn fn avss 2f
cw_fp fp avss 2f
cw_outa outa avss 2f
cw_outb outb avss 2f
.ends
