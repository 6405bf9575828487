sampling: stage-1 sampling path tracking a 1.2 MHz sine

.param fin=1.2e6 amplitude=0.4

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

* differential input through 50 ohm
vinp_src inp_ext 0 sin({vcm} {amplitude} {fin} 20n)
vinn_src inn_ext 0 sin({vcm} {-amplitude} {fin} 20n)
rinp inp_ext inp 50
rinn inn_ext inn 50

* track from 10 ns on, weights neutral
vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd})

xbootp inp vsp vgp trk avdd avss bootstrap
xbootn inn vsn vgn trk avdd avss bootstrap
xdac vsp vsn vgp vgn topp topn smp trk avss avss avss avss avss avss avss avss avss avss
+ vrefp vrefn avdd avss sar1_dac
xcomp topp topn avss decision avdd avss comp1

.tran 0.2n {20n + 2.5/fin}

.control
run
let bottom = v(xdac.xw4.xpa.bp) - v(xdac.xw4.xna.bp)
set fourgridsize=4096
fourier 1.2e6 bottom
let harmonics = fourier11
let hd2 = db(harmonics[1][2] / harmonics[1][1])
let hd3 = db(harmonics[1][3] / harmonics[1][1])
echo "hd2_db = $&hd2"
echo "hd3_db = $&hd3"

* device stress of the p-side bootstrap, gate to bulk of conducting switches excluded
let gate_source = vecmax(abs(v(vgp) - v(inp)))
let gate_drain = vecmax(abs(v(vgp) - v(vsp)))
let boost = vecmax(abs(v(xbootp.boost_top) - v(xbootp.boost_bot)))
let lift = vecmax(abs(v(xbootp.boost_top) - v(xbootp.lift_gate)))
let cascode = vecmax(abs(v(vgp) - v(avdd)))
let charge = vecmax(abs(v(xbootp.boost_top) - v(avdd)))
let stress = max(max(max(gate_source, gate_drain), max(boost, lift)), max(cascode, charge))
echo "bootstrap_stress_v = $&stress"
let excess = (stress - v(avdd)[0]) * 1e3
echo "bootstrap_excess_mv = $&excess"
.endc
.end
