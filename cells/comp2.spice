.subckt comp2 inp inn clk out avdd avss

* clock phase
xclk1 clkb clk avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xclk2 clkb clk avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.38 as=0.38 pd=3.18 ps=3.18
xphin phi clkb avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphip phi clkb avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair and tail
* 16/0.3 pair for an offset sigma near 3 mV at the stage-2 input, and a wide tail, because at
* 0.94 V the tail keeps only tens of mV at ss_cold
xtail tail phi avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp dp inp tail avss sky130_fd_pr__nfet_01v8 l=0.3 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn dn inn tail avss sky130_fd_pr__nfet_01v8 l=0.3 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* regenerative pair, minimum length for speed since offset counts divided by 8
xlnm outm outp dp avss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnp outp outm dn avss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpm outm outp avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outp outm avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xpcm outm phi avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp outp phi avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcdp dp phi avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcdn dn phi avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, low threshold so the common-mode dip never sets the latch
* they keep the latch state off the StrongARM outputs, where an unequal load acts as offset
xbma set_high outm avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbmp set_high outm avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpa reset_high outp avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpp reset_high outp avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbmn set_n set_high avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xbmq set_n set_high avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.38 as=0.38 pd=3.18 ps=3.18
xbpn reset_n reset_high avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
xbpq reset_n reset_high avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.38 as=0.38 pd=3.18 ps=3.18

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

cw_outm outm avss 2f
cw_outp outp avss 2f
cw_dp dp avss 1f
cw_dn dn avss 1f
.ends
