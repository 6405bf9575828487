noise: input-referred noise estimate at 125 C from kT/C and .noise of the residue amplifier and comp2

* This is an estimate. ngspice devices are silent in transient, so every clocked term is
* taken from capacitor values and from .noise at a held operating point:
*   stage 1      2kT(C1 + Cp1)/C1^2, C1 = 64 half units of the stage-1 array and C1 + Cp1
*                the whole top-plate node when its switch opens
*   amplifier    .noise of the product resamp in amplify between both real stages, output
*                over G = C1/CF
*   reset        kT(CF + Cx)/CF^2 a side, Cx the rest of the summing node in reset, over G
*   stage 2      2kT(C2 + Cp2)/C2^2 over G, likewise on the stage-2 array
*   comp1        .noise likewise at the stage-1 top-plate level, its integration nodes and its
*                latch held, scaled up by the top-plate attenuation (C1 + Cp1)/C1; it is printed
*                and given to the model but stays out of the sum, because stage 2 corrects
*                every stage-1 decision within the redundancy
*   comp2        .noise at its evaluation tail current, its integration and latch nodes held
*                through 1 GH, band-limited to 1/(2 Tint), Tint from a transient, scaled up by
*                the stage-2 top-plate attenuation (C2 + Cp2)/C2, over G
* Both stages sit in their hold state with every weight neutral and both comparator clocks
* low. Nodes that only capacitors define in amplify are held through 1 GH as in ota_loop,
* and ctrl is found by the same bisection. The top-plate nodes and the summing node are
* read in reset, where the isolation and top-plate switches are open.

vdda avdd 0 {vdd}

* references through 10 ohm and 1 nH into 20 pF of decoupling
vrp vrp_s 0 {vrefp}
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vrn vrn_s 0 {vrefn}
rrn vrn_s vrn_l 10
lrn vrn_l vrefn 1n
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vcmx vcm_s 0 {vcm}
rcm vcm_s vcm_l 10
lcm vcm_l vcm 1n
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

vpd pd 0 0
xbias ibias pd avdd 0 bias
vamp amp 0 {vdd}

* input through 50 ohm, held at vcm
vip vip_s 0 dc {vcm} ac 0
rip vip_s vinp 50
vin vin_s 0 {vcm}
rin vin_s vinn 50
vlo lo 0 0

* stage 1 holding a neutral code, comp1 on its top plates
xbs1p vinp vs1p vg1p trk1 avdd 0 bootstrap
xbs1n vinn vs1n vg1n trk1 avdd 0 bootstrap
xdac1 vs1p vs1n vg1p vg1n topp topn lo trk1 lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0 sar1_dac
xcomp1 topn topp lo c1out avdd 0 comp1

xdut topp topn outp outn outp outn amp s2top s2bot ibias vcm vrefp pd avdd 0 resamp

* stage 2 tracking the ota in amplify, comp2 on its top plates
xbs2p outp vs2p vg2p s2bot avdd 0 bootstrap
xbs2n outn vs2n vg2n s2bot avdd 0 bootstrap
xdac2 vs2p vs2n vg2p vg2n top2p top2n s2top s2bot lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0
+ sar2_dac
xcomp2 top2p top2n lo c2out avdd 0 comp2

* charge state held through 1 GH
vfs fs 0 {vrefp}
lfsp fs xdut.sump 1g
lfsn fs xdut.sumn 1g
* the first-stage outputs are tied together at DC only, or the operating point may settle
* on either side of the open-loop transfer
lfo1 xdut.xota.xcore.o1a xdut.xota.xcore.o1b 1g
vfct fct 0 {vdd/2}
lfct fct xdut.xota.ctrl 1g
vfg fg 0 {vcm+0.9*vdd}
lfg1 fg xdut.xcore.xbsp.g 1g
lfg2 fg xdut.xcore.xbsn.g 1g
lfg3 fg xdut.xcore.xbsp.bt 1g
lfg4 fg xdut.xcore.xbsn.bt 1g
lfg5 fg xbs2p.vg 1g
lfg6 fg xbs2n.vg 1g
lfg7 fg xbs2p.boost_top 1g
lfg8 fg xbs2n.boost_top 1g
* top plates of both stages, open in reset
lft1p fs topp 1g
lft1n fs topn 1g
lft2p fs top2p 1g
lft2n fs top2n 1g

* top-plate probes, used in reset
ict1 0 topp dc 0 ac 0
ict2 0 top2p dc 0 ac 0

* summing-node capacitance probe, used in reset
icx 0 xdut.sump dc 0 ac 0

* unit capacitors of both arrays, read by AC
vu1 u1 0 dc 0 ac 1
xu1 u1 0 sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
vu2 u2 0 dc 0 ac 1
xu2 u2 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* kT from the thermal noise of a plain 1 kohm resistor
vkt kts 0 dc 0 ac 0
rkt1 kts kt 1e12
rkt2 kt 0 1k

* comp2 held in evaluation for .noise
vc2cm c2cm 0 0.94
vc2ac c2in c2cm dc 0 ac 0
xc2n c2in c2cm avdd c2nout avdd 0 comp2
vfd fd 0 {vdd-0.2}
lfd1 fd xc2n.dp 1g
lfd2 fd xc2n.dn 1g
lco1 avdd xc2n.outp 1g
lco2 avdd xc2n.outm 1g

* comp1 held in evaluation for .noise
vc1cm c1cm 0 {vrefp}
vc1ac c1in c1cm dc 0 ac 0
xc1n c1in c1cm avdd c1nout avdd 0 comp1
lf1a fd xc1n.fn 1g
lf1b fd xc1n.fp 1g
vlo1 lo1 0 0
lcl1a lo1 xc1n.outa 1g
lcl1b lo1 xc1n.outb 1g

* comp1 in a transient for its integration time
vc1clk c1clk 0 pwl(0 0 1n 0 1.1n {vdd})
vc1p c1p 0 {vrefp+0.5m}
vc1n c1n 0 {vrefp-0.5m}
xc1t c1p c1n c1clk c1tout avdd 0 comp1

* comp2 in a transient for its integration time
vc2clk c2clk 0 pwl(0 0 1n 0 1.1n {vdd})
vc2p c2p 0 0.9405
vc2n c2n 0 0.9395
xc2t c2p c2n c2clk c2tout avdd 0 comp2

.options itl1=500 rshunt=1e12
* Direct operating points fail after itl1 iterations at four corners of five and fall back
* to gmin stepping, so they start there. The estimate moved by 4 nV at ff_cold, 125 C, and
* the run took 45 s on one thread.
.options noopiter
.control
* comp2 integration time: clk at half swing to the mean of its integration nodes 0.4 V down;
* the holding inductors are made small for the transient, where 1 GH would leave the
* integration badly conditioned. The clock rises at 1.05 ns and the integration ends by
* 1.25 ns at every corner, so the run stops at 2 ns; the whole converter is in the deck, and
* the 2 ns after that took a third of the deck's run time.
foreach ind lfsp lfsn lfct lfg1 lfg2 lfg3 lfg4 lfg5 lfg6 lfg7 lfg8 lft1p lft1n lft2p lft2n lfo1 lfd1 lfd2 lco1 lco2 lf1a lf1b lcl1a lcl1b
  alter $ind = 1n
end
tran 2p 2n
let vsup = v(avdd)[0]
set vsup = $&vsup
let dmean = (v(xc2t.dp)+v(xc2t.dn))/2
meas tran tclk when v(c2clk)=0.9 rise=1
let dlev = $vsup - 0.4
meas tran tint_end when dmean=$&dlev fall=1
let tint = tint_end-tclk
let fstop = 1/(2*tint)
set fstop = $&fstop
let tint_ps = 1e12*tint
echo "tint_ps = $&tint_ps"
let c1mean = (v(xc1t.fn)+v(xc1t.fp))/2
meas tran tclk1 when v(c1clk)=0.9 rise=1
meas tran tint1_end when c1mean=$&dlev fall=1
let tint1 = tint1_end-tclk1
let fstop1 = 1/(2*tint1)
set fstop1 = $&fstop1
let tint1_ps = 1e12*tint1
echo "comp1_tint_ps = $&tint1_ps"
foreach ind lfsp lfsn lfct lfg1 lfg2 lfg3 lfg4 lfg5 lfg6 lfg7 lfg8 lft1p lft1n lft2p lft2n lfo1 lfd1 lfd2 lco1 lco2 lf1a lf1b lcl1a lcl1b
  alter $ind = 1g
end

* ctrl such that ctrl - vbl equals the output common mode less vcm
op
set lo = 0
set hi = $vsup
repeat 24
  let mid = ($lo + $hi)/2
  set m = $&mid
  alter @vfct[dc] = $m
  op
  let f = (v(outp)+v(outn))/2-v(vcm)-($m - v(xdut.xota.vbl))
  if f > 0
    set lo = $m
  else
    set hi = $m
  end
end
let out_cm_v = (v(outp)+v(outn))/2
echo "out_cm_v = $&out_cm_v"

* kT and the half units of both arrays
alter @vkt[acmag] = 1
noise v(kt) vkt lin 2 1k 10k
let kt_j = onoise_total^2/(4*1000*9000)
print kt_j > noise_values.txt
alter @vkt[acmag] = 0
ac lin 1 1meg 1meg
let chalf1_f = imag(i(vu1))/(-2*pi*1meg)
let chalf2_f = imag(i(vu2))/(-2*pi*1meg)
print chalf1_f chalf2_f >> noise_values.txt

* residue amplifier in amplify, to the differential output
alter @vip[acmag] = 1
noise v(outp,outn) vip dec 20 1k 10g
alter @vip[acmag] = 0
let ota_noise_v = onoise_total
print ota_noise_v >> noise_values.txt

* summing node and both top plates in reset
alter @vamp[dc] = 0
alter @icx[acmag] = 1
ac lin 1 1meg 1meg
let csum_f = imag(1/v(xdut.sump))/(2*pi*1meg)
print csum_f >> noise_values.txt
alter @icx[acmag] = 0
alter @ict1[acmag] = 1
ac lin 1 1meg 1meg
let ctop1_f = imag(1/v(topp))/(2*pi*1meg)
print ctop1_f >> noise_values.txt
alter @ict1[acmag] = 0
alter @ict2[acmag] = 1
ac lin 1 1meg 1meg
let ctop2_f = imag(1/v(top2p))/(2*pi*1meg)
print ctop2_f >> noise_values.txt
alter @ict2[acmag] = 0

* comp1 at its evaluation current
alter @vc1ac[acmag] = 1
noise v(xc1n.fn,xc1n.fp) vc1ac dec 20 1k $fstop1
let comp1_noise_v = inoise_total
print comp1_noise_v >> noise_values.txt
alter @vc1ac[acmag] = 0

* comp2 at its evaluation current
alter @vc2ac[acmag] = 1
noise v(xc2n.dp,xc2n.dn) vc2ac dec 20 1k $fstop
let comp2_noise_v = inoise_total
print comp2_noise_v >> noise_values.txt
.endc
.end
