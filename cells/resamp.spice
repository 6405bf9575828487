* outp and outn are the ota outputs alone, loadp and loadn everything that they drive: the
* level above joins each pair, and a loop-gain bench can open the amplifier between them
.subckt resamp topp topn outp outn loadp loadn amp s2top s2bot ibias vcm vrefp pd avdd avss
xcore topp topn loadp loadn sump sumn amp s2top s2bot vcm vrefp pd rst rstb ph phb pdi pdb avdd avss
+ resamp_core
xota sump sumn outp outn loadp loadn vcm ibias rst rstb ph phb pdi pdb avdd avss ota
.ends resamp

* everything around the ota: phases, switches and feedback capacitors
.subckt resamp_core topp topn outp outn sump sumn amp s2top s2bot vcm vrefp pd rst rstb ph phb pdi pdb
+ avdd avss

* logic inputs
xia amp ab avdd avss resamp_inv
xib ab a avdd avss resamp_inv
xipd pd pdb avdd avss resamp_inv
xipdi pdb pdi avdd avss resamp_inv wn=1 wp=2

* non-overlap chain, three taps of four slow inverters
xd11 a d11 avdd avss resamp_inv l=0.5
xd12 d11 d12 avdd avss resamp_inv l=0.5
xd13 d12 d13 avdd avss resamp_inv l=0.5
xd14 d13 d1 avdd avss resamp_inv l=0.5
xd21 d1 d21 avdd avss resamp_inv l=0.5
xd22 d21 d22 avdd avss resamp_inv l=0.5
xd23 d22 d2b avdd avss resamp_inv l=0.5
xd24 d2b d2 avdd avss resamp_inv l=0.5
xd31 d2 d31 avdd avss resamp_inv l=0.5
xd32 d31 d32 avdd avss resamp_inv l=0.5
xd33 d32 d33 avdd avss resamp_inv l=0.5
xd34 d33 d3 avdd avss resamp_inv l=0.5

* reset falls with amp and rises only after the last tap has fallen
xnrst a d3 rstx avdd avss resamp_nor2
xbrst1 rstx rstb avdd avss resamp_inv wn=2 wp=4
xbrst2 rstb rst avdd avss resamp_inv wn=4 wp=8

* amplify phase from the second tap, held off while reset is high
xnph d2b rst phx avdd avss resamp_nor2
xbph1 phx phb avdd avss resamp_inv wn=2 wp=4
xbph2 phb ph avdd avss resamp_inv wn=2 wp=4

* stage 2 tracks inside the amplify phase; its top plates open first, on amp itself
xns2t a ph s2tb avdd avss resamp_nand2
xbs2t s2tb s2top avdd avss resamp_inv wn=2 wp=4
xns2b d1 ph s2bb avdd avss resamp_nand2
xbs2b s2bb s2bot avdd avss resamp_inv wn=2 wp=4

* isolation from the array top plates, pMOS at 1.3 V
xisop topp phb sump avdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xison topn phb sumn avdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* summing nodes to vrefp in reset
xrsp sump rstb vrefp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsn sumn rstb vrefp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback capacitors, eight half units a side, from the topp summing node to outn and from topn's to outp
* drawn as a 4 x 6 common-centroid block: p and n halves interleaved in the middle 4 x 4, dummy columns at both ends
xcfp1 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfp2 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfp3 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfp4 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfp5 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfp6 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfp7 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfp8 sump cfn sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn1 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn2 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn3 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn4 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn5 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn6 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn7 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfn8 sumn cfp sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd1 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd2 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd3 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd4 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd5 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd6 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd7 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xcfd8 avss avss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27

* output plates to vcm in reset, slow
xrcp cfp vcm rst rstb avdd avss ota_tg
xrcn cfn vcm rst rstb avdd avss ota_tg

* series switches from the ota outputs, bootstrapped
xbsp outp cfp ph phb avdd avss resamp_boot
xbsn outn cfn ph phb avdd avss resamp_boot
.ends resamp_core

* bootstrapped nMOS switch, vin to vs while on is high
* every device keeps its terminals within avdd of each other
.subckt resamp_boot vin vs on onb avdd avss
xsw vin g vs avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* boost capacitor, eight times the gate load
xcb bt bb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xchg bt g avdd bt sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot bb onb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin vin g bb avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop bt x g bt sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxup x on avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxdn1 x on bb avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxdn2 x g bb avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate discharge through a cascode, which takes the boosted level off the pull-down
xgc g avdd gm avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd gm onb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends resamp_boot

.subckt resamp_inv a y avdd avss wn=0.42 wp=0.84 l=0.15
xp y a avdd avdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a avss avss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends resamp_inv

.subckt resamp_nand2 a b y avdd avss
xpa y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a mid avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends resamp_nand2

.subckt resamp_nor2 a b y avdd avss
xpa mid a avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b mid avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna y a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends resamp_nor2
