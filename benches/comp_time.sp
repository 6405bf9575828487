comp_time: comparator decision time at 1 mV

.param vin_half=0.5e-3
.param vp1={vrefp+vin_half} vn1={vrefp-vin_half}

vsupply avdd 0 {vdd}
vground avss 0 0

* references
vrefp_src vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp_l 10
lrefp vrefp_l vrefp 1n
xdecp vrefp avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vcm_src vcm_ext 0 {vcm}
rcm vcm_ext vcm 10

* differential sampling levels, sign alternates every decision
vtopp topp_ext 0 pwl(0 {vn1} 39.9n {vn1} 40n {vp1} 79.9n {vp1} 80n {vn1} 119.9n {vn1} 120n {vp1})
vtopn topn_ext 0 pwl(0 {vp1} 39.9n {vp1} 40n {vn1} 79.9n {vn1} 80n {vp1} 119.9n {vp1} 120n {vn1})
rtopp topp_ext topp_src 50
rtopn topn_ext topn_src 50

* top-plate switches, on for 20 ns of every 40 ns
vsmp smpb 0 pulse({vdd} 0 0 100p 100p 19.8n 40n)
xswp c1p smpb topp_src avdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn c1n smpb topn_src avdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1p c1p vcm sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1n c1n vcm sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* stage-2 plates sampled at vrefp, then bottom plates drop to bring the top plates near 0.94 V
vbot2 bot2 0 pwl(0 {vcm} 21n {vcm} 22n {vcm-0.375} 39n {vcm-0.375} 40n {vcm} 61n {vcm} 62n {vcm-0.375} 79n {vcm-0.375} 80n {vcm} 101n {vcm} 102n {vcm-0.375} 119n {vcm-0.375} 120n {vcm} 141n {vcm} 142n {vcm-0.375})
rbot2 bot2 bot2_r 10
xswp2 c2p smpb topp_src avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn2 c2n smpb topn_src avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p c2p bot2_r sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xc2n c2n bot2_r sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* comparator clocks, rising 5 ns after the plates are released, each through the cell that
* drives it in the routed logic
.include "$ROOT/build/logic/drivers.spice"
vdvdd dvdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 12.4n 40n)
xdrive 0 clk 0 0 0 0 0 0 0 0 0 0 0 clk 0 0 0 0 0 0 0 0 0 0 0
+ x_smp c1_clk x_d1s4 x_d1s3 x_d1s2 x_d1s1 x_d1s0 x_d1b4 x_d1b3 x_d1b2 x_d1b1 x_d1b0
+ x_amp c2_clk x_d2s4 x_d2s3 x_d2s2 x_d2s1 x_d2s0 x_d2b4 x_d2b3 x_d2b2 x_d2b1 x_d2b0 x_pda dvdd 0
+ cahow_drivers

xcomp1 c1p c1n c1_clk out1 avdd avss comp1
xcomp2 c2p c2n c2_clk out2 avdd avss comp2
cload1 out1 0 10f
cload2 out2 0 10f

.tran 10p 160n

.control
run
let half = v(avdd)[0] / 2
meas tran t1_rise trig v(c1_clk) val=$&half rise=2 targ v(out1) val=$&half rise=1 td=60n
meas tran t1_fall trig v(c1_clk) val=$&half rise=3 targ v(out1) val=$&half fall=1 td=100n
meas tran t2_rise trig v(c2_clk) val=$&half rise=2 targ v(out2) val=$&half rise=1 td=60n
meas tran t2_fall trig v(c2_clk) val=$&half rise=3 targ v(out2) val=$&half fall=1 td=100n
let diff1 = v(c1p) - v(c1n)
let diff2 = v(c2p) - v(c2n)
let common2 = (v(c2p) + v(c2n)) / 2
meas tran vd1 find diff1 at=64.9n
meas tran vd1_after find diff1 at=79.5n
meas tran vd2 find diff2 at=64.9n
meas tran cm2 find common2 at=64.9n
let drain1 = (v(xcomp1.fn) + v(xcomp1.fp)) / 2
let drain2 = (v(xcomp2.dp) + v(xcomp2.dn)) / 2
meas tran tmid1 when drain1=$&half fall=1 td=64n
meas tran tmid2 when drain2=$&half fall=1 td=64n
meas tran vtail1 find v(xcomp1.tail1) at=$&tmid1
meas tran vtail2 find v(xcomp2.tail) at=$&tmid2

print t1_rise t1_fall t2_rise t2_fall > comp_time_values.txt
let vd1m = vd1 * 1e3
let vd2m = vd2 * 1e3
echo "comp1_tail_vds = $&vtail1"
echo "comp2_tail_vds = $&vtail2"
echo "comp1_input_mv = $&vd1m"
let kick1 = (vd1_after - vd1) * 1e3
echo "comp1_kickback_mv = $&kick1"
echo "comp2_input_mv = $&vd2m"
echo "comp2_common_mode_v = $&cm2"
.endc
.end
