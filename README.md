# cahow-pipe

cahow-pipe is a 10-bit, 2.5 MS/s SAR-assisted two-stage pipelined ADC for SKY130 at 1.8 V,
the sensor-channel converter of an automotive body controller, with a production test
mode. The first stage samples the differential input on its own 1 pF binary array and
resolves 5 bits on it by successive approximation. Its residue is amplified by 8, half the
usual 16, into a 6-bit SAR second stage that works from half the reference. The redundant
bit, worth 16 LSB either way at the input, absorbs the first comparator's offset. A 40 MHz
clock gives 16 periods a conversion. The technique follows Lee and Flynn, "A SAR-Assisted
Two-Stage Pipeline ADC", IEEE Journal of Solid-State Circuits, vol. 46, no. 4, April 2011.

Every analog block is a hand-written transistor netlist on the kit's nfet_01v8, pfet_01v8
and cap_mim_m3_1. The sequencer, both SAR registers, the digital correction and the test
mode are one SystemVerilog block for sky130_fd_sc_hd.

```
            +-----------+   +-----------------+  residue x8  +----------+   +-----------------+
 vinp/vinn->| bootstrap |-->| sar1_dac  1 pF  |--> resamp -->| bootstrap|-->| sar2_dac 0.35 pF|
  (50 ohm)  +-----------+   |  16 8 4 2 1 +1  |   ota, CF    +----------+   | half reference  |
                            +--------+--------+   bias                      +--------+--------+
                                   comp1                                           comp2
                                     |                                               |
                            +--------v-----------------------------------------------v--------+
     clk, rst_n, pd, test,->|  cahow_ctrl: sequencer P0..P15, SAR registers, D1 hold,           |
     force_code[4:0]        |  code = 32*D1 + D2 - 16 clipped, test mode, valid                |--> code[9:0],
                            +-------------------------------------------------------------------+    stage codes, valid
```

## Results

All figures below are from the schematic (no block is drawn yet) and come from one run of
`.ci/run` on commit 3337ec6 in a clean clone, which ran `signoff run signoff/cahow.toml`
at every corner of the locked limits in 25 minutes on 8 cores and ended SIGNOFF OPEN. The
one entry marked *sim* is a separate `signoff sim` run at tt. The worst corner is given.
Nothing is signed off: the open items are listed in signoff/pending.

| row | limit | result | corners | status |
|---|---|---|---|---|
| convert_typical, convert_ramp | at most 2 LSB | 0.50 LSB (quantization of the half-LSB ramp) | tt | met |
| convert_corners, convert_dc | at most 3 LSB | 0.004 LSB at ff_hot | all five | met |
| residue_settling | at most 3 mV | 0.86 mV at ff_hot, with a 3-sigma OTA offset | all five | met on the schematic |
| ota_dc_gain | at least 70 dB | 97.2 dB at ff_hot | all five | met on the schematic |
| ota_dm_phase_margin | at least 60 deg | 89.2 deg at ss_cold | all five | met on the schematic |
| ota_cm_phase_margin | at least 45 deg | 109.4 deg at ss_cold | all five | met on the schematic |
| comp1_offset_sigma | at most 5 mV | 3.41 mV, 30 seeds | tt | met |
| comp1_offset_sigma_stretch | at most 3 mV | 3.41 mV | tt | stretch, missed |
| input_noise (estimate from kT/C and .noise) | at most 180 uV at 125 C | 177.7 uV at ff | all five at 125 C | met |
| power (synthesised logic on kit cells) | at most 4 mW | 0.75 mW (0.83 mW with the kit cells' layout extracted, *sim*) | tt | met |
| bias_startup | at most 2 us | 0.65 us at ss_cold | all five | met |
| ota_cm_first_valid (project row) | 0.85 to 0.95 V | 0.815 V at ff_hot | all five | missed, pending |
| comp1_decision (project row) | at most 3 ns | 1.42 ns at ss_cold | all five | met |
| comp2_decision (project row) | at most 5 ns | 0.75 ns at ss_cold | all five | met |
| sampling_hd3 (project row) | at most -62 dBc | -101.9 dBc at tt | all five | met |
| slow_switch_ron (project row) | at most 230 kohm | 106 kohm at ss_cold | all five | met |
| sndr, sfdr, tester_gain, model_residue | model | not built | | pending |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | logic | not built | | pending |

The convert benches run the whole converter on transistors (every analog block, with the
logic in Icarus through d_cosim) for 11 and 35 conversions. In that run a corner of
convert_dc took 5.8 to 6.9 minutes of one thread, against a target of 4 minutes, and
convert_ramp 18 minutes.

## Ports

| pin | direction | function |
|---|---|---|
| vinp, vinn | analog in | input, 1.6 Vpp differential around 0.9 V, driven through 50 ohm |
| vrefp, vrefn, vcm | analog in | references 1.3 V, 0.5 V, 0.9 V, decoupled on chip with 20 pF each |
| avdd, avss, dvdd, dvss | supply | 1.71 to 1.89 V |
| clk | in | 40 MHz, 16 periods a conversion |
| rst_n | in | reset, active low; parks the sequencer with sampling and amplify off |
| pd | in | power-down: bias, OTA and comparator clocks off |
| test | in | test mode, registered at P4 of each conversion |
| force_code[4:0] | in | stage-1 code used in test mode |
| code[9:0] | out | corrected code, 32 D1 + D2 - 16 clipped to 0 to 1023 |
| stage1_code[4:0], stage2_code[5:0] | out | raw stage codes |
| valid | out | high for one period (P7) with each new code, low for 8 conversions after the later release of rst_n or pd |

The code of a sample is registered at P7 of the next conversion, 18.5 periods after its
sampling instant (the fall of smp at the falling edge of P4).

## Layout of the project

| path | contents |
|---|---|
| cells/ | one subcircuit a block: bootstrap, sar1_dac, comp1, ota, resamp, sar2_dac, comp2, bias, the shared switch drivers (gates) and cahow_analog, which wires them with the reference decoupling |
| rtl/ | cahow_ctrl.sv, and cahow_cosim.sv, its wrapper for ngspice's d_cosim |
| scripts/synth.tcl | Yosys synthesis to sky130_fd_sc_hd and the gate netlist in SPICE for the power bench |
| benches/ | ngspice decks, one a figure of the specification; the Tcl scripts beside them (code_error.tcl, ota_loop.tcl and the others, with lib/measure.tcl) turn each deck's raw values into its figure, and comp1_offset.inc holds the switching-point search |
| layout/ | Magic scripts that draw the residue amplifier (ota.tcl for the ota cell and resamp.tcl for the top cell around it) and the bias reference (bias.tcl), with the generated pictures ota.png, resamp.png and bias.png |
| signoff/ | cahow.toml, the sign-off configuration; resamp.toml, the drawn residue amplifier's own, with the drawn bias reference of its bench; cahow.limits.toml and resamp.limits.toml, the locked limits; pending, the open items |
| tests/ | tests of the project's own measurements, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design_review.rst (the findings on the plan and what covers them) and design_notes.rst (failures met and their fixes) |

## Using it

The project needs ngspice 45 with XSPICE and libvvp (d_cosim), Icarus Verilog 13, Yosys
with the sky130A kit under `$PDK_ROOT`, Tcl 8.6 with tcltest, GNU make, and `signoff`, the
sign-off command of this workplace, which runs the benches at every corner of the locked
limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending.

Set-up and a whole conversion run at tt, printing each level's code and error:

    make convert

The tests of the project's own measurements:

    make test

The whole sign-off, as CI runs it (about 25 minutes on 8 cores):

    make signoff

The layouts of the residue amplifier and of the bias reference need Magic 8.3 and, for
their pictures, pnmtopng from netpbm. The GDS files are written to build/layout/, and their
sign-off (DRC, LVS and ota_gain on both extracted netlists at every corner) takes about 4
minutes:

    make layout
    signoff run signoff/resamp.toml
