.subckt bootstrap vin vs vg trk avdd avss

* track phases
xtrk1n trk_n trk avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk1p trk_n trk avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrk2n trk_b trk_n avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk2p trk_b trk_n avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrk3n trk_dn trk_b avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk3p trk_dn trk_b avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrk4n trk_d trk_dn avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrk4p trk_d trk_dn avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* the bottom plate grounds only after the boosted gate is down and lets go as tracking starts
xholdpa hold_mid trk_b avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdpb hold trk_d hold_mid avdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdna hold trk_b avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdnb hold trk_d avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boost capacitor, 1 pF against about 90 fF of gate load
xboost boost_top boost_bot sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcharge_top boost_top vg avdd boost_top sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcharge_bot boost_bot hold avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boosted gate
xfollow boost_bot vg vin avss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 um lifts about 90 fF of gate load in a few hundred ps
xlift vg lift_gate boost_top boost_top sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlift_off lift_gate trk_b avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift_on lift_gate trk_b boost_bot avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlift_hold lift_gate vg boost_bot avss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge, the cascode keeps the lower device within avdd
* it releases one inverter after the lift pMOS turns on, which keeps the gate from being kicked below ground
xcascode vg avdd discharge avss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdischarge discharge trk_dn avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main switch, 12/0.15 gives about 75 ohm at ss_cold, 0.1 ns on the 1 pF array
xmain vin vg vs avss sky130_fd_pr__nfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

cw_boost_bot boost_bot avss 40f
cw_boost_top boost_top avss 10f
cw_vg vg avss 10f
.ends
