* whole-converter testbench harness, included by the convert decks after they set
* the parameters tstop and the input sources vinp_src and vinn_src

.include "$ROOT/cells/cahow_analog.spice"
.include "$ROOT/build/logic/drivers.spice"

* supplies, references through 10 ohm and 1 nH into the on-chip decoupling
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefp_src vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_ext 0 {vrefn}
rrefn vrefn_ext vrefn_l 10
lrefn vrefn_l vrefn 1n
vcm_src vcm_ext 0 {vcm}
rcm vcm_ext vcm_l 10
lcm vcm_l vcm 1n

* input through 50 ohm a side
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* 40 MHz clock and control pins, released from reset before the rising edge at 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_src rst_n 50
vpd pd_pin 0 0
vtest test 0 0
vforce force 0 0
cpin_clk clk 0 5f
cpin_rst rst_n 0 5f

* logic in Icarus through d_cosim
apins [clk rst_n pd_pin test force force force force force c1_out c2_out]
+ [d_clk d_rst_n d_pd d_test d_f4 d_f3 d_f2 d_f1 d_f0 d_c1 d_c2] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_pd d_test d_f4 d_f3 d_f2 d_f1 d_f0 d_c1 d_c2]
+ [d_smp d_c1_clk d_d1s4 d_d1s3 d_d1s2 d_d1s1 d_d1s0 d_d1b4 d_d1b3 d_d1b2 d_d1b1 d_d1b0
+ d_amp d_c2_clk d_d2s4 d_d2s3 d_d2s2 d_d2s1 d_d2s0 d_d2b4 d_d2b3 d_d2b2 d_d2b1 d_d2b0 d_pda
+ d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_s14 d_s13 d_s12 d_s11 d_s10
+ d_s25 d_s24 d_s23 d_s22 d_s21 d_s20 d_valid] cahow_ctrl
.model cahow_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cahow_cosim.vvp"]
apads [d_smp d_c1_clk d_d1s4 d_d1s3 d_d1s2 d_d1s1 d_d1s0 d_d1b4 d_d1b3 d_d1b2 d_d1b1 d_d1b0
+ d_amp d_c2_clk d_d2s4 d_d2s3 d_d2s2 d_d2s1 d_d2s0 d_d2b4 d_d2b3 d_d2b2 d_d2b1 d_d2b0 d_pda]
+ [l_smp l_c1_clk l_d1s4 l_d1s3 l_d1s2 l_d1s1 l_d1s0 l_d1b4 l_d1b3 l_d1b2 l_d1b1 l_d1b0
+ l_amp l_c2_clk l_d2s4 l_d2s3 l_d2s2 l_d2s1 l_d2s0 l_d2b4 l_d2b3 l_d2b2 l_d2b1 l_d2b0 l_pda] pad_out
acode [d_k9 d_k8 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_s14 d_s13 d_s12 d_s11 d_s10
+ d_s25 d_s24 d_s23 d_s22 d_s21 d_s20 d_valid]
+ [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 s14 s13 s12 s11 s10 s25 s24 s23 s22 s21 s20 valid] pad_out
.model pad_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* the kit cells that drive the analog core in the routed logic, so its edges are theirs
xdrive l_smp l_c1_clk l_d1s4 l_d1s3 l_d1s2 l_d1s1 l_d1s0 l_d1b4 l_d1b3 l_d1b2 l_d1b1 l_d1b0
+ l_amp l_c2_clk l_d2s4 l_d2s3 l_d2s2 l_d2s1 l_d2s0 l_d2b4 l_d2b3 l_d2b2 l_d2b1 l_d2b0 l_pda
+ smp c1_clk d1s4 d1s3 d1s2 d1s1 d1s0 d1b4 d1b3 d1b2 d1b1 d1b0
+ amp c2_clk d2s4 d2s3 d2s2 d2s1 d2s0 d2b4 d2b3 d2b2 d2b1 d2b0 pda dvdd 0 cahow_drivers
.include "$ROOT/benches/control_wires.inc"

cpin_c1 c1_out 0 5f
cpin_c2 c2_out 0 5f

* an XSPICE device lowers trtol to 1 for the whole circuit; 3 keeps the comparator decisions
* right (at 7 a StrongARM mis-decides 15 mV) at two thirds of the run time of 1,
* and KLU factors this matrix faster than the default solver
.option xtrtol=3 klu
.csparam logic_high={vdd/2}

* comp1 offset, zero unless a deck sets it
.param c1skew=0

xadc vinp vinn vrefp vrefn vcm smp c1_clk d1s4 d1s3 d1s2 d1s1 d1s0 d1b4 d1b3 d1b2 d1b1 d1b0
+ amp c2_clk d2s4 d2s3 d2s2 d2s1 d2s0 d2b4 d2b3 d2b2 d2b1 d2b0 pda c1_out c2_out avdd 0 cahow_analog
+ c1skew={c1skew}

.control
save v(vinp) v(vinn) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
+ v(s14) v(s13) v(s12) v(s11) v(s10) v(s25) v(s24) v(s23) v(s22) v(s21) v(s20) v(valid)
run
.endc
.include "$ROOT/benches/conversions.inc"
