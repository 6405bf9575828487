* body of the residue decks, which set offset_share

.param tamp = 150n
.param ta = 1600n
.param tb = {ta+250n+tamp}
.param tn = {tb+250n+tamp}
.param vin = 0.77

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
vlo lo 0 0
xbias ibias_b pd avdd 0 bias
vib ibias_b ibias 0

* input through 50 ohm
vip vip_s 0 pwl(0 {vcm} {ta} {vcm} {ta+0.1n} {vcm+vin/2} {tb} {vcm+vin/2} {tb+0.1n} {vcm-vin/2})
vin vin_s 0 pwl(0 {vcm} {ta} {vcm} {ta+0.1n} {vcm-vin/2} {tb} {vcm-vin/2} {tb+0.1n} {vcm+vin/2})
rip vip_s vinp 50
rin vin_s vinn 50

* sampling from the fall of P0 to the fall of P4, amplify in P10 to P15
vsmp smp 0 pwl(0 0 12.5n 0 12.6n {vdd} 112.5n {vdd} 112.6n 0 412.5n 0 412.6n {vdd} 512.5n {vdd} 512.6n 0
+ 812.5n 0 812.6n {vdd} 912.5n {vdd} 912.6n 0 1212.5n 0 1212.6n {vdd} 1312.5n {vdd} 1312.6n 0
+ {ta+12.5n} 0 {ta+12.6n} {vdd} {ta+112.5n} {vdd} {ta+112.6n} 0
+ {tb+12.5n} 0 {tb+12.6n} {vdd} {tb+112.5n} {vdd} {tb+112.6n} 0
+ {tn+12.5n} 0 {tn+12.6n} {vdd} {tn+112.5n} {vdd} {tn+112.6n} 0)
vamp amp 0 pwl(0 0 250n 0 250.1n {vdd} 400n {vdd} 400.1n 0 650n 0 650.1n {vdd} 800n {vdd} 800.1n 0
+ 1050n 0 1050.1n {vdd} 1200n {vdd} 1200.1n 0 1450n 0 1450.1n {vdd} 1600n {vdd} 1600.1n 0
+ {ta+250n} 0 {ta+250.1n} {vdd} {ta+250n+tamp} {vdd} {ta+250.1n+tamp} 0
+ {tb+250n} 0 {tb+250.1n} {vdd} {tb+250n+tamp} {vdd} {tb+250.1n+tamp} 0)

* stage-1 code: 30 in A, 1 in B, cleared as the next sampling starts
vset4 set4 0 pwl(0 0 {ta+137.5n} 0 {ta+137.6n} {vdd} {tb+12.5n} {vdd} {tb+12.6n} 0
+ {tb+137.5n} 0 {tb+137.6n} {vdd} {tn+12.5n} {vdd} {tn+12.6n} 0)
vset3 set3 0 pwl(0 0 {ta+162.5n} 0 {ta+162.6n} {vdd} {tb+12.5n} {vdd} {tb+12.6n} 0
+ {tb+162.5n} 0 {tb+162.6n} {vdd} {tn+12.5n} {vdd} {tn+12.6n} 0)
vset2 set2 0 pwl(0 0 {ta+187.5n} 0 {ta+187.6n} {vdd} {tb+12.5n} {vdd} {tb+12.6n} 0
+ {tb+187.5n} 0 {tb+187.6n} {vdd} {tn+12.5n} {vdd} {tn+12.6n} 0)
vset1 set1 0 pwl(0 0 {ta+212.5n} 0 {ta+212.6n} {vdd} {tb+12.5n} {vdd} {tb+12.6n} 0
+ {tb+212.5n} 0 {tb+212.6n} {vdd} {tn+12.5n} {vdd} {tn+12.6n} 0)
vset0 set0 0 pwl(0 0 {ta+237.5n} 0 {ta+237.6n} {vdd} {tb+12.5n} {vdd} {tb+12.6n} 0
+ {tb+237.5n} 0 {tb+237.6n} {vdd} {tn+12.5n} {vdd} {tn+12.6n} 0)
vbhi bhi 0 pwl(0 0 {ta+12.5n} 0 {ta+12.6n} {vdd} {tb+12.5n} {vdd} {tb+12.6n} 0)
vblo blo 0 pwl(0 0 {tb+12.5n} 0 {tb+12.6n} {vdd} {tn+12.5n} {vdd} {tn+12.6n} 0)

* stage 1
xbs1p vinp vsp vgp trk avdd 0 bootstrap
xbs1n vinn vsn vgn trk avdd 0 bootstrap
xdac1 vsp vsn vgp vgn topp topn smp trk set4 set3 set2 set1 set0 bhi bhi bhi bhi blo vrefp vrefn avdd 0
+ sar1_dac

xdut topp topn outp outn outp outn amp s2top s2bot ibias vcm vrefp pd avdd 0 resamp
foffset xdut.xota.xcore.fa 0 vib {offset_share}

* stage 2, its search left idle
xbs2p outp s2vsp s2vgp s2bot avdd 0 bootstrap
xbs2n outn s2vsn s2vgn s2bot avdd 0 bootstrap
xdac2 s2vsp s2vsn s2vgp s2vgn s2topp s2topn s2top s2bot lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0
+ sar2_dac

.control
save v(outp) v(outn) v(s2topp) v(s2topn)
* A step limit of 2 ns, as in the model's residue run, in place of the 0.5 ns that the print
* step sets, moved each residue by at most 60 uV at tt and took 40 % of the run time.
tran 0.5n 2700n 0 2n
let vod = v(outp)-v(outn)
let vs2 = v(s2topp)-v(s2topn)
meas tran oa find vod at=1999.9n
meas tran ob find vod at=2399.9n
meas tran sa find vs2 at=2200n
meas tran sb find vs2 at=2600n
meas tran start_a find vod at=1849.9n
meas tran start_b find vod at=2249.9n
print oa ob sa sb > residue_values.txt
let start_a_mv = 1e3*start_a
let start_b_mv = 1e3*start_b
echo "start_a_mv = $&start_a_mv"
echo "start_b_mv = $&start_b_mv"

alterparam tamp = 2u
reset
tran 0.5n 6400n 0 2n
let vod = v(outp)-v(outn)
let vs2 = v(s2topp)-v(s2topn)
meas tran oal find vod at=3849.9n
meas tran obl find vod at=6099.9n
meas tran sal find vs2 at=4050n
meas tran sbl find vs2 at=6300n
print oal obl sal sbl >> residue_values.txt
.endc
