cahow-pipe datasheet
====================

cahow-pipe is a 10-bit, 2.5 MS/s SAR-assisted two-stage pipelined ADC on SKY130 at 1.8 V,
the converter of a sensor channel, with a production test mode. Stage 1 resolves 5 bits by
successive approximation on its own 1.5 pF sampling array behind bootstrapped switches.
The residue is amplified by 8, half the usual 16, by a fully differential folded-cascode
OTA with a common-source second stage and switched-capacitor common-mode feedback, and a
6-bit stage 2 with a StrongARM comparator resolves it from half the reference. Stage 2
therefore spans twice the ideal residue, and the overlapping bit, worth ±16 LSB (±25 mV)
at the input, absorbs the offset of the first comparator. The logic (sequencer, both SAR
registers, the correction 32·D1 + D2 − 16 with clipping, test mode and valid) is one
block placed and routed on sky130_fd_sc_hd.

::

   vinp, vinn --> bootstrap --> stage-1 array, 5-bit SAR --+--> residue amplifier, gain 8
                               comp1 (preamp and latch)    |     (OTA, CMFB, CF)
                                                           |          |
                                                           |          v
                                                           |   stage-2 split array,
                                                           |   6-bit SAR from vref/2,
                                                           |   comp2 (StrongARM)
                                                           v          v
   clk, rst_n, pd, test, force_code --> cahow_ctrl: sequencer, SAR registers, correction,
                                        test mode --> code, stage1_code, stage2_code, valid

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - input, 1.6 Vpp differential around 0.9 V, driven through 50 ohm
   * - vrefp, vrefn, vcm
     - analog in
     - references, 1.3 V, 0.5 V and 0.9 V, decoupled on chip
   * - avdd, avss, dvdd, dvss
     - supply
     - 1.71 to 1.89 V
   * - clk
     - in
     - 40 MHz, 45 to 55 % high
   * - rst_n
     - in
     - reset, active low
   * - pd
     - in
     - power-down: bias, OTA and comparator clocks off for at least one conversion
   * - test
     - in
     - test-mode select, registered at P4
   * - force_code[4:0]
     - in
     - stage-1 code in test mode, registered at P4
   * - code[9:0]
     - out
     - corrected code
   * - stage1_code[4:0], stage2_code[5:0]
     - out
     - raw stage codes
   * - valid
     - out
     - high for one clock period with each new code, low after a reset or a power-down

Timing
------

A conversion takes 16 periods of clk (P0 to P15), 400 ns. The input is sampled from the fall
of P0 to the fall of P4, stage 1 decides at the rising edges of P5 to P9, and the residue is
amplified in P10 to P15. Stage 2 samples the residue at the end of P15 and decides in P1 to
P6 of the next conversion, while stage 1 samples again. The code of a sample, its stage
codes and valid are registered together at P7 of the next conversion, 18.5 periods
(462.5 ns) after its sampling instant.

.. list-table::
   :header-rows: 1

   * - Event
     - Behaviour
   * - rst_n low
     - sequencer parked with smp and amp low, valid low
   * - rst_n released
     - conversions start at P0, valid stays low for the first 2 codes
   * - pd rises
     - bias, OTA and comparator clocks off and smp low at once, amp low and the sequencer
       parked from the next rising edge of clk
   * - pd falls
     - the analog stays off until the first rising edge of clk more than 16 periods (400 ns)
       later, conversions start at P0 on the next rising edge, and valid stays low for 8 codes
       (3.2 us), which cover the bias start-up and the settling of the common-mode feedback
   * - input beyond full scale
     - the code clips at 0 or 1023

The power-down is held by a register that pd sets at once, so a pd pulse shorter than a
period, placed between two clock edges, also turns the analog off for a whole conversion and
is followed by the 8 codes of warm-up. A code whose conversion the power-down cut short is
never flagged valid. pd high keeps the analog off during a reset as well, while rst_n with
pd low ends a power-down at once, and the release is then followed by the 2 codes of a
reset.

rst_n, test and force_code have no synchroniser and must come from registers on clk. A fall
of pd close to a rising edge of clk moves the end of the power-down by one period. The pins
of the logic are constrained in the Logic section below.

Electrical characteristics
--------------------------

Over the five corners of the specification: tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C),
ss_cold (1.71 V, −40 °C), ff_cold (1.89 V, −40 °C) and ff_hot (1.89 V, 125 °C), with
resistors and capacitors high at ss and low at ff. *Extracted* figures come from benches
that simulate the residue amplifier and the bias reference from their extracted layouts
and the other blocks from their schematics, *schematic* figures from schematics alone and
*model* figures from the real-number model, parameterised at each corner from block
simulations of the same run. Every figure of the table comes from the CI run of commit
2d5b48f (`signoff run` on both configurations in a clean clone). Typical is tt, noise is
taken at 125 °C at every corner, and the mismatch rows are at tt.

.. include:: electrical.inc

The model's residue is compared with the transistors at 10 of the tester's 64 test-mode
points in CI (forced codes 0, 8, 15, 16 and 31). ``make model-residue`` compares all 64 at
every corner, outside CI. On commit bc0a906 it gave 0.21 to 0.76 mV (worst ss_cold) against
the specification's 2 mV.

Noise is an estimate. ngspice's devices are silent in transient, so the input-referred noise
adds kT/C of both sampling arrays with their measured parasitics, the .noise of the OTA in
amplify and of comp2 in its integration window, and the reset noise of the feedback plate,
each referred to the input through the measured gains. The model draws the same terms as
random numbers in every conversion. comp1's noise is estimated in the same way (294 uV
referred to the input at tt and 27 C, in a run of the model bench with resamp and bias
extracted) and drawn by the model at every stage-1 decision, but it is not part of the
input noise, because stage 2 corrects every stage-1 decision within the redundancy.

Static accuracy
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the corners
     - From
     - Run
   * - DNL, worst of 10 mismatch seeds
     - −0.23 to +0.49 LSB (+0.49 LSB at ff_cold), no missing code
     - model, code density
     - ``make linearity`` on commit 51c5e23 with the model parameters of the CI run of
       commit 2d5b48f
   * - INL, endpoint, worst of 10 mismatch seeds
     - −0.40 to +0.38 LSB (−0.40 LSB at ff_hot)
     - model, code density
     - the same
   * - Offset error
     - 0 LSB at every corner
     - extracted, convert_dc
     - ``make offset-gain`` on commit 0477d2b from the convert_dc runs of the CI run of
       commit 2d5b48f
   * - Gain error
     - +0.20 % at ff_cold, 0 % at the other corners
     - extracted, convert_dc
     - the same

DNL and INL are measured on the model by a slow ramp of 64 conversions a code, with the
capacitor mismatch and noise of each seed (Real-number model, section Linearity). The wide
codes fall at every 32nd code, where stage 1 decides, and grow with the excess of the
settled residue gain over 8.

Offset error and gain error come from the whole converter on transistors (residue amplifier
and bias reference extracted, the other blocks from their schematics), from the codes of
the nine judged levels of convert_dc, which lie at code centres. The line through the codes
of the lowest and highest levels (codes 3 and 1020) defines both: the gain error is its
slope over the ideal slope less one, and the offset error its distance from code 511.5 at
zero differential input, positive when the codes lie high. A code at a code centre is
right to within half an LSB, so the offset error is resolved to 0.5 LSB and the gain error
to 0.098 % (one LSB over 1,017 codes). At ff_cold the lowest level gave code 2 and the
highest code 1021, so the gain error lies between +0.10 % and +0.29 %. The batch runner
with the ff_cold parameters of the same run without mismatch or noise (cahow.params) gave
the ideal code at all nine levels, and the model's endpoint gain error from the ramp is at
most +0.04 % at that corner, so the model does not account for the transistors' gain error
at ff_cold.

Test mode
---------

With test high, the stage-1 DAC takes force_code in P5 to P9 in place of comp1's decisions,
and stage2_code reports stage 2's raw code for the residue of the forced code. Both test and
force_code are registered once a conversion, at P4, so a change takes effect from the next
sampling. The production test uses this to measure the inter-stage gain, and, with test
low, the margin that each stage-1 threshold leaves in the redundancy.

With test high, each of the 32 codes is forced in turn and stage-2 transitions 8 and 56 are
searched with a DC input. The gain of a code is 48 stage-2 steps over the spacing of its two
transitions, and the recovered gain is the mean over the codes. With test low, every
stage1_code transition is searched, and transitions 8 and 56 of the forced codes either side
give the margin that it leaves inside the ±25 mV of redundancy. Each transition is found by
successive halving, with 4 conversions a level for the gain and 16 for the thresholds, and
the fraction of conversions above the transition at the last levels averages comparator and
input noise. A part takes 822 levels and 7,008 conversions. Each level waits for the DC
source to settle, so the test takes L·(t_s + t_c) + N·t_c for L levels, N conversions, a
settling time t_s and 0.4 us a conversion. For a precision DAC source behind a low-noise
filter that settles within 10 uV in t_s = 100 us, this is 85 ms. Without noise the gain is
known to within 0.033 %. With 160 uV rms of noise at the input, a code's gain is known to
0.095 % rms and the mean to 0.017 % rms, against 0.5 % in the specification. On the ten
mismatch seeds of the model bench at tt, with their noise, the recovered gain came within
0.056 % of each seed's DC-transfer gain (model, commit 81c57d9). The procedure and its
checks are described in the Production test manual.

Logic
-----

The logic was placed and routed by the stock OpenROAD flow at 40 MHz and timed one corner at
a time on the routed layout, with a 5 % derate on cells and nets. Both edges of clk are
used, so paths between a rising and a falling edge carry 0.25 ns of jitter and 1.25 ns of
duty-cycle error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells
     - RC
     - Setup slack
     - Hold slack
   * - slow
     - ss, 1.60 V, 100 °C
     - max
     - 0.177 ns
     - 0.810 ns
   * - slow_cold
     - ss, 1.60 V, −40 °C
     - max
     - 0.178 ns
     - 0.692 ns
   * - fast
     - ff, 1.95 V, −40 °C
     - min
     - 0.732 ns
     - 0.093 ns

.. list-table::
   :header-rows: 1

   * - Pins
     - Constraint
   * - rst_n, pd, test, force_code; code, stage1_code, stage2_code, valid
     - 0 to 7.5 ns after the rising edge of clk
   * - c1_out, c2_out
     - 0 to 3 ns (comp1) and 0 to 5 ns (comp2) after the rising edge of c1_clk and c2_clk
   * - smp, d1_set, d1_bit, d2_set, d2_bit
     - at the analog cells at least 10 ns before the next comparator edge, held 3 ns (comp1)
       or 5 ns (comp2) after it
   * - amp
     - at the residue amplifier at least 3 ns before the falling edge that raises smp

The routed block has no routing violation and holds 513 cells (79 registers, tap and fill
cells left out) with 5,518 um² of cells, on a die of 98.8 um by 98.8 um (``make flow`` on
commit 4f3dc9d, which printed every figure of the table). The standard cells have no 1.71 V
or 125 °C view, so the slow corners are the kit's ss views at 1.60 V and 100 °C or −40 °C,
and the fast one its ff view at 1.95 V and −40 °C. The flow's own repair works at slow and
fast only, and the cold slow corner is timed on its result.

Every analog control leaves the routed block through an output buffer, a
sky130_fd_sc_hd__buf_6, or a clkdlybuf4s15_1 on c1_clk, c2_clk, amp and pd_analog. The power
bench simulates the routed netlist, and every converter bench drives the analog core
through copies of those cells.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - From
   * - residue amplifier (OTA, CMFB, feedback capacitors)
     - 40,823 um² (151 um by 270 um)
     - drawn in Magic, resamp.area_um2 of the CI run of commit bc0a906
   * - bias reference
     - 1,458 um²
     - drawn in Magic, bias.area_um2 of the same run
   * - logic
     - 9,769 um² (die of the routed block)
     - OpenROAD flow, ``make flow`` on commit 4f3dc9d
   * - arrays and reference decoupling
     - not drawn
     - 0.015 mm², estimated in the architecture (section Budgets)

Plots
-----

The model's output spectrum at 1.2 MHz and −1 dBFS, at the worst corner and seed of the run
named in its title:

.. image:: spectrum.png

The stage-1 residue of the model over the input, and at the tester's test-mode points from
the model and from the transistors (stage 1 and the extracted residue amplifier), from the
same run:

.. image:: residue.png

The model's DNL and endpoint INL at the seed and corner of the worst INL (ff_hot, seed 10),
with the parameters of the CI run of commit 2d5b48f, drawn by scripts/linearity.tcl
(``make linearity`` on commit 51c5e23):

.. image:: linearity.png

The layout of the residue amplifier:

.. image:: ../layout/resamp.png

The spectrum and the residue are drawn by scripts/plots.tcl from the model bench's run
folder.
