ota_gain: residue amplifier in amplify, static summing-node error for two residues

* supplies, resamp on its own source so its power can be read
vdda avdd 0 {vdd}
vddr avddr 0 {vdd}

* references through 10 ohm and 1 nH into 20 pF of decoupling
vrp vrp_s 0 {vrefp}
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vcmx vcm_s 0 {vcm}
rcm vcm_s vcm_l 10
lcm vcm_l vcm 1n
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias
vpd pd 0 0
xbias ibias pd avdd 0 bias

* three ordinary conversions settle the cmfb, then two 0.8 us amplify windows
.param r = 25m
vamp amp 0 pwl(0 0 250n 0 250.1n {vdd} 400n {vdd} 400.1n 0
+ 650n 0 650.1n {vdd} 800n {vdd} 800.1n 0 1050n 0 1050.1n {vdd} 1200n {vdd} 1200.1n 0
+ 1450n 0 1450.1n {vdd} 2250n {vdd} 2250.1n 0 2550n 0 2550.1n {vdd} 3350n {vdd} 3350.1n 0)
vsmpb smpb 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd}
+ 800n {vdd} 800.1n 0 900n 0 900.1n {vdd} 1200n {vdd} 1200.1n 0 1300n 0 1300.1n {vdd}
+ 2300n {vdd} 2300.1n 0 2400n 0 2400.1n {vdd})
* residue: array bottom plates step by r a side after sampling, opposite signs in the two windows
vbp bp_s 0 pwl(0 {vcm} 1350n {vcm} 1350.1n {vcm+r} 2300n {vcm+r} 2300.1n {vcm} 2450n {vcm} 2450.1n {vcm-r})
vbn bn_s 0 pwl(0 {vcm} 1350n {vcm} 1350.1n {vcm-r} 2300n {vcm-r} 2300.1n {vcm} 2450n {vcm} 2450.1n {vcm+r})
rbp bp_s bp 50
rbn bn_s bn 50

* stage-1 array stand-in: 1.5 pF a side, top plates sampled at vrefp through pMOS
xc1p bp topp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1n bn topn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xtsp topp smpb vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtsn topn smpb vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ctpp topp 0 15f
ctpn topn 0 15f

xdut topp topn outp outn outp outn amp s2top s2bot ibias vcm vrefp pd avddr 0 resamp

* stage-2 stand-in: 0.35 pF a side
xc2p outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xc2n outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

.option reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
save v(avddr) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.xota.xcore.tail) i(vddr) v(xdut.xota.ctrl)
* The step limit of 2 ns in place of the 0.2 ns that the print step sets moved the gain by
* 0.07 dB at tt and cut the run to a quarter. Windows of 0.8 us in place of 2 us moved it by
* 0.02 dB at tt and 0.16 dB at ss_cold.
tran 0.2n 3360n 0 2n
let vod = v(outp)-v(outn)
let ves = v(xdut.sump)-v(xdut.sumn)
meas tran vo1 find vod at=2240n
meas tran vo2 find vod at=3340n
meas tran ve1 find ves at=2240n
meas tran ve2 find ves at=3340n
meas tran ota_tail_vds find v(xdut.xota.xcore.tail) at=3340n
meas tran iavg avg i(vddr) from=800n to=1200n
print vo1 vo2 ve1 ve2 > ota_gain_values.txt
meas tran vsup find v(avddr) at=1000n
let ota_power_mw = -iavg*vsup*1e3
echo "ota_tail_vds = $&ota_tail_vds"
echo "ota_power_mw = $&ota_power_mw"
.endc
.end
