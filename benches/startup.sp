startup: bias current after a supply ramp and after power-down release, with the residue amplifier converting

* run 1: avdd ramps from 0 in 200 ns, conversions start at 400 ns as after a reset released there
* run 2: avdd on, pd high until 1 us, conversions start at 1 us
.param on = 0
.param v0 = {on*vdd}
.param pdv = {on*vdd}
.param tstart = {400n+on*600n}
.param tpd = 1u

vdda avdd 0 pwl(0 {v0} 200n {vdd})
vpd pd 0 pwl(0 {pdv} {tpd} {pdv} {tpd+0.1n} 0)

* references through 10 ohm and 1 nH into 20 pF of decoupling
vrp vrp_s 0 {vrefp}
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vcmx vcm_s 0 {vcm}
rcm vcm_s vcm_l 10
lcm vcm_l vcm 1n
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

xbias ibias_b pd avdd 0 bias
vmeas ibias_b ibias 0

* reference copy on a steady supply, steered into its working state, into the ota's bias diode
vddr avddr 0 {vdd}
vpdr pdr 0 0
xbiasr ibiasr_b pdr avddr 0 bias
vmeasr ibiasr_b ibiasr 0
xloadr ibiasr ibiasr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(xbiasr.n1)=0.78 v(xbiasr.n2)={vdd-1.27}

* conversions of 400 ns: top plates sampled for 100 ns, amplify in the last 150 ns
vamp amp 0 pulse(0 {vdd} {tstart+250n} 100p 100p 149.9n 400n)
vsmp smpb 0 pulse({vdd} 0 {tstart} 100p 100p 99.9n 400n)

vbp bp_s 0 {vcm}
rbp bp_s bp 50
vbn bn_s 0 {vcm}
rbn bn_s bn 50
xc1p bp topp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1n bn topn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xtsp topp smpb vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtsn topn smpb vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ctpp topp 0 15f
ctpn topn 0 15f

xdut topp topn outp outn outp outn amp s2top s2bot ibias vcm vrefp pd avdd 0 resamp
xc2p outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xc2n outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

.control
save i(vmeas) i(vmeasr) v(outp) v(outn) v(xbiasr.n1) v(xbiasr.n2)
set wr_vecnames
set wr_singlescale

* reference current from the operating point
op
let ibias_ref = i(vmeasr)
print ibias_ref > startup_values.txt

* supply ramp
* The step limit of 5 ns, as in the converter decks, in place of the 1 ns that the print step
* sets, moved the common-mode figures by under 1 mV at tt, as 2 ns did, for half the run time.
tran 1n 6u 0 5n
let bias_current = i(vmeas)
wrdata startup_ramp.txt bias_current

* Output common mode at the end of the second amplify phase after the ramp, which takes the
* first sample whose code is valid after a reset released at 400 ns.
meas tran vop_up find v(outp) at=1.199u
meas tran von_up find v(outn) at=1.199u
let ota_out_cm_power_up_v = (vop_up+von_up)/2
echo "ota_out_cm_power_up_v = $&ota_out_cm_power_up_v"

* power-down release
alterparam on = 1
reset
tran 1n 6u 0 5n
let bias_current = i(vmeas)
wrdata startup_pd.txt bias_current

* output common mode at the end of the eighth amplify phase after release
meas tran vop find v(outp) at=4.199u
meas tran von find v(outn) at=4.199u
let ota_out_cm_v = (vop+von)/2
echo "ota_out_cm_v = $&ota_out_cm_v"
.endc
.end
