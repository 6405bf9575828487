# cahow-pipe

cahow-pipe is a 10-bit, 2.5 MS/s SAR-assisted two-stage pipelined ADC for SKY130 at 1.8 V,
the sensor-channel converter of an automotive body controller, with a production test
mode. The first stage samples the differential input on its own 1.5 pF binary array and
resolves 5 bits on it by successive approximation. Its residue is amplified by 8, half the
usual 16, into a 6-bit SAR second stage that works from half the reference. The redundant
bit, worth 16 LSB either way at the input, absorbs the first comparator's offset. A 40 MHz
clock gives 16 periods a conversion. The technique follows Lee and Flynn, "A SAR-Assisted
Two-Stage Pipeline ADC", IEEE Journal of Solid-State Circuits, vol. 46, no. 4, April 2011.

Every analog block is a hand-written transistor netlist on the kit's nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po_0p35. The residue amplifier and its bias reference are drawn
in Magic from the kit's device generators, checked by DRC and LVS, and simulated from their
extracted netlists. The sequencer, both SAR registers, the digital correction and the test
mode are one SystemVerilog block for sky130_fd_sc_hd.

```
            +-----------+   +-----------------+  residue x8  +----------+   +-----------------+
 vinp/vinn->| bootstrap |-->| sar1_dac 1.5 pF |--> resamp -->| bootstrap|-->| sar2_dac 0.35 pF|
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

The figures below come from one run of `.ci/run` on commit 2a50388 in a clean clone with an
empty HOME, which ran `signoff run` on both configurations, side by side, at every corner of
the locked limits (tt, ss_hot, ss_cold, ff_cold, ff_hot). It took 43.7 minutes on 8 cores
and 273.6 CPU-minutes, against the 30 minutes and 200 CPU-minutes that CI aims at (the CI
run of commit 2d5b48f, before the weight and transfer runs of the model bench, took 34.3
minutes and 237.4 CPU-minutes). It ended SIGNOFF OPEN for signoff/cahow.toml (31 of 32 rows,
5 planted faults caught), with the one row that failed, model_transfer at ss_cold, on the
pending list, and SIGNOFF PASS for signoff/resamp.toml. The worst corner is given.
*Extracted* means that the bench simulates resamp and bias from their extracted layouts,
the other blocks from their schematics; *schematic* means that the bench holds no drawn
block; *model* figures come from the real-number model, parameterised at each corner by
the model bench's own block runs with resamp extracted, every capacitor of both arrays
from its weight run. The entry marked *sim* is a separate `signoff sim --schematic` run on
commit 98858d1, whose circuits are unchanged since. Only SIGNOFF PASS is signed off, and a
pass is not a release: the rows of the crossed corners and the every-code residue sweep
are outside CI, and signoff/pending lists the cells not drawn yet, the rows missed and the
findings of the design review not repaired yet.

| row | limit | result | margin | from |
|---|---|---|---|---|
| convert_typical (convert_ramp, tt) | at most 2 LSB | 0.50 LSB (quantization of the half-LSB ramp) | 1.5 LSB | extracted |
| convert_corners (convert_dc) | at most 3 LSB | 1 LSB at ff_cold | 2 LSB | extracted |
| residue_settling | at most 3 mV | 1.95 mV at ss_cold, with a 3-sigma OTA offset | 1.05 mV | extracted |
| ota_dc_gain (both configurations) | at least 70 dB | 97.8 dB at ff_hot | 27.8 dB | extracted |
| ota_dm_phase_margin | at least 60 deg | 92.2 deg at ff_cold | 32.2 deg | extracted |
| ota_cm_phase_margin | at least 45 deg | 109.0 deg at ss_cold | 64.0 deg | extracted |
| comp1_offset_sigma, 30 seeds, tt | at most 5 mV | 2.33 mV | 2.67 mV | schematic |
| comp1_offset_sigma_stretch | at most 3 mV | 2.33 mV | 0.67 mV | schematic, stretch met |
| input_noise, estimate from kT/C and .noise, 125 C, comp1 left out because stage 2 corrects it | at most 180 uV | 160.8 uV at ff (158.6 uV with resamp and bias from their schematics, *sim*) | 19.2 uV (21.4 uV) | extracted |
| power, routed logic on kit cells, tt, conversion 1 | at most 4 mW | 1.11 mW | 2.89 mW | extracted |
| bias_startup | at most 2 us | 0.32 us at ss_hot | 1.68 us | extracted |
| ota_cm_first_valid (project row) | 0.85 to 0.95 V | 0.883 V at ff_hot | 33 mV | extracted |
| ota_cm_power_up (project row), after a supply ramp | 0.85 to 0.95 V | 0.860 V at ff_cold | 10 mV | extracted |
| logic_conversion (project row), power bench, tt | at most 1 LSB | 0 LSB (code 524) | 1 LSB | extracted |
| redundancy (project row), comp1 at about +20 mV and -20 mV, tt and ss_cold | at most 1 LSB | 0.001 LSB at ss_cold | 1.0 LSB | extracted |
| redundancy_exercised (project row) | at least 3 moved decisions | 3 in every run | none | extracted |
| redundancy_upper_edge (project row), comp1 deciding late | stage-2 code at least 59 | 59 | none | extracted |
| redundancy_lower_edge (project row), comp1 deciding early | stage-2 code at most 4 | 4 | none | extracted |
| comp1_decision (project row), clock through its driver cell | at most 3 ns | 1.43 ns at ss_cold | 1.57 ns | schematic |
| comp2_decision (project row), clock through its driver cell | at most 5 ns | 0.72 ns at ss_cold | 4.28 ns | schematic |
| sampling_hd3 (project row) | at most -62 dBc | -100.8 dBc at ss_hot | 38.8 dB | schematic |
| slow_switch_ron (project row) | at most 230 kohm | 106 kohm at ss_cold | 124 kohm | schematic |
| sndr, 1.2 MHz, -1 dBFS, worst of 10 seeds | at least 57 dB | 59.7 dB at ff_hot | 2.7 dB | model |
| sndr_typical (project row), the row that catches the planted array faults | at least 57 dB | 60.1 dB at tt | 3.1 dB | model |
| sfdr_stretch | at least 72 dB | 75.3 dB at ff_hot | 3.3 dB | model, stretch met |
| tester_gain, worst of 10 mismatch seeds with noise, each against its own DC-transfer gain | at most 0.5 % | 0.129 % at ff_cold | 0.37 % | model |
| model_residue, 10 test-mode points (all 64 by `make model-residue`: 0.76 mV at ss_cold, commit bc0a906) | at most 2 mV | 0.90 mV at ss_hot | 1.10 mV | model against extracted |
| model_transfer (project row), every comparator decision of 4 whole-converter conversions, tt and ss_cold | at most 0.1 LSB | 0.225 LSB at ss_cold (0.082 LSB at tt), missed, in signoff/pending | -0.125 LSB | model against extracted |
| stage2_spacing (project row), stage-2 transitions 8 and 56 at forced code 16, tt and ss_cold | -0.1 to 0.1 LSB | -0.092 LSB at ss_cold | 0.008 LSB | model against extracted |
| logic_bench | 0 failures | 0 | | Icarus |
| logic_reset | 0 unknown outputs | 0 | | Icarus |
| flow_routing | 0 violations | 0 | | OpenROAD |
| flow_setup, 5 % derate, slow, cold slow and fast | at least 0 ns | 0.177 ns at slow (0.178 ns at cold slow) | 0.177 ns | OpenROAD |
| flow_hold, 5 % derate | at least 0 ns | 0.093 ns at fast | 0.093 ns | OpenROAD |

Both drawn cells have no DRC error in the kit's KLayout deck or in Magic's full rules, and
match their schematics in LVS (resamp 174 devices and 15 ports, bias 17 devices and 4
ports). The planted faults are caught: the boost capacitor with a misplaced decimal point by
sampling_hd3, a feedback unit wired to the other side and Miller capacitors mistyped in the
schematic by LVS, one unit too many in a stage-1 weight and the bit nets of two stage-1
weights swapped by sndr_typical, the SNDR at tt, through the capacitors that the weight run
reads from the top plates (the model's SNDR falls to about 28 and 13 dB), and test
registered a period late and pd_analog driven
from the pin in place of the power-down register by the logic bench. Each run of the
redundancy row converts three levels 11.5 codes from the stage-1 thresholds, with comp1's
input pair skewed for about 20 mV of offset one way or the other and the levels on the side
that the offset moves, so that in each run three decisions are taken against an ideal
comparator, stage 2 works at code 59 or 4, within 4 codes of the ends of its range, and
stage 2 corrects them; every valid code is exact at tt and ss_cold.

The convert benches run the whole converter on transistors (every analog block, with the
logic in Icarus through d_cosim, each control passing through a copy of the cell that drives
it in the flow's routed netlist) and judge only the conversions whose valid is high, after
checking that valid is low exactly for the first sample after the reset. convert_dc converts
10 levels, the first as the warm-up, convert_offset 4 in each of its four runs, and
convert_ramp its 10 levels and a 17-conversion ramp as two runs side by side. The power
bench runs the whole converter on the routed netlist's cell transistors and judges the code
of its first valid sample as well. A conversion of the convert benches costs more CPU than
before the driver cells, and each simulator option that cut it (xtrtol=4, xmu=0.4, bypass)
moved a code: in the CI run above a corner of convert_dc took 51 to 68 s of wall time a
conversion, against 36 to 50 s for the same deck in the CI run of 78b13e6 and 32 to 47 s in
the CI runs on that machine before the driver cells (design notes, run time of the driver
cells, profile of a conversion and step limits of the block benches). The power bench sets
the length of CI: it started about 5 minutes into sign-off and ran 23.5 minutes. The crossed
corners and fixed-seed mismatch, too long for CI, are in doc/corners.rst.

## Layout

The residue amplifier and its bias reference are drawn by short Magic scripts that place
the kit's device generators and wire them by explicit paths: layout/ota.tcl draws the ota
cell, layout/resamp.tcl the top cell resamp around it (switches, phase chain, bootstrapped
series switches and the feedback capacitors), and layout/bias.tcl the constant-gm
reference. The matching follows the circuit: the input pair in ABBA with dummies and its
tail below, the folding sources interdigitated, the four sinks as a common-centroid row,
the second-stage devices, Miller capacitors, CMFB capacitors and switches mirrored about
the differential axis, and the feedback capacitors as a 4 x 6 block whose middle 4 x 4
interleaves both halves, with dummy columns at both ends. The wiring is mirrored too,
with the paired tracks crossed over at the axis, so that both summing nodes see the same
coupling to every switching net (design notes, offset from wiring that was not mirrored).

| cell | size | area | script |
|---|---|---|---|
| ota | 140 x 108 um | placed in resamp | layout/ota.tcl |
| resamp | 151 x 270 um | 40,823 um2 (signoff, resamp.area_um2) | layout/resamp.tcl |
| bias | 81 x 18 um | 1,458 um2 (signoff, bias.area_um2) | layout/bias.tcl |

![resamp, the ota at the bottom, the switch rows and the feedback block above](layout/resamp.png)

![bias](layout/bias.png)

## Ports

| pin | direction | function |
|---|---|---|
| vinp, vinn | analog in | input, 1.6 Vpp differential around 0.9 V, driven through 50 ohm |
| vrefp, vrefn, vcm | analog in | references 1.3 V, 0.5 V, 0.9 V, decoupled on chip with 20 pF each |
| avdd, avss, dvdd, dvss | supply | 1.71 to 1.89 V |
| clk | in | 40 MHz, 16 periods a conversion |
| rst_n | in | reset, active low; parks the sequencer with sampling and amplify off |
| pd | in | power-down: bias, OTA and comparator clocks off at once, also for a pulse shorter than a period, and kept off until the first rising edge of clk more than 16 periods after pd falls |
| test | in | test mode, registered at P4 of each conversion |
| force_code[4:0] | in | stage-1 code used in test mode |
| code[9:0] | out | corrected code, 32 D1 + D2 - 16 clipped to 0 to 1023 |
| stage1_code[4:0], stage2_code[5:0] | out | raw stage codes |
| valid | out | high for one period (P7) with each new code, low for the first 2 conversions after the release of rst_n and the first 8 after every power-down, however short |

The code of a sample is registered at P7 of the next conversion, 18.5 periods after its
sampling instant (the fall of smp at the falling edge of P4).

## Layout of the project

| path | contents |
|---|---|
| cells/ | one subcircuit a block: bootstrap, sar1_dac, comp1, ota, resamp, sar2_dac, comp2, bias, the shared switch drivers (gates) and cahow_analog, which wires them with the reference decoupling |
| rtl/ | cahow_ctrl.sv, and cahow_cosim.sv, its wrapper for ngspice's d_cosim |
| model/ | cahow_model.sv, the real-number model around the product logic, cahow_run.sv, its batch runner, and nominal.params |
| scripts/logic_spice.tcl | the flow's routed netlist in SPICE for the power bench, and the cells that drive the analog core in it, with their fingers merged, for the converter benches |
| scripts/spectrum.tcl | coherent spectrum of a code record: SNDR, SFDR and folded harmonics |
| scripts/tester.tcl | the production test of the inter-stage gain and the stage-1 threshold margins, on a conversion callback |
| scripts/linearity.tcl | the model's code-density test (a slow ramp of 64 conversions a code) at each corner and mismatch seed, with DNL, endpoint INL and the plot of the worst part |
| scripts/offset_gain.tcl | offset and gain error from the codes of convert_dc at each corner |
| scripts/plots.tcl, scripts/datasheet_table.tcl | the datasheet's plots (ImageMagick's convert) and electrical table, from a whole sign-off run |
| scripts/flow.tcl, flow/ | the logic through the stock OpenROAD flow (flow/config.mk, constraints in flow/cahow_ctrl.sdc), timed again at the slow, cold slow and fast corners one at a time (flow/timing.tcl) |
| benches/ | logic.sv, the self-checking logic bench around the model, and logic_reset.sv, the reset test of the logic, both in Icarus; ngspice decks, one a figure of the specification; the Tcl scripts beside them (code_error.tcl, ota_loop.tcl and the others, with lib/measure.tcl) turn each deck's raw values into its figure; converter.spice is the whole-converter harness of the convert decks, conversions.inc the reading of each conversion's code and control_wires.inc the wire loads of the control nets, both shared with the power bench, comp1_offset.inc holds the switching-point search of both comparators, and residue.inc the body of both residue decks; model.tcl is the model bench, which runs its own block decks and then the model; model_transfer.tcl writes its whole-converter transfer deck around converter.spice and model_transfer.inc and compares every comparator decision with the model's; tester_model.tcl runs the production test on the model for the model bench and writes the tester's transistor deck of its test-mode points around tester_residue.inc |
| layout/ | Magic scripts that draw the residue amplifier (ota.tcl for the ota cell and resamp.tcl for the top cell around it) and the bias reference (bias.tcl), draw.tcl with the procedures that ota.tcl and bias.tcl share, plot.tcl for the pictures, and the generated pictures ota.png, resamp.png and bias.png |
| signoff/ | cahow.toml, the sign-off configuration; resamp.toml, the drawn residue amplifier's own, with the drawn bias reference of its bench; cahow.limits.toml and resamp.limits.toml, the locked limits; pending, the open items |
| tests/ | tests of the project's own measurements, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| sweeps/ | crossed.toml, mismatch.toml and model_residue.toml, the configurations of the sweeps too long for CI, and the committed output of each (crossed.log, crossed_noise.log, mismatch.log, comp2_offset.log, model_residue.log), and the logs of make linearity and make offset-gain (linearity.log, offset_gain.log) |
| doc/ | design_review.rst (the findings on the plan and what covers them), design_notes.rst (failures met and their fixes), corners.rst (the crossed-corner and mismatch sweeps), model.rst (the real-number model, its parameters and its bench), tester.rst (the production test) and datasheet.rst, with its generated electrical table (electrical.inc) and plots (spectrum.png, residue.png, linearity.png) |

## Using it

The project needs ngspice 45 with XSPICE and libvvp (d_cosim), Icarus Verilog 13, Yosys
with the sky130A kit under `$PDK_ROOT`, Magic 8.3, Netgen and KLayout, Tcl 8.6 with
tcltest, GNU make, and `signoff`, the sign-off command of this workplace, which builds
nothing but runs the benches at every corner of the locked limits, checks the layouts and
judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

Set-up and a whole conversion run at tt, printing each level's code and error:

    make convert

The tests of the project's own measurements:

    make test

The logic's reset test and its bench around the model (Icarus, seconds), and the stock
OpenROAD flow with its slack at the slow, cold slow and fast corners (3 min 12 s on 8 cores
beside other runs):

    make logic
    make flow

`make all` builds the logic for Icarus and the model, runs the flow once and writes its
routed netlist in SPICE (`make logic-spice`), which the power bench and the converter
benches need, and draws both cells.

`make model` builds the model's batch runner, build/model/cahow_run.vvp, which the model
bench needs (doc/model.rst).

The whole sign-off, both configurations one after the other (CI runs them side by side; the
whole of CI took 24 minutes on 8 cores on commit 38a1525):

    make signoff

`make layout` writes the GDS of both drawn cells to build/layout/, and `make layout-png`
redraws the committed pictures, which needs pnmtopng from Debian's netpbm. The sweeps
outside CI are `make crossed` (about 45 minutes on 3 cores), `make mismatch` (about 50
minutes on 3 cores) and `make model-residue`, the model bench with its residue compared at
all 64 test-mode points (about 35 minutes on 3 cores); each writes its output under sweeps/.
`make linearity RUN=build/signoff/cahow` runs the code-density test on the parameter files
of a sign-off run's model bench (about 40 minutes on 3 cores; without RUN it first runs the
model bench at every corner), and `make offset-gain RUN=build/signoff/cahow` reads the
offset and gain error from its convert_dc runs.
After a whole sign-off run, `make plots datasheet-table` redraws the datasheet's plots and
table from build/signoff/cahow (WORST names the corner of the plots).
