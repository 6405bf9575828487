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

Stage-1 array. Every half of every weight and of the dummy unit, on both sides, is its
measured capacitance C drawn as C + cap_match·√C·ξ, which is the kit's mismatch of a
capacitor of that area. Each side holds the
charge Q = Σ C·(v_side − V) against its sampled input v_side = vcm ± vs/2, where V is the
bottom-plate level of that half (vrefp or vrefn as d1_set and d1_bit select, and the dummy
unit held neutral). comp1 sees the top plates referred back to the input,

   x1 = (top_n − top_p)·(C1 + Cp1)/C1 − comp1_offset_v − comp1_kickback_v·k − comp1_noise_v·ξ,

with top = vrefp − Q/(C1 + Cp1) on each side, and c1_out is high for x1 > 0. k is the sum
over the weights already decided of C_w/C_16, positive for a weight decided low and
negative for one decided high, so that it is 0 at the first decision and 1 at the second
when weight 16 went low.

Residue amplifier. The charge transferred at the end of the search gives
r = Q_p/CF_p − Q_n/CF_n, with each feedback capacitor drawn from cf_f like the array.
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
   * - c1_<side><weight><half>_f
     - 23.4 fF times 1, 2, 4, 8, 16 and 1
     - stage-1 halves a and b of weights 0 to 4 and of the dummy (d), p and n side
     - weight run: each step over its side's top-plate node, the dummy from the second
       sampled input
   * - c2_<side><weight>_f, c2_<side>fixed_f
     - 5.4 fF times 1, 2, 4, 8, 16 and 33
     - stage-2 switched halves of weights 0 to 4 and the halves never switched
     - weight run: each step on both top plates, the fixed half from the vrefn step
   * - c1_top_<side>_f, c2_top_<side>_f
     - 0
     - the rest of each top-plate node (Cp1, Cp2)
     - weight run: injected charge over the step, less the sampling capacitors
   * - cf_f, sum_parasitic_f
     - 187.2 fF, 0
     - feedback capacitor and the rest of the summing node a side (Cx)
     - CF from the settled residue gain, Cx the summing node of the noise deck less CF
   * - cap_match
     - 0
     - sigma of a capacitor C is cap_match·√C
     - the kit's sw_mm_cmim times the square root of the corner's sw_cap_mim_ca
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
     - noise deck: comp1 referred to the input, comp2 to the residue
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

The bench ``model`` (benches/model.tcl) runs at the corner that signoff gives it. It runs
its block decks, the tester's transistor deck in two parts and, at tt and ss_cold, the
transfer deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, two at a time, longest first,
at a lower priority, and writes the corner's parameters (cahow.params, without mismatch or
noise). Every ngspice run with the kit's models takes 0.6 to 0.7 GB, so more at once would
run the machine's memory out beside the other benches of a sign-off run. It then passes
the parameters to the tester procedure and, at the same time, runs the model on a coherent
1.1987 MHz sine at -1 dBFS (491 cycles in 1,024 conversions) with the capacitor draws and
the noise of seeds 1 to 10, one run a seed, side by side. SNDR and SFDR are the worst over
the seeds, from an unwindowed FFT of the codes (scripts/spectrum.tcl) with DC left out.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - weight
     - cahow_analog with its clocks held: both arrays sampled at vcm, then every weight set
       in both polarities from neutral and back through the array's own drivers and rails,
       20 fC and 10 fC into the stage-1 and stage-2 top plates, 20 mV steps of vrefp and
       vrefn, and a second stage-1 sampling at 20 mV; 20 ns slots, top plates read at the
       end of each
     - every capacitor of both arrays, top-plate parasitics
   * - sampling
     - bootstraps, sar1_dac and comp1, 1.05 periods of the sine
     - sampling path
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
   * - transfer, at tt and ss_cold
     - the whole converter as the convert benches hold it (benches/converter.spice), one
       warm-up conversion and four conversions, each read before every decision of both
       stages
     - model_code_error_lsb, spacing_lsb, spacing_error_lsb, the transistor residues of
       residue_error_mv at forced code 16 (the tester's deck gives them at the other
       corners)

The residue run holds the stage-1 weights neutral, so that its residue is the sampled input
whatever the weights hold, and the weights act only through the model's charge equations.
Nothing of the model's arithmetic reads the netlist. The weight run finds each capacitor
from what its step moves on the top plates, so a wrong unit count, two bit nets swapped or
an inverted drive reaches the model as a wrong or negative capacitance. The injected
charge gives each top-plate node. The reference steps give the plates held at each
reference, which include the coupling of other nets at that reference to the top plate
(about 4 fF to vrefp on stage 1), so the plates that sample the input come from the second
sampling instead. The dummy unit is the rest of those, split into two equal halves because
only their sum shows, and an unequal split would only move both top plates together. A
stage-2 step lifts one side alone, and about 0.2 % of it reaches the other top plate
through comp2's input pair. The vrefn step reaches both sides in the same way, so each
stage-2 half is taken as the sum of its step on both sides, which keeps its ratio to the
array.

comp1's noise comes from the noise deck, referred to the stage-1 input by the top-plate
attenuation, and the model draws it for every decision. Stage 2 corrects every stage-1
decision within the redundancy, so it stays out of the input-noise sum.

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

In the CI run of commit 2a50388, with every capacitor from the weight run, the tester on
the ten seeds and the transfer deck at tt and ss_cold, the bench gave SNDR of 59.7 to
60.4 dB (worst ff_hot), SFDR of 75.3 to 76.9 dB, gain_error_pct of 0.089 to 0.129 (worst
ff_cold), residue_error_mv of 0.45 to 0.90 (worst ss_hot), comp1_noise_uv of 239 to 385,
model_code_error_lsb of 0.082 at tt and 0.225 at ss_cold, and spacing_error_lsb of -0.021
at tt and -0.092 at ss_cold (resamp and bias extracted, the other blocks from their
schematics).

With the planted fault of nine half units in each half of weight 8 of stage 1, not eight,
the same bench gave 28.09 dB of SNDR and 31.64 dB of SFDR at tt. Sign-off catches it through
the project row sndr_typical, the SNDR at tt, so that the fault costs one run of the bench.

Since the weight run replaced the netlist count, the faults reach the model only through
the top plates. ``signoff sim`` of the bench at tt (resamp and bias extracted, the other
cells from their schematics) on copies of the work tree with each patch applied gave the
figures below. The first two runs were made on the tree of commit f866271 before its deck
sources were written through the tester's pwl procedure, with the tester's former ramps;
the last one on commit a03061f with the tester's search.

.. list-table::
   :header-rows: 1

   * - Planted fault
     - sndr_db
     - sfdr_db
     - residue_error_mv
     - gain_error_pct
   * - none
     - 60.03
     - 76.00
     - 0.45
     - 0.025
   * - stage1_weight_unit, nine half units in weight 8
     - 28.09
     - 31.65
     - 0.32
     - 0.023
   * - stage1_bits_swapped, bit nets of weights 8 and 4 swapped
     - 12.75
     - 16.04
     - 1,108
     - not found

With the bit nets swapped the tester finds no stage-2 transition at several forced codes,
so the bench leaves the gain out and tester_gain fails as well.

Linearity
---------

The model's DNL and INL come from a code-density test (scripts/linearity.tcl). At each
corner, every parameter file of seeds 1 to 10 that the model bench wrote is passed to the
batch runner unchanged, with a slow ramp from 2 LSB below to 2 LSB above full scale in
steps of 1/64 LSB, each input at the middle of its step (65,792 conversions a seed). A ramp
is used in place of a sine histogram because the model carries nothing from one conversion
to the next but its noise draws, so a sine would exercise the same static transfer. The
ramp puts 64 conversions into every code with no arcsine correction and no fit of the
sine's amplitude and offset, and a sine with 64 hits at mid-scale would need about 103,000
conversions.

The transition into code k lies where the ramp has passed the counts of codes 0 to k − 1,
to within 1/64 LSB. The DNL of codes 1 to 1022 is each width over their mean width less
one, and a code without hits is counted as missing. The INL is endpoint INL: the distance
of each of the transitions 1 to 1023 from the straight line through the first and the
last, in mean widths. The end codes, which the ramp overdrives, are not judged. The seed's
noise stays in, so that the input and comp2 noise (about 0.08 LSB rms) smooth each
transition a little as they would in a measurement.

``make linearity RUN=FOLDER`` runs the test at the five corners from a sign-off output
folder that holds spec/model/CORNER/seedN.params, three runs side by side, prints the
figures of every seed, the worst at each corner and over all, and draws the seed and
corner of the worst INL into doc/linearity.png. Without RUN it first runs the model bench
at the five corners into build/linearity-model. The printed output is kept in
sweeps/linearity.log. With the parameters of the CI run of commit 2d5b48f it took 38
minutes on 3 cores of a loaded machine (105 CPU-minutes, about 2 minutes a seed), and gave
a worst DNL of +0.49 LSB (ff_cold, seed 10), a worst INL of 0.40 LSB (ff_hot, seed 10) and
no missing code. The wide codes, up to +0.49 LSB, fall at every 32nd code, at the stage-1
decisions: the settled residue gain is above 8 at every corner but ss_cold (8.06 at tt and
8.08 at ff_cold), so each 32-code segment is a little short and the code at its end makes
up the difference. ss_cold, at a residue gain of 7.995, has the smallest DNL (0.23 LSB).
