ota_loop: differential and common-mode loop gain of the residue amplifier in amplify

* The product resamp (xdut), with each ota output joined to its load port, and a second
* instance (xk) are both held in amplify with zero residue. xk is opened between its ota
* outputs and its load ports by Tian's method: a zero-volt source and a current source a
* side, driven in opposite phase for the differential loop and in phase for the
* common-mode loop, which passes through the cmfb sense capacitors on the load side.
* Nodes that only capacitors define in amplify (summing nodes, ctrl, boosted gates) are
* held through 1 GH, which is open at every frequency of the loop, and ctrl is found by
* bisection so that ctrl - vbl equals the output common mode less vcm, which is the charge
* the refresh capacitors leave in steady state.

vdda avdd 0 {vdd}

* references through 10 ohm and 1 nH into 20 pF of decoupling
vrp vrp_s 0 {vrefp}
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vcmx vcm_s 0 {vcm}
rcm vcm_s vcm_l 10
lcm vcm_l vcm 1n
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

vpd pd 0 0
xbias ibias pd avdd 0 bias
xbiask kibias pd avdd 0 bias
vamp amp 0 {vdd}

* array bottom plates at vcm, stage-1 stand-in of 1.5 pF a side with its top-plate switches off
vbp bp_s 0 {vcm}
rbp bp_s bp 50
vbn bn_s 0 {vcm}
rbn bn_s bn 50
xc1p bp topp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xc1n bn topn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xtsp topp avdd vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtsn topn avdd vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ctpp topp 0 15f
ctpn topn 0 15f

xdut topp topn outp outn outp outn amp s2top s2bot ibias vcm vrefp pd avdd 0 resamp
xc2p outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xc2n outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* opened copy
xkc1p bp ktopp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xkc1n bn ktopn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xktsp ktopp avdd vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xktsn ktopn avdd vrefp avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cktpp ktopp 0 15f
cktpn ktopn 0 15f
xk ktopp ktopn kop kon klp kln amp ks2t ks2b kibias vcm vrefp pd avdd 0 resamp
xkc2p klp 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xkc2n kln 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* break between the ota outputs and their loads
vdp kop klp dc 0 ac 0
vdn kon kln dc 0 ac 0
idp 0 klp dc 0 ac 0
idn 0 kln dc 0 ac 0

* charge state held through 1 GH
vfs fs 0 {vrefp}
lfsp fs xdut.sump 1g
lfsn fs xdut.sumn 1g
lksp fs xk.sump 1g
lksn fs xk.sumn 1g
* the first-stage outputs are tied together at DC only, or the operating point may settle
* on either side of the open-loop transfer
lfo1 xdut.xota.xcore.o1a xdut.xota.xcore.o1b 1g
lfo2 xk.xota.xcore.o1a xk.xota.xcore.o1b 1g
vfct fct 0 {vdd/2}
lfct fct xdut.xota.ctrl 1g
lkct fct xk.xota.ctrl 1g
* boosted gates: vcm plus the boost left after sharing with the gate load
vfg fg 0 {vcm+0.9*vdd}
lfg1 fg xdut.xcore.xbsp.g 1g
lfg2 fg xdut.xcore.xbsn.g 1g
lfg3 fg xdut.xcore.xbsp.bt 1g
lfg4 fg xdut.xcore.xbsn.bt 1g
lfg5 fg xk.xcore.xbsp.g 1g
lfg6 fg xk.xcore.xbsn.g 1g
lfg7 fg xk.xcore.xbsp.bt 1g
lfg8 fg xk.xcore.xbsn.bt 1g

.control
op
let vsup = v(avdd)
set lo = 0
set hi = $&vsup
repeat 28
  let mid = ($lo + $hi)/2
  set m = $&mid
  alter @vfct[dc] = $m
  op
  let f = (v(kop)+v(kon))/2-v(vcm)-($m - v(xk.xota.vbl))
  if f > 0
    set lo = $m
  else
    set hi = $m
  end
end
let ctrl_v = v(xk.xota.ctrl)
let out_cm_v = (v(kop)+v(kon))/2
let dut_cm_v = (v(outp)+v(outn))/2
echo "ctrl_v = $&ctrl_v"
echo "out_cm_v = $&out_cm_v"
echo "dut_cm_v = $&dut_cm_v"

* differential, voltage then current injection
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
ac dec 40 1k 2g
set p1 = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
alter @idn[acphase] = 180
ac dec 40 1k 2g
set p2 = $curplot
alter @idp[acmag] = 0
alter @idn[acmag] = 0

* common mode, voltage then current injection
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 0
ac dec 40 1k 2g
set p3 = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
alter @idn[acphase] = 0
ac dec 40 1k 2g
set p4 = $curplot

* probe voltages and currents of both loops for the post script
let dm_vplus = {$p1}.v(kop)-{$p1}.v(kon)
let dm_vminus = {$p1}.v(klp)-{$p1}.v(kln)
let dm_current = {$p2}.i(vdp)-{$p2}.i(vdn)
let cm_vplus = {$p3}.v(kop)+{$p3}.v(kon)
let cm_vminus = {$p3}.v(klp)+{$p3}.v(kln)
let cm_current = {$p4}.i(vdp)+{$p4}.i(vdn)
set wr_vecnames
set wr_singlescale
wrdata loop_dm.txt dm_vplus dm_vminus dm_current
wrdata loop_cm.txt cm_vplus cm_vminus cm_current
.endc
.end
