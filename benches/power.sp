power: whole converter with the routed logic on the kit's cell transistors

.include "$ROOT/cells/cahow_analog.spice"
.include "$ROOT/build/logic/cahow_ctrl.spice"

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

* input at the centre of code 524 through 50 ohm a side, for sample 0, converted in the reset
* warm-up, and sample 1
.param lsb=1.5625m
.param da={524.5*lsb-0.8}
vinp_src vinp_src 0 {0.9+da/2}
vinn_src vinn_src 0 {0.9-da/2}
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* 40 MHz clock and control pins through 50 ohm, reset released before the rising edge at 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test 50
vforce force_src 0 0
rforce force_src force 50

xlogic clk rst_n pd test force force force force force c1_out c2_out
+ smp c1_clk d1s4 d1s3 d1s2 d1s1 d1s0 d1b4 d1b3 d1b2 d1b1 d1b0
+ amp c2_clk d2s4 d2s3 d2s2 d2s1 d2s0 d2b4 d2b3 d2b2 d2b1 d2b0 pda
+ k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 s14 s13 s12 s11 s10 s25 s24 s23 s22 s21 s20 valid
+ dvdd 0 cahow_ctrl

xadc vinp vinn vrefp vrefn vcm smp c1_clk d1s4 d1s3 d1s2 d1s1 d1s0 d1b4 d1b3 d1b2 d1b1 d1b0
+ amp c2_clk d2s4 d2s3 d2s2 d2s1 d2s0 d2b4 d2b3 d2b2 d2b1 d2b0 pda c1_out c2_out avdd 0 cahow_analog

.include "$ROOT/benches/control_wires.inc"
* routing of the comparator outputs to the logic
cw_c1_out c1_out 0 10f
cw_c2_out c2_out 0 10f

* registers that take the outputs
cload_k9 k9 0 5f
cload_k8 k8 0 5f
cload_k7 k7 0 5f
cload_k6 k6 0 5f
cload_k5 k5 0 5f
cload_k4 k4 0 5f
cload_k3 k3 0 5f
cload_k2 k2 0 5f
cload_k1 k1 0 5f
cload_k0 k0 0 5f
cload_s14 s14 0 5f
cload_s13 s13 0 5f
cload_s12 s12 0 5f
cload_s11 s11 0 5f
cload_s10 s10 0 5f
cload_s25 s25 0 5f
cload_s24 s24 0 5f
cload_s23 s23 0 5f
cload_s22 s22 0 5f
cload_s21 s21 0 5f
cload_s20 s20 0 5f
cload_valid valid 0 5f

* Conversion k runs from 50 ns + 400 ns k. Conversion 1 is averaged, and the run ends once
* the code of sample 1 is registered.
.csparam warm_conversions=1 averaged_conversions=1 conversions=2
.csparam logic_high={vdd/2}
.tran 1n 1.05u

* KLU takes about a quarter off the time of this deck, which the transistors of the logic
* dominate. At the default trtol of 7 the steps through comp2's regeneration grew to 85 ps and
* it mis-decided inputs of 143 mV; 3, as in benches/converter.spice, gives the decisions of
* trtol 1.
.option klu trtol=3

* Power is the product of each source's voltage and current, so a reference that sinks current
* counts negative. pd, test and force_code sit at 0 V and deliver none.
.control
save avdd dvdd vrefp_ext vrefn_ext vcm_ext vinp_src vinn_src clk_src rst_src
+ i(vavdd) i(vdvdd) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vinp_src) i(vinn_src) i(vclk) i(vrst)
+ v(vinp) v(vinn) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
+ v(s14) v(s13) v(s12) v(s11) v(s10) v(s25) v(s24) v(s23) v(s22) v(s21) v(s20) v(valid)
run
let t_start = 50e-9 + 400e-9*warm_conversions
let t_stop = t_start + 400e-9*averaged_conversions
let p_analog = -v(avdd)*i(vavdd)
let p_logic = -v(dvdd)*i(vdvdd) - v(clk_src)*i(vclk) - v(rst_src)*i(vrst)
let p_refs = -v(vrefp_ext)*i(vrefp_src) - v(vrefn_ext)*i(vrefn_src) - v(vcm_ext)*i(vcm_src)
let p_input = -v(vinp_src)*i(vinp_src) - v(vinn_src)*i(vinn_src)
meas tran analog_avg avg p_analog from=$&t_start to=$&t_stop
meas tran logic_avg avg p_logic from=$&t_start to=$&t_stop
meas tran refs_avg avg p_refs from=$&t_start to=$&t_stop
meas tran input_avg avg p_input from=$&t_start to=$&t_stop
let power_analog_mw = 1e3*analog_avg
let power_logic_mw = 1e3*logic_avg
let power_refs_mw = 1e3*refs_avg
let power_input_mw = 1e3*input_avg
let power_mw = power_analog_mw + power_logic_mw + power_refs_mw + power_input_mw
echo "power_analog_mw = $&power_analog_mw"
echo "power_logic_mw = $&power_logic_mw"
echo "power_refs_mw = $&power_refs_mw"
echo "power_input_mw = $&power_input_mw"
echo "power_mw = $&power_mw"
.endc
.include "$ROOT/benches/conversions.inc"
.end
