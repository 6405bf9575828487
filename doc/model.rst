Real-number model
=================

model/cahow_model.sv is the converter with the product logic, rtl/cahow_ctrl.sv, driving a
real-number description of cahow_analog in place of the transistors. The logic is
instantiated unchanged, so the sequence, the registers, the digital correction and the test
mode are the product's own. The analog part acts on the logic's controls at their edges:
the input is sampled at the fall of smp, comp1 decides at each rise of c1_clk, the residue
is formed at the fall of amp and stage 2 samples it there, and comp2 decides at each rise
of c2_clk. The model runs in Icarus 13 (``iverilog -g2012``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n, pd, test, force_code[4:0]
     - in
     - as the converter's pins
   * - vin
     - in, real
     - vinp - vinn in volts, taken at the fall of smp
   * - code[9:0], stage1_code[4:0], stage2_code[5:0], valid
     - out
     - from the product logic

``residue`` (real, inside the module) is the differential residue in volts as stage 2 samples
it, outn - outp of cahow_analog, so that it is positive when the input lies above the
stage-1 DAC level.

Equations
---------

Sampling path. The sampled input is
vs = samp_gain·vin + samp_k2·vin² + samp_k3·vin³ + n, where n is a normal draw of
input_noise_v rms for every conversion.

Stage-1 array. Every half of every weight, on both sides, is a sum of its half units, and
each half unit is drawn on its own as c1_half_f·(1 + c1_sigma·ξ). Each side holds the
charge Q = Σ C·(v_side − V) against its sampled input v_side = vcm ± vs/2, where V is the
bottom-plate level of that half (vrefp or vrefn as d1_set and d1_bit select, and the dummy
unit held neutral). comp1 sees the top plates referred back to the input,

   x1 = (top_n − top_p)·(C1 + Cp1)/C1 − comp1_offset_v − comp1_kickback_v·k − comp1_noise_v·ξ,

with top = vrefp − Q/(C1 + Cp1) on each side, and c1_out is high for x1 > 0. k is the sum
over the weights already decided of C_w/C_16, positive for a weight decided low and
negative for one decided high, so that it is 0 at the first decision and 1 at the second
when weight 16 went low.

Residue amplifier. The charge transferred at the end of the search gives
r = Q_p/CF_p − Q_n/CF_n, with the feedback capacitors drawn unit by unit like the array.
The settled output is r/(1 + 1/(A·β)) + ota_offset_v/β, with A = ota_gain and
β = CF/(CF + C1 + Cp1 + Cx). What is left of the step at the end of amplify is
amp_settle_frac, so v = v_settled + (amp_start_v − v_settled)·amp_settle_frac, and the
output then takes v + amp_k2·v² + amp_k3·v³, clipped at ±amp_range_v.

Stage-2 array. Both sides sample vcm ∓ residue/2 on their bottom plates, which then start
at vrefn, and each decision lifts the switched half of one weight to vrefp on one side.
comp2 compares the top plates referred back to the residue against comp2_offset_v with a
normal draw of comp2_noise_v rms for every decision.

Parameters
----------

``+model_params=FILE`` reads lines ``name value``. # starts a comment, a later line
overrides an earlier one, and an unknown name, an unparsable line or a missing file stops
the simulation with $fatal. Without the plusarg the model takes the values of
model/nominal.params: ideal capacitors, no offset, no noise and the plan's gain of 8.

.. list-table::
   :header-rows: 1

   * - Name
     - Nominal
     - Meaning
     - Source in the model bench
   * - seed
     - 1
     - seed of the capacitor and noise draws
     - 1 to 10
   * - vrefp, vrefn, vcm
     - 1.3, 0.5, 0.9 V
     - references
     - the corner's parameters
   * - samp_gain, samp_k2, samp_k3
     - 1, 0, 0
     - sampling-path transfer (1/V, 1/V²)
     - Fourier terms 1 to 3 of the tracked bottom plates of sar1_dac behind the bootstraps,
       1.1987 MHz at -1 dBFS through 50 ohm
   * - input_noise_v
     - 0
     - input-referred noise, rms
     - noise deck: stage-1 kT/C, amplifier, reset and stage-2 kT/C terms
   * - c1_half_f, cf_half_f, c2_half_f
     - 23.4, 23.4, 5.4 fF
     - half units of stage 1, CF and stage 2
     - AC of one kit capacitor of the netlist's size; CF from the settled residue gain
   * - c1_units_w0 to w4, c1_units_dummy
     - 1, 2, 4, 8, 16, 1
     - half units in each half of a stage-1 weight
     - instances of sar1_weight and sar1_half in sar1_dac
   * - cf_units
     - 8
     - feedback half units a side
     - capacitors from sump to the cfn plate and from sumn to cfp in resamp
   * - c2_units_w0 to w4, c2_units_fixed
     - 1, 2, 4, 8, 16, 33
     - half units of each switched half and of the fixed halves of stage 2
     - instances of sar2_weight and sar2_half in sar2_dac
   * - c1_sigma, cf_sigma, c2_sigma
     - 0
     - relative sigma of one half unit
     - the kit's sw_mm_cmim over the square root of the unit's area grown by the corner's
       sw_cap_mim_dw
   * - c1_top_f, c2_top_f, sum_parasitic_f
     - 0
     - top-plate parasitics a side and the rest of the summing node (Cp1, Cp2, Cx)
     - noise deck: top-plate and summing-node capacitance less the drawn units
   * - comp1_offset_v, comp2_offset_v
     - 0
     - comparator offsets referred to the input and to the residue; positive moves every
       threshold up
     - bisection of the switching point on each comparator's own array, wired as in
       cahow_analog
   * - comp1_kickback_v
     - 0
     - move of comp1's threshold at the input with weight 16 decided low (k = 1)
     - half the difference of comp1's switching points at the second decision, after weight
       16 decided low and high, on its array with resamp in reset on the top plates
   * - comp1_noise_v, comp2_noise_v
     - 0
     - comparator noise, rms a decision
     - comp2: noise deck's term referred to the residue; comp1 is left at zero
   * - ota_gain, ota_offset_v
     - 1e9, 0
     - OTA DC gain and input offset
     - ota_gain run for the gain; residue run for the offset, from the output of the zero
       point
   * - amp_start_v, amp_settle_frac, amp_k2, amp_k3
     - 0
     - output at the start of amplify, step left at its end, output nonlinearity
     - residue run: fit over the points of ±45, +20 and 0 mV
   * - amp_range_v
     - 0.8 V
     - output range, differential
     - residue run: outputs of the ±100 mV points

Batch runner
------------

``vvp build/model/cahow_run.vvp +model_params=P +stimulus=S +out=O`` (built by ``make
model``) converts one line of S a conversion, ``vin test force_code``. It first runs eight
conversions with the first line's input, so that the first listed conversion comes out
with valid high, and runs one more after the last. O holds one line a listed conversion,
``index vin code stage1 stage2 valid residue``. A missing or garbled S stops with $fatal.

``+trace=T`` writes a line for each sample and each comparator decision to T. Samples are
numbered from the reset, and the first is the start of smp, so the listed conversions are
the last samples but one. A decision line gives its comparator's input as the difference of
the top plates, which the model does not otherwise form, and leaves the model's arithmetic
as it is.

.. list-table::
   :header-rows: 1

   * - Line
     - Fields
   * - ``sample``
     - sample number, vin
   * - ``c1``, ``c2``
     - sample whose decision it is, step (0 for the first), top-plate difference (V), the
       comparator's offset as a top-plate difference (V), top-plate difference a volt at the
       converter's input, output
   * - ``residue``
     - sample, the residue that stage 2 samples (V)

Stage 1 is referred to the input through samp_gain and its attenuation C1/(C1 + Cp1),
stage 2 through samp_gain, the amplifier's small-signal gain (C1/CF)/(1 + 1/(A·β))·(1 −
amp_settle_frac) and C2/(C2 + Cp2).

Model bench
-----------

The bench ``model`` (benches/model.tcl) runs at the corner that signoff gives it. It reads
the array and feedback structure from $SIGNOFF_NETLIST, so that a changed weight reaches
the model, runs its block decks and the transfer deck through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST side by side at a lower priority, and writes the corner's parameters
(cahow.params, without mismatch or noise). It then passes them to the
tester procedure and, at the same time, runs the model on a coherent 1.1987 MHz sine at
-1 dBFS (491 cycles in 1,024 conversions) with the capacitor draws and the noise of seeds
1 to 10, one run a seed, side by side. SNDR and SFDR are the worst over the seeds, from an unwindowed FFT of the codes
(scripts/spectrum.tcl) with DC left out.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - sampling
     - bootstraps, sar1_dac and comp1, 1.05 periods of the sine; AC of one unit of each
       array and of CF
     - sampling path, half units
   * - noise
     - benches/noise.sp as the noise bench runs it
     - noise terms, top-plate and summing-node capacitance
   * - residue
     - bootstraps, sar1_dac held neutral, resamp with bias, bootstraps and sar2_dac, comp1
       and comp2 idle; one warm-up conversion, points of +45, -45, +20, 0, +100 and
       -100 mV at the input with the real 150 ns amplify, then +45 mV with 400 ns
     - residue amplifier terms
   * - ota_gain
     - benches/ota_gain.sp as the ota_gain bench runs it, with a 2 ns step limit
     - OTA DC gain
   * - comp1, comp2
     - each comparator on its array, eight bisection steps of benches/comp1_offset.inc
     - comparator offsets
   * - comp1_low, comp1_high
     - comp1 on its array with resamp and bias, weight 16 set low or high after the first
       decision, eight bisection steps of the second decision within ±12 mV of -0.4 V or
       +0.4 V
     - comp1_kickback_v
   * - transfer
     - the whole converter as the convert benches hold it (benches/converter.spice), one
       warm-up conversion and four conversions, each read before every decision of both
       stages
     - model_code_error_lsb, spacing_lsb, spacing_error_lsb, the transistor residues of
       residue_error_mv

The residue run holds the stage-1 weights neutral, so that its residue is the sampled input
whatever the weights hold, and the weights act only through the model's charge equations.
comp1's noise is not estimated, because the project has no .noise arrangement of comp1, and
its decisions are corrected by the redundancy.

Transfer run
------------

The transfer run (benches/model_transfer.tcl and model_transfer.inc) is the only run in
which the model's stage 2 meets the transistors: its weights, comp2's offset, the charge of
the stage-2 sampling switches and comp1's kickback on the stage-1 top plates. The logic is
co-simulated through d_cosim and reaches the analog core through the kit's driver cells,
with test and each force_code bit on a source of its own. After one warm-up conversion it
converts four inputs, each changed 37.5 ns after the sampling instant before.

.. list-table::
   :header-rows: 1

   * - Input
     - Mode
     - Decisions near their threshold
   * - -12.5 mV, 62.5 mV
     - test, forced code 16
     - stage-2 transitions 8 and 56 (the tester's gain points)
   * - -399.2 mV, -397.7 mV
     - normal
     - comp1's second decision after weight 16 decided low, 0.5 and 1.5 LSB above the
       stage-1 threshold at code 256, and a stage-2 transition near 48 (the centres of codes
       256 and 257)

The deck reads the top-plate difference of each comparator at its clock's rising edge in
the logic, before the driver cell passes it on, and the comparator's output 10 ns later.
The model converts the same inputs with ``+trace``. Both inputs are referred to the
converter's input through the model's scales and taken from the model's threshold of that
decision, which for comp1 moves with the weights decided before.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - model_code_error_lsb
     - largest difference of a decision's input, model against transistors, in LSB at the
       input (1.5625 mV). Decisions within 1 LSB of their threshold count by value. Where
       the two decide differently, each distance is first taken to the side of its own
       decision (an input on the other side counts as on the threshold), so that a clear
       decision taken the other way is an error and one on the threshold is not, and the
       rest of that stage is left out. A stage-1 decision taken the other way leaves out
       stage 2 as well.
   * - spacing_lsb, spacing_error_lsb
     - spacing of stage-2 transitions 8 and 56 at forced code 16 on the transistors, each
       placed as the conversion's input less its deciding comparator's distance from the
       threshold, and its difference from the model's spacing (transistors less model)

Farther than 1 LSB from the threshold the stage-2 inputs differ by 1.2 to 2.5 % of their
distance (at tt), growing with each step of the search. The model's top-plate parasitic
is a fixed capacitance, while comp2's input capacitance grows with the top-plate common
mode that the monotonic search raises. This scales comp2's input and moves no transition.

residue_error_mv compares the tester's model residues with the residues of the two
test-mode conversions, read as outn - outp just before stage 2 samples. ``make
model-residue`` runs the tester's own deck at both points of all 32 forced codes instead.

Results
-------

In the CI run of commit bc0a906 the bench gave, over the five corners, SNDR of 59.7 to
60.3 dB (worst ff_hot), SFDR of 74.4 to 75.8 dB, gain_error_pct of 0.00006 to 0.0069 and
residue_error_mv of 0.22 to 0.51 (worst ss_cold), and with the planted fault 28.1 dB of
SNDR at every corner. Those runs had neither the transfer run nor comp1_kickback_v, and
took their residues from the tester's deck at ten points.

The transfer figures below come from ``signoff sim signoff/cahow.toml model --corner tt -j
3`` and ``--corner ss_cold`` on the tree of the commit that brought comp1_kickback_v, with
resamp and bias extracted and the other blocks from their schematics (model against whole
converter). The last column compares the same tt transistor run with the model at zero
kickback.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - tt, comp1_kickback_v at zero
   * - comp1_kickback_mv
     - 2.58
     - 3.28
     - 0
   * - model_code_error_lsb
     - 0.087
     - 0.195
     - 0.563
   * - decision that sets it
     - comp1's second decision at code 257.5, taken high by the transistors 0.087 LSB
       below the model's threshold
     - stage-2 decisions at code 256.5, whose residue the transistors gave 2.29 mV higher
     - comp1's second decision at code 256.5, taken low by the transistors 0.56 LSB above
       the DAC level
   * - largest stage-2 difference within 1 LSB of the threshold
     - 0.020 LSB
     - 0.195 LSB
     - 0.020 LSB
   * - transitions 8 and 56 of code 16, transistors less model
     - +0.004, -0.005 LSB
     - +0.030, -0.051 LSB
     - +0.004, -0.005 LSB
   * - spacing_lsb, spacing_error_lsb
     - 47.665, -0.009
     - 47.940, -0.081
     - 47.665, -0.009
   * - residue_error_mv (two test-mode points)
     - 0.048
     - 0.446
     - 0.048
   * - sndr_db, sfdr_db
     - 60.06, 76.07
     - 60.35, 75.77
     - 60.03, 75.80

Without the kickback the model chose stage-1 code 8 at code 256.5 where the transistors
chose 7. At tt the inter-stage gain leaves 0.22 LSB between the two paths there, so near
a stage-1 threshold whose decision comes after others the model's codes could differ from
the whole converter's by that much.

At ss_cold the stage-2 weights and comp2 agree as at tt, but the residue of the whole
converter differs from the model's by 0.09, 0.45, 2.29 and 0.49 mV in the four conversions,
in that order, against 0.11 mV or less at tt. The two normal-mode conversions have nearly
the same residue (206 and 218 mV), so the difference follows what the conversion before
left in the converter, which the model does not hold (design notes, "Residue after the
conversion before at ss_cold").

The first figures below come from ``signoff sim signoff/cahow.toml model`` at tt and ss_hot on
commit 4d1adae, with resamp and bias extracted and the other blocks from their schematics.
The tester procedure was a local stand-in that returned zero for both of its figures, so
gain_error_pct and residue_error_mv were not measured in these runs. The run time is that of
the bench without the tester procedure, on one thread with four to five other simulations
on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - sndr_db, worst of 10 seeds (model)
     - 60.03 (60.03 to 60.34)
     - 60.16 (60.16 to 60.48)
   * - sfdr_db, worst of 10 seeds (model)
     - 75.80
     - 75.82
   * - sampling HD2, HD3
     - -143.5, -103.7 dBc
     - -121.1, -102.2 dBc
   * - settled residue gain
     - 8.063
     - 8.057
   * - step left at the end of amplify
     - 667 ppm
     - 3,731 ppm
   * - OTA gain from the summing node (since replaced by the ota_gain run)
     - 107.1 dB
     - 114.0 dB
   * - comp1, comp2 offset
     - -0.09, 0.19 mV
     - 0.09, 0.56 mV
   * - input-referred noise estimate, at the corner's temperature
     - 129.7 uV
     - 138.0 uV
   * - run time (sampling, noise, residue, comparators, spectra)
     - 208 s (14, 93, 68, 21, 13)
     - 210 s (12, 85, 83, 19, 12)

With the planted fault (nine half units in each half of weight 8 of stage 1, not eight)
the same bench gave 28.09 dB of SNDR and 31.64 dB of SFDR at tt. Sign-off catches it through
the project row sndr_typical, the SNDR at tt, so that the fault costs one run of the bench.
