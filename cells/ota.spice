* the cmfb senses senp and senn, which the level above joins to the outputs
.subckt ota inp inn outp outn senp senn vcm ibias rst rstb amp ampb pd pdb avdd avss
xcore inp inn outp outn ctrl vbl ibias rst rstb pd pdb avdd avss ota_core
xcmfb senp senn ctrl vbl vcm rst rstb amp ampb avdd avss ota_cmfb
.ends ota

* both stages, bias, reset shorts and power-down
.subckt ota_core inp inn outp outn ctrl vbl ibias rst rstb pd pdb avdd avss

* bias from the 14 uA reference current
* the tail and mirror gates couple switching steps into ibias, held here
xcib ibias avss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xbn ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnp vbp ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbnl vbl ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl vbl vbl avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc vbpc ibias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode sets the folding sources near 0.3 V of drain-source voltage
xbpc vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpn vbnc vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak diode sets the sinks near 0.3 V of drain-source voltage
xbnn vbnc vbnc avss avss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 140 uA tail
xtail tail ibias avss avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xina fa inp tail avss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinb fb inn tail avss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sources, 140 uA a side
xfa fa vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xfb fb vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* cascodes
xpca o1a vbpc fa avdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpcb o1b vbpc fb avdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnca o1a vbnc sa avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncb o1b vbnc sb avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sinks gated from both first-stage outputs
* they hold the first-stage common mode at the second stage's gate voltage and cancel in differential mode
xsaa sa o1a avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsab sa o1b avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsba sb o1a avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbb sb o1b avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 70 uA a side, 1.25 times the sinks
xda outp o1a avss avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdb outn o1b avss avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xla outp ctrl avdd avdd sky130_fd_pr__pfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xlb outn ctrl avdd avdd sky130_fd_pr__pfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58

* miller compensation, 1.8 pF a side: the amplifier's noise at ff and 125 C sets it
xcca o1a za sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xccb o1b zb sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xrza za outp avss sky130_fd_pr__res_high_po_0p35 l=1.7
xrzb zb outn avss sky130_fd_pr__res_high_po_0p35 l=1.7

* differential shorts in reset, so amplify starts near zero
* the first-stage outputs sit near 0.75 V, where an nMOS alone conducts
xsh1 o1a rst o1b avss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsh2n outp rst outn avss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsh2p outp rstb outn avdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down parking
xpdn ibias pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnc vbnc pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp vbp pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdl vbl pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpc vbpc pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long, so that its leakage at 125 C does not pull the floating ctrl node
xpdc ctrl pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota_core

* switched-capacitor cmfb, refreshed in reset and shared in amplify
.subckt ota_cmfb outp outn ctrl vbl vcm rst rstb amp ampb avdd avss
xcsa outp ctrl sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcsb outn ctrl sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* twice the sense capacitance brings ctrl from any start within 1 mV in 7 conversions
xcra ra1 ra2 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcrb rb1 rb2 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xtra1 ra1 vcm rst rstb avdd avss ota_tg
xtra2 ra2 vbl rst rstb avdd avss ota_tg
xtrb1 rb1 vcm rst rstb avdd avss ota_tg
xtrb2 rb2 vbl rst rstb avdd avss ota_tg
xtsa1 ra1 outp amp ampb avdd avss ota_tg
xtsa2 ra2 ctrl amp ampb avdd avss ota_tg
xtsb1 rb1 outn amp ampb avdd avss ota_tg
xtsb2 rb2 ctrl amp ampb avdd avss ota_tg
.ends ota_cmfb

* slow transmission gate for the cmfb, sized for ss_cold at mid-rail
.subckt ota_tg a b on onb avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a onb b avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota_tg
