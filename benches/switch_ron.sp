switch_ron: on-resistance of every switch type at its own level

vsupply avdd 0 {vdd}
vground avss 0 0

* each switch passes 10 mV below its level into a sensing source
.param drop=10e-3

* stage-1 top plate, pMOS 8/0.15 at vrefp
vs1a s1a 0 {vrefp}
vs1b s1b 0 {vrefp - drop}
xs1 s1b avss s1a avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage-1 vrefp switch of the largest half, pMOS 4/0.15
vrpa rpa 0 {vrefp}
vrpb rpb 0 {vrefp - drop}
xrp rpb avss rpa avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage-1 vrefn switch of the largest half, nMOS 2/0.15
vrna rna 0 {vrefn}
vrnb rnb 0 {vrefn + drop}
xrn rnb avdd rna avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage-2 top plate, pMOS 4/0.15 at vrefp
vs2a s2a 0 {vrefp}
vs2b s2b 0 {vrefp - drop}
xs2 s2b avss s2a avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* residue amplifier isolation, pMOS 20/0.15 at the 1.3 V top plates
visa isa 0 {vrefp}
visb isb 0 {vrefp - drop}
xis isb avss isa avdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* summing-node reset to vrefp, pMOS 2/0.15
vsra sra 0 {vrefp}
vsrb srb 0 {vrefp - drop}
xsr srb avss sra avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback-plate reset and cmfb refresh, transmission gate 2/0.15 and 4/0.15 at vcm
vrca rca 0 {vcm}
vrcb rcb 0 {vcm - drop}
xrcn rcb avdd rca avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcp rcb avss rca avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ota output short in reset, transmission gate 20/0.15 each at vcm
vosa osa 0 {vcm}
vosb osb 0 {vcm - drop}
xosn osb avdd osa avss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xosp osb avss osa avdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bootstrapped input switch at three levels, each with the array gate load and the
* largest sampling switch behind it; 100 uA is drawn through both
vtrk trk 0 pwl(0 0 20n 0 20.1n {vdd})
vb1 b1in 0 0.5
xboot1 b1in b1s b1g trk avdd avss bootstrap
xload1 b1s b1g b1s avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsamp1 b1s b1g b1p avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ib1 b1p 0 100u
vb2 b2in 0 0.9
xboot2 b2in b2s b2g trk avdd avss bootstrap
xload2 b2s b2g b2s avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsamp2 b2s b2g b2p avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ib2 b2p 0 100u
vb3 b3in 0 1.3
xboot3 b3in b3s b3g trk avdd avss bootstrap
xload3 b3s b3g b3s avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsamp3 b3s b3g b3p avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ib3 b3p 0 100u

.tran 0.1n 100n

.control
run
* voltage across and current through each switch at the end of the run
let last = length(time) - 1
let v_s1_top = v(s1a)[last] - v(s1b)[last]
let i_s1_top = i(vs1b)[last]
let v_vrefp = v(rpa)[last] - v(rpb)[last]
let i_vrefp = i(vrpb)[last]
let v_vrefn = v(rna)[last] - v(rnb)[last]
let i_vrefn = i(vrnb)[last]
let v_s2_top = v(s2a)[last] - v(s2b)[last]
let i_s2_top = i(vs2b)[last]
let v_isolation = v(isa)[last] - v(isb)[last]
let i_isolation = i(visb)[last]
let v_sum_reset = v(sra)[last] - v(srb)[last]
let i_sum_reset = i(vsrb)[last]
let v_cmfb = v(rca)[last] - v(rcb)[last]
let i_cmfb = i(vrcb)[last]
let v_ota_short = v(osa)[last] - v(osb)[last]
let i_ota_short = i(vosb)[last]

* bootstrapped switches at 95 ns, 100 uA through each
let main_drop1 = v(b1in) - v(b1s)
meas tran v_boot_0v5 find main_drop1 at=95n
let main_drop2 = v(b2in) - v(b2s)
meas tran v_boot_0v9 find main_drop2 at=95n
let main_drop3 = v(b3in) - v(b3s)
meas tran v_boot_1v3 find main_drop3 at=95n
let samp_drop1 = v(b1s) - v(b1p)
meas tran v_sample16_0v5 find samp_drop1 at=95n
let samp_drop2 = v(b2s) - v(b2p)
meas tran v_sample16_0v9 find samp_drop2 at=95n
let samp_drop3 = v(b3s) - v(b3p)
meas tran v_sample16_1v3 find samp_drop3 at=95n
let i_boot_0v5 = @ib1[dc]
let i_boot_0v9 = @ib2[dc]
let i_boot_1v3 = @ib3[dc]
let i_sample16_0v5 = @ib1[dc]
let i_sample16_0v9 = @ib2[dc]
let i_sample16_1v3 = @ib3[dc]

print v_s1_top i_s1_top v_vrefp i_vrefp v_vrefn i_vrefn > switch_ron_values.txt
print v_boot_0v5 i_boot_0v5 v_boot_0v9 i_boot_0v9 v_boot_1v3 i_boot_1v3 >> switch_ron_values.txt
print v_sample16_0v5 i_sample16_0v5 v_sample16_0v9 i_sample16_0v9 >> switch_ron_values.txt
print v_sample16_1v3 i_sample16_1v3 v_s2_top i_s2_top v_isolation i_isolation >> switch_ron_values.txt
print v_sum_reset i_sum_reset v_cmfb i_cmfb v_ota_short i_ota_short >> switch_ron_values.txt
.endc
.end
